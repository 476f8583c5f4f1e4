* driver28 stage gains at 28 GHz with gm held by the loop
.include corner.spice
.include ../../circuits/transformer.spice
.include ../../circuits/input_stage.spice
.include ../../circuits/output_stage.spice
.include ../../circuits/driver28_core.spice

* transformer choice
.param lp1=500p ls1=384p k1=0.8
.param lp2=415p ls2=199p k2=0.784
.param lp3=470p ls3=450p k3=0.8
.include tuning.spice

* differential drive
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
op
let irep = @q.xcore.xstage2.xq31.qnpn13g2[ic]+@q.xcore.xstage2.xq32.qnpn13g2[ic]
let ihalf1 = 8*@q.xcore.xstage1.xq1a1.qnpn13g2[ic]
let ihalf2 = 16*@q.xcore.xstage2.xq2a1.qnpn13g2[ic]
let rep_ratio = irep/(5*@iref[dc])
let dac_ua = 1e6*abs(i(vdac2))
let x2_headroom = v(vdd)-v(x2)
let replica_vcb = v(xcore.xstage2.rc)-v(xcore.xstage2.rb)
let stage2_vcb = v(c2p)-v(b2p)
print irep ihalf1 ihalf2 rep_ratio v(x1) v(x2) dac_ua
ac lin 1 28g 28g
let vb1 = v(b1p)-v(b1n)
let vb2 = v(b2p)-v(b2n)
let vout = v(rf_out_p)-v(rf_out_n)
let input_28 = db(vb1)
let stage1_28 = db(vb2/vb1)
let stage2_28 = db(vout/vb2)
let s21_28 = db(2*vout)
print input_28 stage1_28 stage2_28 s21_28
echo "figure dac_ua = $&op1.dac_ua"
echo "figure rep_ratio = $&op1.rep_ratio"
echo "figure ihalf1 = $&op1.ihalf1"
echo "figure ihalf2 = $&op1.ihalf2"
echo "figure x2_headroom = $&op1.x2_headroom"
echo "figure replica_vcb = $&op1.replica_vcb"
echo "figure stage2_vcb = $&op1.stage2_vcb"
echo "figure input_28 = $&input_28"
echo "figure stage1_28 = $&stage1_28"
echo "figure stage2_28 = $&stage2_28"
echo "figure s21_28 = $&s21_28"
.endc
.end
