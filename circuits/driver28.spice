* driver28 top: three transformers around the core, bias DAC and comparator

.subckt driver28 rf_in_p rf_in_n rf_out_p rf_out_n vdd vss iref clk code0 code1 code2 code3 code4 compare_enable replica_high

* signal path
XT1 rf_in_p rf_in_n t1_ct b1p b1n ct1 transformer lp=500p ls=384p k=0.8  ; resonates the stage-1 input
XT2 c1p c1n vdd b2p b2n ct2 transformer lp=415p ls=199p k=0.784  ; interstage, flat 26 to 30 GHz on the extracted core
XT3 c2p c2n vdd rf_out_p rf_out_n vss transformer lp=470p ls=450p k=0.8  ; with the stage-2 feedback, 100 ohm back at the output
Xcore b1p b1n ct1 c1p c1n b2p b2n ct2 c2p c2n x1 x2 sense ref vdd vss driver28_core

* bias and calibration
Xdac code0 code1 code2 code3 code4 compare_enable x1 x2 iref ref vdd vss bias_dac
Xcomparator sense ref clk compare_enable replica_high vdd vss strongarm

.ends driver28
