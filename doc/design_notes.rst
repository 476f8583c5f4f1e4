Design notes
============

The design as it stands
-----------------------

driver28 is two transformer-coupled pseudo-differential npn13G2 stages, each neutralized by
inactive npn13G2 devices cross-connected from base to the opposite collector. Stage 1 has 8
Nx=1 devices a half on 216 ohm emitter resistors, bypassed differentially at 28 GHz, and takes
its input resistance from 396 ohm collector-to-base feedback. Stage 2 has 16 devices a half on
126 ohm resistors, left unbypassed, so its gain is the port load over the emitter resistors and
falls with the rppd corner where stage 1's rises. T1 (500 and 384 pH), T2 (415 and 199 pH) and
T3 (470 and 450 pH) are lumped models with a Q of 12.

The bias comes from a 5-bit binary-weighted PMOS DAC with 43 base units and a half-unit cell
that is on only after the search. Its unit is a copy of iref (about 0.085 of it), taken from a
PMOS diode that the iref pin's sink draws through, so the code spans only the mirror, npn and
mismatch part and one code moves the replica drop by 2.3 to 2.5 %. Rref carries a cascoded
copy of iref (PMOS pair of 512 um2, NMOS sink pair of 320 um2), so its drop from vdd is iref
times Rref as before. The X2 array feeds six X2 devices at a third of the replica's density,
and the X1 array, four times larger, feeds four X1 devices at more than twice the stage-1
density, so stage 1's current rises with the npn emitter resistance and falls with the rppd
sheet resistance. A one-eighth replica of an output half (two devices) runs through Rrep, and a
StrongARM with a 360 um2 input pair compares its drop with Rref's. calibration_sar searches at
10 MHz and holds the code.

The gain hold has three terms. With gm held, the stages move by +1.16 and -1.53 dB at the worst
points where the npn, rppd and MIM corners part, against a budget of 1.0 dB, and by -0.66 to
+0.35 dB at the locked corners (stage bench and passband deck, commit b182e0d). The DAC step adds at most half a step, about 0.09 dB. Mismatch
gives a gain sigma near 0.2 dB, mostly from the replica's two devices. The sections below keep
each failure met on the way, with its cause and fix, and each figure names the deck and corner
or the run that gave it.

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
emitter net). Stage 2 takes its output match through T3 (500 and 450 pH, k = 0.8) from
580 ohm collector-to-base feedback on each side, and a 1.24 kohm rppd across its collectors (XRc)
lowers the Q of the output tank. Stage 1
takes its input resistance from 450 ohm collector-to-base rppd feedback on each side (XRfp,
XRfn, with 0.6 pF cap_cmim DC blocks), which replaced the 160 ohm base shunt. T2 (500 and
105 pH, k = 0.75) puts the stage-1 response above the stage-2 response, so the two
stagger-tuned stages give a flat top that still covers 26 to 30 GHz when the npn corner moves
the peaks. The block-deck figures are in the block bench document (Passband on the extracted
wiring). T2 was set last on the extracted core itself (see the note below), so the block decks
carry its final value while their recorded figures come from the earlier 450 and 180 pH.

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
  10 pH), so a smaller emitter drop does not help. The schematic kept one XCe1 and one XCe2
  for these runs, because LVS merges parallel cap_cmim by area and the drawn units add up to
  the same area. Each is now split into two halves with opposite plates (see Layout), and
  tune.py puts ``lbyp`` in the leads of each half, so the same ``lbyp`` now stands for half
  the loop inductance of these runs.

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

Compression bench gave no figure on the extracted core
  The whole-circuit compression bench at tt refused its sweep twice. On the schematic, from
  -30 dBm, its first three levels differed in gain by 0.143 dB (signoff sim). After the sweep was
  moved down to -40 dBm, the extracted core still gave 0.134 dB (signoff run, CI on a clean
  clone). That run's waveform shows a gain that
  rises by 0.28 dB from -40 to -30 dBm in and then compresses, with each level steady within
  0.005 dB. This was first read as gain expansion of the degenerated, bypassed stages; read by
  hand against the gain at -40 dBm, the 1 dB point was -1.5 dBm out.

  The expansion is the integration method's. The deck ran gear at reltol 1e-4 with a 2 ps step
  limit, and gear damps a ringing tone by an amount that falls with the step; the truncation
  error of a small tone allows long steps, so the smallest levels lost the most. The first four
  levels of the same deck at tt (compression.sp copied from a signoff sim run folder, 64 ns)
  gave these gains in dB:

  .. list-table::
     :header-rows: 1

     * - integration
       - -40 dBm
       - -38 dBm
       - -36 dBm
       - -34 dBm
     * - gear, reltol 1e-4, step limit 2 ps (the bench as it was)
       - 17.137
       - 17.217
       - 17.271
       - 17.308
     * - gear, reltol 1e-5, 2 ps
       - 17.491
       - 17.508
       - 17.518
       - 17.522
     * - gear, reltol 1e-4, 0.5 ps
       - 17.522
       - 17.533
       - 17.539
       - 17.538
     * - trap, reltol 1e-4, 2 ps
       - 17.518
       - 17.527
       - 17.533
       - 17.532
     * - trap, reltol 1e-4, 1 ns
       - 17.512
       - 17.518
       - 17.526
       - 17.529

  Gear converges on trap as its step shrinks. The compression deck now integrates with trap (its
  code and clock are held, so no latch switches) and a 1 ns step limit, which only shortens the
  60 ns of settling: over the whole sweep every level lay within 0.02 dB of the 2 ps run, and
  OP1dB came to -2.33 dBm against -2.35 dBm, in 172 s against 381 s. The function bench keeps
  gear, where its tone runs at 0.43 ps steps: the same deck with trap at fast_cold gave 18.415 dB
  against 18.408 dB and the same code.

Ripple of 1.41 dB at slow_hot on the extracted core
  The drawn feedback caps put their bottom plates on the bases, and with the stage-2 feedback
  drawn too the extraction gave b1 29.8, b2 42.7 and c2 34.4 fF a side, well above the lumped
  estimates of the block decks. The rf bench on the extracted core then gave 1.41 dB of ripple at
  slow_hot and 1.18 dB at slow_cold (neut 1.0), because stage 1 now peaked too low. T2 is the
  cheapest knob, because it lies outside the core. A sweep of T2 over 350 to 500 pH (primary),
  95 to 180 pH (secondary) and k of 0.7 to 0.8, each point the rf bench's own S-parameter deck
  at the calibrated code of each of the five corners on the extracted netlist, gave 0.70 dB of
  worst ripple at 500 and 105 pH with k = 0.75, with S21 17.2 to 18.6 dB, S11 at most -8.1 dB and
  Sdd22 at most -7.8 dB. The signoff run on that T2 confirms it (README, Results). Swapping the
  terminals of the four feedback caps would move their bottom plates onto the feedback nodes,
  behind the resistors, and take about 8 fF off each base. That was not done, because it
  changes the tuning once more.

Output 1 dB compression near -8 dBm
  The compression bench stopped at tt with "gain at the lowest powers spreads by 0.143 dB",
  because the gain is already 0.14 dB down at its first level of -30 dBm. From the bench's own
  output waveform the output 1 dB point was about -8.2 dBm, against -3 dBm in the
  specification's stretch row. The block deck benches/blocks/core_compression.sp (tt, ideal
  loop, a tone stepped by 2 dB every 0.5 ns) gave -7.71 dBm, and -4.03 dBm for the degenerated
  circuit before the retuning, while the whole-circuit bench gave +1.4 dBm before the emitter
  resistors. A 300 ohm stage-2 collector shunt gave -6.29 dBm with Sdd22 at -7.0 dB, and 400 ohm
  gave -5.47 dBm with Sdd22 at -5.9 dB.

  The deck prints each stage's gain at every level, and both stages compress at a base swing of
  only 20 to 25 mV a side. Each device's average current is held by its emitter resistor, so
  its fundamental falls off like 2 I1(x) / (x I0(x)) instead of expanding with the average
  current as it did with the emitters on vss. Halving the emitter resistors alone moved the
  point by only 0.7 dB (stage 2, mirror and replica) and 1.1 dB (every stage, mirror and
  replica device), so the larger loss was the gain after each compressing input. The 200 ohm
  shunt took half of the stage-2 signal current, and stage 1 lost current to its own 150 ohm
  collector shunt and to the stage-2 input.

  The circuit now takes the output match from 580 ohm collector-to-base feedback on stage 2
  (XRfp, XRfn with 0.6 pF DC blocks, as on stage 1), with a 1.24 kohm collector shunt (XRc)
  kept only to damp the output tank. The stage-1 collector shunt is 710 ohm, the stage-2, mirror X2
  and replica emitter resistors are 120 ohm (30 mV) and the T3 secondary is 450 pH. The core
  devices that change are XRc and every XRe2, XRx21, XRx22, XRe31 and XRe32 in
  output_stage (values), XRfp, XRfn, XCfp and XCfn in output_stage (new), and XRc in
  input_stage (value). The stage currents are unchanged. All attempts were run with
  core_compression.sp at tt and passband.sp through tune.py at tt, slow_hot and fast_cold
  (worst over neut 0.8 to 1.2 unless marked), on the extracted wiring:

  .. list-table::
     :header-rows: 1

     * - change from the 200 ohm shunt circuit
       - OP1dB (dBm)
       - ripple, neut 1.0 (dB)
       - Sdd22 (dB)
       - S21 (dB)
     * - emitter resistors 120 ohm in stage 2, mirror and replica
       - -7.03
       -
       -
       -
     * - emitter resistors 120 ohm everywhere
       - -6.62
       -
       -
       -
     * - as above, no stage-2 collector shunt (no output match)
       - -1.38
       -
       -
       -
     * - stage-2 feedback 580, 840 and 1100 ohm instead of the shunt (tt only)
       - -4.27, -3.69, -3.37
       - 0.36, 0.37, 0.45
       - -6.3, -4.7, -3.8
       - 17.25, 18.10, 18.58
     * - feedback 360 to 710 ohm, T3 400 to 550 pH by 350 to 450 pH, 48 points
       - -4.98 to -3.68 where measured
       - 0.69 or more where Sdd22 is below -6.5 dB
       - -12.2 to -3.5
       - 14.8 to 17.0
     * - feedback 970 ohm with a 400 or 710 ohm shunt
       - -6.29, -5.15
       - 0.83, 0.84
       - -8.0, -6.4
       - 15.0, 16.0
     * - feedback 580 ohm, stage-1 shunt 400 or 710 ohm
       - -2.84, -2.53
       - 0.99, 0.98
       - -6.2, -6.6
       - 18.5, 19.2
     * - feedback 580 ohm, stage-1 shunt 710 ohm, 1.24 kohm shunt, T3 secondary 450 pH
       - -3.68
       - 0.83
       - -7.8
       - 18.35
     * - as above, emitter resistors 120 ohm in stage 2, mirror and replica (kept)
       - -2.77
       - 0.82
       - -7.8
       - 18.35
     * - as above, emitter resistors 120 ohm everywhere
       - -2.47
       - 0.81
       - -7.8
       - 18.37

  Grids over T2 (400 to 500 pH by 150 to 220 pH) and over k3 (0.8 to 0.9) with the bare
  feedback found no point with the ripple below 0.85 dB and Sdd22 below -6.5 dB together, which
  is why the 1.24 kohm shunt stays. The kept circuit gives -2.77 dBm at tt. Its passband figures
  over the five corners are in the block bench document (Passband on the extracted wiring).
  Note that at neut 0.8 the ripple reaches 1.19 dB at slow_hot (0.81 dB before), and K falls
  from 18.8 to 4.4 because the feedback loads the stage-2 input.

Noise deck could not read the temperature
  The variable `temper` is not available to a `.control` script, so the first noise deck could
  not compute the source noise. The deck now reads it from a B-source node after an `op`.

Gain at the crossings with gm held
----------------------------------

The loop holds the replica's current density, so what moves the gain at a crossing is each
stage's gain at that current. ``benches/blocks/crossing_sweep.py`` (``make crossing-sweep``)
runs the stage bench, with the ideal loop and the extracted wiring as lumped loads, at the 16
ends of the ranges (npn and MOS corner, rppd and MIM corner, -20 and 85 C, 1.14 and 1.26 V) and
at the points that move one part alone. Its tables are in the block bench document (Stage gain
at the crossings of the ranges).

On the circuit signed off before (the stage bench of commit 03819f9) the sweep gave +1.82 dB at
npn_fast_rc_slow_cold_1v14 and -2.13 dB at npn_slow_rc_fast_hot_1v14, against the 1.5 dB of
the hold and the quantization still to come. The npn corner alone moved S21 by -1.33 to +1.15 dB
and the passive corner alone by -0.95 to +0.74 dB. Stage 1 took most of the passive part
(+-0.6 dB, its load is rppd) and both stages shared the npn part.

