bias_dac current against code, loaded by the core's mirrors
.include corner.spice
.include bias_dac.spice
.include transformer.spice
.include input_stage.spice
.include output_stage.spice
.include driver28_core.spice
.options method=gear reltol=1e-4
.param step=100n

* supplies, the DAC on its own source
vsupply vdd 0 {vdd}
vdac vdd_dac 0 {vdd}

* code inputs, 100 ps edges through 100 ohm
vd0 g0 0 pulse(0 {vdd} {step} 100p 100p {step-100p} {2*step})
vd1 g1 0 pulse(0 {vdd} {2*step} 100p 100p {2*step-100p} {4*step})
vd2 g2 0 pulse(0 {vdd} {4*step} 100p 100p {4*step-100p} {8*step})
vd3 g3 0 pulse(0 {vdd} {8*step} 100p 100p {8*step-100p} {16*step})
vd4 g4 0 pulse(0 {vdd} {16*step} 100p 100p {16*step-100p} {32*step})
vce gce 0 pulse({vdd} 0 {32*step} 100p 100p {32*step} {128*step})
rd0 g0 d0 100
rd1 g1 d1 100
rd2 g2 d2 100
rd3 g3 d3 100
rd4 g4 d4 100
rce gce ce 100

* the PTAT sink on the DAC's iref pin, its copy on the core's ref
iiref dac_iref 0 {iref}
xdac d0 d1 d2 d3 d4 ce x1 x2 dac_iref ref vdd_dac 0 bias_dac

* ammeters
vmeter1 x1 m1 0
vmeter2 x2 m2 0

* the core with its transformers as the load, 100 ohm ports
xt1 in_p in_n 0 b1p b1n ct1 transformer lp=500p ls=480p k=0.8
xt2 c1p c1n vdd b2p b2n ct2 transformer lp=400p ls=400p k=0.7
xt3 c2p c2n vdd out_p out_n 0 transformer lp=400p ls=300p k=0.7
xcore b1p b1n ct1 c1p c1n b2p b2n ct2 c2p c2n m1 m2 sense ref vdd 0 driver28_core
rin in_p in_n 100
rout out_p out_n 100

.control
save i(vmeter1) i(vmeter2) i(vdac) v(x1) v(x2) v(vdd) v(ref) v(dac_iref)
tran 0.5n 6.4u

* sample each code at the end of its step and at 50 ns
let t_step = 100e-9
let ix1_all = vector(64)
let ix2_all = vector(64)
let code = 0
while code < 64
  let t_early = code * t_step + 50e-9
  let t_late = code * t_step + 98e-9
  meas tran i1 find i(vmeter1) at=$&t_late
  meas tran i2 find i(vmeter2) at=$&t_late
  meas tran i2_early find i(vmeter2) at=$&t_early
  meas tran vx2 find v(x2) at=$&t_late
  meas tran idac find i(vdac) at=$&t_late
  let ix1_all[code] = i1
  let ix2_all[code] = i2
  let settle = i2_early - i2
  let overhead = -idac - i1 - i2
  echo "row code=$&code ix1=$&i1 ix2=$&i2 settle_50ns=$&settle vx2=$&vx2 dac_overhead=$&overhead"
  let code = code + 1
end

* step, half unit, worst DNL and x1 to x2 match
let unit = (ix2_all[31] - ix2_all[0]) / 31
let half = (ix2_all[63] - ix2_all[31] + ix2_all[32] - ix2_all[0]) / 2 / unit
let dnl_worst = 0
let mismatch_worst = 0
let code = 0
while code < 31
  let dnl = abs((ix2_all[code + 1] - ix2_all[code]) / unit - 1)
  if dnl > dnl_worst
    let dnl_worst = dnl
  end
  let code = code + 1
end
let code = 0
while code < 64
  let mismatch = abs(ix1_all[code] / ix2_all[code] - 1)
  if mismatch > mismatch_worst
    let mismatch_worst = mismatch
  end
  let code = code + 1
end
let i_min = ix2_all[0]
let i_max = ix2_all[31]
echo "figure unit_current = $&unit"
echo "figure half_unit_lsb = $&half"
echo "figure dnl_worst_lsb = $&dnl_worst"
echo "figure x1_x2_mismatch_worst = $&mismatch_worst"
echo "figure current_code0 = $&i_min"
echo "figure current_code31 = $&i_max"
let unit_ratio = unit / @iiref[dc]
let array_ratio = ix1_all[16] / ix2_all[16]
meas tran pin find v(dac_iref) at=98e-9
echo "figure unit_over_iref = $&unit_ratio"
echo "figure x1_over_x2_code16 = $&array_ratio"
echo "figure iref_pin = $&pin"
.endc
.end
