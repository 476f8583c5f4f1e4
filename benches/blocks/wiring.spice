* Extracted wiring of the drawn core as lumped capacitors a side, from the sum of the coupling
* capacitors on each net of the extracted core (rf bench at tt on the retuned core), the mean of
* both sides. They are reached by their flattened names, because they are no
* core ports.
Cwb1p b1p 0 28.2f
Cwb1n b1n 0 28.2f
Cwc1p c1p 0 19.1f
Cwc1n c1n 0 19.1f
Cwb2p b2p 0 41.1f
Cwb2n b2n 0 41.1f
Cwc2p c2p 0 33.5f
Cwc2n c2n 0 33.5f
Cwe1p xcore.xstage1.e1p 0 87.1f
Cwe1n xcore.xstage1.e1n 0 87.1f
Cwe2p xcore.xstage2.e2p 0 59.4f
Cwe2n xcore.xstage2.e2n 0 59.4f