To see what the npn corner does at fixed gm, we set each vbic parameter of the kit's hbt_bcs
corner alone at tt (S21 change at 28 GHz):

.. list-table::
   :header-rows: 1

   * - parameter at its bcs value
     - stage 1 (dB)
     - stage 2 (dB)
     - S21 (dB)
   * - re (0.73)
     - +0.48
     - +0.48
     - +0.73
   * - cje (0.83)
     - -0.02
     - +0.01
     - +0.11
   * - rcx (0.79)
     - +0.02
     - +0.03
     - +0.08
   * - rbx (0.88)
     - +0.04
     - +0.01
     - +0.07
   * - tf (0.89)
     - -0.01
     - +0.01
     - +0.05
   * - cjc (0.87)
     - -0.09
     - -0.04
     - +0.04
   * - all of hbt_bcs
     - +0.37
     - +0.48
     - +1.05

So the npn part is the emitter resistance, not fT. The loop holds the current, while the gain
follows gm/(1 + gm re), and at 0.25 mA a device gm re is about 0.27, which moves by 27 % in the
corner. The change that followed works on that, one structural step at a time. Each was run on
the stage bench at the four worst points of the sweep (lumped wiring as then drawn):

.. list-table::
   :header-rows: 1

   * - step
     - S21 at tt (dB)
     - worst crossings (dB)
   * - circuit as signed off
     - 17.93
     - +1.82, -2.13
   * - stage-2 emitters unbypassed (the 5.3 pF bypass removed)
     - 12.95
     - +1.13, -1.47
   * - and the stage-2 base shunt removed
     - 14.47
     - +0.97, -1.32
   * - and X1 one device at twice the stage-1 density (70 ohm), X2 six devices at a third of
       the replica density (700 ohm)
     - 14.64
     - +0.66, -1.09
   * - stage 1 at half the density instead (16 devices a half), not kept
     - 14.75
     - +1.14, -1.57

Unbypassed, stage 2's gain is about the port load over (Re + re + 1/gm), so the npn emitter
resistance is a third of what it was in it, and the stage now falls with the rppd corner where
stage 1 rises. The base shunt had set stage 1's load with an rppd. The mirrors work through
their densities: X1 runs at twice stage 1's density with a smaller drop, so stage 1's current
rises with re and falls with the rppd sheet resistance, and X2 runs below the replica's density,
so a slow npn corner lowers the replica against X2 and the loop raises the DAC current that X1
passes on. None of this costs gain or noise. Stage 2's degeneration costs about 5 dB, which the
base shunt's removal and the retune buy back in part.

Lowering stage-1 density (16 devices a half at 0.125 mA) halves gm re, but the larger Cje made
stage 1 follow the rppd corner more, so it was dropped. A finer DAC step was priced too: the
corners need 13.5 to 30.5 units of today's step, which with the code margin of 2 leaves room for
a step of about 0.63 of today's, worth less than 0.1 dB of quantization, against a new DAC, model
fit and planted fault. It was not done.

The values were then set by a search over the block decks (feedback, shunts, emitter and mirror
resistors, the stage-1 base cap, a new stage-2 collector cap and the three transformers) that
weighed the hold at the worst crossings against both matches, the ripple at neut 0.8 to 1.2, K,
S21, OP1dB and the noise figure. The three costs fight: a tuning that centres both matches at
28 GHz puts the tanks where the npn corner detunes them most. Points of that search on the block
decks:

.. list-table::
   :header-rows: 1

   * - tuning
     - worst crossings (dB)
     - worst Sdd11, Sdd22 (dB)
     - worst ripple (dB)
     - OP1dB at tt (dB)
   * - matches first
     - +0.95, -1.34
     - -10.9, -10.9
     - 0.89
     -
   * - hold first
     - +0.45, -0.87
     - -8.4, -8.6
     - 0.93
     -
   * - both, without OP1dB
     - +0.68, -1.08
     - -10.2, -10.6
     - 0.98
     - -4.35
   * - first kept (commit e298f45)
     - +0.77, -1.18
     - -10.1, -10.0
     - 0.92
     - -3.09
   * - kept (commit e8d5e60)
     - +0.82, -1.23
     - -10.7, -10.2
     - 0.92
     - -3.05

The worst figures are over tt, slow_hot, fast_cold and the two worst crossings, each at neut 0.8,
1.0 and 1.2, and for the last two rows over slow_cold and fast_hot too. The first two rows ran
with the neutralization step of the older decks (10.7 and 23.2 fF of Cbc at neut 1.0), the last
two with that of the redrawn core (15.6 and 30.8 fF, as the rf bench measures it). OP1dB on the
block deck (core_compression.sp) reads 0.2 to 0.5 dB below the whole-circuit bench.

The last two were run whole on the extracted core (signoff run of driver28 and of
driver28_crossings). The first kept tuning gave a crossing hold of 1.04 dB, a corner hold of
0.70 dB and OP1dB of -2.92 dBm, but missed three own rows: Sdd11 was -9.64 dB at slow_cold and
neut 0.8, the ripple 1.09 dB at slow_hot and neut 0.8, and seed 3 at fast_cold gave 16.25 dB
against a window of 13.18 to 16.18 dB. The kept tuning moves the stage-1 base cap, T1, the
stage-2 feedback and the collector shunt towards the smallest corner spread the search found.
It meets both match rows and the ripple, with a crossing hold of 1.09 dB and a corner hold of
0.65 dB, and misses gain_mismatch by one seed at fast_cold, which calibrated 1 LSB above its
closest code (README, Results). The stage bench reads the hold about 0.15 dB wider than the
whole circuit's calibrated gain does.

Gain under mismatch on the retuned stages
  Four designs of the new structure ran against gain_mismatch. The first cut (commit 348a28f),
  run in the review of the change on the whole schematic with 40 seeds, kept every seed at tt,
  slow_hot and fast_cold within 1.5 dB, but its S21 at tt was 13.05 dB, under the 13.5 dB budget.
  The first kept tuning (commit e298f45) missed by one seed at fast_cold, 16.25 dB against at
  most 16.18 dB at its closest code. The kept tuning (commit e8d5e60) misses by the same seed,
  16.93 dB against at most 16.44 dB, because that seed calibrated to code 9 against a closest
  code of 8. At fast_cold the codes are lowest (6 to 9), so a code is about 7 % of the DAC current
  and about 0.5 dB of gain (0.52 dB against 0.33 dB at tt on the whole schematic of the first
  cut, from the same review), and fast_cold itself sits 0.57 dB above tt. A finer DAC step
  cannot reach the corners' range within codes 2 to 29 (see above).

  A fourth design moved every code up by about two (X2's resistors 706 ohm, X1's 25 ohm, stage 1
  held at 1.77 mA a half), so that a code is a smaller share of the current at fast_cold. Its
  signoff run of driver28 gave a nominal typical gain of 15.05 dB, a corner hold of 0.64 dB and
  a crossing hold of 1.21 dB, but seed 3 at fast_cold gave 16.76 dB at its closest code, 10,
  against at most 16.55 dB, and the code margin under mismatch at slow_hot fell to 2, the row's
  limit. Seed 3 needs two codes more than its corner's nominal 8 and sits 1.36 dB above it, more
  than the code step explains, so the spread of that seed is device mismatch that moves the DAC
  code (in the DAC arrays or the mirrors; it was not broken down by group). The kept design stays
  at commit e8d5e60, and the row stays listed.

Stage 1 compresses first now
  With stage 2 degenerated, the first whole-circuit compression run at tt gave -3.88 dBm, below
  the stretch row's -3 dBm (signoff sim compression, tt). Stage 1's gain was 1 dB down at -16 dBm
  in, while stage 2 was 0.3 dB down. Stage 1's input swing sets the point, so the output point
  follows the gain after the stage-1 base. A smaller stage-1 emitter resistor (218 against 314
  ohm), with X1's cut to 34 ohm to keep stage 1 near 1.8 mA a half, lets the average current
  follow the drive more and raised it to -2.92 dBm (signoff run of commit e298f45), at about
  0.1 dB of the hold on the stage bench.

