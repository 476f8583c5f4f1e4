* Extracted wiring of the drawn core as lumped capacitors a side, from the sum of the coupling
* capacitors on each net of the extracted core, the mean of both sides. Stage 1 is from the core
* with X1 as four devices at the row ends, stage 2 from the rf bench at tt on the retuned core.
* The emitter nets are reached by their flattened names, because they are no core ports.
Cwb1p b1p 0 29.9f
Cwb1n b1n 0 29.9f
Cwc1p c1p 0 20.5f
Cwc1n c1n 0 20.5f
Cwb2p b2p 0 41.1f
Cwb2n b2n 0 41.1f
Cwc2p c2p 0 33.5f
Cwc2n c2n 0 33.5f
Cwe1p xcore.xstage1.e1p 0 101.6f
Cwe1n xcore.xstage1.e1n 0 101.6f
Cwe2p xcore.xstage2.e2p 0 59.4f
Cwe2n xcore.xstage2.e2n 0 59.4f
