Design review
=============

The plan was reviewed twice, once before design work (R1 to R8) and once more while the first
circuit was built (S1 to S3). The first whole circuit was then reviewed in turn (V1 to V6), and so
was the change that answered it (W1 to W3). The drawn core and the plan beyond the specification
were reviewed next (X1 to X6, Y1 to Y5), with the change that answered them (Z1 to Z7), and the
retuned stages and the hold budget (H1 to H5, K1 to K5, L1 to L7), and the timing of iref on the
drawn circuit last (M1). Every finding below came with a failing case, and its fix went into the
plan, the circuit or the datasheet, or it is listed as open. No limit of the specification was
eased.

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
     - The function transient is under 1 us and the tone lasts the last 1.5 ns only.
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
       The function and rf transients are shared by every row that reads them. The extracted
       core first made each whole-circuit transient four to five times slower (a clean-clone
       CI took 3084 s); the transient decks now run on KLU (design notes, Run time on the
       extracted core), and a clean-clone CI of
       commit 9828727 took 447 s for its three configurations (README, Using it).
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

Review of the drawn core and of the plan beyond the specification
-----------------------------------------------------------------

With every row of the specification met on the extracted core, the design was reviewed once more
(X1 to X6), and so was the plan for the work beyond the specification (Y1 to Y5). The change that
answered X1 was then given to a reviewer who had no part in it (Z1 to Z7). Each row names the run
that covers it. The results of the runs named here are in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - X1
     - serious
     - The gain did not hold where the npn and rppd corners part: +1.83 dB with fast
       transistors and slow passives at 1.26 V and 85 C, -1.44 dB the other way at 1.14 V and
       -20 C, and two fast_cold seeds 1.53 and 1.79 dB above the nominal typical gain. At the
       locked corners the two errors cancel.
     - Analysis on the stage bench showed the npn emitter resistance, not fT, to carry most of
       the npn part, and stage 1's rppd load the passive part. Stage 2's emitters are left
       unbypassed, and the mirrors of the loop run at unequal densities so that stage 1's
       current follows both corners the way its gain needs (design notes, Gain at the crossings
       with gm held).
     - Configuration driver28_crossings in CI, its goal crossing_hold_db (1.09 dB, against
       2.18 dB before the change); own row gain_mismatch, missed by one seed of 24 at fast_cold
       and listed in signoff/pending. Both from the CI run recorded in the README.
   * - X2
     - moderate
     - Thin return loss: worst Sdd11 over 26 to 30 GHz -8.4 dB at the slow corners, worst Sdd22
       -7.8 dB at fast_cold.
     - Retuned with X1: a 10 fF cap_cmim across the stage-2 collectors centres the output match,
       the stage-1 feedback and T1 the input match.
     - Own rows input_match and output_match, at most -10 dB at every corner and neut, and at
       the crossings in CI.
   * - X3
     - moderate
     - passband_ripple ran at neut 1.0 only, and slow_hot fell 1.18 dB over the band at neut
       0.8.
     - The row runs at neut 0.8, 1.0 and 1.2.
     - Own row passband_ripple.
   * - X4
     - minor
     - Every emitter-bypass bottom plate sat on the n emitter (e1n 124 against 74.5 fF, e2n 227
       against 141 fF), which turns differential signal into common mode.
     - The bypass units alternate their plates (XCe1a and XCe1b). Stage 2 has no bypass now.
     - Own row balance of driver28_core (worst p to n difference of the stage nets at most
       5 %), with its measurement tested in tests/test_measure_balance.py.
   * - X5
     - serious
     - ``make setup`` then ``make calibrate`` failed on a fresh clone, because the core was not
       drawn, and it ran the eight mismatch seeds as well.
     - calibrate draws the core when its GDS is missing or older than its sources, runs the
       nominal typical corner alone and prints the code, its error, the gain and the power.
     - The README's commands on a fresh clone with an empty HOME.
   * - X6
     - minor
     - The design review still gave 3084 s for a clean-clone CI and V5 as not fixed.
     - V5 now gives the CI time of the run recorded in the README.
     - The CI time printed by ``.ci/run`` per configuration.
   * - Y1
     - serious
     - A crossing window written as fixed numbers would not follow a retune.
     - The crossings configuration holds tt too, and its goal compares each crossing with
       gain_tt of the same run. gain_mismatch's window was reset from the retuned nominal typical
       gain.
     - Goal crossing_hold_db; own row gain_mismatch.
   * - Y2
     - serious
     - The crossings first run were not the worst ones.
     - The stage bench is swept over 16 ends of the ranges (``make crossing-sweep``) and the
       worst crossing of each sign is in CI. The sweep was rerun on the retuned circuit and the
       same two points stayed the worst.
     - The sweep in the block bench document; the corners of driver28_crossings.
   * - Y3
     - serious
     - An S21 budget set at slow_hot would leave a crossing near 10.6 dB.
     - S21 is budgeted at the lowest crossing: typical at least 13.5 dB.
     - Rows s21 of driver28 and driver28_crossings.
   * - Y4
     - serious
     - driver39 had rows at the five corners only.
     - driver39 gets the crossing rows and goal of driver28.
     - driver39 is not built yet.
   * - Y5
     - moderate
     - CI time with the crossings, two drawn blocks and driver39 could pass 30 minutes.
     - Every configuration gets a budget and its measured time is printed by ``.ci/run`` and
       recorded in the README.
     - ``.ci/run``.
   * - Z1
     - moderate
     - The first cut of the change (commit 348a28f) gave 13.05 dB at tt on the whole schematic
       and 12.86 dB on the extracted core, below the 13.5 dB budget at tt.
     - Retuned with the collector cap, a smaller stage-1 emitter resistor with more current from
       X1, and the transformers.
     - Row s21: 15.01 dB at tt and 13.92 dB at the lowest crossing on the extracted core of commit e8d5e60.
   * - Z2
     - moderate
     - The same cut gave Sdd22 of -5.4 dB at the fast-npn slow-passive crossing and -5.9 dB at
       fast_cold and neut 0.8, and Sdd11 of -8.7 dB at tt.
     - The stage-2 output resonance was brought down with the collector cap, and the feedback
       and T3 retuned.
     - Own rows input_match and output_match: at most -10.6 dB at every corner and neut, and -11.8 dB at the crossings.
   * - Z3
     - moderate
     - The same cut put the S21 peak at 30 GHz at tt, and the ripple at the fast-npn
       slow-passive crossing reached 1.00 to 1.12 dB.
     - As Z2.
     - Own row passband_ripple: at most 0.98 dB at every corner and neut, and 0.49 dB at the crossings.
   * - Z4
     - minor
     - OP1dB fell to -3.27 dBm at tt (whole schematic, stepped tone), because stage 1 now
       compresses first.
     - Stage 1's emitter resistors went from 314 to 218 ohm and X1's from 70 to 34 ohm, which
       raises the stage-1 current and lets its average current follow the drive more.
     - Stretch row compression: -2.92 dBm at tt.
   * - Z5
     - minor
     - A collector cap of 20 fF or more widens the hold and drops slow_hot below 11 dB.
     - The cap is 10 fF.
     - The crossing sweep and the crossings configuration.
   * - Z6
     - minor
     - The mirrors are no longer linear in the DAC current (the replica moves 1.37 to 1.43 times
       the DAC step), while the model bench fits them as lines through the origin over the
       closest code plus and minus 3. Emulated by hand, the model's closest code could move by
       one at fast_cold and slow_hot.
     - Not changed. The row that would show it is met.
     - Row model_agreement: at most 0.030 dB, with the model at the transistors' code, at every corner.
   * - Z7
     - minor
     - The first figures of the change came from decks with the wiring of the bypassed core
       (184 fF on each stage-2 emitter).
     - Every core block deck includes one file of lumped wiring from the extraction of the
       redrawn core, and the figures were rerun on it.
     - The block bench document (Stage gain at the crossings of the ranges).