Loop operating point failed on the block decks
  With X1 a single device at twice the density, the stage and passband decks' operating point
  came out as NaN at tt (the ideal loop's integrator starts from zero). A ``.nodeset`` near the
  balance (x1, x2 and the loop filter) makes it converge. Before it, one point of the first
  crossing sweep (npn_fast_rc_fast_hot_1v14 on the circuit signed off before) settled with no
  error at an operating point that read 0.67 dB low (-0.57 against +0.10 dB from tt), and the
  first account of the CI crossings quoted that figure.

Block decks on the wrong wiring
  The first stage-2 runs without the bypass kept the 184 fF emitter wiring of the bypassed core,
  which is partly a bypass itself, and the collector and base wiring of an older drawing. The
  decks now share one file of lumped wiring (benches/blocks/wiring.spice) taken from the
  extraction of the redrawn core, and with it the stage bench gives the extracted core's S21 and
  hold within 0.05 dB (12.88 and 12.86 dB, +0.67/-1.07 and +0.63/-1.06 dB).

Gain with the rppd and MIM corners parted
-----------------------------------------

rppd and cap_cmim are separate layers in the PDK, and the locked corners and the first crossing
sweep moved them together. Parted, on the stage bench of commit a9ec869 (``python3
crossing_sweep.py parted``), the gain at fixed gm moves by +1.19 dB at
npn_fast_r_slow_c_fast_cold_1v14 and by -1.59 dB at npn_slow_r_fast_c_slow_hot_1v14, against a
budget of 1.0 dB for the stages. The sweep and its split by part are in the block bench document
(Stage gain with the rppd and MIM corners parted). The MIM part is 0.36 dB, and 80 % of it is
T1's tuning cap XCcb. The npn part (1.40 dB) and the rppd part (-0.84 dB) are larger, and the
worst points take all of them at their worst ends.

To see where the rppd part comes from, ``python3 mim_split.py --rppd 0.9`` shortens one group
of rppd units by 10 % at a time at tt (the heads do not scale, so a group moves by a little
less than the corner). Change of S21 at 28 GHz:

.. list-table::
   :header-rows: 1

   * - group shortened by 10 %
     - input (dB)
     - stage 1 (dB)
     - stage 2 (dB)
     - S21 (dB)
   * - stage-1 feedback (XRfp, XRfn)
     - -0.28
     - -0.18
     - +0.00
     - -0.46
   * - stage-2 emitters
     - +0.02
     - -0.12
     - +0.52
     - +0.42
   * - stage-2 feedback (XRfp, XRfn)
     - +0.06
     - -0.26
     - -0.18
     - -0.37
   * - stage-1 emitters
     - -0.12
     - +0.36
     - +0.00
     - +0.24
   * - replica emitters
     - +0.04
     - -0.11
     - -0.15
     - -0.22
   * - X2 emitters and ballasts
     - -0.11
     - +0.33
     - -0.00
     - +0.22
   * - stage-1 load (XRc)
     - +0.05
     - -0.21
     - +0.00
     - -0.16
   * - X1 emitter and ballasts
     - +0.04
     - -0.13
     - +0.00
     - -0.09
   * - stage-2 shunt (XRc)
     - -0.01
     - +0.02
     - -0.08
     - -0.06

The two feedback pairs carry most of the rppd part. The emitter and mirror groups work through
the stage currents (stage 1 rises by 5.3 % with its own emitters shortened and by 4.8 % with
X2's), and they already cancel about two thirds of it. The other groups move S21 by less than
0.01 dB.

A scan of single changes (each transformer winding, both feedback resistors, both shunts, the
stage-1 and stage-2 emitter resistors, X2's resistors and the coupling of each transformer, by
10 to 20 % each way) moved the spread between the worst points by 0.24 dB at most. Stage 2's
emitter units alone at 2.5 um (about 190 ohm, the replica's kept) narrowed it by 0.42 dB, but
S21 at tt fell by 2.2 dB to 12.89 dB. Every change that narrowed the spread at a smaller cost
also moved a tank off the centre that both matches need. The three attempts
below were run on the stage bench and ``passband.sp`` (``tune.py``, five locked corners, neut
0.8, 1.0 and 1.2). None was kept, so the circuit stays at commit a9ec869.

Attempt 1, T1 tuned by its secondary instead of XCcb
  XCcb was removed and T1's secondary raised from 384 to 560 pH, which brings Sdd11 back to
  -12.1 dB at tt. The MIM part falls from 0.36 to 0.09 dB, but the rppd part grows from -0.84 to
  -1.02 dB and the npn part from 1.40 to 1.48 dB, and the worst points stay at +1.18 and
  -1.59 dB (S21 15.65 dB at tt, worst Sdd11 -11.3 dB, ripple 0.97 dB). XCcb was a fixed share
  of the base node's capacitance, and without it Cpi and the feedback's loading set more of the
  resonance. Not kept.

Attempt 2, output tank tuned by T3 instead of XCc2
  XCc2 was cut to about 0.4 fF. Alone that gave +1.08 and -1.47 dB, but Sdd22 rose to -9.5 dB
  and the ripple to 1.18 dB. With T3's primary raised from 482 to 520 pH, Sdd22 is back at
  -12.0 dB and the worst points at +1.16 and -1.55 dB (ripple 0.97 dB). The gain hold follows
  where the output tank is centred, not the MIM in it. Not kept.

Attempt 3, stage 2 below the replica's density, with a search
  Stage 2's emitter units were narrowed to 2.8 um (171 ohm, the replica's kept at
  126 ohm), so stage 2 runs below the replica's density and its current rises with the npn
  emitter resistance. X2's units (748 ohm), both feedback resistors (stage 1 449 ohm, stage 2
  341 ohm), T1's primary (550 pH) and T2 (457 and 219 pH) were then set by a coordinate
  search that weighed the worst points against both matches (at most -11.8 dB), the ripple
  (0.85 dB) and K. Its best point gives +1.11 and -1.50 dB with S21 of 14.32 dB at tt, worst
  Sdd11 -11.6 dB, Sdd22 -13.2 dB, ripple 0.92 dB and K 3.78, and stage 1 at 1.83 mA a half. It
  gains 0.09 dB of hold for 0.78 dB of S21 and a ripple that the whole circuit reads about
  0.1 dB higher than the block deck. Not kept.

The best figure is therefore -1.50 dB (attempt 3), and 1.0 dB was not reached. With these
levers the hold trades against the centring of the matches and the ripple at about one for
one, as the first retune found (Gain at the crossings with gm held). Holding to 1.0 dB needs a
stage whose gain does not follow the feedback resistors' absolute value, or a stage current
that follows rppd and the npn corner by several times the 5 % the mirrors give now.

Whole circuit at the parted crossings
  The two worst points replace the paired crossings in driver28_crossings, and the paired ones
  moved to ``make crossings``. ``signoff sim signoff/driver28_crossings.toml function`` and
  ``rf`` at tt and at both points (``--samples 0``, circuit and layout of commit a9ec869,
  extracted core, the DAC of that commit) give 14.94, 16.43 and 13.44 dB after calibration,
  so +1.49 and -1.50 dB against tt, at the same codes as the paired crossings (12 and 20). The
  goal crossing_hold_db is met by 0.0002 dB. Every other row is met, with S21 at least
  13.51 dB and Sdd11 at most -10.90 dB (Crossings of the ranges document). Against the stage
  bench (+1.19 and -1.59 dB) the whole circuit reads the high point 0.30 dB higher and the low
  point 0.09 dB higher. The stage bench's ideal loop has no DAC step, and at these codes a step
  moves the gain by 0.3 to 0.5 dB.

Crossing runs without the logic
  The first ``signoff sim`` of the function bench in a fresh worktree stopped at every corner
  because ``build/rtl/calibration_sar_cosim.vvp`` was missing. The function and rf benches need
  ``make rtl`` first, as ``make calibrate`` and ``make crossings`` do through their rtl
  prerequisite.

Mismatch with X1 as four instances
----------------------------------

Gain under mismatch with X1 as four instances
  X1 as one instance at a 17 mV drop carried about 6 % of current sigma into stage 1. As four
  instances (block bench document, X1 as four instances) its share of the gain sigma fell from
  0.21 to 0.24 dB to 0.07 or 0.08 dB on the block bench. In the whole circuit (function bench,
  8 samples at tt, slow_hot and fast_cold, the CI draw and seed 101) the sigma is 0.19 to
  0.30 dB against 0.33 to 0.63 dB with one instance, and every seed is inside the gain_mismatch
  window, seed 3 at fast_cold included. tt with seed 101 (0.30 dB) still misses the 0.25 dB aim.
  What is left is mostly the replica and the coarse step of today's DAC.

Solved singular matrix counted as a failed run
  The first breakdown at slow_hot marked 16 of its 80 runs as failed, and one at fast_cold.
  Each log held a singular-matrix warning on the sense or reference string during the code
  sweep, which dynamic gmin stepping then solved, and every figure was there. The check of
  ``gain_mismatch.sh`` now fails a run only when a singular matrix stays unsolved, as
  ``tune.py`` does. The table had counted those seeds anyway, so no figure changed.

Seed without an operating point in the breakdown
  After the change, group neut seed 5 at slow_hot stopped at code 0 of the DC sweep with
  "timestep too small" after both gmin steppings failed. The table printed its gain as 0 and a
  sigma of 5.12 dB. The table now leaves out a seed whose run gave no gain, so that row is
  from 7 seeds. The deck was not changed for it.

X1 power above the estimate
  Four X1 instances were expected to cost 1.8 mW at tt. With the X1 array and its switches
  made four times larger, the supply rose by 3.5 mW at tt and 4.8 mW at fast_cold, because the
  array dumps the current of every bit that is off to vss, so it draws four times its whole
  current at every code. The tt power is 20.5 mW, within 30 mW. The DAC that follows iref
  should steer only the current X1 needs.

Larger emitter drop in the replica and stage 2
  Priced on the block decks at 48 and 64 mV (block bench document, The replica's share, priced). It
  costs 1.6 and 2.9 dB of S21 at tt and takes OP1dB to -4.00 and -4.87 dBm, below the stretch
  row's -3 dBm, while the replica's share of the gain sigma at tt moves only from 0.19 to 0.17
  and 0.16 dB. It was not built.

Calibration transient stopped on one sample
  With four X1 instances, sample 6 of the second draw (seed 101) at slow_hot stopped in the
  calibration transient at 57 ns with "timestep too small" on a stage-1 device of the
  extracted core, and the function bench gave no gain for it. The circuit with one X1
  instance stopped the same way on sample 8 of that draw (at 56.5 ns), so the failure is not
  new. The other 47 samples ran. No option was changed for it.

Four replica instances over the power row
  Priced on the block decks with 32 devices a half at today's density. The replica's share of
  the gain sigma at tt falls from 0.19 to 0.11 dB with no loss of S21, OP1dB or headroom, but
  the power at tt is 31.6 mW, above 30 mW. Three instances and 24 devices a half (26.5 mW,
  0.16 dB) are the recommended form. Neither was built.

Merging the hold budget
-----------------------

The finer DAC, the four X1 devices and the parted crossings were built apart on block decks and
then merged. The whole circuit then showed the failures below. Each figure comes from ``signoff
sim`` on the merged circuit, extracted core.

tt held one code above the closest
  With the X1 array at four times the X2 array, tt calibrated to code 16 against a closest code
  of 15 (15.24 dB), and slow_hot did the same. The four-times array roughly triples the load on
  the DAC bias, and with the 500 ohm filter resistor the bias still lagged iref at the first
  decision, 150 ns after the supply ramp, so the MSB trial ran low. The filter resistor is now
  about 70 ohm. The diode's own 1/gm with the gate load keeps a filter on the pin, and tt holds
  code 15 (15.11 dB).

Ripple above 1 dB at slow_hot with neut 0.8
  The first whole ``signoff run`` of the merged circuit gave a ripple of 1.020 dB there (S21
  falling from 14.63 dB at 26 GHz to 13.61 dB at 30 GHz), against 0.98 dB before the merge. The
  passband deck with its fixed neutralization capacitances reads 0.87 dB at worst, so it could
  not choose the fix. Four single changes ran on the rf bench at slow_hot and neut 0.8 (T2's
  primary 405 pH, T1's secondary 375 pH, T3's primary 470 pH, T2's coupling 0.79) and gave
  0.988, 0.974, 0.932 and 1.036 dB. T3's primary is now 470 pH. At the five corners and three
  neutralization scales the rf rows then hold with a ripple of at most 0.93 dB, Sdd11 at most
  -11.36 dB and Sdd22 at most -11.35 dB.

Compression bench gave no figure
  The power sweep stopped with "gain at the lowest powers spreads by 0.90 dB". The deck ramps
  the supply and iref in 10 ns and started the tone at 60 ns, and the DAC bias now follows iref
  through the diode and its filter (about 30 ns of time constant), so the gain was still
  rising over the first levels. The tone now starts at 250 ns, and OP1dB is -2.92 dBm at tt.

Corner hold with the finer step
  The locked gain hold is 0.79 dB (slow_hot against tt), against 0.65 dB with the coarse DAC.
  With gm held the stages give -0.66 dB at slow_hot, so the coarse DAC's rounding had happened
  to favour that corner by about 0.15 dB. The new step rounds within about 0.09 dB. The copy of
  iref into Rref runs 0.993 to 0.997 of iref at the slow corners and 1.007 to 1.008 at the fast
  ones (model bench), which adds about 0.06 dB each way. The hold stays inside the limit of
  1.5 dB, and the 0.65 dB of the earlier circuit is listed as missed.

Fourth scan at the parted crossings
  On the merged circuit the crossing goal reads 1.67 dB (tt 15.11 dB, the low point
  13.44 dB), above its limit of 1.5 dB. Two more levers ran on the stage bench
  (``crossing_sweep.py parted``, tt plus 18 points). X1's emitter units at half their
  resistance with the X1 array at five times X2's gave +1.12 and -1.50 dB (S21 15.33 dB at
  tt), against +1.18 and -1.56 dB. T1's secondary at 320, 300 and 280 pH, which moves the
  input tank above 28 GHz so that slow devices and slow MIM pull it back into the band, gave
  +0.95/-1.38, +0.87/-1.31 and +0.84/-1.23 dB, but on the passband deck at the five corners
  300 pH takes Sdd11 to -6.7 dB and the ripple to 1.57 dB, and with T1's primary or coupling
  moved too Sdd11 stays above -10 dB. The input tank is the largest single part of the hold
  at these points (-0.78 and +0.80 dB of the base voltage), and it cannot move without the
  input match. Neither lever was kept.

CI time above its budget
  The clean-clone CI run of commit b182e0d took 1349 s, driver28 1159 s of it, against about
  450 s. The model bench's DC bias sweep took about 180 s a corner on SPARSE, the comparator
  deck 70 to 100 s, and the function bench's code sweep 17 s of each run. All three ran on KLU
  with the same figures (within 1e-7 of the currents and drops, and the same balance codes and
  decisions, rerun from the run folders of that CI run), and the bias sweep later went back to
  SPARSE (next note). The clean-clone run of commit
  f0cce04 then took 1260 s, driver28 1084 s. The function runs set the time of the rows: their
  calibration transient takes 85 to 110 s with eight runs at a time, against about 60 s on
  commit a9ec869, which was not broken down further. The budget is listed as missed.

ngspice aborted in the model bench's bias sweep on KLU
  With the bias sweep on KLU, ``make model-temperature`` stopped at 1.26 V and 85 C in three
  runs out of three, and ``make model-mismatch`` at seed 3 in two out of two, each with
  "malloc(): unsorted double linked list corrupted" after rounds of dynamic gmin stepping. The
  same decks copied out of the flow ran through on both solvers, and the five corners of two
  clean-clone CI runs never aborted. On SPARSE the temperature record ran through at that
  point. The bias sweep is back on SPARSE, which gives up most of the time KLU had saved in the
  model bench (CI time above its budget). The code sweep and the comparator deck stay on KLU,
  since neither aborted in about 90 runs. The comparator's offset bench once met the same
  abort on SPARSE (Bias DAC that follows iref, below), so SPARSE is not immune either, and an
  abort in CI fails its row as any check that cannot run does.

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

Whole-circuit benches timed out on the extracted core
  With the drawn core extracted (about 600 capacitors on the core's nets) the function bench's
  720 ns calibration transient took 700 to 880 s on one core of a loaded machine, against 140 to
  175 s on the schematic, and the signoff run stopped the function bench at tt and fast_hot and
  the compression bench after their 20 minutes. A test run at tt with a 1 ns step limit in place
  of 50 ps took as long (849 s), so the step limit of the tone is not the cause. Every
  whole-circuit bench now has 45 minutes, and the CI time is recorded in the README.

Run time on the extracted core
  ngspice's `rusage all` after 300 ns of the function bench's transient at fast_cold (copied
  from a signoff run folder, run alone on one core) split the time: 45 s loading the devices,
  65 s factoring the matrix and 6 s solving it, over 20,984 Newton iterations. SPARSE 1.3
  factors the extracted core's matrix slowly: the coupling capacitors tie the 144 nets of the
  core together. With `.options klu` the same run took 47 s against 123 s (factoring 4.8 s),
  with the same 6,861 time points and 20,979 iterations, and the whole 763 ns transient gave
  the same gain to six digits (18.408464 against 18.408462 dB) in 190 s. The transient decks
  (calibrate, compression, kick and the comparator deck) now use KLU; the noise deck keeps
  SPARSE, because KLU breaks .noise. The rf bench at tt with KLU gave the figures of the CI
  run to the last printed digit, and its calibration took 66 s against 277 s.

Function runs spent most of their time in the tone
  In the tt run folder of a whole driver28 run made before commit 9d0e6d9, the function
  transient (763 ns) took 90 s alone on one core, and the same deck stopped at 750 ns took
  38 s: the 3 ns tone held more than half of the 9,446 time points, at about 0.55 ps a step.
  The tone settles within 0.5 ns (Q of 12 in each tank): in that run the gain read over 0.5 to
  1 ns and over 2 to 3 ns of the tone agreed within 0.001 dB at tt, slow_hot and fast_cold. The
  tone now lasts 1.5 ns and is read over its last 1 ns, and the function bench at tt reads
  15.153 dB as before, in 54 s (``signoff sim``, commit 9d0e6d9). In the clean-clone CI run of
  commit 6f532fb the gain over 0.5 to 1 ns and over 1 to 1.5 ns of the tone agree within
  0.0004 dB at the five corners. A 20 MHz calibration clock would have saved another
  quarter, but with 25 ns between a code change and the next decision slow_cold calibrated to
  code 15 against its closest code 16, and the comparator's decisions at plus and minus 1.8 mV
  take up to 26 ns, so the clock stays at 10 MHz.

Comparator deck crashed on the extracted core
  At slow_hot and fast_hot ngspice ended with a segmentation fault in the transient that follows
  the code sweep, an alter of the swept code source and an operating point. The deck now resets
  the circuit before each alter and carries the code and the reference currents over in
  variables. The five corners then decide with no wrong decision (signoff sim, comparator).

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

Layout
------

``layout/driver28_core.py`` draws driver28_core with the kit's PCells (npn13G2, rppd, cmim,
ptap1) and writes ``build/layout/driver28_core.gds`` (``make layout``). Each stage is folded
into two rows of Nx=1 devices. The upper row holds the p half on the left and the n half on the
right, and the lower row holds them the other way round, so the two halves of a stage share
one centroid at its middle. In each row the two neutralization devices sit at the centre with
a 6.7 um gap between them, one Nx=1 device wide, which holds X1 in the lower row of stage 1.
Nx=1 devices are 6.7 um wide, so a stage-2 row is about 165 um long instead of the 270 um of a
single row.

The rows face each other with their bases. Both base nets run on two shared Metal2 tracks
between the rows, bp on the upper track at the left and on the lower track at the right, and
the two change places once in the centre gap (one on Metal2, the other on a Metal3 bridge).
Every active device reaches the track next to it with a short Metal1 column. The
neutralization devices reach the far track, the upper row at their outer end and the lower
row at their inner end, so their columns never meet. Each row has one collector track on its
outer side, split at the centre (cp on the left of the upper row and on the right of the lower
row). Two Metal4 links join the collector tracks of the two rows over the neutralization
devices and cross once above the upper row, cn with a short Metal5 bridge.

The mirror devices sit in the lower rows, next to the band their nets land on. X1 is one
device in the centre gap of the stage-1 lower row, between the p and n halves. Its emitter goes
straight down on Metal3 to its own resistor under it, and its base and collector rise on Metal3
beside the emitter, step out past the resistor pads and drop to the xb and x tracks of the
band. The six X2 devices sit three at each end of the stage-2 lower row and the two replica
devices one at each end of its upper row, so both halves of stage 2 have the same neighbours.
Their collectors and bases run out on Metal1, and their emitters on Metal2, to Metal3 risers
beside the array, one for each net and side, which land on the tracks of the band below (x2e
and re join there, because each group is split between the two sides). The stubs of the inner
X2 devices run over the pins of the outer ones, which carry the same nets.

Every stage, mirror and replica device has its own emitter rppd (w=1.71u l=1.58u in stage 1,
w=7.03u l=1.58u for X1, w=4u l=1.58u in stage 2 and the replica, w=1u l=2.28u for each X2
device), placed in a row just outside the collector track of its device row, 1.6 um outwards
of the device centre so that its Metal3 riser clears the collector column. The X1 unit sits
right under X1, where no stage unit is. The active emitters of each half-row
are strapped on Metal3 and Metal4 over the devices, and each strap is one piece of e1p, e1n,
e2p or e2n. The straps stop short of the neutralization devices, whose emitters carry the
base. A mirror or replica device has a short Metal3 strap of its own. The far ends of the
emitter units sit on a Metal4 vss rail along each resistor row, which runs out to the vss
spines.

The stage-1 bypass cap Ce1 lies over the device rows, so the loop from the p emitters through
the cap to the n emitters stays a few um long. Stage 2 has no bypass, and its emitter
quadrants are joined as described below. On the left of a stage the p
strap is in the upper row and the n strap in the lower row, and on the right the other way
round. Each side carries two cap_cmim units of the same width, a long one over both rows and a
short one beyond the upper strap, with a 3.4 um slot between their MIM edges along the upper
strap. The top plate lands on the upper strap and the bottom plate on the lower strap, so the
left side has p on its top plate and n on its bottom plate, and the right side the other way
round. The bottom plate carries the plate's capacitance to the substrate, and with the two
orientations each emitter node gets the bottom plates of one side. Every device of the lower
strap takes a Via4 block from its strap straight up into the bottom plate. In the slot, every
device of the upper strap has a Metal5 landing above its emitter with Via4 from the strap and
TopVia1 up to a TopMetal1 sheet that covers both units of the side. Between the landings the
Metal5 of the two bottom plates is joined across the slot. Every device of either half has its
own contact above its emitter, and the right side is the mirror image of the left with p and
n exchanged. The two sides of each emitter node are joined once across the centre, clear of
the Metal5 bridge of the cn link. p runs on TopMetal1 from the left sheet along the upper ends
of the units and drops through TopVia1 at the centre to Metal5, which meets the right bottom
plate, and n does the same along the lower ends from the right sheet to the left bottom plate.
These joins carry only the DC difference between the halves, because the bypass current
closes within each side.

The four units add up to the schematic's area (2500 um2). The schematic cap is split into two
halves with swapped terminals, as drawn (``XCe1a e1p e1n`` of 50 by 25 um for the left units
and ``XCe1b e1n e1p`` for the right units). Signoff's LVS merges parallel cap_cmim by area,
so the two units of a side match their half. A unit runs from 1.8 um outside the Metal5
bridge of the cn link to the outer end of the row, and the height follows from the area.

.. list-table::
   :header-rows: 1

   * - cap
     - unit width (um)
     - long unit (um)
     - short unit (um)
     - MIM from the centre line (um)
     - total area (um2)
   * - Ce1
     - 26.8
     - 26.92
     - 19.72
     - 25.02
     - 2499.9

The stage-2 emitters are joined across the centre on Metal5 and TopMetal1, over the
neutralization devices. p drops on Metal5 from the upper-left strap, 22.15 um from the centre,
to a TopMetal1 run 2 um above the centre line and from there down to the lower-right strap.
n is the mirror image of p about the centre line, 2.5 um further out (upper-right strap,
a run 2 um below the line, lower-left strap). Both runs are 2 um wide and 51.3 um long, so the
two nodes carry the same wiring. The joins carry only the DC difference between the two
quadrants of a node.

In both stages the collector shunt Rc sits above the upper collector track across its split.
Only the upper row's collector tracks reach the centre for it, the lower ones stop at the
links. Neither stage has a base shunt. In stage 1 Ccb lies over the base crossing, above X1.
In stage 2 the collector cap Cc2 (10 fF) sits above Rc, 6.5 um right of the centre: its bottom
plate drops on Metal5 straight to the n piece of the track, and its top plate runs on TopMetal1
to a landing over the p piece. It was drawn after the rest and passed DRC and LVS at once. Its
bottom plate makes c2 the worst pair of the balance row, 4.3 % against 0.9 % without it
(signoff run of driver28_core on the circuit of commit e8d5e60); a split into two halves of
opposite plates, as in Ce1, would even it out, and was not done.

The collector-to-base feedback of stage 1 (Rf and Cf of each half) sits beside the ends of the
upper row, because that row ends in the p collector and base tracks on the left and the n tracks
on the right. The p path is drawn on the left and the n path is its mirror image on the right.
Rf lies along the collector track 2.5 um beyond the end of the array, and the track runs out to
its inner pad. Its outer pad goes up to a TopMetal1 landing that feeds the top plate of Cf (fp
or fn), which is placed 0.8 um beyond the landing and centred on the stage. A Metal5 tab takes
the bottom plate back down to the upper base track, which runs out to it. All four row ends of
stage 1 reach 40.55 um from the centre, so both sides have the same lengths.

Stage 2 takes the same feedback drawing (Rf of 2u by 3.43u, Cf of 20u by 20u), p on the left
and n as its mirror image on the right. Its rows end in the replica and X2 devices, whose
Metal3 risers fill the 12 um beside the array, so Rf starts 2.5 um beyond the last riser
instead of beside the row, and the collector and base tracks cross the risers on Metal2. The
vss spines sit beyond Cf, so the core is 291.4 um wide and 266.3 um high (77592 um2).
Both DC blocks of each stage follow the schematic's terminal order (``XCfp fp bp``), so the
base node carries the bottom plate and its substrate capacitance.

Below the lower resistor row of each stage, the band holds the mirror tracks (xb and x under
stage 1, xe, re, xb, rb, rc and x under stage 2), the ballast units (one drawn unit for each of the ``m=8`` and ``m=16`` copies, half on
each side), the mirror and replica base resistors, and the centre-tap RC with its vss rail. The
bottom band holds Rrep among the five Rref units in one row with a shorted dummy at each end,
the four sense units, and Cdd with Rdd, which sits to the right of the stage-2 centre-tap cap.
Device counts and sizes are named constants at the top of the script (for example ``Q2_HALF``,
``N2_NX``, ``MIRROR2``, ``BALLAST2``, ``EMITTER1``, ``MIRROR1_EMITTER``, ``EMITTER2``,
``MIRROR2_EMITTER``, ``REPLICA_EMITTER``, ``CE1``, ``RF1``, ``CF1``, ``RF2``, ``CF2``, ``RC1``,
``RC2``, ``SLOT``, ``CONTACT``), so a change of the stages is a change of those lines. The
bypass units take their size from ``CE1``, so a larger bypass cap makes stage 1 taller and
moves the lower part of the core down. Stage 2 is placed from the height of its upper resistor
row. A bypass split into several schematic caps only needs the total area in ``CE1``.
``make figures`` writes the picture ``doc/figures/driver28_core.png`` from the GDS.

Emitter loop inductance
~~~~~~~~~~~~~~~~~~~~~~~

The gain depends on the inductance of the loop from the p emitters through the bypass cap to
the n emitters, and signoff extracts capacitance only. The figures below are hand estimates,
and no inductance was extracted or simulated. Each loop was split into straight segments,
and each pair of segments that carry opposite currents was taken as two parallel bars with
Grover's partial self and mutual inductance (for a bar of length l, width w and thickness t,
L = 0.2 l (ln(2l/(w+t)) + 0.5 + 0.2235 (w+t)/l) pH with l in um). The two sides of a stage
are in parallel and the loop has two plate leads, so the figure per plate lead is a quarter
of the loop of one side. Layer heights are those of the kit's 2.5D stack (Metal4 at 4.06 um,
Metal5 at 5.09 um, TopMetal1 at 6.43 to 8.43 um).

