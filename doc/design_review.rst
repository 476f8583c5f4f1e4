Design review
=============

The plan was reviewed twice, once before design work (R1 to R8) and once more while the
first circuit was built (S1 to S3). The first whole circuit was then reviewed in turn (V1 to V6),
and so was the change that answered it (W1 to W3). Every finding below came with a failing case, and its
fix went into the plan or the circuit. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - R1
     - serious
     - The loop holds gm, but with gm held fT falls to about 0.82 of typical at slow_hot and
       rises to 1.24 at fast_cold, while rb and re move too. Two bare stages would move by
       2 to 5 dB against the 1.5 dB gain hold.
     - Each stage spends spare gain on an rppd shunt across its base pair, and the stage
       halves run at a lower current density (0.25 mA an emitter), which shrinks the
       gm re spread term.
     - Stage gain at fixed gm over the five corners (benches/blocks); rows gain_* and the
       gain_hold goal.
   * - R2
     - serious
     - With the R1 spread, an S21 budget set at typical leaves slow_hot between 8.8 and
       12.3 dB, against 11 dB at every corner.
     - S21 is budgeted at slow_hot, so typical carries the simulated slow_hot drop plus 1 dB.
     - Row s21 at all five corners.
   * - R3
     - serious
     - Cross-coupled neutralization cancels Cbc for differential signals but adds to it in
       common mode (1.75 Cbc). Into lossless inductive centre taps this is a common-mode
       oscillator that differential K cannot see.
     - An rppd in series with every centre-tap cap_cmim (15 ohm at ct1 and ct2, 5 ohm at
       the supply tap, lower than the 25 to 50 ohm first planned, see the design notes),
       and a bond wire on vdd in every bench.
     - Own rows stability_cm (common-mode K at the outer ports) and stability_cm_inner
       (kick at the stage nodes, see S3), at neut 0.8, 1.0 and 1.2.
   * - R4
     - serious
     - StrongARM kickback into unequal sources (400 ohm and 2 kohm) leaves an error near
       0.1 V against an LSB of a few mV, so the code runs several LSB high.
     - The sense side is fed through 4 more Rrep units, so both inputs see 2 kohm and an
       equal 2 pF cap_cmim. The kick stays common mode.
     - Row calibration at every corner, and the comparator block bench at half an LSB of
       each sign.
   * - R5
     - moderate
     - The DAC range was off centre: slow_hot needed more units than code 31 gives.
     - Iu and the fixed part of the DAC were re-sized so that every corner lands inside
       codes 2 to 29.
     - Own row code_margin at every corner.
   * - R6
     - moderate
     - Comparator offset against the LSB. Small input devices give a 3 sigma offset above
       half an LSB, and a truncating SAR then misses by 2 LSB.
     - Input devices near 60 um2 each, and a half-unit cell that makes the SAR round (see
       S1 for its polarity).
     - Row calibration_mismatch (8 seeds), and the comparator block bench over seeds.
   * - R7
     - moderate
     - CPU time. A 28 GHz tone over a 2 us transient at a 1.8 ps step is about a million
       points and some 6 minutes a run.
     - The function transient is under 1 us and the tone lasts the last 3 ns only.
     - The function bench prints its own run time (bench_seconds).
   * - R8
     - moderate
     - The kit draws one area factor (sigma 10%) for every npn13G2 instance, whatever its
       Nx. Single-instance replica, references and stage halves leave about 1.3 dB of gain
       sigma.
     - The replica, both mirror references and every stage half are built from separate
       Nx=1 instances.
     - Rows function_mismatch and calibration_mismatch (8 seeds).
   * - S1
     - serious
     - A half-unit cell that adds half an LSB during the search shifts the threshold the
       wrong way. A bit is cleared when the replica is high, so with a balance at 28.2 units
       the search returns 11 where 12 is closest, and the code always ends one low. With a
       0.3 LSB comparator offset the error reaches 2 LSB.
     - The half-unit cell is on only while compare_enable is low (after the search and in
       the code sweep), and both arrays have one.
     - Row calibration at every corner, with the code sweep run in the state after the
       search.
   * - S2
     - serious
     - One-emitter replica and mirror references cannot average the per-instance area
       factor, so the replica-to-reference ratio has a sigma of 14%. At slow_hot about one
       die in five would run out of DAC range at code 31, and the nominal code_margin row
       cannot see it.
     - Two or more Nx=1 instances in the replica and in each mirror reference, output halves
       of 16 instances, and a DAC range sized for the remaining mismatch.
     - Own row code_margin_mismatch: 8 seeds at slow_hot and fast_cold.
   * - S3
     - serious
     - Common-mode K at the outer ports cannot show an oscillation inside a stage, because
       the transformers pass common mode only through their 10 fF class capacitors. AC
       analysis also gives finite S-parameters with right-half-plane poles.
     - A transient kick of common-mode charge into every stage base and collector at the
       calibrated operating point, with the transformers and centre-tap networks in place,
       at neut 0.8, 1.0 and 1.2 and every corner. A growing mode gives a late-to-early
       ratio above 1.
     - Own row stability_cm_inner.

Review of the first whole circuit
---------------------------------

