* driver28 core noise at 28 GHz on estimated wire loads, with a breakdown by device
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

* supply through the bond wire
Vsup vsup 0 {vdd}
Rbond vsup vbond 0.1
Lbond vbond vdd 0.5n

* floating differential source; the 1 Mohm pair only gives it a DC level
Vsource sip sin dc 0 ac 1
Rfloatp sip 0 1meg
Rfloatn sin 0 1meg
Rinp sip rf_in_p 50
Rinn sin rf_in_n 50
Routp rf_out_p 0 50
Routn rf_out_n 0 50

XT1 rf_in_p rf_in_n t1ct b1p b1n ct1 transformer lp={lp1} ls={ls1} k={k1}
Xcore b1p b1n ct1 c1p c1n b2p b2n ct2 c2p c2n x1 x2 sense ref vdd 0 driver28_core
XT2 c1p c1n vdd b2p b2n ct2 transformer lp={lp2} ls={ls2} k={k2}
XT3 c2p c2n vdd rf_out_p rf_out_n 0 transformer lp={lp3} ls={ls3} k={k3}

* extracted wiring of the drawn core, lumped a side
.include wiring.spice

* simulation temperature, read for the source noise
Btemp celsius 0 v=temper
Rtemp celsius 0 1meg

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
let kelvin = v(celsius)+273.15
noise v(rf_out_p, rf_out_n) vsource lin 1 28g 28g 1
setplot noise1
let source = sqrt(4*1.380649e-23*op1.kelvin*100)
let nf = db(inoise_spectrum/source)
echo "figure nf_db = $&nf"
print all
.endc
.end