.. list-table::
   :header-rows: 1

   * - drawing
     - segments of one side (loop)
     - stage 1 per lead (pH)
     - stage 2 per lead (pH)
   * - vss straps of the circuit before the emitter resistors
     - M4 straps of the two rows (2 um wide, 7.2 um apart, 0.92 pH/um of loop) from the
       centroid of the devices out to the spine, 70 um (stage 1) and 51 um (stage 2)
     - 16
     - 11.5
   * - bus to one cap above the stage
     - strap run to the feed (a third of the half-row, 9 and 18 um), feed pair (3 um wide,
       15 and 22 um long, 4.5 um apart, 11 pH), stacked TopMetal1 over Metal5 bus (4 um wide,
       2.1 um apart, 22 and 41 um long, 5 and 9 pH), entry to the plates (0.4 pH)
     - 6
     - 9.5
   * - units over the rows
     - per device column a loop of 7.2 um (p landing to n block) by 4.2 um (emitter pin on
       Metal2 up to the plates), 7.6 pH, four (stage 1) or eight (stage 2) columns in
       parallel, doubled for the spread of current into the plates
     - 0.7
     - 0.35

A stage bench can carry the units over the rows as about 1 pH in series with each plate of
XCe1 and 0.5 pH with each plate of XCe2, where the bus drawing gave 6 and 9.5 pH. The estimate
may be off by a factor of two, so a second run at twice those values covers it. No bench has
run with these inductances yet. The vss straps of the circuit before the emitter resistors
come out at 11 to 16 pH a lead by the same estimate, and that loop was never simulated either.
The stage-2 column and the stage-1 figures belong to the drawing before the stage-2 bypass was
removed, and the estimate has not been redone for the narrower Ce1 units.

How signoff reads the core
~~~~~~~~~~~~~~~~~~~~~~~~~~

