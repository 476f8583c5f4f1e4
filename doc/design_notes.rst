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
  1.22 dB. The peak still moves by about 1.5 GHz either way, and the passband is now flat
  enough to hold 28 GHz anyway (see Passband, output match and noise below).

Ngspice abort after the code sweep
  The gain-under-mismatch deck altered the code source right after the DC sweep. For some
  seeds, and for the nominal run too, ngspice then read freed memory and aborted. A `reset`
  between the sweep and the AC run avoids it.

Passband, output match and noise
--------------------------------

The RF path is now tuned on the extracted wiring of the drawn core, carried as lumped
capacitors in the block decks (b1 18.5, c1 17, b2 28.6 and c2 25 fF a side, 20 fF on each
emitter net). Stage 2 is loaded by a 200 ohm rppd across its collectors (XRc), which sets the
output match through T3 (500 and 400 pH, k = 0.8) and lowers the Q of the output tank. Stage 1
takes its input resistance from 450 ohm collector-to-base rppd feedback on each side (XRfp,
XRfn, with 0.6 pF cap_cmim DC blocks), which replaced the 160 ohm base shunt. T2 (450 and
180 pH, k = 0.75) puts the stage-1 response near 29 GHz, above the stage-2 response, so the two
stagger-tuned stages give a flat top that still covers 26 to 30 GHz when the npn corner moves
the peak between 26.5 and 29.75 GHz. The figures are in the block bench document (Passband on
the extracted wiring).

Ripple of 1.36 dB and output match of -1.9 dB on the extracted wiring
  With the extracted capacitances in place, every tank moved down and Sdd21 at neut 1.0 had
  1.36 dB of ripple at tt, while Sdd22 stayed near -2 dB because nothing but the transformer
  loss loaded the stage-2 collectors (benches/blocks/tune.py with passband.sp, tt). A grid over
  the T3 windings, k3 and a stage-2 collector shunt showed that a 500 pH T3 primary was needed
  for an output match of -6 dB at every corner, and that it put stage 2 near 27 GHz. A second
  grid over T2 then staggered stage 1 above it. With the 200 ohm shunt the ripple is at most
  0.68 dB and Sdd22 at most -8.2 dB over tt, slow_hot and fast_cold and the two other corners.
  The retuning costs about 3.5 dB of S21 at tt, which the specification's 11 dB leaves room for.

Ripple of 1.04 dB at slow_hot with the latest extracted wiring
  The core drawn with bypass units over the rows has more wiring (b1 19.7, c1 19.4, b2 31,
  c2 30 fF, 75 to 130 fF on the emitter nets), and with T2 at 500 and 200 pH the slow_hot peak
  fell to 26 GHz and the ripple rose to 1.04 dB. T2 at 450 and 180 pH centres the passband
  between the two sets of loads (0.68 and 0.89 dB of ripple at worst). Both sets are lumped
  estimates until the extracted core of this circuit is simulated.

Noise figure of 7.4 dB from the stage-1 base shunt
  The .noise breakdown at 28 GHz (benches/blocks/core_noise.sp, tt) gave the 160 ohm stage-1
  base shunt 22% of the output noise, the stage-1 devices 33% and the source only 18%
  (NF 7.40 dB). A shunt that sets the input resistance adds its full current noise at the
  input, while a feedback resistor of the same input resistance is several times larger and
  adds far less. Three attempts were run, each on the same wiring and tuning:

  .. list-table::
     :header-rows: 1

     * - change
       - NF at tt (dB)
       - S21, worst of tt, slow_hot, fast_cold (dB)
       - ripple, worst (dB)
       - S11, worst (dB)
       - K, worst
     * - base shunt 240, 320 and 480 ohm
       - 6.25, 5.61, 4.91
       - 15.05, 15.65, 16.33
       - 1.06, 1.21, 1.43
       - -10.6, -9.5, -8.1
       - 41, 35, 28
     * - base shunt removed
       - 3.28
       - 17.93
       - 1.96
       - -1.8
       - 6.6
     * - collector-to-base feedback 300, 450 and 600 ohm, no base shunt
       - 5.90, 5.05, 4.61
       - 12.92, 14.41, 15.21
       - 0.67, 0.77, 0.97
       - -12.5, -10.5, -9.2
       - 18.9, 18.8, 18.8

  A larger shunt raises the stage-1 Q, so the ripple and the input match fail before the noise
  figure reaches 6 dB. The feedback keeps the input damped, and 450 ohm gives 5.05 dB with the
  T2 of that run and 5.08 dB with the final T2. The source now takes 31% of the output noise.

