* Stage 1, neutralized pseudo-differential pair with its bias mirror

.subckt input_stage bp bn cp cn ct x1 vdd vss

* active halves
XQ1a1 cp bp e1p vss npn13G2 Nx=1  ; 8 emitters at 0.22 mA, 1.77 mA a half
XQ1a2 cp bp e1p vss npn13G2 Nx=1
XQ1a3 cp bp e1p vss npn13G2 Nx=1
XQ1a4 cp bp e1p vss npn13G2 Nx=1
XQ1a5 cp bp e1p vss npn13G2 Nx=1
XQ1a6 cp bp e1p vss npn13G2 Nx=1
XQ1a7 cp bp e1p vss npn13G2 Nx=1
XQ1a8 cp bp e1p vss npn13G2 Nx=1

XQ1b1 cn bn e1n vss npn13G2 Nx=1  ; 8 emitters at 0.22 mA, 1.77 mA a half
XQ1b2 cn bn e1n vss npn13G2 Nx=1
XQ1b3 cn bn e1n vss npn13G2 Nx=1
XQ1b4 cn bn e1n vss npn13G2 Nx=1
XQ1b5 cn bn e1n vss npn13G2 Nx=1
XQ1b6 cn bn e1n vss npn13G2 Nx=1
XQ1b7 cn bn e1n vss npn13G2 Nx=1
XQ1b8 cn bn e1n vss npn13G2 Nx=1

* emitter degeneration, one unit a device, shorted differentially
XRe1a1 e1p vss vss rppd w=2.22u l=1.58u  ; 216 ohm, 48 mV at 0.22 mA
XRe1a2 e1p vss vss rppd w=2.22u l=1.58u
XRe1a3 e1p vss vss rppd w=2.22u l=1.58u
XRe1a4 e1p vss vss rppd w=2.22u l=1.58u
XRe1a5 e1p vss vss rppd w=2.22u l=1.58u
XRe1a6 e1p vss vss rppd w=2.22u l=1.58u
XRe1a7 e1p vss vss rppd w=2.22u l=1.58u
XRe1a8 e1p vss vss rppd w=2.22u l=1.58u
XRe1b1 e1n vss vss rppd w=2.22u l=1.58u
XRe1b2 e1n vss vss rppd w=2.22u l=1.58u
XRe1b3 e1n vss vss rppd w=2.22u l=1.58u
XRe1b4 e1n vss vss rppd w=2.22u l=1.58u
XRe1b5 e1n vss vss rppd w=2.22u l=1.58u
XRe1b6 e1n vss vss rppd w=2.22u l=1.58u
XRe1b7 e1n vss vss rppd w=2.22u l=1.58u
XRe1b8 e1n vss vss rppd w=2.22u l=1.58u

* Ce1 is drawn as two halves with opposite plates, so both emitters carry the same
* bottom-plate load to the substrate. Together they are the 3.7 pF that shorts the
* emitters differentially at 28 GHz.
XCe1a e1p e1n cap_cmim w=50u l=25u  ; left units, bottom plate on e1n
XCe1b e1n e1p cap_cmim w=50u l=25u  ; right units, bottom plate on e1p

* neutralization, emitter tied to base
XN1a1 cn bp bp vss npn13G2 Nx=3  ; Nx 6 of 8, Cbc 75% of the active half
XN1a2 cn bp bp vss npn13G2 Nx=3
XN1b1 cp bn bn vss npn13G2 Nx=3  ; Nx 6 of 8, Cbc 75% of the active half
XN1b2 cp bn bn vss npn13G2 Nx=3

* desensitization
* Collector-to-base feedback replaces the 160 ohm base shunt, which gave a fifth of the
* output noise. The feedback resistor sets the same input resistance with far less noise.
XRfp cp fp vss rppd w=2u l=2.78u  ; 396 ohm, input match and gain
XCfp fp bp cap_cmim w=20u l=20u  ; DC block, 0.6 pF
XRfn cn fn vss rppd w=2u l=2.78u  ; 396 ohm, input match and gain
XCfn fn bn cap_cmim w=20u l=20u  ; DC block, 0.6 pF
XRc cp cn vss rppd w=2u l=3.85u  ; 535 ohm load
XCcb bp bn cap_cmim w=5.65u l=5.65u  ; tunes T1 for the input match

* bias mirror
* X1 runs at more than twice the stage density with a smaller drop. Stage 1 then rises with
* the npn emitter resistance and falls with the rppd sheet resistance, as its gain needs. The
* kit draws one area factor an instance, so X1 is four instances to average it.
XX11 x1 x1b x1e1 vss npn13G2 Nx=1  ; four emitters at 0.5 mA, each its own area draw
XX12 x1 x1b x1e2 vss npn13G2 Nx=1
XX13 x1 x1b x1e3 vss npn13G2 Nx=1
XX14 x1 x1b x1e4 vss npn13G2 Nx=1
XRx11 x1e1 vss vss rppd w=14u l=1.58u  ; 34 ohm each
XRx12 x1e2 vss vss rppd w=14u l=1.58u
XRx13 x1e3 vss vss rppd w=14u l=1.58u
XRx14 x1e4 vss vss rppd w=14u l=1.58u
XRbx x1 x1b vss rppd w=1u l=5.88u m=4  ; equal base drop
XRbl x1 ct vss rppd w=1u l=5.88u m=8  ; ballast, 8 units in parallel

* centre-tap damping
XCct ct ctd cap_cmim w=31.6u l=31.6u  ; short above 5 GHz
XRct ctd vss vss rppd w=20u l=0.88u  ; damps base common mode

.ends input_stage
