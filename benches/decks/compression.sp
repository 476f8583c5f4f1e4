* driver28 28 GHz power sweep in one transient at the calibrated code
.include header.spice
.include cells.spice
.include levels.spice

* supply through the bond wire, ramped
vsup vsup 0 pwl(0 0 10n {vdd})
lbond vsup vbond 0.5n
rbond vbond vdd 0.1
iiref iref 0 pwl(0 0 10n {iref})
riref iref 0 1meg
vclk clk 0 0
@CODE@

* balanced source whose amplitude steps up once a nanosecond
venvelope envelope 0 pwl(@ENVELOPE@)
bsp source_p 0 v = 0.5 * v(envelope) * sin(1.759291886e11 * time)
bsn source_n 0 v = -0.5 * v(envelope) * sin(1.759291886e11 * time)
rsp source_p rf_in_p 50
rsn source_n rf_in_n 50
rlp rf_out_p 0 50
rln rf_out_n 0 50

xdut rf_in_p rf_in_n rf_out_p rf_out_n vdd 0 iref clk code0 code1 code2 code3 code4 compare_enable replica_high driver28

* KLU: on the extracted core it factors the matrix about 14 times faster than SPARSE 1.3 with the same
* time points and the same gain to six digits (design notes, Run time on the extracted core); the
* noise deck keeps SPARSE because KLU breaks .noise
* Trapezoidal integration: gear damps the 28 GHz tone by an amount that depends on the step that
* the tone's own size sets, which read as 0.28 dB of false gain expansion from -40 to -30 dBm;
* trap holds the gain within 0.02 dB over those levels (design notes, Compression bench gave no
* figure on the extracted core). The code and clock are held, so no latch switches here.
.options method=trap reltol=1e-4 klu rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
save v(rf_out_p) v(rf_out_n)
tran 1p @TSTOP@ 0 @TMAX@
let output = v(rf_out_p) - v(rf_out_n)
wrdata output.txt output
.endc
.end
