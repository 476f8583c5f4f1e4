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

Comparator benches and crossings
--------------------------------

Offset search aborted after a few trials
  The first offset deck on the whole top bisected with one transient a trial. A transient that
  stopped while the latch was deciding left the next operating point unable to converge (gmin
  and source stepping failed, then the transient operating point), and ngspice then garbled its
  shell variables and aborted with a heap error. The bench now runs two staircases of 16
  decisions, 2 mV and then 0.133 mV a step, each one transient that ends with the clock low.
  Values that one analysis hands to the next are read from the operating-point plot
  (``op1.drop``) instead of shell variables. A seed takes about 57 s at tt.

Comparator figures not read by signoff
  The decision deck printed ``figure name = value``, which signoff does not take as a figure.
  It now prints ``name = value``, and ``run_bias_blocks.sh`` reads both forms.

Block run flagged as failed at fast_hot
  ``run_bias_blocks.sh`` treated "Dynamic gmin stepping failed" in the code sweep as a failed
  run, although true gmin stepping then converged. It now flags only failed source stepping, a
  transient operating point, a too small timestep or an error line.

Mean comparator offset of 0.93 mV over 8 seeds
  Over 32 seeds through the core's strings the mean is -0.277 mV with a standard error of
  0.221 mV (``make comparator-offset``, tt), so no systematic offset was found and the
  StrongARM was not changed. The sample sigma is 1.253 mV, and the worst seed is -3.48 mV.

Fault check reruns the long benches
  ``signoff run signoff/driver28.toml --only faults`` first runs the faulted row and then every
  row on a clean copy, including the whole-circuit benches at every corner and seed. We stopped
  it after the faulted row (10 wrong decisions at each corner) and took the clean row from
  ``signoff sim signoff/driver28.toml comparator`` at the five corners (no wrong decision).

Gain hold missed at two crossings
  With slow transistors and fast passives S21 is 14.39 dB, and with fast transistors and slow
  passives 18.66 dB (``make crossings``, rf bench), 2.09 and 2.18 dB from the 16.48 dB at tt.
  Stage 1 and the input network carry the loss at the first crossing, because stage 1's gain
  at fixed gm follows its rppd shunts while the loop holds gm. Not fixed yet, and listed in
  "Crossings of the ranges", under Open items.

Stage-gain bench without an operating point at fast_devices_slow_passives
  ``benches/blocks/stage_gain.sp`` stops with "timestep too small" at a stage-1 npn13G2 in its
  operating point at ff MOS, bcs hbt, wcs passives, 1.26 V and 85 C, also with gear, more
  iterations and nodesets. The whole circuit calibrates there, so the bench's ideal loop is the
  suspect. Not fixed yet.
