* one wiring capacitor lost its value
.subckt driver28_core b1p b1n c1p c1n vss
Cw0 b1p vss 10f
Cw1 b1n vss
Cw2 c1p vss 8f
Cw3 c1n vss 8f
.ends driver28_core