The reviewer of the change also found these to hold on the first cut: headroom at slow_cold
(vdd - x1 0.213 V at the balance code and 0.177 V at code 31, against 0.16 V), differential K
at least 6.1 and common-mode K at least 4.3 over the five corners, 16 crossings and three
neutralization scales, a positive stage-2 input resistance from 1 to 60 GHz with the emitters
unbypassed, balance codes of 9 to 26 at the corners, the stage-1 current sigma (4.8 % against
6.1 % before, 200 seeds at tt) and a noise figure of 5.1 dB on the block deck.

Review of the retuned stages and of the hold budget
---------------------------------------------------

The retuned stages were reviewed once they landed (H1 to H5), and so was the plan that gave the
gain hold a budget for each term (K1 to K5). The change that answered them, a DAC unit that
follows iref, X1 as four devices and the crossings with rppd and MIM parted, was given as a
plan to one more reviewer who had no part in it, before it was merged (L1 to L7). That reviewer
worked the plan through with small decks of its own. The figures in the last column come from
the clean-clone CI run of commit b182e0d unless another run is named, and its results are in
the README.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - H1
     - serious
     - rppd and cap_cmim have separate corners in the PDK and every run paired them. Parted, the
       calibrated gain moved +1.49 and -1.50 dB from tt at the paired crossings' codes.
     - The stage sweep with gm held parts npn, rppd and MIM at both temperature ends. T1's
       tuning cap carries 80 % of the MIM part, the two feedback pairs most of the rppd part.
       Three retune attempts and a fourth scan did not reach the 1.0 dB budget (design notes,
       Gain with the rppd and MIM corners parted, Merging the hold budget). The worst parted
       point of each sign replaced the paired crossings in driver28_crossings.
     - ``make crossing-sweep``: +1.16 and -1.53 dB with gm held. Goal crossing_hold_db: 1.67 dB
       against 1.5 dB, listed in signoff/pending.
   * - H2
     - serious
     - The DAC unit followed the supply and rppd, so the codes spanned 7 to 23 and one code at
       fast_cold moved the gain by about 0.5 dB. Seed 3 at fast_cold sat 1.99 dB above typical.
     - The unit is a copy of iref (43 base units, about 0.085 of iref a unit), so every corner
       calibrates to code 14 to 16.
     - Rows code_step and code_step_mismatch (at most 3 %): 2.26 to 2.54 %. Row gain_mismatch:
       met at every seed.
   * - H3
     - serious
     - A gain sigma of 0.37 dB under mismatch, mostly from X1 (one device) and the replica
       (two).
     - X1 as four devices at the same density, each on its own 34 ohm resistor. The X1 group
       fell from 0.23 to 0.07 dB on the breakdown. The replica's share was priced and not built.
     - ``make gain-mismatch`` (block bench document, Gain under mismatch). Function bench sigma
       0.20 to 0.22 dB over 8 seeds at tt, slow_hot and fast_cold, and the second draw in the
       README.
   * - H4
     - moderate
     - OP1dB had 0.08 dB of margin on the stretch row.
     - X1's change keeps stage 1 at 1.78 mA a half. The compression tone now waits for the DAC
       bias to settle.
     - Stretch row compression: -2.92 dBm at tt.
   * - H5
     - moderate
     - The same commit took twice as long on another machine.
     - A time for each configuration, measured on the clean clone and recorded in the README.
     - The times that .ci/run prints.
   * - K1
     - serious
     - A larger emitter drop in stage 2 costs about 3.7 dB of S21; more replica devices double
       the output half's current.
     - X1 first. On the block decks a 48 mV drop costs 1.6 dB of S21 and takes OP1dB to
       -4.0 dBm; three replica devices with 24 a half give 26.5 mW at tt, untuned. Neither was
       built.
     - Block bench document, The replica's share, priced; row power: 19.0 mW at tt.
   * - K2
     - serious
     - A copy of iref in the target enters the gain one for one, about 2.4 % of current sigma
       with DAC-sized devices.
     - A 512 um2 PMOS pair and a 320 um2 NMOS sink pair, both cascoded, give 0.25 % at tt and
       0.31 % at fast_cold (40 instances, one DC run). The model carries the copy ratio.
     - Row model_agreement: at most 0.12 dB at every corner.
   * - K3
     - moderate
     - iref becomes the DAC's live bias: its pin falls to about 0.6 V, and without iref the
       comparator's offset decides every bit.
     - The pin sits at 0.62 V at 1.14 V and -20 C, and iref must be present before rst_n rises
       and stay on (datasheet, Ports). Without iref the search ends at code 31.
     - ``make model-cases`` (Behavioural model document).
   * - K4
     - moderate
     - A finer step shrinks the LSB at the comparator to about 4 mV.
     - The smallest LSB is 3.76 mV at fast_cold, so comparator_decisions tests 1.8 mV. The
       input pair is 240 um2 and the latch pairs 64 and 32 um2, for an offset sigma of
       0.63 mV (32 seeds at tt).
     - Row comparator_decisions: 0 wrong decisions at every corner. Its planted fault is caught.
   * - K5
     - moderate
     - With 43 base units the intercept of the DAC line moves by only 0.41 units between a
       clean array and one with a base unit missing.
     - Own row dac_array_match replaces dac_zero_code: X1 over X2 array current at one code,
       over x1_ratio, 0.990 to 1.006. Clean it reads 0.9976 to 0.9989, with the fault 1.0142
       to 1.0156. The fault stays one X2 base unit missing.
     - Fault tests/faults/dac_x2_base_unit.patch caught by dac_array_match; with the DAC
       drawn, tests/faults/dac_x2_base_switch.patch in the schematic and the layout.
   * - L1
     - moderate
     - Only the copy chain's output was cascoded. The PMOS copy's drain sat about 0.3 V below
       the diode's, and its ratio ran 1.018 to 1.058 over the corners.
     - The copy is cascoded too, its gate one NMOS Vgs below the pin through a follower, with a
       leak so that it starts.
     - Model bench copy_ratio: 0.993 to 1.008 over the corners.
   * - L2
     - moderate
     - Devices near 60 um2 give about 1 % of copy sigma, twice the budget.
     - 512 and 320 um2, as in K2.
     - The copy chain's sigma from 40 instances (block bench document, Bias DAC).
   * - L3
     - moderate
     - The comparator's sigma was 1.25 mV, and about 1 mV of it came from the latch pairs, so
       resizing the input pair alone could not reach half the new LSB.
     - The latch pairs were scaled with the input pair. 3 sigma (1.89 mV) now equals half the
       smallest LSB with no margin, and the mean of +0.40 mV is not explained.
     - ``make comparator-offset``; row calibration_mismatch (at most 1 LSB) at every seed.
   * - L4
     - moderate
     - The block decks drove X1 with the X2 current, so stage 1 would have run at a third of
       its current with four X1 devices.
     - Every block deck drives X1 with four times the X2 current, as the DAC's x1_ratio does.
     - The stage bench's ihalf1: 1.78 mA a half at tt.
   * - L5
     - moderate
     - X1 alone cannot reach a sigma of 0.25 dB while the replica gives 0.27 to 0.38 dB.
     - With the finer step the CI draw gives 0.20 to 0.22 dB. The replica change stays priced
       and not built.
     - Row gain_mismatch; the second draw in the README.
   * - L6
     - minor
     - The orders took their corners from the paired crossings that the parted ones replace,
       and a ratio row set at x1_ratio 1 would fail at 4.
     - The smallest LSB was taken over the five corners and the crossings, and dac_array_match
       divides by x1_ratio.
     - Rows comparator_decisions and dac_array_match in the CI run.
   * - L7
     - minor
     - The DAC gate filter had no bound, and the array's gates already give a time constant
       of about 11 ns.
     - Found on the merged circuit: with the X1 array at four times, 500 ohm left tt one code
       high. The filter resistor is about 70 ohm (design notes, Merging the hold budget).
     - Row calibration: 0 LSB at every corner.
   * - M1
     - moderate
     - iref arriving shortly before rst_n: the copy cascode's gate, left high by the supply ramp,
       settled late, and the first decision was seen wrong at slow_cold.
     - iref at its value 125 ns before rst_n (datasheet, Ports).
     - Function bench.

The reviewer of the plan also found these to hold: the X1 lines keep stage 1 within 0.2 to
1.3 % of its earlier current with vdd - x1 at 0.235 V at slow_cold, power rises by about
1.8 mW, the iref pin sits at 0.62 V at 1.14 V and -20 C, the corners move the needed code by
about one and mismatch by about five, scaling a cap's w and l by the square root of 1.1
reproduces the MIM corner, and the copy chain needs no start-up circuit.
