* every stage net of the core but the stage-2 n feedback node
.subckt driver28_core b1p b1n c1p c1n b2p b2n c2p c2n vss
Cw0 b1p vss 10f
Cw1 b1n vss 10f
Cw2 c1p vss 8f
Cw3 c1n vss 8f
Cw4 xstage1_e1p vss 90f
Cw5 xstage1_e1n vss 90f
Cw6 xstage1_fp vss 6f
Cw7 xstage1_fn vss 6f
Cw8 b2p vss 12f
Cw9 b2n vss 12f
Cw10 c2p vss 9f
Cw11 c2n vss 9f
Cw12 xstage2_e2p vss 170f
Cw13 xstage2_e2n vss 170f
Cw14 xstage2_fp vss 6f
.ends driver28_core
