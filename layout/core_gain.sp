* driver28_core S21 at 28 GHz between its three transformers, bias held by an ideal loop

* transformers as in the top level
.param lp1=500p ls1=384p k1=0.8
.param lp2=415p ls2=199p k2=0.784
.param lp3=470p ls3=450p k3=0.8

* supply through the bond wire
Vsup vsup 0 {vdd}
Rbond vsup vbond 0.1
Lbond vbond vdd 0.5n

* 50 ohm a side, differential drive
Vinp sip 0 dc 0 ac 0.5
Rinp sip rf_in_p 50
Vinn sin 0 dc 0 ac -0.5
Rinn sin rf_in_n 50
Routp rf_out_p 0 50
Routn rf_out_n 0 50

XT1 rf_in_p rf_in_n t1ct b1p b1n ct1 transformer lp={lp1} ls={ls1} k={k1}
Xcore b1p b1n ct1 c1p c1n b2p b2n ct2 c2p c2n x1 x2 sense ref vdd 0 driver28_core
XT2 c1p c1n vdd b2p b2n ct2 transformer lp={lp2} ls={ls2} k={k2}
XT3 c2p c2n vdd rf_out_p rf_out_n 0 transformer lp={lp3} ls={ls3} k={k3}

* The loop drives both mirrors until the sense drop equals the reference drop, as the
* calibration does to within one LSB.
Iref ref 0 {iref}
Eerr err 0 sense ref 1000
Rlpf err lpf 1meg
Clpf lpf 0 1u
Gdac 0 dac lpf 0 1m
Vdac2 dac x2 0
Fdac1 0 x1 Vdac2 4  ; the X1 array is four times the X2 array

.control
op
let bias_ua = abs(i(vdac2))*1e6
ac lin 1 28g 28g
let s21_db = db(2*(v(rf_out_p)-v(rf_out_n)))
let stage1_db = db((v(b2p)-v(b2n))/(v(b1p)-v(b1n)))
let stage2_db = db((v(rf_out_p)-v(rf_out_n))/(v(b2p)-v(b2n)))
print s21_db stage1_db stage2_db
print op1.bias_ua
.endc
.end
