* driver28 operating point at the calibrated code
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
rsp rf_in_p 0 50
rsn rf_in_n 0 50
rlp rf_out_p 0 50
rln rf_out_n 0 50

xdut rf_in_p rf_in_n rf_out_p rf_out_n vdd 0 iref clk code0 code1 code2 code3 code4 compare_enable replica_high driver28

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
* a two-point sweep of the idle clock pin, so that wrdata has a scale
dc vclk 0 1m 1m
wrdata operating_point.txt v(xdut.b1p) v(xdut.c1n) v(xdut.b2p) v(xdut.c2n) i(vsup)
.endc
.end
