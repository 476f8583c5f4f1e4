* four fingers of one unit, one drawn the other way round, and a switch on another gate
.subckt cell d g s vdd sw
X0 d g s vdd sg13_lv_pmos w=6u l=1u as=2p ad=1p ps=8u pd=4u pre_layout=0
X1 s g d vdd sg13_lv_pmos w=6u l=1u as=1p ad=2p ps=4u pd=8u pre_layout=0
X2 d g s vdd sg13_lv_pmos w=6u l=1u as=2p ad=1p ps=8u pd=4u pre_layout=0
X3 d g s vdd
+ sg13_lv_pmos w=6u l=1u as=2p ad=1p ps=8u pd=4u pre_layout=0
X4 d sw s vdd sg13_lv_pmos w=6u l=1u as=2p ad=1p ps=8u pd=4u pre_layout=0
X5 d g s vdd sg13_lv_pmos w=6u l=2u as=2p ad=1p ps=8u pd=4u pre_layout=0
X6 d g s vdd sg13_lv_pmos w=6u l=1u m=2 as=2p ad=1p ps=8u pd=4u pre_layout=0
Cw0 d s 1.5e-15
.ends cell
