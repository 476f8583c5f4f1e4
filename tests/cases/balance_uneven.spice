* the n emitter carries 20 fF more plate to the substrate than the p emitter
.subckt core bp bn cp cn vss
X0 cp bp ep vss npn13G2 Nx=1
X1 cn bn en vss npn13G2 Nx=1
X2 ep en cap_cmim l=20u w=20u
Cw0 bp vss 10f
Cw1 bn vss 10f
Cw2 bp bn 2f
Cw3 cp vss 8e-15
Cw4 cn vss 8e-15
Cw5 ep vss 30f
Cw6 en vss 50f
Cw7 ep en 10f
.ends core
