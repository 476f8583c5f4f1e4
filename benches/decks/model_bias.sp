* driver28 model bench: DAC, mirror and replica currents against code, transistors
.include header.spice
.include cells.spice
.include levels.spice

* transformer choice, as in the top
.param lp1=500p ls1=384p k1=0.8
.param lp2=415p ls2=199p k2=0.784
.param lp3=470p ls3=450p k3=0.8

* one supply a current to be read
vdac vdd_dac 0 {vdd}
vcore vdd_core 0 {vdd}
vcollector1 vdd_collector1 0 {vdd}
vcollector2 vdd_collector2 0 {vdd}
iiref iref 0 {iref}

* the swept code drives the DAC input pins as logic levels
vcode code 0 0
bcode4 code4 0 v={vdd * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))}
bcode3 code3 0 v={vdd * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))}
bcode2 code2 0 v={vdd * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))}
bcode1 code1 0 v={vdd * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))}
bcode0 code0 0 v={vdd * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))}
vce compare_enable 0 {vdd}

xdac code0 code1 code2 code3 code4 compare_enable dac_x1 dac_x2 iref dac_ref vdd_dac 0 bias_dac
vmeter1 dac_x1 x1 0
vmeter2 dac_x2 x2 0
vmeterref ref dac_ref 0

* signal path, 100 ohm differential at both ports
rsp rf_in_p 0 50
rsn rf_in_n 0 50
xt1 rf_in_p rf_in_n t1_ct b1p b1n ct1 transformer lp={lp1} ls={ls1} k={k1}
xcore b1p b1n ct1 c1p c1n b2p b2n ct2 c2p c2n x1 x2 sense ref vdd_core 0 driver28_core
xt2 c1p c1n vdd_collector1 b2p b2n ct2 transformer lp={lp2} ls={ls2} k={k2}
xt3 c2p c2n vdd_collector2 rf_out_p rf_out_n 0 transformer lp={lp3} ls={ls3} k={k3}
rlp rf_out_p 0 50
rln rf_out_n 0 50

* SPARSE, although KLU ran this sweep in 7 to 15 s against about 180 s with every current within
* 1e-7 at the five corners: with KLU ngspice aborted ("malloc(): unsorted double linked list
* corrupted") after gmin stepping at 1.26 V and 85 C in each of three temperature records and at
* seed 3 of the mismatch record, where SPARSE runs through
.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames

* search state first, then the state after calibration with the half-unit cells on
dc vcode 0 31 1
let dac_x1 = i(vmeter1)
let dac_x2 = i(vmeter2)
let stage1 = -i(vcollector1)
let stage2 = -i(vcollector2)
let reference = i(vmeterref)
let pin = v(iref)
let replica = -i(vcore) - reference
let replica_drop = v(vdd_core) - v(sense)
let reference_drop = v(vdd_core) - v(ref)
wrdata bias_search.txt dac_x1 dac_x2 stage1 stage2 replica replica_drop reference_drop reference pin

alter vce dc=0
dc vcode 0 31 1
let dac_x1 = i(vmeter1)
let dac_x2 = i(vmeter2)
let stage1 = -i(vcollector1)
let stage2 = -i(vcollector2)
let reference = i(vmeterref)
let pin = v(iref)
let replica = -i(vcore) - reference
let replica_drop = v(vdd_core) - v(sense)
let reference_drop = v(vdd_core) - v(ref)
wrdata bias_held.txt dac_x1 dac_x2 stage1 stage2 replica replica_drop reference_drop reference pin
.endc
.end
