* Stage 1, neutralized pseudo-differential pair with its bias mirror

.subckt input_stage bp bn cp cn ct x1 vdd vss

* active halves
XQ1a1 cp bp vss vss npn13G2 Nx=1  ; 8 emitters at 0.25 mA, 2 mA a half
XQ1a2 cp bp vss vss npn13G2 Nx=1
XQ1a3 cp bp vss vss npn13G2 Nx=1
XQ1a4 cp bp vss vss npn13G2 Nx=1
XQ1a5 cp bp vss vss npn13G2 Nx=1
XQ1a6 cp bp vss vss npn13G2 Nx=1
XQ1a7 cp bp vss vss npn13G2 Nx=1
XQ1a8 cp bp vss vss npn13G2 Nx=1

XQ1b1 cn bn vss vss npn13G2 Nx=1  ; 8 emitters at 0.25 mA, 2 mA a half
XQ1b2 cn bn vss vss npn13G2 Nx=1
XQ1b3 cn bn vss vss npn13G2 Nx=1
XQ1b4 cn bn vss vss npn13G2 Nx=1
XQ1b5 cn bn vss vss npn13G2 Nx=1
XQ1b6 cn bn vss vss npn13G2 Nx=1
XQ1b7 cn bn vss vss npn13G2 Nx=1
XQ1b8 cn bn vss vss npn13G2 Nx=1

* neutralization, emitter tied to base
XN1a1 cn bp bp vss npn13G2 Nx=3  ; Nx 6 of 8, Cbc 75% of the active half
XN1a2 cn bp bp vss npn13G2 Nx=3
XN1b1 cp bn bn vss npn13G2 Nx=3  ; Nx 6 of 8, Cbc 75% of the active half
XN1b2 cp bn bn vss npn13G2 Nx=3

* desensitization
XRd bp bn vss rppd w=4u l=2.19u  ; shunt sets the gain, not rb or Cpi
XRc cp cn vss rppd w=4u l=2.04u  ; resistive load, gain tracks rppd
XCcb bp bn cap_cmim w=5.2u l=5.2u  ; tunes T1 for the input match

* bias mirror
XX11 x1 x1b vss vss npn13G2 Nx=1  ; 2 emitters against 16 in the stage
XX12 x1 x1b vss vss npn13G2 Nx=1
XRbx x1 x1b vss rppd w=1u l=5.88u  ; 8 ballasts, equal base drop
XRbl x1 ct vss rppd w=1u l=5.88u m=8  ; ballast, 8 units in parallel

* centre-tap damping
XCct ct ctd cap_cmim w=31.6u l=31.6u  ; short above 5 GHz
XRct ctd vss vss rppd w=20u l=0.88u  ; damps base common mode

.ends input_stage
