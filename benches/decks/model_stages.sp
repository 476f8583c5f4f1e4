* driver28 model bench: 28 GHz gain of each stage and transformer at set bias currents, transistors
.include header.spice
.include cells.spice
.include levels.spice

* transformer choice, as in the top
.param lp1=500p ls1=384p k1=0.8
.param lp2=415p ls2=199p k2=0.784
.param lp3=470p ls3=450p k3=0.8

* supply through the bond wire
vsup vsup 0 {vdd}
lbond vsup vbond 0.5n
rbond vbond vdd 0.1
iiref ref 0 {iref}

* The bench sets the mirror reference currents that the DAC would give, so that each stage's
* current can move while the other's stays put.
ix1 vdd x1 dc @X1@
ix2 vdd x2 dc @X2@

* 1 V differential EMF through 100 ohm, 100 ohm load
vinp source_p 0 dc 0 ac 0.5
vinn source_n 0 dc 0 ac -0.5
rsp source_p rf_in_p 50
rsn source_n rf_in_n 50
xt1 rf_in_p rf_in_n t1_ct b1p b1n ct1 transformer lp={lp1} ls={ls1} k={k1}
xcore b1p b1n ct1 c1p c1n b2p b2n ct2 c2p c2n x1 x2 sense ref vdd 0 driver28_core
xt2 c1p c1n vdd b2p b2n ct2 transformer lp={lp2} ls={ls2} k={k2}
xt3 c2p c2n vdd rf_out_p rf_out_n 0 transformer lp={lp3} ls={ls3} k={k3}
rlp rf_out_p 0 50
rln rf_out_n 0 50

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
@POINTS@
.endc
.end
