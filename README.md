# driver28

driver28 is a self-calibrating 28 GHz differential driver amplifier for the transmit chain of a
mmWave transceiver, designed at transistor level on IHP SG13G2. Two transformer-coupled
pseudo-differential npn13G2 stages with cross-coupled neutralization give the gain. At start-up a
SAR search sets a 5-bit current DAC that biases both stages, so that a one-eighth replica of an
output half runs at the current density of a PTAT reference. Holding that density holds gm over
temperature. The DAC's unit is itself a copy of the reference current, so the code only has to
cover the mirrors, the npn corner and mismatch, and one code moves the replica by about 2.4 %. Every stage, mirror and replica device has its own rppd emitter resistor, so the
stage currents follow resistor ratios rather than the area mismatch of a few devices.

Holding the current is not the same as holding the gain: at fixed current a stage's gain follows
gm/(1 + gm re), and the npn corner moves the emitter resistance re by 27 %, while stage 1's load
follows the rppd corner. So the gain is held where the npn and passive corners part, too. Stage
1's emitters are bypassed differentially at 28 GHz, while stage 2's are not, so stage 2's gain is
the port load over its emitter resistors and falls with the rppd corner where stage 1's rises.
Mirror X1 is four devices at more than twice the stage-1 density and X2 six devices at a third of
the replica's, so stage 1's current rises with re and falls with the rppd sheet resistance, as its
gain needs. Stage 1 takes its input resistance from collector-to-base rppd feedback (low noise),
stage 2's collector-to-base feedback, a light collector shunt and a small collector cap set the
output match, and T2 and T3 are stagger-tuned for a flat passband from 26 to 30 GHz.

```
            T1                  T2                   T3
 rf_in ==[500p:384p]==+==[Q1 neut]==[415p:199p]==+==[Q2 neut]==[470p:450p]== rf_out   100 ohm diff
                     ct1   8 x Nx=1 a half      ct2   16 x Nx=1 a half
                      |    Re 216 ohm each,      |    Re 126 ohm each, unbypassed
                      |    bypassed              |    Rf 376 ohm c-b, Rc 1.40 kohm, Cc 10 fF
                      |    Rf 396 ohm c-b        |
               ballast Rb1                ballast Rb2   replica Q3 (2 x Nx=1, Re 126 ohm), collector through Rrep
                      |                          |          |
  bias_dac ==> mirror X1 (4 x Nx=1, 34 ohm) ==> mirror X2 (6 x Nx=1, 805 ohm)   sense ----+
  (code[4:0], 43 base units, half-unit cell after the search)                           |--> strongarm --> replica_high
  (unit copied from the iref pin's PMOS diode)                                          |          |
       vdd -- Rref (5 rppd units) -- ref -- copy of iref in bias_dac --------------------+          |
                                                                                                 calibration_sar (clk from the bench)
                                                                                                      |
                                                                                          code[4:0], compare_enable, done
```

The core (both stages, their neutralization devices, emitter resistors and stage-1 bypass,
mirrors, replica, sense and reference resistors and decoupling), the bias DAC and the StrongARM
are drawn by klayout.db scripts (layout/driver28_core.py, layout/bias_dac.py and
layout/strongarm.py), and every whole-circuit bench simulates their extractions. Magic writes the
DAC as 1,442 MOS fingers, so the benches take its extraction, and the StrongARM's, with parallel
fingers merged into m-weighted instances (`make merged`); the wiring capacitance stays whole.
Only the transformers are lumped models, with a Q of 12, because the kit has no inductor model
for sign-off.

![driver28_core layout](doc/figures/driver28_core.png)

![bias_dac layout](doc/figures/bias_dac.png) ![strongarm layout](doc/figures/strongarm.png)

## Ports

