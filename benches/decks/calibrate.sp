* driver28 start-up: supply ramp, SAR calibration under d_cosim, then an optional 28 GHz tone
.include header.spice
.include cells.spice
.include levels.spice
.param vtone=@VTONE@
.param ttone=@TTONE@

* supply through the bond wire
vsup vsup 0 pwl(0 0 100n {vdd})
lbond vsup vbond 0.5n
rbond vbond vdd 0.1

* PTAT reference sink, ramped with the supply
iiref iref 0 pwl(0 0 100n {iref})
riref iref 0 1meg

* calibration clock through 50 ohm
vclk clk_source 0 pulse(0 {vdd} 150n 100p 100p 49.9n 100n)
rclk clk_source clk 50

* reset released in a low clock phase
vreset rst_n 0 pwl(0 0 225n 0 225.1n {vdd})

* balanced RF source, 100 ohm differential, and load
vrfp source_p 0 sin(0 {vtone/2} 28g {ttone})
vrfn source_n 0 sin(0 {-vtone/2} 28g {ttone})
rsp source_p rf_in_p 50
rsn source_n rf_in_n 50
rlp rf_out_p 0 50
rln rf_out_n 0 50

xdut rf_in_p rf_in_n rf_out_p rf_out_n vdd 0 iref clk code0 code1 code2 code3 code4 compare_enable replica_high driver28

* calibration logic
aclk [clk rst_n replica_high] [clk_d rst_n_d replica_high_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
asar [clk_d rst_n_d replica_high_d] [code4_d code3_d code2_d code1_d code0_d compare_enable_d done_d] sar
.model sar d_cosim simulation="ivlng" sim_args=["./sar.vvp"]
aout [code4_d code3_d code2_d code1_d code0_d compare_enable_d done_d] [code4 code3 code2 code1 code0 compare_enable done] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p input_load=1f
cdone done 0 5f

* KLU: on the extracted core it factors the matrix about 14 times faster than SPARSE 1.3 with the same
* time points and the same gain to six digits (design notes, Run time on the extracted core); the
* noise deck keeps SPARSE because KLU breaks .noise
.options method=gear reltol=1e-4 klu rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
save v(vsup) i(vsup) v(rf_out_p) v(rf_out_n) v(code0) v(code1) v(code2) v(code3) v(code4) v(compare_enable) v(done) v(xdut.sense) v(xdut.ref) v(iref) v(replica_high)
tran @TSTEP@ @TSTOP@ 0 @TMAX@
wrdata supply.txt v(vsup) i(vsup)
wrdata logic.txt v(code4) v(code3) v(code2) v(code1) v(code0) v(compare_enable) v(done) v(replica_high)
let output = v(rf_out_p) - v(rf_out_n)
wrdata output.txt output
.endc
.end
