* driver28 model bench: 28 GHz gain of the whole circuit at the calibrated code, transistors
.include header.spice
.include cells.spice
.include levels.spice

* supply through the bond wire
vsup vsup 0 {vdd}
lbond vsup vbond 0.5n
rbond vbond vdd 0.1
iiref iref 0 {iref}
riref iref 0 1meg
vclk clk 0 0
@CODE@

* 1 V differential EMF through 100 ohm, 100 ohm load, so 2 v(out) is the differential S21
vinp source_p 0 dc 0 ac 0.5
vinn source_n 0 dc 0 ac -0.5
rsp source_p rf_in_p 50
rsn source_n rf_in_n 50
rlp rf_out_p 0 50
rln rf_out_n 0 50

xdut rf_in_p rf_in_n rf_out_p rf_out_n vdd 0 iref clk code0 code1 code2 code3 code4 compare_enable replica_high driver28

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
ac lin 1 28g 28g
let s21 = 2 * (v(rf_out_p) - v(rf_out_n))
wrdata gain.txt s21
.endc
.end
