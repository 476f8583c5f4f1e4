* driver28 four-port S-parameters at the calibrated code, neutralization scaled by neut
.include header.spice
.include cells.spice
.include levels.spice

vsup vsup 0 {vdd}
lbond vsup vbond 0.5n
rbond vbond vdd 0.1
iiref iref 0 {iref}
riref iref 0 1meg
vclk clk 0 0
@CODE@

* single-ended 50 ohm ports: 1, 2 input p, n; 3, 4 output p, n
vport1 rf_in_p 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_in_n 0 dc 0 ac 1 portnum 2 z0 50
vport3 rf_out_p 0 dc 0 ac 1 portnum 3 z0 50
vport4 rf_out_n 0 dc 0 ac 1 portnum 4 z0 50

xdut rf_in_p rf_in_n rf_out_p rf_out_n vdd 0 iref clk code0 code1 code2 code3 code4 compare_enable replica_high driver28

* neutralization scaled by (neut - 1) of the neutralization device's own capacitance
cneut1p xdut.b1p xdut.c1n @DCN1@
cneut1n xdut.b1n xdut.c1p @DCN1@
cneut2p xdut.b2p xdut.c2n @DCN2@
cneut2n xdut.b2n xdut.c2p @DCN2@

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
sp lin 199 1g 100g
wrdata sparams.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