| port | direction | function |
| --- | --- | --- |
| rf_in_p, rf_in_n | in | 100 ohm differential input (T1 primary) |
| rf_out_p, rf_out_n | out | 100 ohm differential output (T3 secondary, centre tap on vss) |
| vdd, vss | supply | 1.14 to 1.26 V |
| iref | in | PTAT reference current sunk by the host, 100 uA at 27 C; the DAC's live bias, so it must come up with vdd, be at its value at least 125 ns before rst_n rises (as in the function bench) and stay on. With iref arriving later, shortly before rst_n, the first decision was seen to be wrong at slow_cold. The pin sits one PMOS Vsg below vdd (0.62 V at slow_cold, 1.14 V and -20 C) |
| clk | in | calibration clock, 10 MHz |
| code0 .. code4 | in | DAC code from calibration_sar |
| compare_enable | in | high during the search: clocks the comparator and turns the half-unit cells off |
| replica_high | out | comparator decision, high when the replica carries more than five times iref |

calibration_sar (rtl/calibration_sar.sv) starts at code 10000 when rst_n is released, decides a
bit on each rising clk edge, updates on the falling edge, and after five decisions raises done,
holds the code and drops compare_enable.

## Results

The figures below come from the clean-clone CI run of commit b182e0d (`signoff run` of
signoff/driver28.toml and signoff/driver28_crossings.toml), with the core drawn and extracted
(capacitance only) and the bias DAC, the comparator and the transformers on their schematics.
Worst values are taken over neut 0.8, 1.0 and 1.2 where a row runs at all three. The
schematic-only figures of the earlier circuit were not rerun on this one.

| row | limit | tt | slow_cold | slow_hot | fast_cold | fast_hot | status |
| --- | --- | --- | --- | --- | --- | --- | --- |
| S21 at 28 GHz (dB) | at least 11 | 15.22 | 14.64 | 14.44 | 15.67 | 15.50 | met |
| gain hold against tt (dB) | at most 1.5 |  | -0.58 | -0.79 | +0.45 | +0.28 | met |
| S11, 26 to 30 GHz, neut 1.0 (dB) | at most -6 | -14.2 | -12.4 | -12.5 | -14.5 | -15.2 | met |
| S12 at 28 GHz (dB) | at most -25 | -36.1 | -36.6 | -36.8 | -35.6 | -35.6 | met |
| K, 1 to 60 GHz, neut 0.8 to 1.2 | above 1 | 4.15 | 4.37 | 4.61 | 3.89 | 4.01 | met |
| S11, 26 to 30 GHz (own row, dB) | at most -10 | -13.2 | -11.4 | -11.4 | -14.1 | -14.8 | met |
| S22, 26 to 30 GHz (own row, dB) | at most -10 | -13.8 | -11.5 | -11.4 | -13.0 | -13.5 | met |
| S21 ripple, 26 to 30 GHz (own row, dB) | at most 1 | 0.60 | 0.78 | 0.93 | 0.79 | 0.73 | met |
| common-mode K, 1 to 100 GHz (own row) | at least 1 | 8.02 | 8.51 | 9.01 | 7.20 | 7.54 | met |
| common-mode ring ratio at the stage nodes (own row) | at most 0.5 | 0.015 | 0.018 | 0.016 | 0.013 | 0.012 | met |
| gain in transient after calibration (dB) | at least 11 | 15.15 | 14.56 | 14.37 | 15.59 | 15.45 | met |
| calibrated code (closest code) |  | 15 (15) | 16 (16) | 15 (15) | 16 (16) | 14 (14) |  |
| calibration error (LSB) | at most 1 | 0 | 0 | 0 | 0 | 0 | met |
| code margin from codes 0 and 31 (own row, LSB) | at least 2 | 15 | 15 | 15 | 15 | 14 | met |
| code step at the closest code (own row, % of the reference drop) | at most 3 | 2.39 | 2.27 | 2.26 | 2.43 | 2.47 | met |
| power (mW) | at most 30 at tt | 19.0 | 15.5 | 21.4 | 17.7 | 24.2 | met |
| comparator wrong decisions at plus and minus 1.8 mV (own row) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| noise figure at 28 GHz, .noise estimate (dB) | at most 6, stretch | 4.83 |  |  |  |  | met |
| OP1dB at 28 GHz (dBm) | at least -3, stretch | -2.92 |  |  |  |  | met |
| model gain after calibration against the transistors, absolute (dB) | at most 1 | 0.001 | 0.119 | 0.000 | 0.000 | 0.001 | met |
| X1 over X2 array current over x1_ratio (own row) | 0.990 to 1.006 | 0.9985 | 0.9975 | 0.9974 | 0.9987 | 0.9988 | met |


