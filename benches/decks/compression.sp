* driver28 28 GHz power sweep in transient at the calibrated code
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

* balanced source: the n side follows the p side inverted
vrf source_p 0 sin(0 1m 28g 0)
einv source_n 0 source_p 0 -1
rsp source_p rf_in_p 50
rsn source_n rf_in_n 50
rlp rf_out_p 0 50
rln rf_out_n 0 50

xdut rf_in_p rf_in_n rf_out_p rf_out_n vdd 0 iref clk code0 code1 code2 code3 code4 compare_enable replica_high driver28

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(rf_out_p) v(rf_out_n)
let step = 0
foreach amplitude @AMPLITUDES@
  alter @vrf[sin] = [ 0 $amplitude 28e9 0 ]
  tran 1p 1.5n 0 1p
  let output = v(rf_out_p) - v(rf_out_n)
  wrdata power_$&step.txt output
  let step = step + 1
end
.endc
.end
