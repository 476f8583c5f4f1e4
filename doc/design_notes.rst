Design notes
============

Each failure met while building the first whole circuit, with its cause and fix. Figures
name the deck and corner that gave them.

RF path
-------

Input match at -3 dB
  T1 could not resonate the 54 fF differential input of stage 1 within 500 pH at k = 0.7,
  so S11 was -3 dB (benches/blocks/core_sparams.sp, tt). We raised k to 0.8, set the
  windings to 500 and 480 pH, and added a 40 fF cap_cmim across the bases and a 160 ohm
  rppd base shunt. S11 is now -15 dB at tt.

Differential K below 1 at neut = 0.8
  With the neutralization 20% low, K fell to -6 between 19 and 25 GHz. The stage-2 base
  shunt was 120 ohm or more, which left the under-neutralized stage with a high-impedance
  base termination. A 100 ohm shunt fixed it (K at least 7.8 at tt over neut 0.8 to 1.2,
  signoff run).

Stage-1 gain at fixed gm moved 1.46 dB over the corners
  With only the base shunt, the T2 load followed the devices. A 150 ohm rppd shunt across
  the stage-1 collectors makes the load track rppd, and the spread is now 0.56 dB
  (benches/blocks/stage_gain.sp, five corners).

Common-mode K of 0.57 to 0.96 near 43 to 51 GHz
  With 35 ohm damping the shared vdd tap coupled both stages' collector common mode
  (worst at fast_cold). The centre taps now take 15 ohm and the supply tap 5 ohm, below
  the 25 to 50 ohm first planned, and common-mode K is at least 1.5.

A block bench simulated a stale netlist
  ngspice resolves a relative .include against the working folder before the deck's own
  folder, so a run picked up an old copy. The block benches now run in
  build/blocks/DECK/CORNER, where that path does not exist.

Stage bias under mismatch
-------------------------

Gain spread of 15.1 to 18.4 dB over eight seeds at tt
  The loop fixed the replica's current only, and each stage's current followed the area
  factors of the two-instance replica and mirror references, with emitters on vss. Mismatch
  on one group at a time (benches/blocks/gain_mismatch.sp, tt) gave 1.20 dB of sigma from
  the replica and 0.79 dB from the mirror references. Every stage device, mirror reference
  and replica device now has its own 240 ohm rppd emitter resistor (60 mV at 0.25 mA), so the
  currents follow resistor ratios and an area error is divided by about 3.3. The sigma is
  now 0.60 dB at tt. What remains is mostly the DAC step, because both stages still have a
  gain proportional to gm at 28 GHz.

Differential K of -0.65 with an emitter bypass of 2.3 pF
  The emitter resistors are bypassed differentially at 28 GHz, from e2p to e2n. With a
  40 um cap_cmim on stage 2, the capacitive emitter load gave the under-neutralized stage a
  negative input resistance, and K fell to -0.65 at fast_cold with neut 0.8
  (benches/blocks/core_sparams.sp). A 60 um cap (5.3 pF) brings it to 3.9, and stage 1 uses
  50 um (3.7 pF).

K below 1 with stage 1 degenerated at 28 GHz
  We first left the stage-1 emitter resistors unbypassed, so that the degeneration would also
  be the stage's desensitization. That cost about 8 dB of stage-1 gain, and without the
  collector shunt K fell to -3.5 at tt with neut 0.8. With a 250 ohm collector shunt, a
  250 ohm base shunt and a 40 mV drop, K was 1.7 at tt but -3.3 at fast_cold, and S21 was
  13.0 to 13.6 dB. Stage 1 is now bypassed like stage 2 (benches/blocks/core_sparams.sp).

Passband moves with the npn13G2 corner
  Sdd21 at neut 1.0 peaks near 26 GHz at slow_hot and near 30 GHz at fast_cold, whatever the
  transformer values, collector shunt and tuning capacitors (two grids of 81 and 72 points on
  benches/blocks/core_sparams.sp at tt, slow_hot and fast_cold). With the hbt corner alone set
  to wcs the tt peak moves from 32.0 to 30.5 GHz, and with the cap corner alone it stays, so the
  shift comes from the device capacitances. The best worst-case ripple over 26 to 30 GHz was
  1.22 dB. This is still open.

Ngspice abort after the code sweep
  The gain-under-mismatch deck altered the code source right after the DC sweep. For some
  seeds, and for the nominal run too, ngspice then read freed memory and aborted. A `reset`
  between the sweep and the AC run avoids it.

Bias and calibration
--------------------

Comparator decided the same side at +4.4 and -4.4 mV
  The NAND SR latch loaded the two StrongARM output nodes by amounts that depend on the
  held state, a systematic offset of several mV. The nodes are now buffered by inverters
  into a NOR latch, and +-0.5 mV decides correctly.

Comparator offset sigma of 4.6 mV
  Short latch devices (4u/0.13u) and a strong tail left the input pair at about 0.65 V of
  overdrive, so latch mismatch reached the input through little pair gain. Latch devices
  of 8u/0.5u and 4u/0.5u and a weak 1u/1u tail bring the sigma to 0.92 mV over 8 seeds
  (benches/blocks/comparator_offset.sp, tt).

DAC off by a third of an LSB 50 ns after a full-scale step
  About 12 pF of unit gates on the bias line behind a one-unit diode gave a 36 ns time
  constant, kicked by the switched drains. Units of L = 0.5 um and a two-unit diode bring
  the error to 1.2% of an LSB at 50 ns at worst (benches/blocks/dac_code.sp, slow_hot).

DAC range off centre
  With N0 = 12 and Iu near 22 uA, fast_cold calibrated to code 3 and slow_hot to 23
  (function bench, no mismatch), while npn mismatch moves the code by about 9% of the
  units (2 codes sigma at tt over 8 seeds). Fast_cold seeds would fall below code 2.
  N0 = 6 with Iu near 26 uA puts fast_cold at code 7, tt at 13 and slow_hot at 23.

Logic and benches
-----------------

ngspice hangs when the d_cosim image is missing
  It prints "Unable to open input file" and a port-count mismatch and then makes no
  progress. Every bench links the image into its run folder under a lower-case name and
  stops before ngspice when the image is absent.

Common-mode kick read as a growing mode
  The first kick bench took the pre-kick level at 55 ps, while the current pulse starts
  at 50 ps, so a level already moved by the kick made a decaying response read 1.04.
  The level is taken before 50 ps, and the same run then reads below 0.002 at tt.

DAC bench loaded by a stale copy of the mirrors
  The DAC block bench carried its own copy of the mirror references and stage bases, which
  still had the sizes of an earlier plan (Nx=4 and Nx=8 halves, other ballasts). It now
  loads the DAC with the core and its transformers, so it cannot drift from the circuit.
  The currents moved by less than 0.1%.

Compression sweep gave gains 80 dB apart
  The first compression deck ran one transient for each input level, each from its own
  operating point. Those points did not repeat (ngspice reported a NaN in the npn13G2
  temperature limiter), and a loop counter made with `let` was lost when each transient
  opened a new plot. The sweep is now one transient: the supply ramps, the bias settles
  for 60 ns, and the source amplitude steps up 2 dB every nanosecond. OP1dB is 1.4 dBm at
  tt (signoff sim, compression bench).

Neutralization parameter clash in a test deck
  A `.param z0` clashed with the z0 keyword of the port sources and broke the `.sp`
  analysis. The parameter was removed.
