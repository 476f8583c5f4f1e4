* driver28 core passband on estimated wire loads, differential S-parameters at three neutralization scales
.include corner.spice
.include circuits/transformer.spice
.include circuits/input_stage.spice
.include circuits/output_stage.spice
.include circuits/driver28_core.spice

* transformer choice, tuning and loading
.param lp1=500p ls1=384p k1=0.8
.param lp2=415p ls2=199p k2=0.784
.param lp3=470p ls3=450p k3=0.8
.include tuning.spice

* neutralization scaling
* cbcn1 and cbcn2 are the Cbc of one side's neutralization devices at the tt operating point.
.param neut=1.0 cbcn1=15.6f cbcn2=30.8f
.param cn1={(neut-1)*cbcn1} cn2={(neut-1)*cbcn2}

* port drive, set per run
.param inp=0.5 inn=-0.5 outp=0 outn=0

* supply through the bond wire
Vsup vsup 0 {vdd}
Rbond vsup vbond 0.1
Lbond vbond vdd 0.5n

* 50 ohm a side, 100 ohm differential
Vinp sip 0 dc 0 ac {inp}
Rinp sip rf_in_p 50
Vinn sin 0 dc 0 ac {inn}
Rinn sin rf_in_n 50
Voutp sop 0 dc 0 ac {outp}
Routp sop rf_out_p 50
Voutn son 0 dc 0 ac {outn}
Routn son rf_out_n 50

XT1 rf_in_p rf_in_n t1ct b1p b1n ct1 transformer lp={lp1} ls={ls1} k={k1}
Xcore b1p b1n ct1 c1p c1n b2p b2n ct2 c2p c2n x1 x2 sense ref vdd 0 driver28_core
XT2 c1p c1n vdd b2p b2n ct2 transformer lp={lp2} ls={ls2} k={k2}
XT3 c2p c2n vdd rf_out_p rf_out_n 0 transformer lp={lp3} ls={ls3} k={k3}

* extracted wiring of the drawn core, lumped a side
.include wiring.spice

* neutralization at plus or minus 20 percent
Cn1a b1p c1n {cn1}
Cn1b b1n c1p {cn1}
Cn2a b2p c2n {cn2}
Cn2b b2n c2p {cn2}

* calibrated bias, an ideal loop standing in for the DAC and the SAR
Iref ref 0 {iref}
Eerr err 0 sense ref 1000
Rlpf err lpf 1meg
Clpf lpf 0 1u
Gdac 0 dac lpf 0 1m
Vdac2 dac x2 0
Fdac1 0 x1 Vdac2 4  ; the X1 array is four times the X2 array

* a start near the balance, because the loop's operating point can fail from zero
.nodeset v(x1)=0.85 v(x2)=0.81 v(lpf)=0.5

.control
set noaskquit
foreach scale 0.8 1.0 1.2
  alterparam neut=$scale
  alterparam inp=0.5
  alterparam inn=-0.5
  alterparam outp=0
  alterparam outn=0
  reset
  ac lin 237 1g 60g
  let s11 = 2*(v(rf_in_p)-v(rf_in_n))-1
  let s21 = 2*(v(rf_out_p)-v(rf_out_n))
  let gain1 = (v(b2p)-v(b2n))/(v(b1p)-v(b1n))
  set fwd = $curplot
  alterparam inp=0
  alterparam inn=0
  alterparam outp=0.5
  alterparam outn=-0.5
  reset
  ac lin 237 1g 60g
  let s22 = 2*(v(rf_out_p)-v(rf_out_n))-1
  let s12 = 2*(v(rf_in_p)-v(rf_in_n))
  let s11 = {$fwd}.s11
  let s21 = {$fwd}.s21
  let delta = s11*s22-s12*s21
  let kdd = (1-mag(s11)^2-mag(s22)^2+mag(delta)^2)/(2*mag(s12*s21))
  let s21db = db(s21)
  let s11db = db(s11)
  let s12db = db(s12)
  let s22db = db(s22)
  let g1db = db({$fwd}.gain1)
  meas ac s21_28 find s21db at=28g
  meas ac s21_low min s21db from=26g to=30g
  meas ac s21_high max s21db from=26g to=30g
  meas ac s21_peak max s21db
  meas ac s11_band max s11db from=26g to=30g
  meas ac s22_band max s22db from=26g to=30g
  meas ac s12_28 find s12db at=28g
  meas ac stage1_28 find g1db at=28g
  meas ac kdd_min min kdd
  let ripple = s21_high - s21_low
  wrdata passband_{$scale}.txt s21db s11db s22db s12db kdd g1db
  echo "figure neut $scale s21 $&s21_28 ripple $&ripple peak $&s21_peak s11 $&s11_band s22 $&s22_band s12 $&s12_28 g1 $&stage1_28 k $&kdd_min"
end
op
let supply_mw = -1000*i(vsup)*v(vsup)
echo "figure supply_mw $&supply_mw"
.endc
.end
