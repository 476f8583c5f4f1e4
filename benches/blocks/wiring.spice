* Extracted wiring of the drawn core as lumped capacitors a side, from the sum of the coupling
* capacitors on each net of the extracted core (rf bench at tt, commit cac2007). The emitter nets
* take the mean of both sides. They are reached by their flattened names, because they are no
* core ports.
Cwb1p b1p 0 29.8f
Cwb1n b1n 0 29.8f
Cwc1p c1p 0 19.8f
Cwc1n c1n 0 19.8f
Cwb2p b2p 0 42.7f
Cwb2n b2n 0 42.7f
Cwc2p c2p 0 34.2f
Cwc2n c2n 0 34.2f
Cwe1p xcore.xstage1.e1p 0 99f
Cwe1n xcore.xstage1.e1n 0 99f
Cwe2p xcore.xstage2.e2p 0 184f
Cwe2n xcore.xstage2.e2n 0 184f
