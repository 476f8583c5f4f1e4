* bias_dac zero-code current in units of its own step, loaded by the core's mirror inputs
.include $ROOT/circuits/transformer.spice
.include $ROOT/circuits/input_stage.spice
.include $ROOT/circuits/output_stage.spice
.include $ROOT/circuits/driver28_core.spice
.include $ROOT/circuits/bias_dac.spice
* KLU gives the same figures as SPARSE on the extracted block (within 0.0002 units at the five
* corners), and SPARSE had not finished the sweep at tt after 320 s. noopiter starts the first
* operating point with gmin stepping: with KLU it took 199 iterations, against 393 with neither
* (schematic, tt).
* rshunt as in the code sweep deck, for the merged extraction
.options method=gear reltol=1e-4 klu noopiter rshunt=1e12

* supplies, the DAC on its own source
vsupply vdd 0 {vdd}
vdac vdd_dac 0 {vdd}
iiref dac_iref 0 {iref}

* The codes are visited in Gray order, one bit a step. In binary order a code that turns
* several bits off often failed its sweep point and was solved again from scratch, and at
* fast_hot that stopped at code 20 (timestep too small at a stage-1 npn13G2).
vstep step 0 0
bcode4 d4 0 v={vdd * (floor((v(step) + 0.5) / 16) - 2 * floor((v(step) + 0.5) / 32))}
bcode3 d3 0 v={vdd * abs((floor((v(step) + 0.5) / 8) - 2 * floor((v(step) + 0.5) / 16)) - (floor((v(step) + 0.5) / 16) - 2 * floor((v(step) + 0.5) / 32)))}
bcode2 d2 0 v={vdd * abs((floor((v(step) + 0.5) / 4) - 2 * floor((v(step) + 0.5) / 8)) - (floor((v(step) + 0.5) / 8) - 2 * floor((v(step) + 0.5) / 16)))}
bcode1 d1 0 v={vdd * abs((floor((v(step) + 0.5) / 2) - 2 * floor((v(step) + 0.5) / 4)) - (floor((v(step) + 0.5) / 4) - 2 * floor((v(step) + 0.5) / 8)))}
bcode0 d0 0 v={vdd * abs((floor((v(step) + 0.5) / 1) - 2 * floor((v(step) + 0.5) / 2)) - (floor((v(step) + 0.5) / 2) - 2 * floor((v(step) + 0.5) / 4)))}
vce ce 0 {vdd}

xdac d0 d1 d2 d3 d4 ce x1 x2 dac_iref ref vdd_dac 0 bias_dac
vmeter1 x1 m1 0
vmeter2 x2 m2 0

* the core's mirrors as the load, with its transformers and 100 ohm ports
xt1 in_p in_n 0 b1p b1n ct1 transformer lp=500p ls=384p k=0.8
xt2 c1p c1n vdd b2p b2n ct2 transformer lp=415p ls=199p k=0.784
xt3 c2p c2n vdd out_p out_n 0 transformer lp=470p ls=450p k=0.8
xcore b1p b1n ct1 c1p c1n b2p b2n ct2 c2p c2n m1 m2 sense ref vdd 0 driver28_core
rin in_p in_n 100
rout out_p out_n 100

.control
save v(d0) v(d1) v(d2) v(d3) v(d4) v(vdd) i(vmeter1) i(vmeter2)
dc vstep 0 31 1

* least-squares line through the X2 current against code
let current = i(vmeter2)
if length(current) = 32
  let codes = (v(d0) + 2 * v(d1) + 4 * v(d2) + 8 * v(d3) + 16 * v(d4)) / v(vdd)
  let code_mean = mean(codes)
  let current_mean = mean(current)
  let lsb = mean((codes - code_mean) * (current - current_mean)) / mean((codes - code_mean) * (codes - code_mean))
  let zero_code = current_mean / lsb - code_mean
  let x1_over_x2 = mean(i(vmeter1)) / current_mean
  echo "lsb = $&lsb"
  echo "zero_code_units = $&zero_code"
  echo "x1_over_x2 = $&x1_over_x2"
end
.endc
.end