The core's schematic instantiates input_stage and output_stage. With only driver28_core
listed, LVS stops with "the schematic of driver28_core has no .subckt input_stage", and a
``[spice] include`` of the stage files does not help, because LVS reads only the cells and the
kit. Two forms were tried, and both give an LVS match:

* ``.include`` lines for the stage files in ``circuits/driver28_core.spice``. Signoff follows
  them for LVS and inlines them for ``--schematic`` runs. The block benches that include all
  three files then define each stage twice, which ngspice accepts with a warning.
* The stages stay listed as cells with no layout. LVS takes their subcircuits from the other
  cells, the extracted core replaces the whole hierarchy in simulation, and the configuration
  prints a note that the stages are not laid out.

We use the second form in both configurations, so no circuit file changes and every block is
still one file. Signoff simulates the extracted core in every whole-circuit bench through the
``layout`` key of driver28_core in ``signoff/driver28.toml``. The estimated wire loads of the
stages were removed, because the extraction now gives them. The transformers stay lumped
models outside the core. In ``signoff/driver28_core.toml`` they come in through
``[spice] include``, because a listed cell without a layout fails that configuration's row
("transformer has no layout yet").

Extracted against schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~

This subsection and the failure lists after it record the earlier drawings. The present
figures are in Redrawn for the unbypassed stage 2.

``layout/core_gain.sp`` puts the core between its three transformers (the values of the top
level, T2 at 450 pH, 180 pH and k 0.75, T3 at 500 pH, 450 pH and k 0.8) and holds the replica
at five times iref with an ideal loop, as the calibration does to within one LSB. The
extracted figures come from ``signoff run signoff/driver28_core.toml``, the schematic figures
from ``signoff sim signoff/driver28_core.toml core --schematic`` at each corner (no wire loads
in the schematic). Both are of the circuit with collector-to-base feedback in both stages,
the 712 ohm and 1.24 kohm collector shunts and the 120 ohm stage-2 emitter resistors, all
drawn. S21 is in dB at 28 GHz.

.. list-table::
   :header-rows: 1

   * - corner
     - S21 extracted
     - S21 schematic
     - difference
   * - tt
     - 18.83
     - 18.70
     - +0.12
   * - slow_cold
     - 18.29
     - 18.48
     - -0.19
   * - slow_hot
     - 17.90
     - 18.22
     - -0.32
   * - fast_cold
     - 19.30
     - 18.77
     - +0.53
   * - fast_hot
     - 18.99
     - 18.55
     - +0.45

