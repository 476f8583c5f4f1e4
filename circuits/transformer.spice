* Centre-tapped transformer, lumped model with Q = 12 at 28 GHz

* lp and ls are end-to-end winding inductances. Every winding is split into two
* halves coupled by kh, and the primary and secondary halves couple by k, so the
* coupling matrix is positive definite and the differential coupling is exactly k.
* The kit has no inductor model, so ideal L, K, R and C are used here and only here.
.subckt transformer p1 p2 pct s1 s2 sct lp=300p ls=300p k=0.7 kh=0.4 q=12 f0=28g cc=5f cg=5f
.param lph={lp/(2*(1+kh))} lsh={ls/(2*(1+kh))}
.param rph={6.2832*f0*lph/q} rsh={6.2832*f0*lsh/q}

* primary halves
Lpa p1 pa {lph}
Rpa pa pct {rph}
Lpb pct pb {lph}
Rpb pb p2 {rph}

* secondary halves
Lsa s1 sa {lsh}
Rsa sa sct {rsh}
Lsb sct sb {lsh}
Rsb sb s2 {rsh}

* coupling
Kpp Lpa Lpb {kh}
Kss Lsa Lsb {kh}
Kpa Lpa Lsa {k}
Kpb Lpb Lsb {k}
Kx1 Lpa Lsb {k*kh}
Kx2 Lpb Lsa {k*kh}

* winding capacitance
Cc1 p1 s1 {cc}
Cc2 p2 s2 {cc}
Cg1 p1 0 {cg}
Cg2 p2 0 {cg}
Cg3 s1 0 {cg}
Cg4 s2 0 {cg}
.ends transformer
