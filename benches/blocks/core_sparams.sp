* driver28 core with T1 to T3, mixed-mode S-parameters at the calibrated bias
.include corner.spice
.include ../../circuits/transformer.spice
.include ../../circuits/input_stage.spice
.include ../../circuits/output_stage.spice
.include ../../circuits/driver28_core.spice

* transformer choice
.param lp1=500p ls1=384p k1=0.8
.param lp2=415p ls2=199p k2=0.784
.param lp3=470p ls3=450p k3=0.8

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
  * differential forward and reverse
  alterparam inp=0.5
  alterparam inn=-0.5
  alterparam outp=0
  alterparam outn=0
  reset
  ac lin 119 1g 60g
  let vin = v(rf_in_p)-v(rf_in_n)
  let vb1 = v(b1p)-v(b1n)
  let vb2 = v(b2p)-v(b2n)
  let vout = v(rf_out_p)-v(rf_out_n)
  let s11 = 2*vin-1
  let s21 = 2*vout
  let gain1 = vb2/vb1
  let gain2 = vout/vb2
  set fwd = $curplot
  alterparam inp=0
  alterparam inn=0
  alterparam outp=0.5
  alterparam outn=-0.5
  reset
  ac lin 119 1g 60g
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
  let g2db = db({$fwd}.gain2)
  meas ac s21_28 find s21db at=28g
  meas ac s12_28 find s12db at=28g
  meas ac s11_max max s11db from=26g to=30g
  meas ac s22_28 find s22db at=28g
  meas ac stage1_28 find g1db at=28g
  meas ac stage2_28 find g2db at=28g
  meas ac kdd_min min kdd
  wrdata kdd_{$scale}.txt kdd s21db s11db s22db s12db
  meas ac s21_peak max s21db
  * common mode forward and reverse, 25 ohm reference
  alterparam inp=1
  alterparam inn=1
  alterparam outp=0
  alterparam outn=0
  reset
  ac lin 199 1g 100g
  let c11 = (v(rf_in_p)+v(rf_in_n))-1
  let c21 = v(rf_out_p)+v(rf_out_n)
  set cmf = $curplot
  alterparam inp=0
  alterparam inn=0
  alterparam outp=1
  alterparam outn=1
  reset
  ac lin 199 1g 100g
  let c22 = (v(rf_out_p)+v(rf_out_n))-1
  let c12 = v(rf_in_p)+v(rf_in_n)
  let c11 = {$cmf}.c11
  let c21 = {$cmf}.c21
  let cdelta = c11*c22-c12*c21
  let kcc = (1-mag(c11)^2-mag(c22)^2+mag(cdelta)^2)/(2*mag(c12*c21)+1e-30)
  meas ac kcc_min min kcc
  wrdata kcc_{$scale}.txt kcc mag(c11) mag(c22) mag(c21) mag(c12)
  echo "neut = $scale"
end
op
print v(b1p) v(c1p) v(b2p) v(c2p) v(x1) v(x2) v(sense) v(ref)
let idac = i(vdac2)
let isupply = -i(vsup)
print idac isupply
.endc
.end