The table above was run with the bias DAC and the comparator on their schematics. With all
three analog blocks drawn and extracted (the clean-clone CI run of commit 6f532fb, the DAC and
the StrongARM merged as described above, the StrongARM at its resized input pair and latch),
every row of driver28 is met again and the whole-circuit figures move by at most 0.01 dB and
0.08 mW:

| whole circuit, function bench | netlists | tt | slow_cold | slow_hot | fast_cold | fast_hot |
| --- | --- | --- | --- | --- | --- | --- |
| calibrated code (closest code) | DAC and comparator schematics, b182e0d | 15 (15) | 16 (16) | 15 (15) | 16 (16) | 14 (14) |
| | all three drawn, 6f532fb | 15 (15) | 16 (16) | 15 (15) | 16 (16) | 14 (14) |
| calibration error (LSB) | both | 0 | 0 | 0 | 0 | 0 |
| code margin (LSB) | both | 15 | 15 | 15 | 15 | 14 |
| gain after calibration (dB) | b182e0d | 15.15 | 14.56 | 14.37 | 15.59 | 15.45 |
| | 6f532fb | 15.15 | 14.55 | 14.37 | 15.58 | 15.45 |
| power (mW) | b182e0d | 19.0 | 15.5 | 21.4 | 17.7 | 24.2 |
| | 6f532fb | 19.01 | 15.43 | 21.36 | 17.70 | 24.17 |

