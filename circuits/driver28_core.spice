* Drawn core, both stages with supply decoupling

.subckt driver28_core b1p b1n ct1 c1p c1n b2p b2n ct2 c2p c2n x1 x2 sense ref vdd vss

Xstage1 b1p b1n c1p c1n ct1 x1 vdd vss input_stage
Xstage2 b2p b2n c2p c2n ct2 x2 sense ref vdd vss output_stage

* supply decoupling
* The supply tap takes 5 ohm and the centre taps 15 ohm, below the 25 to 50 ohm first
* planned. With higher values the shared vdd couples both stages' collector common mode
* and common-mode K falls below 1 near 50 GHz at fast_cold.
XCdd vdd vddd cap_cmim w=51.6u l=51.6u  ; with the bond wire, 3.6 GHz
XRdd vddd vss vss rppd w=40u l=0.5u  ; damping

.ends driver28_core
