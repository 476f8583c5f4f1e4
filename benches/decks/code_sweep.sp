* driver28 code sweep: replica against reference at every DAC code, search cell state after calibration
.include header.spice
.include cells.spice
.include levels.spice

vsup vdd 0 {vdd}
iiref iref 0 {iref}
riref iref 0 1meg
vclk clk 0 0
rsp rf_in_p 0 50
rsn rf_in_n 0 50
rlp rf_out_p 0 50
rln rf_out_n 0 50

* the swept code drives the DAC input pins as logic levels
* The decode adds half a code, because points solved by gmin stepping left v(code) a few nV
* below the whole number and floor() then dropped a bit.
vcode code 0 0
bcode4 code4 0 v={vdd * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))}
bcode3 code3 0 v={vdd * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))}
bcode2 code2 0 v={vdd * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))}
bcode1 code1 0 v={vdd * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))}
bcode0 code0 0 v={vdd * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))}
vce compare_enable 0 0

xdut rf_in_p rf_in_n rf_out_p rf_out_n vdd 0 iref clk code0 code1 code2 code3 code4 compare_enable replica_high driver28

* KLU: on the extracted core the sweep takes 4.5 s against 17 s on SPARSE at tt, with the same
* drops within 0.01 mV at the corners and seeds of the CI run of commit b182e0d
* rshunt: with the drawn DAC's merged extraction, KLU found no operating point at code 0 (tt), while
* SPARSE did. 1e12 ohm from every node to ground lets KLU converge, costs 1 pA a node, and gave the
* same code sweep as SPARSE within 0.1 uV.
.options method=gear reltol=1e-4 klu rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
dc vcode 0 31 1
let replica_drop = v(vdd) - v(xdut.sense)
let reference_drop = v(vdd) - v(xdut.ref)
wrdata sweep.txt replica_drop reference_drop
.endc
.end