The first whole circuit met every binding row on the schematic at the five corners. A review of
its netlists, its CI waveforms and a few runs outside CI then found V1 to V6 below. The fixes
changed how the stages are desensitized, so the change (emitter degeneration with a differential
bypass) went to one more reviewer before it landed, with the specification and the sizes. That
reviewer worked headroom at slow_cold and at the crossings, stability at neut 0.8 and 1.2, and
the loop's balance point through the new circuit by simulation on copies, and found W1 to W3.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - V1
     - serious
     - Gain under mismatch. The function bench gave 15.07 to 18.32 dB over 8 seeds at tt,
       against 0.58 dB over the corners. Mismatch on one group at a time
       (``gain_mismatch.sh``) put 1.20 dB of sigma on the two-instance replica and 0.79 dB on
       the mirror references, because each stage's current followed their area factors.
     - Every stage device, mirror reference device and replica device has its own 240 ohm
       rppd emitter resistor (60 mV), so the currents follow resistor ratios and an area error
       is divided by about 3.3. The emitters of each half are bypassed differentially at
       28 GHz. The sigma at tt fell to 0.60 dB on the block bench. What is left is mostly the
       DAC step, because both stages still have a gain proportional to gm.
     - Own row gain_mismatch: the function bench's gain over 8 seeds at tt, slow_hot and
       fast_cold, each within 1.5 dB of the nominal typical gain (17.59 dB). On the extracted
       core tt gives 17.59 to 18.79 dB and slow_hot 16.74 to 17.85 dB, but two fast_cold seeds
       reach 19.12 and 19.38 dB, so the row is listed as missed.
   * - V2
     - serious
     - Passband off centre. Sdd21 peaked at 30 to 34.5 GHz and rose 1.2 to 3.2 dB from 26 to
       30 GHz, so 28 GHz sat on the slope.
     - T2 and T3 are stagger-tuned, stage 1 above stage 2, on the extracted wiring of the
       drawn core, and a 200 ohm collector shunt lowers the Q of the output tank.
     - Own row passband_ripple (at most 1 dB from 26 to 30 GHz at every corner), rf bench on
       the extracted core.
   * - V3
     - moderate
     - Output match. Sdd22 at 28 GHz was -1.0 to -3.3 dB.
     - The 200 ohm stage-2 collector shunt gives the output port a resistive part, with T3 at
       500 and 400 pH (k = 0.8).
     - Own row output_match (worst Sdd22 from 26 to 30 GHz at most -6 dB at every corner, the
       figure of the plan's own-row table), rf bench on the extracted core.
   * - V4
     - moderate
     - Noise figure 7.88 dB against the 6 dB stretch limit. The stage-1 base shunt gave about a
       fifth of the output noise.
     - Stage 1 takes its input resistance from 450 ohm collector-to-base rppd feedback in place
       of the 160 ohm base shunt. The three attempts are in the design notes.
     - Stretch row noise_figure: 4.82 dB at tt on the extracted core.
   * - V5
     - moderate
     - Run time. A clean-clone CI took 746 s before the extracted core, two more mismatch
       corners and the planted faults were added.
     - The planted faults are aimed at short benches (the comparator row, LVS of the core).
       The function and rf transients are shared by every row that reads them. Not fixed: the
       extracted core made each whole-circuit transient four to five times slower, and a
       clean-clone CI now takes 3084 s, against the 30 minutes that CI aims at.
     - The CI time printed by ``.ci/run``, recorded in the README.
   * - V6
     - minor
     - The comparator's offset over 8 seeds had a mean of 0.93 mV, and its block benches fed
       it through one 2 kohm rppd a side.
     - Both comparator benches now hold the whole top, so the StrongARM sees the core's own
       strings. Over 32 seeds the mean is -0.28 mV with a standard error of 0.22 mV, so the
       offset is not systematic and the StrongARM was left as it is.
     - ``make comparator-offset``, and own row comparator_decisions at every corner.
   * - W1
     - serious
     - The bypass works only while its loop has little inductance, which capacitance-only
       extraction cannot show. With the first tuning, 5 pH in each plate lead cost 0.65 dB at
       tt and 40 pH put slow_hot below 11 dB. A cap at the end of a bus would have tens of pH.
     - The bypass is drawn as cap_cmim units over the device rows, contacted at every device,
       and a hand estimate gives 0.35 to 0.7 pH a plate lead. The retuned circuit keeps S21
       above 13 dB with 10 pH a lead on the block decks.
     - ``make passband`` with 5 and 10 pH a lead, and the layout estimate in the design notes.
       The rf bench on the extracted core has no inductance in it.
   * - W2
     - serious
     - With the extracted wiring (17 to 29 fF a node against 3 fF) every passband peak moved
       down, the corner hold grew to 1.36 dB and mismatch seeds fell 1.7 dB from the nominal
       typical gain.
     - The passband was retuned on the extracted wiring (V2).
     - Own rows gain_mismatch and passband_ripple, and the gain_hold goal.
   * - W3
     - moderate
     - At the crossings of transistors against passives the calibrated gain moves by more than
       1.5 dB from tt, because stage 1 follows its rppd parts while fT follows the npn corner.
       It was so before the change too.
     - Not fixed. Stage-1 RF degeneration, tried as the one change, made it worse. The case is
       listed as open.
     - ``make crossings`` (the Crossings of the ranges document).