The row of the core (at least 11 dB) is met at every corner, with 6.90 dB to spare at
slow_hot. The run passed whole (DRC, LVS, pex, the S21 row at the five corners and the planted
fault). The extracted S21 spans 1.40 dB over the corners (17.90 to 19.30 dB) and the schematic
0.55 dB (18.22 to 18.77 dB). Stage 1 gives 3.43 to 3.87 dB and stage 2 12.94 to 13.86 dB of it
(``stage1_db`` and ``stage2_db`` in the deck's output), against 3.41 to 3.76 dB and 12.29 to
12.51 dB on the schematic. The wiring adds most of its gain to stage 2 at the fast corners,
which is where the extracted spread comes from. No run has any loop inductance in it (see the
estimate above).

The wiring capacitance of the RF nets in the extracted netlist of the same run
(``build/signoff/driver28_core/netlists/driver28_core.spice``) is listed below. Its pex
figure driver28_core.wiring_fF is 1123 fF for the whole core (1049 fF with the feedback of
stage 1 only). The feedback nodes are xstage1_fp and so on in the netlist. The last column
lists the coupling of each base and collector to the feedback node of its own half.

.. list-table::
   :header-rows: 1

   * - net
     - total (fF)
     - to vss (fF)
     - to its partner (fF)
     - to the emitter of its half (fF)
     - to the other emitter (fF)
     - to its feedback node (fF)
   * - b1p
     - 29.8
     - 15.5
     - 4.1
     - 2.8
     - 1.6
     - 1.4
   * - b1n
     - 29.7
     - 15.3
     - 4.1
     - 4.1
     - 0.3
     - 1.5
   * - c1p
     - 20.2
     - 9.8
     - 1.2
     - 3.6
     - 1.7
     - 0.1
   * - c1n
     - 19.4
     - 9.9
     - 1.2
     - 5.2
     - 0.1
     - 0.1
   * - fp (stage 1)
     - 5.7
     - 3.8
     - 0.0
     - 0.1
     - 0.0
     -
   * - fn (stage 1)
     - 5.7
     - 3.9
     - 0.0
     - 0.0
     - 0.1
     -
   * - b2p
     - 42.7
     - 21.4
     - 5.9
     - 5.4
     - 2.8
     - 1.5
   * - b2n
     - 42.8
     - 21.5
     - 5.9
     - 7.8
     - 0.4
     - 1.5
   * - c2p
     - 34.4
     - 16.3
     - 1.6
     - 8.0
     - 2.8
     - 0.0
   * - c2n
     - 34.0
     - 16.6
     - 1.6
     - 10.7
     - 0.1
     - 0.0
   * - fp (stage 2)
     - 5.7
     - 4.0
     - 0.0
     - 0.0
     - 0.0
     -
   * - fn (stage 2)
     - 5.7
     - 4.0
     - 0.0
     - 0.0
     - 0.0
     -
   * - e1p
     - 74.5
     - 25.8
     - 40.2
     -
     -
     -
   * - e1n
     - 124.0
     - 67.2
     - 40.2
     -
     -
     -
   * - e2p
     - 140.8
     - 48.5
     - 73.1
     -
     -
     -
   * - e2n
     - 227.2
     - 118.0
     - 73.1
     -
     -
     -

Stage 1 is unchanged from the previous drawing apart from c1p and c1n, which lost 0.6 fF
with the shorter Rc. The p and n totals agree to within 0.8 fF on every net. The p nets couple
to both emitter nodes and the n nets almost only to their own, because the bottom plate (n)
spans both halves of a stage and shields the top plate (p) from the tracks below. The
emitter nodes are not symmetric to vss (n is 41 to 70 fF higher), because the bottom plate
lies over the vss rails of the resistor rows. Against 3.7 pF (Ce1) and 5.3 pF (Ce2) that
difference is about 1%. The right side's units now have their bottom plate on p, which
balances the emitter nodes (see Failures met balancing the stage nets). The partner column of
the emitter nodes is wiring alone (the slot, the joins and the landings), the bypass units are
not included. e2p and e2n gained 11 and 14 fF with the wider emitter units.

b2p and b2n gained 11.7 fF (8.9 fF of it to vss). Most of that is the bottom plate of Cf, a
21.2 um square of Metal5 over the substrate, as in stage 1, and the rest is the longer base
track out past the risers. Each base also couples 1.5 fF to its own feedback node, in
parallel with the 0.6 pF of Cf. With the two terminals of XCfp and XCfn swapped in both stage
schematics (``XCfp bp fp``), the plate load would sit on fp and fn behind Rf instead of on
the base. This is a circuit change and has not been made. c2p and c2n gained 2.1 to 2.2 fF for the
tracks out to Rf. The target of 15 fF for these nets is not met (by 4 to 15 fF in stage 1
and 19 to 28 fF in stage 2).

The whole circuit has not been run on this drawing. The rf figures recorded before (on the
bus drawing) belong to a circuit two retunes back and were dropped.

Failures met
~~~~~~~~~~~~

Gain hold lost on the extracted core
  The stages were designed with 3 fF of estimated wiring a node, and the drawn core has 29 to
  60 fF. With about 50 fF more at the stage-2 collectors, the output network resonates close
  to 28 GHz, so the gain rises by about 2 dB and follows the devices. The gain moves from tt
  by up to 1.94 dB (slow_hot) in the whole circuit, against the 1.5 dB of the gain-hold row,
  and the core alone spreads over 3 dB. Narrow Metal2 tracks (0.8 um) at 3 um spacing and
  0.8 um columns took the stage-2 nodes from 80 and 89 fF down to 53 and 60 fF, but not far
  enough. Folding each stage into two rows (see the first part of this section) brought the
  nodes down to 17 to 29 fF and the spread of the core alone to 1.09 dB. The whole circuit has
  been run on the folded core only with the rf bench at tt, so the gain-hold row stays open
  until the stages are retuned for the loads in the table above.

Base shunt over the device rings
  The first folded core put Rd upright between the base tracks. The rows are only 0.54 um
  apart there, so the rppd body lay under the outer Activ ring of the npn13G2 cells, and DRC
  read it as a gate (Act.c, Gat.c, pSD.i, CntB.j). LVS then found b1p shorted to b1n. Rd now
  lies across the centre gap, which was widened from 4 to 7 um for it.

Collector tracks joined at the centre
  The split collector tracks took their inner end from a centre reach that was zero in
  stage 2, so both halves ran to the middle and overlapped (c2p shorted to c2n). A track now
  reaches the centre only where a shunt needs it (Rc, upper row only).

Collector track short of the Rc vias
  The stage-1 collector tracks first stopped at the inner edge of the Rc pads, so the Via1 of
  each pad sat at a track end (M2.c1). The tracks now run under the whole pad.

Cdd over the stage-2 centre-tap cap
  With the narrower core the bottom band moved right, and Cdd landed on top of the stage-2
  Cct, which reaches down over that band. Their top plates met on TopMetal1 and shorted ct2 to
  vdd. Cdd now sits to the right of Cct.

Vias off the 5 nm grid
  The first GDS had 1,944 Via2 and 1,944 Via3 errors (via2_drw_Offgrid), because each via
  array is centred on a box and lands between grid points. The script now snaps every
  coordinate to 5 nm.

rppd units too close
  rppd units at 0.6 um spacing broke pSD.b, EXTB.b, EXTB.c and Sal.b. The units now sit
  1 um apart.

Ideal elements in the drawn schematic
  LVS refused the cw_* capacitors of the stages as ideal elements. They were removed once
  the core had its layout.

Failures met drawing the emitter resistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Bypass cap on top of its TopMetal1 bus
  The first drawing placed each bypass cap with its Metal5 plate overlapping the emitter bus,
  so the MIM started 0.1 um above the TopMetal1 bus. DRC gave 4 MIM.e errors (TopMetal1 at
  least 0.6 um from MIM) and 2 TM1.b errors (a 1.64 um notch between the bus and the cap's own
  top plate). Narrowing the TopMetal1 feed into the plate did not help, because the bus edge
  was the cause. The MIM now sits 2 um above the bus, a Metal5 patch joins the bus to the
  bottom plate, and the TopMetal1 feed crosses the MIM edge 2 um in from its corners.

Failures met drawing the bypass over the rows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Emitter halves split in two
  The first drawing with the units over the rows gave an LVS mismatch (8 cap_cmim against 6,
  34 nets against 30). The p half of each stage sits in two diagonal quadrants, and the two
  pieces had been joined only through the old bus, so each emitter node fell apart into its
  left and right side. The plates of the two sides are now joined across the centre at both
  ends of the units.

Failures met drawing the retuned stages
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Core bench on the transformers before the retune
  ``layout/core_gain.sp`` still held T2 at 400 pH, 400 pH and k 0.7 and T3 at 400 pH, 300 pH
  and k 0.7 after the top level had moved to the retuned values, so the S21 row would have
  judged the core in a network that no longer exists. The deck now takes the values of the top
  level. No run was made with the old values.

Failures met drawing the stage-2 feedback
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Core bench on the old T3
  ``layout/core_gain.sp`` still held T3 at 500 pH, 400 pH and k 0.8 after the top level had
  moved to 450 pH for the stage-2 feedback. The deck now takes 450 pH. No run was made with
  the old value.

Stage-2 feedback in the riser field
  With Rf placed 2.5 um beyond the row as in stage 1, Cf of stage 2 covered the risers of X2
  and the replica, and the script stopped on its reach check. Rf now starts beyond the last
  riser and the spines moved out to make room.

Emitter size shadowed in the script
  The first run of the script stopped with a TypeError, because the new emitter size argument
  of ``draw_stage`` had the name of the emitter pin in its device loop. The argument was
  renamed ``emitter_size``.

Failures met balancing the stage nets
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Emitter nodes loaded unequally by the bypass plates
  Every bypass unit had its bottom plate on the n emitter, and the bottom plate carries the
  plate's capacitance to the substrate. The extraction gave e1n 124.0 fF against 74.5 fF on
  e1p and e2n 227.2 fF against 140.8 fF on e2p, so the emitters converted differential signal
  into common mode. The units of the right side now have their bottom plate on p, the schematic
  caps are split into halves to match (XCe1a and XCe1b, XCe2a and XCe2b), and each emitter node
  is joined across the centre once, at one end of the units. The total area, the stage outline
  and the plate leads are as before. The emitters now differ by 0.04 fF (e1) and 0.01 fF (e2).
  The p nodes gained 18.6 and 34.0 fF and the n nodes lost 30.8 and 52.5 fF, so each pair
  carries 12.2 and 18.5 fF less in all, with one join a node instead of two.

  The balance row of ``signoff/driver28_core.toml`` sums every extracted coupling capacitor on
  each net of a pair and takes the difference over the larger of the two, at most 5%. The
  capacitance is extracted once, so the bench says no corner bears on it, and its figure is
  the same at all five corners. The table below holds the
  totals in fF from the extracted netlists of ``signoff run signoff/driver28_core.toml -j 2``
  on the previous drawing (run ``/work/runs/balance/core_before``, which had no balance row
  yet, read with the bench script) and on the new one (run ``/work/runs/balance/core``). Both
  runs passed whole. The worst pair went from 39.87% (e1) to 3.82% (c1, which the change does
  not touch), so the old drawing would fail the row. S21 of the core moved by at most
  0.002 dB at every corner (17.05 to 18.25 dB).

  .. list-table::
     :header-rows: 1

     * - pair
       - p before
       - n before
       - difference before (%)
       - p after
       - n after
       - difference after (%)
     * - b1
       - 29.84
       - 29.74
       - 0.34
       - 29.84
       - 29.75
       - 0.31
     * - c1
       - 20.23
       - 19.45
       - 3.88
       - 20.23
       - 19.46
       - 3.82
     * - e1
       - 74.53
       - 123.95
       - 39.87
       - 93.11
       - 93.15
       - 0.04
     * - f1
       - 5.74
       - 5.72
       - 0.42
       - 5.74
       - 5.72
       - 0.42
     * - b2
       - 42.75
       - 42.78
       - 0.07
       - 42.74
       - 42.79
       - 0.12
     * - c2
       - 34.37
       - 34.04
       - 0.96
       - 34.36
       - 34.04
       - 0.91
     * - e2
       - 140.77
       - 227.21
       - 38.04
       - 174.76
       - 174.75
       - 0.01
     * - f2
       - 5.72
       - 5.72
       - 0.00
       - 5.72
       - 5.72
       - 0.00

  The whole circuit was run with the rf bench at tt only, without mismatch (``signoff sim
  signoff/driver28.toml rf --corner tt --samples 0``), before (``/work/runs/balance/rf_tt``,
  kept as ``/work/runs/balance/rf_tt_before``) and after the change (``/work/runs/balance/rf_tt``).
  Common-mode K rose by 0.04, and every other figure moved by less than 0.003.

  .. list-table::
     :header-rows: 1

     * - neut
       - s21_db
       - s11_db
       - s22_band_db
       - s21_ripple_db
       - k_min
       - k_cm_min
     * - 0.8 before
       - 17.895
       - -8.614
       - -7.974
       - 0.546
       - 5.710
       - 5.206
     * - 0.8 after
       - 17.894
       - -8.615
       - -7.974
       - 0.546
       - 5.713
       - 5.249
     * - 1.0 before
       - 17.703
       - -9.330
       - -8.869
       - 0.290
       - 8.719
       - 5.217
     * - 1.0 after
       - 17.702
       - -9.331
       - -8.869
       - 0.289
       - 8.722
       - 5.257
     * - 1.2 before
       - 17.456
       - -10.269
       - -9.945
       - 0.258
       - 10.182
       - 5.244
     * - 1.2 after
       - 17.454
       - -10.270
       - -9.945
       - 0.259
       - 10.184
       - 5.282

  No other corner, no mismatch sample and no other whole-circuit bench was run on the new
  drawing.

Redrawn for the unbypassed stage 2
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The retune left the stage-2 emitters unbypassed, removed the stage-2 base shunt, made X1 one
device with a 7.03u by 1.58u unit and X2 six devices with a 1u by 2.28u unit each, and changed
the stage-1 emitter units (1.71u wide), both feedback resistors (2.87u and 3.43u long) and the
stage-1 load (3.99u long). The drawing follows the schematic as described at the start of this
section. Against the drawing before, Ce2 and Rd are gone, the stage-2 emitter quadrants are
joined across the centre, X1 moved into the centre gap of stage 1, and X2 and the replica sit
at the row ends of stage 2 in mirror image. The stage-2 lower row is 13.4 um longer a side, so
the core grew from 266.4 by 266.6 um (71030 um2) to 291.4 by 266.3 um (77592 um2).

X1 was first drawn at the left end of the stage-1 lower row, the end nearer the band. Its
three stubs then ran 52 to 57 um out to the risers, under the Cf of the p half, and b1p took
1.2 fF from the x1 nets that b1n did not (b1 2.60% and e1 1.35% in the balance bench, run
``/work/runs/layout/x1_end`` from a scratch copy of that drawing). In the centre gap X1 has
about 70 um of wiring instead of about 240 um (from the script's geometry), and both halves
see it alike. Stage 1 lost
its end devices with this, so the Ce1 units are narrower and stage 1 is 9.3 um taller.

With the p join above the centre line, e2p carries 1.0 fF more than e2n. It couples 1.2 fF
more to the two collectors, 0.6 fF of it to c2n, whose Metal5 bridge the p run crosses.
Putting the n run above only mirrored the difference, so p stays above. c1 is still the worst
pair, as in the drawing before (3.82%).

``signoff run signoff/driver28_core.toml -j 2 --out /work/runs/layout/core`` ends in
SIGNOFF PASS (DRC, LVS, pex, the S21 and balance rows and the planted fault). The pex figure
driver28_core.wiring_fF is 909 fF (1104 fF before). S21 is in dB at 28 GHz.

.. list-table::
   :header-rows: 1

   * - corner
     - S21
     - stage1_db
     - stage2_db
   * - tt
     - 12.86
     - 4.96
     - 7.97
   * - slow_cold
     - 12.34
     - 5.08
     - 7.51
   * - slow_hot
     - 12.16
     - 5.29
     - 7.44
   * - fast_cold
     - 13.30
     - 4.70
     - 8.35
   * - fast_hot
     - 13.17
     - 4.79
     - 8.31

The row (at least 11 dB) holds with 1.16 dB to spare at slow_hot, and the core spreads over
1.15 dB. Stage 1 rises towards the slow corners and stage 2 falls, so their spreads partly
cancel.
The totals of the extracted coupling capacitance in fF, as the balance bench sums them, are
below, with those of the drawing before (``/work/runs/balance/core``).

.. list-table::
   :header-rows: 1

   * - pair
     - p before
     - n before
     - p
     - n
     - difference (%)
   * - b1
     - 29.84
     - 29.75
     - 28.07
     - 28.42
     - 1.23
   * - c1
     - 20.23
     - 19.46
     - 19.43
     - 18.80
     - 3.24
   * - e1
     - 93.11
     - 93.15
     - 86.93
     - 87.24
     - 0.35
   * - f1
     - 5.74
     - 5.72
     - 5.70
     - 5.70
     - 0.00
   * - b2
     - 42.74
     - 42.79
     - 41.02
     - 41.19
     - 0.42
   * - c2
     - 34.36
     - 34.04
     - 33.61
     - 33.30
     - 0.91
   * - e2
     - 174.76
     - 174.75
     - 59.92
     - 58.88
     - 1.74
   * - f2
     - 5.72
     - 5.72
     - 5.74
     - 5.74
     - 0.00

e2 lost the bypass plates and their joins, so it carries a third of its former load. The
resistor sizes will move again, so the script was also run in scratch copies with every
retuned resistor length and width (the emitter units of both stages, X1, X2 and the replica,
both Rf and the stage-1 Rc) scaled by 0.7 and by 1.3, the schematics scaled to match. DRC and
LVS passed in both (``/work/runs/layout/scratch/run_f0.7`` and ``run_f1.3``).

The whole circuit ran on this core at tt only, without mismatch samples, with
``signoff sim signoff/driver28.toml rf --corner tt --samples 0 -j 2`` (run
``/work/runs/layout/rf_tt``) and the function bench the same way (run
``/work/runs/layout/fn_tt``). The rf figures are below. The input and output match rows stay
open, as in the pending list.

.. list-table::
   :header-rows: 1

   * - neut
     - s21_db
     - s11_db
     - s22_band_db
     - s21_ripple_db
     - k_min
     - k_cm_min
   * - 0.8
     - 13.129
     - -7.388
     - -6.483
     - 0.390
     - 7.206
     - 5.874
   * - 1.0
     - 13.009
     - -8.320
     - -7.270
     - 0.579
     - 10.374
     - 5.866
   * - 1.2
     - 12.834
     - -9.343
     - -8.219
     - 0.791
     - 11.286
     - 5.878

The function bench calibrated to code 16 (the best code, 0 LSB error, 15 codes of margin)
with 12.97 dB of gain and 20.2 mW (18.0 mW held). No other corner and no other
whole-circuit bench was run on this drawing.

Failures met drawing the unbypassed stage 2
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Centre device argument shadowed in the script
  The first run with X1 in the centre gap stopped with ``KeyError: 10.4``. The new argument
  of ``draw_stage`` had the name ``centre``, which the loop that draws the neutralization ties
  also uses, so the lower row looked up a coordinate as a device role. The argument was
  renamed ``centre_role``.

Planted fault out of context
  The fault check stopped with "1 out of 1 hunk FAILED", because the context of the patch still
  held ``MIRROR2 = 2`` and the constants had moved down by two lines. The context now holds
  ``MIRROR2 = 6`` at line 20. The header and the change (N2_NX from (6, 7) to (6, 6)) are as
  before, and LVS catches it (12 emitters a side in the layout against 13).

X1 drawn as four devices
~~~~~~~~~~~~~~~~~~~~~~~~

X1 is now four npn13G2 instances with an emitter resistor each (block bench document, X1 as
four instances). They sit two at each end of the stage-1 lower row, as X2 and the replica do in
stage 2, so their centroid is on the stage-1 centre line and the p and n halves have the same
neighbours. Their collector and base stubs run out to the risers of the x and xb band tracks,
and their emitters stay apart, each on its own resistor. The centre gap of the lower row is
empty again. Rbx is four units, two flat at each end of the stage-1 band, stacked 2.5 um apart.
No dummies were added, as the row ends of stage 2 have none either.

An X1 emitter unit (14u by 1.58u) is twice as wide as the device pitch of 6.7 um, so it cannot
lie in the emitter row. Each unit stands on its side below its device, with its emitter pad
under the device's own strap and its vss pad stacked to Metal4, where it meets the row's rail.
It reaches 14 um down, and the stage-1 band moved down with it. The wider lower row also widened
the Ce1 units, which are therefore shorter, so the core shrank from 289.76 by 266.86 um
(77,325 um2) to 289.76 by 258.05 um (74,773 um2).

``signoff run signoff/driver28_core.toml`` on commit 72ea07c ends in SIGNOFF PASS (DRC, LVS,
pex, the S21 and balance rows and the planted fault). The wiring is 1001 fF. The core's S21 at
28 GHz is 15.11, 14.57, 14.39, 15.52 and 15.40 dB at tt, slow_cold, slow_hot, fast_cold and
fast_hot. The balance row's worst pair is still c2 at 4.31 %, which the drawing did not touch.
The stage-1 totals of extracted coupling capacitance (fF, the balance bench's sums) moved as
follows. The earlier figures come from ``signoff run --only pex`` on the drawing of commit
e545f72.

.. list-table::
   :header-rows: 1

   * - pair
     - p before
     - n before
     - p
     - n
     - difference (%)
   * - b1
     - 28.05
     - 28.68
     - 29.72
     - 30.09
     - 1.22
   * - c1
     - 19.51
     - 18.84
     - 20.88
     - 20.21
     - 3.23
   * - e1
     - 87.1 (mean)
     - 87.1 (mean)
     - 101.60
     - 101.58
     - 0.02

The feedback of each half moved out with the wider lower row, so the collector and base tracks
out to it are 13.4 um longer, and the X1 stubs now run under its cap. b1 and c1 gain about
1.5 fF a side. e1 gains about 14.5 fF a side from the wider bypass units, whose plates now also
cover the X1 devices. The stage-1 lines
of ``benches/blocks/wiring.spice`` now hold these figures. The stage-2 nets are as before.

Failures met drawing X1 as four devices
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Emitter nets of the earlier drawing unnamed
  ``signoff run --only pex`` on the drawing of e545f72 gave a netlist without the internal net
  names, since only LVS names them, so the emitter totals of that drawing could not be read.
  The e1 figure before is the mean in the block-deck wiring file, which came from that
  drawing.

Planted fault one line off
  The new constant MIRROR1_BASE moved the context of the fault patch down one line. The patch
  still applied with an offset, but its hunk now starts at line 21. The slip itself (N2_NX as
  (6, 6)) is unchanged and LVS still catches it.

Stage-2 block-deck wiring older than the drawing
  Both extractions (e545f72 and this one) give 37.01 and 35.42 fF on c2p and c2n, while the
  wiring file holds 33.5 fF a side from an earlier rf run. The stage-2 lines were left for the
  retune that owns them. ``gain_mismatch.sp`` carries its own, still older wiring (18.5 fF on
  each base of stage 1) instead of including the wiring file.

Planted fault
~~~~~~~~~~~~~

``tests/faults/core_neutralization_short.patch`` draws the stage-2 neutralization devices as
Nx=6 twice a side instead of Nx=6 and Nx=7 (the Nx=7 pair is in the lower row). ``signoff run signoff/driver28_core.toml`` reports
it caught by LVS (13 emitters a side in the schematic, 12 in the layout).

Bias DAC drawn
~~~~~~~~~~~~~~

``layout/bias_dac.py`` draws bias_dac with the kit's PCells (pmos, nmos, ntap1, ptap1, rppd,
cmim) and writes ``build/layout/bias_dac.gds`` (``make layout``). The block is 321.4 um wide
and 187.4 um high (60,213 um2), most of it the unit array of 247.5 by 152.4 um.

The unit array has six rows of 15 slots at a pitch of 16.5 um, with rows 25.4 um apart. Each
slot holds one PMOS of ten 6 um fingers at L=1u, four X1 fingers, the two fingers of the X2
unit and four more X1 fingers, all with their sources on vdd. So an X1 unit and its X2 unit
share a centroid, and the X1 array tracks the X2 array slot by slot. The half-unit slot has
four X1 fingers and the single X2 finger at its end. The switches stand right above their
source in the same slot. A bit slot has one PMOS of ten 4 um fingers at L=0.13u that holds the
X1 switch and dump switch (four fingers each) and the X2 pair (one finger each), with the
source nodes on the strips between them. A poly bar on the source side joins the gates towards
the outputs (d_n), and one on the channel side the dump gates (d_b). A base slot has two switch
devices (four fingers and one) with their gates on vss.

Each slot has a partner reflected through the centre of the array that holds the same bit,
so every bit has its centroid at the centre. The map is written out in the script (``UPPER``
for the upper half). There are 76 slots for 43 base units, 31 bit units and the half-unit
slot, so one slot holds a dummy. It is the partner of the odd base unit, and b0 and the
half-unit slot are each other's partners, one on each side of the hole. The middle seven
slots of rows 2 and 3 are left out, and the iref diodes and their copies fill that hole.

Every row has an ntap strip, the bias rail on Metal1 along the source gates, a vdd bar on
Metal2 over the sources, and x1, x2 and vss bars on Metal2 over the switches. Above the
switches a channel carries the 13 gate nets on Metal2 and the 14 source-to-switch nodes (s1b
to s2h) on Metal4, and each slot rises to it on up to four Metal3 risers (its X1 and X2 source node
and its two gate bars). So all units of a bit sit on one node, as in the schematic. Metal3
buses at the left join the rows: vdd, bias, x1, x2, vss, the 12 gate nets and the 14 source
nodes. x1, x2 and vss also have buses at the right, because the hole breaks their bars in
rows 2 and 3. Every row ends in a two-finger dummy on each side, and rows 2 and 3 also have
one on each side of the hole. A dummy's gates, drains and sources are all on vdd.

The diodes and copies (W=32u L=2u, four fingers, eight of each) lie in two lines, ABBAABBA in
row 2 and BAABBAAB in row 3, centred on the array, so diode and copy share one centroid at the
centre of the array too. The copy cascodes sit at the line ends and the cascode bias devices
(XMnbias) at the outer ends of the lower line. The copies and XMnbias take their gates from the
row's bias rail, and the diodes and cascodes take bars above the active. Metal3 links join the
two lines across the channel between them.

The NMOS part sits under the array centre. The sink pair is one device of eight 10 um fingers
at L=8u with the drains ABBA, and the two output cascodes stand above it. The follower, its
sink, the leak and the filter rppd (one body) are on the left, the cascode bias diode on the
right, with ptap strips above and below. Five Metal5 drops bring bias, iref, copy, ncascode
and cascode_gate down from the diode block. The 2 pF filter cap is one cmim over rows 4 and 5,
its bottom plate on vdd and its top plate on the bias rail of row 5. The twelve input
inverters stand in a row at the bottom left, and a fan of Metal2 tracks takes their outputs to
the gate buses.

The schematic writes each X1 source and switch as one device four X2 units wide (W=48u ng=8
for a source, W=16u ng=4 for a switch), so its m counts the drawn X1 units (43 base units
instead of 172). The fingers, the currents, the total width and the junction areas are those
of the earlier lines. The zero-code deck gives the same figures on both forms to six digits
(tt, schematic).

Magic extracts one device a finger, 1,442 MOS in all (1,410 of them PMOS). Simulated that way
the DAC makes every whole-circuit transient several times slower: with the schematic's DAC
written out one finger an instance (1,356 instances), the calibration transient at tt had used
191 s of CPU and not finished when it was stopped, against 38 s with the m-weighted schematic.
So ``make merged`` takes Magic's extraction (``signoff extract``) and joins the fingers that
share model, size, gate, body and the pair of source and drain nets into one instance with m
(``tools/merge_parallel.py``), 77 instances for the DAC and 31 for the comparator, with every
wiring capacitor kept. The kit divides its MOS mismatch sigma by sqrt(m w l), so a merged
instance spreads as the sum of its fingers, as the schematic's m-weighted bit did. Signoff
checks the merged netlist against the schematic and against Magic's capacitance before it
simulates it (its ``extracted`` key), and LVS still runs on the drawing itself. The zero-code row
gives the same figures on the merged netlist as on Magic's, to the fourth digit at the five
corners (``signoff sim signoff/bias_dac.toml dac`` on commit a350892 against the
run of commit 9819ffe on Magic's netlist). The function bench at tt took 70 s with the drawn DAC and comparator
and 67 s with their schematics, both run side by side on a loaded machine.

``signoff run signoff/bias_dac.toml -j 3`` on commit 9819ffe ends in SIGNOFF PASS. DRC finds no
violation, LVS matches 78 devices and 12 ports, the zero-code row reads 43.56 to 44.19 units
at the five corners, and the planted fault (the half-unit pair drawn at L=0.5u) is caught by
LVS. The figures are in the block bench document (Drawn bias DAC).

Failures met drawing the bias DAC
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Half the diodes and copies
  The first drawing had a hole of seven slots in one row of a five-row array, and the diode
  line in it held four diodes and four copies. LVS found XMdiode and XMcopy at W=128 against
  the schematic's 256 (m=8). Sixteen devices of 9.8 um do not fit one row of the hole, so the
  array became six rows of 15 slots with a hole two rows high, one line in each. That also
  leaves one dummy slot instead of three.

Switch gate bar narrower than its contact
  The gate bar of a one-finger switch was as wide as the finger (0.13 um), and DRC found 86
  contacts outside poly (Cnt.g). Gate bars are now at least 0.4 um wide.

Cascode gate in two pieces
  The Metal2 run of the cascode gate ended at the Metal5 drop and missed the drain of the
  follower's sink, which lay beyond it, and LVS found cascode_gate split. The run now spans
  every point on it.

Zero-code sweep that did not finish
  The first deck stepped the code in binary order. On the extracted block each Newton
  iteration loads 1,442 PSP devices (about 16 ms), and a code that turns a bit off often fails
  its sweep point, so ngspice solves it again as a whole operating point (about 390 iterations
  on the schematic, against about 10 for a code that only turns bits on). The first whole run
  gave no value at fast_cold and fast_hot within 2 minutes. With KLU and noopiter the binary
  sweep took 40 to 135 s a corner, and at fast_hot ngspice still stopped at code 20 in one run
  (timestep too small at a stage-1 npn13G2) and finished in another. Sub-steps on the falling
  bits and two half steps (bits off, then on) also stopped at fast_hot at some setting. The
  deck now visits the codes in Gray order, one bit a step, which ran through at the five
  corners, and the bench has 6 minutes.

No operating point on KLU with the merged DAC
  With the merged extraction of the DAC in the whole circuit, the function bench's code sweep
  stopped at its first point on KLU ("Transient op failed, timestep too small", tt), and the
  zero-code row gave no value at fast_hot. The same sweep ran through on SPARSE in 23.5 s, and
  on KLU with Magic's unmerged netlist in 33 s, so the merged devices only changed the path of
  the solution. ``.options rshunt=1e12`` (1e12 ohm from every node to ground, 1 pA a node) lets
  KLU converge: 5.3 s, with the replica and reference drops of the SPARSE run within 0.1 uV.
  Every deck on KLU takes it now, and the zero-code row reads the same figures as on Magic's
  netlist at the five corners.

Planted circuit faults that no longer reached a simulation
  The two planted circuit faults of driver28 patched circuits/strongarm.spice (a hold cap left
  out) and circuits/bias_dac.spice (one x2 base unit missing). Once the whole circuit simulates
  the drawn blocks, such a patch changes nothing that is simulated, and signoff's check of the
  merged netlist against the patched schematic fails before the bench runs, which is no catch.
  Both faults are now drawn into the layout too. The hold cap is left out of the schematic and
  of layout/strongarm.py, and the comparator row reads 10 wrong decisions at tt and at fast_cold.
  A base unit left out of the drawn map would remove its x1 and x2 parts together, which the
  array match cannot see, so the DAC fault is now the x2 base switch copied from the x1 line
  with its drain on x1, in both files. The array match then reads 3.52 at tt (``signoff sim``
  on patched copies of commit ded879b). Both faults build with ``make merged``.

StrongARM drawn
~~~~~~~~~~~~~~~

``layout/strongarm.py`` draws the StrongARM with the kit's PCells (nmos, pmos, cmim, ptap1 and
ntap1) and writes ``build/layout/strongarm.gds`` (``make layout``). The block is 78.4 um wide and
125.7 um high (9857 um2), and the two hold caps take more than a quarter of it. The kit's MOS
PCells carry no gate contact, so the script gives every device a poly bar with contacts along
one side of its active, and widens the source and drain stripes to 0.26 um on Metal1 so that
Via1 fits on them.

Everything that has to match is mirror-symmetric about one vertical axis. The left half carries
inp, node_p and left, and the right half inn, node_n and right. From the top down:

- The hold caps sit side by side, XCinp on the left and XCinn on the right, 3 um apart. Their
  bottom plates (vdd) land on Metal4 vdd spines along the two outer edges. Each top plate runs
  on TopMetal1 to a landing just beyond its end of the pair row, and from there down on Metal3 to
  its gate track, so both feeds are mirror images.
- Each input device is drawn as four units of W=45u L=2u ng=3 in one row, ABBA BAAB with A for
  XMinp and B for XMinn. Both devices then have their centroid on the axis, and the right half is
  the left half with inp and inn exchanged. A 4 um gap on the axis holds the tail device. The
  sources run down to one Metal1 tail bar under the row, the drains down on Metal2 to the node_p
  and node_n tracks on Metal3, and the gates up to the inp and inn tracks on Metal2.
- The tail device sits on the axis between the tail bar and a ptap strip, which ties the pair
  to vss. Its gate takes the clock from a Metal4 spine on the axis.
- A second ptap runs on the axis between the two latch NMOS, the full height of their active,
  and joins that strip on Metal1, so that every part of the latch NMOS active lies within the
  20 um of the kit's latch-up rule LU.b of a tie. The kit's LU.b, which the sign-off DRC runs,
  flags an N+ active only when no part of it lies within 20 um of a tie, so the distance of each
  part is not checked in CI.
- Each latch half is a column with its NMOS (XMnp or XMnn) above its PMOS (XMpp or XMpn), 5.91 um
  from the axis. The two gates are joined on Metal1 across a 3.6 um channel and the drains share
  one Metal2 strip. The halves cross over on Metal3 tracks in the channel, with left 1.0 um,
  clock 1.9 um and right 2.8 um above the PMOS row. Each cross-over track runs from its own drain
  strip to the other half's gate and out to the Metal4 drop to its buffer, so left and right have
  the same lengths and crossings.
- XMprel and XMprer sit beside the axis in the PMOS row, with their drains joined to their column
  on Metal2 inside that row. XMprep and XMpren sit at the outer ends of the row, under Metal2 drops
  that come down from node_p and node_n past the NMOS. All four gates hang on the clock track.
- The logic (the buffers of left and right, the NOR latch, the clock gate and the clock driver)
  is ten columns of an NMOS under a PMOS, as in a standard cell row, below the latch. It shares
  the vdd rail and the NWell with the latch's PMOS row. The buffers sit at the two ends, 8.2 um
  from the axis, and the clock driver sits on the axis at the foot of the clock spine.

The schematic is unchanged. LVS merges the four units of each input device. Magic extracts each
15 um finger as a device of its own, so the extracted pair has 12 fingers of 30 um2 a side. The
kit divides the mismatch sigma by sqrt(m w l), so the 12 independent draws of a side average to
the sigma of the schematic's single device of 360 um2.

.. list-table:: Extracted wiring capacitance of the paired nets, drawing before the resize (``signoff extract signoff/strongarm.toml strongarm`` on commit f8609f5)
   :header-rows: 1

   * - nets
     - left half (fF)
     - right half (fF)
     - difference
   * - inp, inn
     - 61.84
     - 63.68
     - 2.9 %
   * - node_p, node_n
     - 31.41
     - 31.49
     - 0.3 %
   * - left, right
     - 30.36
     - 30.30
     - 0.2 %
   * - left_b, right_b
     - 3.08
     - 2.90
     - 5.7 %
   * - clock to left, clock to right
     - 2.171
     - 2.179
     - 0.4 %

Each hold cap adds 2 pF to inp or inn, so their difference is 0.09 % of the node. The whole
block carries 284.4 fF of wiring. The table was not extracted again after the resize (StrongARM
offset by device group, below), which made the pair and latch columns taller but kept their
order and symmetry.

Failures met drawing the StrongARM
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

pSD too close beside the clock driver
  The driver's PMOS has two fingers and is 1.32 um wide, so at the logic pitch of 1.6 um its pSD
  came within 0.175 um of its neighbours' (two pSD.b errors, 0.31 um). The columns on either side
  of the driver moved out by 0.2 um.

Clock coupled into left only
  The first drawing had the clock track lowest in the channel, next to the left track, and right
  one track further up. The extraction gave 2.20 fF from clock to left and left 31.40 fF against
  30.23 fF on right, so each clock edge would have kicked left more than right. The clock track
  now runs between the two cross-over tracks, which gives 2.171 and 2.179 fF and 30.36 and
  30.30 fF.

Block row missed at seed 4 at the fast corners
  The row ``comparator_block_decisions`` on the extracted block decides high at every decision
  of seed 4 at fast_cold and fast_hot (6 wrong decisions each). That seed's offset is +2.07 mV
  at both fast corners, against the +1.8 mV the row tests, and +1.80 mV at tt (offset staircase,
  ``make comparator-block`` on commit 0148c84). The drawing is not the cause. Without mismatch it
  adds +0.07 mV (+0.13 mV at fast_cold), and over 16 seeds at tt it leaves the mean and the
  sigma where the schematic has them (+0.26 against +0.27 mV, and 0.68 against 0.67 mV). The
  seeds' offsets are on average 1.2 times larger at the fast corners than at tt, so 1.8 mV lies
  about 1.8 sigma from the mean there, and one seed in four past it is no surprise. This is the margin already found
  missing on the schematic (see Comparator offset too large for the finer LSB, below). Fixed by
  the resize in StrongARM offset by device group.

StrongARM offset by device group
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

To see where the sigma came from we reran the 16 seeds of the block's offset staircase at tt
with mismatch in one group of devices at a time and ``mm_ok=0`` on every other MOS, hold cap and
bench rppd (``benches/blocks/comparator_groups.sh`` of commit 966c0b2, on the sample folders of
the schematic offset run of ``make comparator-block`` on commit 0148c84). Setting ``mm_ok=0``
changes the order of the draws, so a seed of one group is not the same draw as in the full run,
and only the sigmas can be compared. The root sum of their squares is 0.64 mV, against 0.67 mV
for the full run. The column after the resize comes from the same script on the schematic offset
run of commit 6103934 (root sum 0.36 mV against 0.394 mV), where the tail, clock and passive
groups were not rerun.

.. list-table:: Offset sigma at tt over 16 seeds by device group, schematic
   :header-rows: 1

   * - group with mismatch
     - sizes before the resize
     - sigma (mV), before
     - sigma (mV), after
   * - all devices
     -
     - 0.673
     - 0.394
   * - input pair
     - 240 um2 a side
     - 0.359
     - 0.295 (360 um2)
   * - latch NMOS
     - 64 um2 a side
     - 0.510
     - 0.198 (256 um2)
   * - latch PMOS
     - 32 um2 a side
     - 0.083
     - 0.038
   * - precharge
     - W=2u L=0.13u
     - 0.082
     - 0.030
   * - buffers, SR latch, output buffer
     - W=1u and 2u, L=0.13u
     - 0.023
     - 0.000
   * - tail and clock gate
     -
     - 0.000
     -
   * - hold caps and bench rppd strings
     -
     - 0.001
     -

The latch NMOS carried most of it. Its threshold spread reaches the input at about 0.74 of its
own value, so the pair gives the latch little gain before it regenerates. The input pair came
next, and everything else together gave about 0.12 mV. The latch NMOS went from W=32u to W=128u
(L=2u, ng=4, 256 um2) and the input pair from W=120u to W=180u (L=2u, ng=12, 360 um2). The other
devices keep their sizes, and the hold caps and the equal 2 kohm feeds stay, so the kickback is
still common mode.

Three other choices were tried on copies of the same 16 seeds and the five nominal decision runs
with the sizes edited, before the resize was committed. The latch NMOS at W=64u L=4u (256 um2)
gave 0.51 mV with a mean of +0.73 mV, and its decision took 33.3 ns at fast_hot. A tail of W=4u
raised the sigma to 1.16 mV, since the nodes then fall faster and the pair integrates for a
shorter time. The input
pair at 480 um2 with the latch NMOS at 256 um2 gave 0.37 mV but 27.0 ns at slow_hot, which left
too little of the 30 ns that the SAR allows between its rising edge and its read.

With the new sizes ``make comparator-block`` on commit 6103934 gives an offset sigma of
0.394 mV on the schematic and 0.343 mV on the extraction over 16 seeds at tt, with means of
+0.130 and -0.028 mV. The row ``comparator_block_decisions`` now decides correctly in all 20 runs
of both netlists, and ``signoff run signoff/strongarm.toml`` ends SIGNOFF PASS. The rising
decision takes 15.9 to 25.0 ns without mismatch on the schematic and 16.3 to 26.4 ns on the
extraction, slowest at slow_hot, against 13.4 to 21.9 ns before. The block grew from 7584 to
9857 um2 (block bench document, Comparator drawn alone).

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

Calibration logic tests and flow
--------------------------------

Reset test read every output as unknown
  In Icarus 13, ``$isunknown`` of a concatenation such as ``{code, compare_enable, done}``
  returns 1 even when every bit is 0 or 1, so the first reset test counted 2110 unknown
  samples on clean searches. The test now applies a reduction XOR to the outputs and compares
  the result with x, which is x exactly when some bit is x or z.

Power grid did not fit the first floorplan
  With the core sized from a utilization of 25% the core was 53 um wide, and the platform's
  power grid stopped the flow (PDN-0185) because its TopMetal straps need more width. The
  floorplan is now fixed at a 130 um die with an 80 um core.

Derate measured on two different paths
  The first timing script took the first path of the derated setup report, which was the
  recovery check of rst_n, and compared it with the worst path timed without the derate, the
  done output. The script now reports the worst setup and hold paths alone, with and without
  the derate, from the same start and end points.

Behavioural model
-----------------

Model one code below the transistors at slow_hot
  The model calibrated to code 23 and the transistors to 24, a gain error of 0.28 dB
  (``signoff sim signoff/driver28.toml model --corner slow_hot``). The calibration deck keeps
  1 Mohm from the iref pin to ground, so the sink carries about 0.9 uA more than iref, and
  slow_hot sits close to a code boundary. The model bench now gives the model iref plus that
  current, and both calibrate to 24 (0.03 dB).

Model parameters not read in Icarus
  A ``case`` over the parameter name, a string, compiled and then failed at run time in
  Icarus 13 ("operand width mismatch"). The reader compares the names in an ``if`` chain.

Bias DAC that follows iref
--------------------------

Calibrated to code 3 at tt: the copy held off after the ramp
  The first cut put both the iref diode and its copy under PMOS cascodes whose gate came from a
  quarter of the copy itself. After the supply ramp that gate sat near vdd, iref found no path
  into the diode, and the copy into Rref was about 3 % of iref until 300 ns (a start-up transient
  of bias_dac alone, tt). The reference drop was then far too small during the search, and the
  function bench at tt ended on code 3. A leak on the cascode gate made it start, but the same
  loop left the code sweep's DC operating point unsolved ("Transient op failed, timestep too
  small", function bench at tt on the extracted core). The diode is now a plain diode on the
  pin, and only the copy has a cascode, whose gate comes from a source follower on the pin.

Copy 2.6 % high at fast_cold without its cascode
  With a plain PMOS copy, its drain sits at the NMOS sink's gate (0.44 to 0.61 V) while the
  diode's drain is at the pin (0.62 to 0.85 V), and the copy ratio ran from 1.003 at slow_hot to
  1.026 at fast_cold (DC operating point of bias_dac with a 2 kohm load at the five corners). The
  follower puts the copy's cascode gate one NMOS Vgs below the pin, so the copy's drain comes
  within about 0.1 V of the diode's, and the ratio is now 0.993 to 1.008. A pull-down on the
  follower's output was needed too. Without it the gate kept its charge from the ramp and the
  copy stayed near 1 % of iref until 300 ns.

Copy sigma 0.53 % with DAC-sized unit cells
  With the diode and the copy at nine unit cells (144 um2 each) the copy had 0.46 % of current
  sigma at tt and 0.53 % at fast_cold (40 separate bias_dac instances in one run, mismatch
  models, seed 1). The PMOS pair runs at gm/Id of 12 to 15, which the array's headroom needs,
  so only area helps. Both now use cells of twice the width and length (512 um2 each), and the
  NMOS sink pair is 320 um2 at gm/Id near 6.

Code step 3.1 % at tt with an eighth of iref as the unit
  27 base units of about an eighth of iref put tt at code 17, but the replica drop grows faster
  than the DAC current, so its step over the reference drop rose from 2.7 % at code 0 to 3.2 %
  at code 30 (function bench at tt, code sweep). The unit cell is now 12 um wide instead of 16,
  the unit about 0.085 of iref, with 43 base units, and the step at the closest code is 2.4 %
  at tt.

Code sweep with codes 1 and 2 equal at fast_cold
  The code sweep's decoders took floor() of the swept code. Points that needed gmin stepping
  left v(code) a few nV below the whole number, so a bit dropped and pairs of codes gave the same
  replica drop (code step 4.8 % at fast_cold, function bench). The decoders in every deck that
  sweeps the code now add half a code before floor().

Comparator offset too large for the finer LSB
  The new DAC's smallest LSB at the sense input is 3.76 mV (fast_cold), so the decision row
  tests 1.8 mV. The first StrongARM's offset sigma was 1.253 mV over 32 seeds at tt, and 3 sigma
  was twice that. A first resize, the input pair from 60 to 240 um2 and the latch pairs from 4
  and 2 um2 to 16 and 8 um2, gave 0.77 mV of sigma (24 separate comparators fed through 2 kohm,
  tt, seed 1). The pair alone gives 0.30 mV, so the latch carried most of the rest. With latch
  pairs of 64 and 32 um2 the same run (16 comparators) gives 0.57 mV, and 3 sigma is 1.71 mV.

  Over 29 seeds of the whole top at tt the resized StrongARM gives 0.631 mV of sigma, so 3
  sigma (1.89 mV) sits at half the smallest LSB (1.88 mV) with no margin, and a mean of
  +0.395 mV, 3.4 standard errors from zero. The first StrongARM's mean was not significant.
  Without mismatch the model bench's staircase reads -0.1 mV, its resolution, so the mean comes
  with the mismatch models and not from a memory of the last decision. The precharge devices
  and the buffers on left and right kept their first sizes and are the next to look at. The
  breakdown by device group later showed that the latch NMOS carried most of the sigma and the
  precharge and buffers very little. After the resize of StrongARM offset by device group the
  block alone gives 0.394 mV at tt over 16 seeds. The whole-circuit staircase over seeds was not
  rerun with the new sizes.

Offset bench lost three seeds
  ngspice aborted in the code sweep of seeds 7 and 30 ("malloc(): smallbin double linked list
  corrupted"), and the fine staircase of seed 21 stopped with "timestep too small" at X1
  (``benches/blocks/comparator_offset.sp``, tt). The statistics above leave them out. Not fixed.

Gain under mismatch with the finer step
  The DAC that follows iref is the fifth design run against gain_mismatch. With 8 seeds at
  fast_cold (function bench, commit 7c89c2e) the code step is 2.37 to 2.52 %, and seed 3 still
  gives 16.59 dB against at most 16.44 dB. It calibrated to code 22 against a closest code of 23,
  and its closest code lies 7 codes above the nominal 16, so what is left is that seed's npn
  mismatch (X1 and the replica, as in the review's breakdown) and not the DAC step. The other
  seeds give 14.82 to 16.07 dB. Not fixed here.

Comparator bench without an operating point at fast_hot
  With the new DAC and StrongARM the decision deck's DC sweep of the codes stopped at code 24 at
  fast_hot ("Transient op failed, timestep too small" at a stage-1 npn13G2), and ``signoff sim
  signoff/driver28.toml comparator --corner fast_hot`` left comparator_decisions unmeasured. The
  same run without KLU converged at every code and gave no wrong decision, so the deck now uses
  SPARSE and takes about 100 s instead of 30 s.
