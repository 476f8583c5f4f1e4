* Stage 2, neutralized pair, mirror, replica and sense resistors

.subckt output_stage bp bn cp cn ct x2 sense ref vdd vss

* active halves
XQ2a1 cp bp e2p vss npn13G2 Nx=1  ; 16 emitters at 0.25 mA, 4 mA a half
XQ2a2 cp bp e2p vss npn13G2 Nx=1
XQ2a3 cp bp e2p vss npn13G2 Nx=1
XQ2a4 cp bp e2p vss npn13G2 Nx=1
XQ2a5 cp bp e2p vss npn13G2 Nx=1
XQ2a6 cp bp e2p vss npn13G2 Nx=1
XQ2a7 cp bp e2p vss npn13G2 Nx=1
XQ2a8 cp bp e2p vss npn13G2 Nx=1
XQ2a9 cp bp e2p vss npn13G2 Nx=1
XQ2a10 cp bp e2p vss npn13G2 Nx=1
XQ2a11 cp bp e2p vss npn13G2 Nx=1
XQ2a12 cp bp e2p vss npn13G2 Nx=1
XQ2a13 cp bp e2p vss npn13G2 Nx=1
XQ2a14 cp bp e2p vss npn13G2 Nx=1
XQ2a15 cp bp e2p vss npn13G2 Nx=1
XQ2a16 cp bp e2p vss npn13G2 Nx=1

XQ2b1 cn bn e2n vss npn13G2 Nx=1  ; 16 emitters at 0.25 mA, 4 mA a half
XQ2b2 cn bn e2n vss npn13G2 Nx=1
XQ2b3 cn bn e2n vss npn13G2 Nx=1
XQ2b4 cn bn e2n vss npn13G2 Nx=1
XQ2b5 cn bn e2n vss npn13G2 Nx=1
XQ2b6 cn bn e2n vss npn13G2 Nx=1
XQ2b7 cn bn e2n vss npn13G2 Nx=1
XQ2b8 cn bn e2n vss npn13G2 Nx=1
XQ2b9 cn bn e2n vss npn13G2 Nx=1
XQ2b10 cn bn e2n vss npn13G2 Nx=1
XQ2b11 cn bn e2n vss npn13G2 Nx=1
XQ2b12 cn bn e2n vss npn13G2 Nx=1
XQ2b13 cn bn e2n vss npn13G2 Nx=1
XQ2b14 cn bn e2n vss npn13G2 Nx=1
XQ2b15 cn bn e2n vss npn13G2 Nx=1
XQ2b16 cn bn e2n vss npn13G2 Nx=1

* emitter degeneration, one unit a device, shorted differentially
XRe2a1 e2p vss vss rppd w=3.8u l=1.58u  ; 126 ohm, unbypassed, 32 mV at 0.25 mA
XRe2a2 e2p vss vss rppd w=3.8u l=1.58u
XRe2a3 e2p vss vss rppd w=3.8u l=1.58u
XRe2a4 e2p vss vss rppd w=3.8u l=1.58u
XRe2a5 e2p vss vss rppd w=3.8u l=1.58u
XRe2a6 e2p vss vss rppd w=3.8u l=1.58u
XRe2a7 e2p vss vss rppd w=3.8u l=1.58u
XRe2a8 e2p vss vss rppd w=3.8u l=1.58u
XRe2a9 e2p vss vss rppd w=3.8u l=1.58u
XRe2a10 e2p vss vss rppd w=3.8u l=1.58u
XRe2a11 e2p vss vss rppd w=3.8u l=1.58u
XRe2a12 e2p vss vss rppd w=3.8u l=1.58u
XRe2a13 e2p vss vss rppd w=3.8u l=1.58u
XRe2a14 e2p vss vss rppd w=3.8u l=1.58u
XRe2a15 e2p vss vss rppd w=3.8u l=1.58u
XRe2a16 e2p vss vss rppd w=3.8u l=1.58u
XRe2b1 e2n vss vss rppd w=3.8u l=1.58u
XRe2b2 e2n vss vss rppd w=3.8u l=1.58u
XRe2b3 e2n vss vss rppd w=3.8u l=1.58u
XRe2b4 e2n vss vss rppd w=3.8u l=1.58u
XRe2b5 e2n vss vss rppd w=3.8u l=1.58u
XRe2b6 e2n vss vss rppd w=3.8u l=1.58u
XRe2b7 e2n vss vss rppd w=3.8u l=1.58u
XRe2b8 e2n vss vss rppd w=3.8u l=1.58u
XRe2b9 e2n vss vss rppd w=3.8u l=1.58u
XRe2b10 e2n vss vss rppd w=3.8u l=1.58u
XRe2b11 e2n vss vss rppd w=3.8u l=1.58u
XRe2b12 e2n vss vss rppd w=3.8u l=1.58u
XRe2b13 e2n vss vss rppd w=3.8u l=1.58u
XRe2b14 e2n vss vss rppd w=3.8u l=1.58u
XRe2b15 e2n vss vss rppd w=3.8u l=1.58u
XRe2b16 e2n vss vss rppd w=3.8u l=1.58u
* The stage-2 emitters are left unbypassed. The gain is then set by the port load over the
* emitter resistors, so it falls with the rppd corner where stage 1 rises, and the npn
* emitter resistance is a third of what it was in the gain.

