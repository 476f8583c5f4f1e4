* driver28 noise at 28 GHz at the calibrated code, 100 ohm differential source and load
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

* floating differential source; the 1 Mohm pair only gives it a DC level
vsource source_p source_n dc 0 ac 1
rfloat_p source_p 0 1meg
rfloat_n source_n 0 1meg
rsp source_p rf_in_p 50
rsn source_n rf_in_n 50
rlp rf_out_p 0 50
rln rf_out_n 0 50

xdut rf_in_p rf_in_n rf_out_p rf_out_n vdd 0 iref clk code0 code1 code2 code3 code4 compare_enable replica_high driver28

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
op
noise v(rf_out_p, rf_out_n) vsource lin 1 28g 28g
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