In the same run the model agrees with the transistors within 0.001 dB at every corner (the
model now lands on the transistors' code at slow_cold too), the comparator row decides
correctly at all five corners with decisions in 16.0 to 26.1 ns, the gain under mismatch lies
at 14.16 to 15.94 dB over the 24 seeds, the code margin under mismatch is at least 11 LSB, the
gain hold is 0.787 dB, and S21 is 15.22 dB at tt (14.44 dB at slow_hot). The function bench now
reads the gain from a 1.5 ns tone instead of 3 ns (design notes, Function runs spent most of their time in the tone).

The DAC's unit now follows iref, so every corner calibrates to code 14 to 16 and one code moves
the replica drop by 2.3 to 2.5 % (it moved it by up to 10 % at fast_cold before). X1 is four
devices, which takes the tt power from 16.9 to 19.0 mW. The gain hold is 0.79 dB at slow_hot,
against 0.65 dB with the coarse DAC, whose rounding had happened to favour that corner (design
notes, Merging the hold budget). The iref copy into Rref runs 0.993 to 1.008 of iref over the
corners, from the model bench.

### Crossings

driver28_crossings runs tt and the worst point of each sign of the stage sweep with gm held and
the npn, rppd and MIM corners parted (block bench document, Stage gain with the rppd and MIM
corners parted). The rf rows run at neut 1.0 there.

| row | limit | tt | npn_fast_r_slow_c_fast_cold_1v14 | npn_slow_r_fast_c_slow_hot_1v14 | status |
| --- | --- | --- | --- | --- | --- |
| gain in transient after calibration (dB) | at least 11 | 15.15 | 16.26 | 13.52 | met |
| gain against tt, goal crossing_hold_db (dB) | at most 1.5 | | +1.11 | -1.64 | missed, pending |
| S21 at 28 GHz (dB) | at least 11 | 15.22 | 16.37 | 13.59 | met |
| S11, 26 to 30 GHz (dB), also the own row at -10 | at most -6 | -14.2 | -11.1 | -13.0 | met |
| S22, 26 to 30 GHz (own row, dB) | at most -10 | -15.3 | -11.3 | -13.3 | met |
| S12 at 28 GHz (dB) | at most -25 | -36.1 | -36.4 | -36.0 | met |
| K, 1 to 60 GHz, neut 1.0 | above 1 | 5.37 | 4.65 | 6.41 | met |
| S21 ripple, 26 to 30 GHz (own row, dB) | at most 1 | 0.29 | 0.85 | 0.46 | met |
| common-mode K, 1 to 100 GHz (own row) | at least 1 | 8.26 | 7.26 | 9.62 | met |
| common-mode ring ratio (own row) | at most 0.5 | 0.015 | 0.016 | 0.013 | met |
| calibrated code (closest code) | | 15 (15) | 13 (13) | 19 (19) | |
| calibration error (LSB) | at most 1 | 0 | 0 | 0 | met |
| code margin (own row, LSB) | at least 2 | 15 | 13 | 12 | met |
| power (mW) | | 19.0 | 14.8 | 22.0 | |

The goal is missed by 0.14 dB at the low point. With gm held the stages give +1.16 and
-1.53 dB at these points, against the budget of 1.0 dB for that term, and three recorded
attempts and a fourth scan did not close it (design notes, Gain with the rppd and MIM corners
parted, and Merging the hold budget). It is listed in `signoff/pending`. The paired crossings
that CI ran before are now in `make crossings`.

### Mismatch

Each row under mismatch runs 8 fixed seeds at each corner listed. The CI draw below is from the
same run. The own row gain_mismatch asks each seed to lie within 1.5 dB of the nominal typical
gain, 15.15 dB (13.65 to 16.65 dB), and holds at every seed.

| corner | draw | gain (dB) | sigma (dB) | calibration error (LSB) | code margin (LSB) | code step (%) | power (mW) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | CI | 14.83 to 15.53 | 0.224 | 0 to 1 | 12 or more | at most 2.44 | 18.3 to 20.2 |
| slow_hot | CI | 14.15 to 14.75 | 0.204 | 0 to 1 | 12 or more | at most 2.32 | 20.7 to 22.6 |
| fast_cold | CI | 15.28 to 15.85 | 0.204 | 0 to 1 | 12 or more | at most 2.54 | 16.4 to 17.8 |
| tt | seed 101 | 14.77 to 15.48 | 0.278 | 0 to 1 | 10 or more | at most 2.53 | 18.1 to 20.1 |
| slow_hot | seed 101 | 14.00 to 14.65 | 0.265 | 0 to 1 | 10 or more | at most 2.40 | 20.3 to 22.5 |
| fast_cold | seed 101 | 15.13 to 15.93 | 0.299 | 0 | 10 or more | at most 2.52 | 16.2 to 17.7 |

The second draw comes from `signoff sim signoff/driver28.toml function --corner
tt,slow_hot,fast_cold --samples 8 --seed 101` on commit f0cce04. Every seed of both draws lies
inside gain_mismatch and meets code_step, code margin and the calibration row. The sigma aimed at
is 0.25 dB: the CI draw meets it at each corner and the second draw misses it at each (0.265 to
0.299 dB), so the aim is listed in `signoff/pending`.What is left comes mostly from the replica's two devices. X1 as four devices took its share
from 0.23 to 0.07 dB, and a larger replica was priced and not built (block bench document, Gain
under mismatch).

### Core, model and logic

The core's own configuration, `signoff run signoff/driver28_core.toml`, passes DRC, LVS, its S21
row (the core between the three transformers at a fixed bias, 14.39 to 15.52 dB over the five
corners) and its balance row (worst p to n difference of extracted capacitance over the stage
nets 4.3 %, against 5 %), and its planted layout fault is caught. The core is 74,773 um2.

The bias DAC and the StrongARM are drawn too (layout/bias_dac.py, 60,213 um2, and
layout/strongarm.py, 9,857 um2). The DAC's unit sources lie in a common-centroid array around
the iref diodes and their copies, with the X1 and X2 arrays interleaved unit by unit. The
StrongARM's input pair is in common centroid, and its latch, precharge and hold caps are
mirrored about the clock's axis. Its input pair is 360 um2 and its latch NMOS 256 um2 a side,
which brings the offset sigma of the block alone to 0.394 mV on the schematic and 0.343 mV on
the extraction (16 seeds at tt, `make comparator-block` on commit 6103934). Each has its own
configuration, `signoff run signoff/bias_dac.toml` and `signoff run signoff/strongarm.toml`,
with DRC, LVS and one row on the block alone: the DAC's X2 current at code 0 in units of its own
step (43.56 to 44.19 units over the five corners, against 43.0 to 44.7), and the comparator's
decisions at plus and minus 1.8 mV through 2 kohm with four seeds of mismatch at every corner
(no wrong decision). The DAC's planted layout fault (the half-unit pair drawn at half the unit
length) is caught by LVS (block bench document, Drawn bias DAC and Comparator drawn alone).