* neutralization, emitter tied to base
XN2a1 cn bp bp vss npn13G2 Nx=6  ; Nx 13 of 16, Cbc 81% of the active half
XN2a2 cn bp bp vss npn13G2 Nx=7
XN2b1 cp bn bn vss npn13G2 Nx=6  ; Nx 13 of 16, Cbc 81% of the active half
XN2b2 cp bn bn vss npn13G2 Nx=7

* desensitization
* The output match comes mostly from collector-to-base feedback. A 200 ohm collector shunt
* alone took half of the signal current and left OP1dB near -8 dBm.
XRfp cp fp vss rppd w=2u l=2.63u  ; 376 ohm, output match
XCfp fp bp cap_cmim w=20u l=20u  ; DC block, 0.6 pF
XRfn cn fn vss rppd w=2u l=2.63u  ; 376 ohm, output match
XCfn fn bn cap_cmim w=20u l=20u  ; DC block, 0.6 pF
XRc cp cn vss rppd w=2u l=10.52u  ; 1.40 kohm, damps the output tank for the ripple
XCc2 cp cn cap_cmim w=2.59u l=2.59u  ; 10 fF, centres the output match at 28 GHz

* bias mirror
* X2 runs at a third of the replica's density with a larger drop. A slow npn corner then
* lowers the replica against X2, so the loop raises the DAC current and stage 1 with it.
XX21 x2 x2b x2e vss npn13G2 Nx=1  ; 6 emitters at 83 uA
XX22 x2 x2b x2e vss npn13G2 Nx=1
XX23 x2 x2b x2e vss npn13G2 Nx=1
XX24 x2 x2b x2e vss npn13G2 Nx=1
XX25 x2 x2b x2e vss npn13G2 Nx=1
XX26 x2 x2b x2e vss npn13G2 Nx=1
XRx21 x2e vss vss rppd w=1u l=2.83u  ; 805 ohm, same base voltage as the replica
XRx22 x2e vss vss rppd w=1u l=2.83u
XRx23 x2e vss vss rppd w=1u l=2.83u
XRx24 x2e vss vss rppd w=1u l=2.83u
XRx25 x2e vss vss rppd w=1u l=2.83u
XRx26 x2e vss vss rppd w=1u l=2.83u
XRbx x2 x2b vss rppd w=1u l=5.88u  ; 16 ballasts, equal base drop
XRbl x2 ct vss rppd w=1u l=5.88u m=16  ; ballast, 16 units in parallel

* centre-tap damping
XCct ct ctd cap_cmim w=31.6u l=31.6u  ; short above 5 GHz
XRct ctd vss vss rppd w=20u l=0.88u  ; damps base common mode

* replica, one eighth of a half
XQ31 rc rb re vss npn13G2 Nx=1  ; one eighth of a half
XQ32 rc rb re vss npn13G2 Nx=1
XRe31 re vss vss rppd w=3.8u l=1.58u  ; equal emitter drop
XRe32 re vss vss rppd w=3.8u l=1.58u
XRrb x2 rb vss rppd w=1u l=5.88u  ; as XRbx, equal base drop

* sense and reference resistors
XRrep vdd rc vss rppd w=2u l=2.81u  ; Rrep, 400 ohm
XRs1 rc s1 vss rppd w=2u l=2.81u  ; equal 2 kohm at both comparator inputs
XRs2 s1 s2 vss rppd w=2u l=2.81u
XRs3 s2 s3 vss rppd w=2u l=2.81u
XRs4 s3 sense vss rppd w=2u l=2.81u
XRr1 vdd r1 vss rppd w=2u l=2.81u  ; Rref, five units
XRr2 r1 r2 vss rppd w=2u l=2.81u
XRr3 r2 r3 vss rppd w=2u l=2.81u
XRr4 r3 r4 vss rppd w=2u l=2.81u
XRr5 r4 ref vss rppd w=2u l=2.81u

.ends output_stage
