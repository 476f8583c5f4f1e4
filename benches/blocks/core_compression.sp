* driver28 core compression at 28 GHz on estimated wire loads, stage by stage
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

* supply through the bond wire
Vsup vsup 0 {vdd}
Rbond vsup vbond 0.1
Lbond vbond vdd 0.5n

* source EMF stepped by 2 dB every 0.5 ns from -36 dBm, after 1 ns of bias
.param level=0.5n
Venv envelope 0 pwl(0 0 1n 0
+ {1n+0*level} 10m {1n+1*level} 10m {1n+1*level+10p} 12.6m {1n+2*level} 12.6m
+ {1n+2*level+10p} 15.9m {1n+3*level} 15.9m {1n+3*level+10p} 20m {1n+4*level} 20m
+ {1n+4*level+10p} 25.2m {1n+5*level} 25.2m {1n+5*level+10p} 31.7m {1n+6*level} 31.7m
+ {1n+6*level+10p} 39.9m {1n+7*level} 39.9m {1n+7*level+10p} 50.2m {1n+8*level} 50.2m
+ {1n+8*level+10p} 63.2m {1n+9*level} 63.2m {1n+9*level+10p} 79.6m {1n+10*level} 79.6m
+ {1n+10*level+10p} 100m {1n+11*level} 100m {1n+11*level+10p} 126m {1n+12*level} 126m
+ {1n+12*level+10p} 159m {1n+13*level} 159m {1n+13*level+10p} 200m {1n+14*level} 200m
+ {1n+14*level+10p} 252m {1n+15*level} 252m {1n+15*level+10p} 317m {1n+16*level} 317m)
Bsourcep sip 0 v=0.5*v(envelope)*sin(2*3.14159265*28e9*time)
Bsourcen sin 0 v=-0.5*v(envelope)*sin(2*3.14159265*28e9*time)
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

.options method=gear reltol=1e-4
.control
set noaskquit
save v(b1p) v(b1n) v(b2p) v(b2n) v(c1p) v(c1n) v(rf_out_p) v(rf_out_n) v(envelope)
tran 0.5p 9.5n 0 1p
let base1 = v(b1p)-v(b1n)
let collector1 = v(c1p)-v(c1n)
let base2 = v(b2p)-v(b2n)
let output = v(rf_out_p)-v(rf_out_n)
set wr_singlescale
linearize base1 collector1 base2 output envelope
wrdata compression.txt base1 collector1 base2 output envelope
.endc
.end