The model bench takes its parameters from block runs at each corner, now with the DAC unit and
Rref's current as ratios to iref, runs the real-number model in Icarus and compares its gain
after calibration with the transistors' at their own calibrated code (Behavioural model
document); it agrees within 0.001 dB in the CI run of commit 6f532fb. The
reset test in Icarus finds no unknown output, the self-checking testbench around the model has
no failure, and the stock OpenROAD flow routes calibration_sar on ihp-sg13g2 with no violation.
Timed at a 10 ns clock with a 5% derate, the setup slack is 0.729 ns at slow and 1.349 ns at
fast, and the hold slack 0.374 and 0.128 ns. The three planted faults of driver28 are caught:
the comparator's reference hold capacitor left out of its schematic and layout by the
comparator row (10 wrong decisions at every corner), the x2 base switch of the DAC left on x1
in its schematic and layout by the DAC array match row (3.49 to 3.53 against at most 1.006),
and a SAR that ends one decision early by the logic testbench.

Still open, and listed in `signoff/pending`: the crossing goal and four budgets that are not
signoff rows (the stages at fixed gm within 1.0 dB, the corner hold of 0.65 dB of the earlier
circuit, a gain sigma of 0.25 dB in the second draw, and the CI time). driver28,
driver28_core, bias_dac and strongarm end SIGNOFF PASS, and driver28_crossings ends SIGNOFF
OPEN. The sign-off notes still name input_stage and output_stage as simulated from their
netlists, because they stay listed so that signoff finds the core's subcircuits; both are
simulated inside the core's extraction.

## Using it

The project needs the `signoff` command installed on the machine, ngspice with the OpenVAF
models of the kit, Icarus Verilog, KLayout and the IHP SG13G2 kit under `$PDK_ROOT`. Set-up and
the main job (calibrate the whole circuit and amplify a 28 GHz tone at the nominal typical
corner) are:

```
make setup
make calibrate
```

`make calibrate` draws the three blocks and merges the extractions of the DAC and the
StrongARM first (`make merged`), runs the function bench at tt without mismatch samples into build/calibrate, and ends
by printing the calibrated code, the closest code of the sweep, the calibration error, the gain
at 28 GHz and the supply power. `make test` runs the tests of the project's own measurements.
`make datasheet` plots the datasheet's curves (doc/datasheet.rst) from the run folders of a
whole `signoff run` (`RUNS=` names another run folder), and `make datasheet-temperature` plots
the model's gain and code against temperature. `make layout` draws the core, the bias DAC and
the StrongARM into build/layout/, `make merged` extracts the DAC and the StrongARM with their
parallel fingers merged into build/merged/, the netlists that every whole-circuit bench
simulates, and `make figures` redraws the three layout pictures. `make signoff` runs
`signoff run` on every configuration in `signoff/`, and CI (`.ci/run`) does that after building
the logic and the layout and running the tests, and prints the time of each configuration. Only
a run whose last line is SIGNOFF PASS is signed off. While anything in `signoff/pending` is
open, the run ends SIGNOFF OPEN. A whole CI run on a clean clone of commit 6f532fb with 8 cores and an empty HOME took 1535 s:

| configuration | time (s) | budget (s) |
| --- | --- | --- |
| set-up, logic, layouts, merged extractions, tests | 49 | |
| bias_dac | 60 | about 30 |
| driver28 | 1187 (790 of rows, 396 of planted faults) | about 450 |
| driver28_core | 46 | about 30 |
| driver28_crossings | 171 | about 120 |
| strongarm | 22 | about 30 |
| whole | 1535 | about 900 |

A second clean-clone run, of commit 0b5ba5e (the same circuits and layouts), took 1581 s, with driver28 at 1281 s (852 s of rows and 428 s of faults) and bias_dac at 68 s.

The function runs set the time of driver28's rows. Each takes 80 to 105 s with eight at a time,
of which the calibration transient takes 78 to 96 s; the 1.5 ns tone saved about a third of a
run. The drawn DAC and StrongARM add about 4 % to a run, against the schematic under the same
load. The planted faults take longer than before (227 s on commit f0cce04), because two of them
now rebuild the layouts and the DAC's fault runs the model bench at code 31 at every corner. The
model bench's bias sweep stays on SPARSE (design notes, ngspice aborted in the model bench's bias
sweep on KLU). The budget is listed in `signoff/pending`. The whole-circuit transients run on ngspice's KLU
solver, which factors the extracted core's matrix about 14 times faster than the default one
(design notes, Run time on the extracted core). Each whole-circuit bench has 45 minutes.

`make model-temperature`, `make model-mismatch` and `make model-cases` run the records that use
the behavioural model: the calibrated code and gain from -20 to 85 C at three supplies, the
calibration over 500 mismatch draws, and start-up with a reset or a stopped clock during the
search or with iref absent when rst_n rises (Behavioural model document). `make reset-test`, `make
logic-test` and `make flow` run the logic benches into build/.

`make blocks` runs the block benches that carry the design (stage gain at fixed gm over the
corners, DAC current against code, comparator decisions and offset, the SAR under d_cosim).
`make gain-mismatch` breaks the gain spread under mismatch down by device group, `make passband`
and `make core-noise` run the passband and noise decks with the extracted wiring as lumped loads,
`make comparator-offset` runs the comparator's offset over 32 seeds, `make comparator-block` runs
the drawn StrongARM's row and offset on its schematic and its extraction, `make crossing-sweep` runs
the stage bench with gm held over the 16 ends of the ranges and the points that move one part
alone, and `make crossings` runs the block benches and the function, rf and comparator benches at
the three crossings that CI leaves out. CI runs none of them. Their results are recorded in the block bench, crossings and design notes
documents under doc/.

## Layout of the project

| folder | contents |
| --- | --- |
| circuits/ | one SPICE subcircuit a block: transformer, input_stage, output_stage, driver28_core, bias_dac, strongarm, driver28 |
| layout/ | the klayout.db scripts that draw driver28_core, bias_dac and strongarm, their shared drawing helpers, their picture script and the core's S21 deck |
| tools/ | set-up, the datasheet's plot generator and the main job's summary |
| rtl/ | calibration_sar and its d_cosim wrapper |
| model/ | the real-number model of the amplifier and its loop, and its start-up testbench |
| flow/ | the OpenROAD flow of calibration_sar: configuration, SDC, run and timing scripts |
| benches/ | whole-circuit command benches (function, rf, noise, compression, model, and the core's balance), their decks, the model records, the logic tests, the block benches with their shared lumped wiring, the crossing sweep and the configuration of the crossings outside CI |
| measure/ | the project's measurements: S-parameters, K, mixed mode, NF, compression, tone gain, code sweep, model fits, flow reports, level power, p to n balance of extracted capacitance |
| signoff/ | the sign-off configurations (driver28, driver28_crossings for the two worst crossings of the ranges, driver28_core, bias_dac and strongarm for the drawn blocks), the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, block bench results, crossings, the behavioural model, the calibration logic, figures |
| tests/ | tests of the measurements, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