Gain lost to the emitter bypass loop
  Capacitance-only extraction cannot show the inductance of the loop from the p emitters
  through XCe1 or XCe2 to the n emitters, and the gain falls with it. With the earlier tuning,
  10 pH in each plate lead of a single bypass cap cost 1.4 dB at tt. The lower-Q tuning loses
  0.83 dB at tt and 0.91 dB at slow_hot for 10 pH in each plate lead of the whole cap, and
  S21 stays at 13.3 dB or more at every corner. The following runs were made on the tuning
  before the stage-1 feedback, which lost 0.93 dB at tt. Stage 2 takes most of the loss
  (0.70 dB when only XCe2 has the inductance). The same 10 pH in each lead of 8 and 16
  parallel units, one for each device column, costs only 0.04 dB, because the units divide
  the loop inductance. A 120 ohm emitter resistor instead of 240 ohm moved the gain by 0.01 dB
  and the loss by 0.07 dB, because the resistors are far above the loop reactance (1.8 ohm at
  10 pH), so a smaller emitter drop does not help. The schematic keeps one XCe1 and one XCe2, because LVS merges
  parallel cap_cmim by area and the drawn units add up to the same area.

Gain at the crossings of the ranges
  The calibrated gain at 28 GHz (benches/blocks/gain_mismatch.sp through tune.py, real DAC at
  the closest code) is 12.74 dB with slow transistors and fast passives at 1.14 V and -20 C,
  2.28 dB below the 15.02 dB at tt, and 16.64 dB with fast transistors and slow passives at
  1.26 V and 85 C, 1.62 dB above it. At the five corners the rppd corner follows the npn13G2
  corner and the two errors cancel, while at these crossings they add. The circuit before this
  retuning gave -2.15 and +1.54 dB on the same wiring. The stage-2 collector shunt makes stage 2
  follow rppd as well, which took the crossings to -2.71 and +2.02 dB, and the stage-1 feedback
  brought them back to -2.28 and +1.62 dB. Both are outside 1.5 dB.
  We tried one change of stage 1, RF degeneration with a 10 or 20 ohm rppd in series with each
  plate of XCe1 and the collector shunt raised to 250 or 400 ohm. With the ideal bias loop
  (passband.sp) it moved the crossings from -2.65 and +2.31 dB to -2.42 and +2.05 dB at best,
  and the fast_cold ripple rose to 1.43 dB, so it was not kept. Removing the stage-1 collector
  shunt with the feedback in place left stage 1 alone at -1.34 and +1.10 dB, so its error
  follows the device corner at fixed gm and the feedback resistor, not the shunt. The
  crossings stay a listed miss.

Output 1 dB compression near -8 dBm
  The compression bench stopped at tt with "gain at the lowest powers spreads by 0.143 dB",
  because the gain is already 0.14 dB down at its first level of -30 dBm. From the bench's own
  output waveform the output 1 dB point is about -8.2 dBm, against -3 dBm in the
  specification's stretch row. The block deck benches/blocks/core_compression.sp (tt, ideal
  loop, a tone stepped by 2 dB every 0.5 ns) gives -7.71 dBm, and -4.03 dBm for the degenerated
  circuit before this retuning, while the whole-circuit bench gave +1.4 dBm before the emitter
  resistors. Both stages compress together (stage 2 by 0.45 dB and stage 1 by 0.34 dB at
  -9 dBm out). We read it as follows: the emitter resistors hold each device's DC current, so
  the pseudo-differential stages no longer expand as the signal raises their current, and the
  200 ohm output shunt takes half of the stage-2 signal current. A 300 ohm shunt gives
  -6.29 dBm with Sdd22 at -7.0 dB, and 400 ohm gives -5.47 dBm with Sdd22 at -5.9 dB, which
  fails the output match. We kept 200 ohm. Meeting -3 dBm would need more stage-2 current or
  an output match that wastes less of it. This is still open.

Noise deck could not read the temperature
  The variable `temper` is not available to a `.control` script, so the first noise deck could
  not compute the source noise. The deck now reads it from a B-source node after an `op`.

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
