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
mirrors, replica, sense and reference resistors and decoupling) is drawn by a klayout.db script
(layout/driver28_core.py) and every whole-circuit bench simulates its extraction. The
transformers are lumped models with a Q of 12 outside it, because the kit has no inductor model
for sign-off.

![driver28_core layout](doc/figures/driver28_core.png)

## Ports

| port | direction | function |
| --- | --- | --- |
| rf_in_p, rf_in_n | in | 100 ohm differential input (T1 primary) |
| rf_out_p, rf_out_n | out | 100 ohm differential output (T3 secondary, centre tap on vss) |
| vdd, vss | supply | 1.14 to 1.26 V |
| iref | in | PTAT reference current sunk by the host, 100 uA at 27 C; the DAC's live bias, so it must be present before rst_n rises and stay on; the pin sits one PMOS Vsg below vdd (0.62 V at slow_cold, 1.14 V and -20 C) |
| clk | in | calibration clock, 10 MHz |
| code0 .. code4 | in | DAC code from calibration_sar |
| compare_enable | in | high during the search: clocks the comparator and turns the half-unit cells off |
| replica_high | out | comparator decision, high when the replica carries more than five times iref |

calibration_sar (rtl/calibration_sar.sv) starts at code 10000 when rst_n is released, decides a
bit on each rising clk edge, updates on the falling edge, and after five decisions raises done,
holds the code and drops compare_enable.

## Results

The extracted figures below come from `signoff run signoff/driver28.toml` and `signoff run
signoff/driver28_crossings.toml` on the circuit and layout of commit e8d5e60, with the core
drawn and extracted (capacitance only) and every other block on its schematic. The figures in
brackets come from `signoff sim signoff/driver28.toml rf --schematic` on the same circuit at
neut 1.0, which simulates the core's schematic with no wiring at all. The RF path was tuned on
the extracted wiring, so the schematic misses the passband and match rows. Worst values are
taken over neut 0.8, 1.0 and 1.2 where a row runs at all three.

| row | limit | tt | slow_cold | slow_hot | fast_cold | fast_hot | status |
| --- | --- | --- | --- | --- | --- | --- | --- |
| S21 at 28 GHz (dB) | at least 11 | 15.01 (14.12) | 14.70 (14.02) | 14.36 (13.75) | 15.60 (14.48) | 15.55 (14.51) | met |
| gain hold against tt (dB) | at most 1.5 | | -0.31 (-0.10) | -0.65 (-0.37) | +0.59 (+0.37) | +0.54 (+0.40) | met |
| S11, 26 to 30 GHz, neut 1.0 (dB) | at most -6 | -14.2 (-8.8) | -12.4 (-9.5) | -12.5 (-10.5) | -13.9 (-7.8) | -14.7 (-8.3) | met |
| S12 at 28 GHz (dB) | at most -25 | -36.2 (-36.4) | -36.8 (-36.7) | -36.9 (-36.7) | -35.6 (-36.2) | -35.7 (-36.2) | met |
| K, 1 to 60 GHz, neut 0.8 to 1.2 (neut 1.0) | above 1 | 4.24 (5.24) | 4.38 (5.70) | 4.66 (6.10) | 3.93 (4.62) | 4.02 (4.74) | met |
| S11, 26 to 30 GHz (own row, dB) | at most -10 | -13.2 | -11.4 | -11.4 | -13.7 | -14.5 | met |
| S22, 26 to 30 GHz (own row, dB) | at most -10 | -12.9 (-7.7) | -10.7 (-8.3) | -10.6 (-8.8) | -14.2 (-7.1) | -14.8 (-7.3) | met |
| S21 ripple, 26 to 30 GHz (own row, dB) | at most 1 | 0.56 (1.61) | 0.84 (1.27) | 0.98 (1.06) | 0.74 (1.94) | 0.67 (1.79) | met |
| common-mode K, 1 to 100 GHz (own row) | at least 1 | 8.42 | 8.72 | 9.31 | 7.47 | 7.82 | met |
| common-mode ring ratio at the stage nodes (own row) | at most 0.5 | 0.014 | 0.016 | 0.014 | 0.011 | 0.011 | met |
| gain in transient after calibration (dB) | at least 11 | 14.94 | 14.61 | 14.30 | 15.51 | 15.50 | met |
| calibrated code (closest code) | | 13 (13) | 16 (16) | 23 (23) | 7 (7) | 12 (12) | |
| calibration error (LSB) | at most 1 | 0 | 0 | 0 | 0 | 0 | met |
| code margin from codes 0 and 31 (own row, LSB) | at least 2 | 13 | 15 | 8 | 7 | 12 | met |
| power (mW) | at most 30 at tt | 16.9 | 15.5 | 18.6 | 16.4 | 22.4 | met |
| comparator wrong decisions at plus and minus 3.9 mV (own row) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| noise figure at 28 GHz, .noise estimate (dB) | at most 6, stretch | 4.87 | | | | | met |
| OP1dB at 28 GHz (dBm) | at least -3, stretch | -2.92 | | | | | met |
| model gain after calibration against the transistors, absolute (dB) | at most 1 | 0.007 | 0.008 | 0.012 | 0.030 | 0.001 | met |
| DAC current at code 0 in units of its step (own row, LSB) | 5.7 to 6.9 | 6.43 | 6.59 | 6.36 | 6.50 | 6.33 | met |

The retune spent 2.7 dB of S21 at tt (17.70 dB before) to hold the gain where the transistor and
passive corners part, and the corner hold fell from 0.87 to 0.65 dB. The S11 own row has no
schematic figure in brackets, because the bracketed column runs at neut 1.0 alone and the row
is worst at neut 0.8. Power at tt is 16.9 mW against 17.5 mW before.

At the two worst crossings of the ranges with rppd and MIM moving together (the crossings of
driver28_crossings until they were parted, chosen by the stage sweep of the block bench document,
section Stage gain at the crossings of the ranges), on the same circuit:

| row | limit | tt | npn_fast_rc_slow_cold_1v14 | npn_slow_rc_fast_hot_1v14 | status |
| --- | --- | --- | --- | --- | --- |
| gain in transient after calibration (dB) | at least 11 | 14.94 | 16.01 | 13.85 | met |
| gain against tt, goal crossing_hold_db (dB) | at most 1.5 | | +1.06 | -1.09 | met |
| S21 at 28 GHz (dB) | at least 11 | 15.01 | 16.11 | 13.92 | met |
| S11, 26 to 30 GHz (dB), also the own row at -10 | at most -6 | -14.2 | -11.8 | -17.3 | met |
| S22, 26 to 30 GHz (own row, dB) | at most -10 | -14.4 | -12.7 | -13.5 | met |
| S12 at 28 GHz (dB) | at most -25 | -36.2 | -36.9 | -35.7 | met |
| K, 1 to 60 GHz, neut 1.0 | above 1 | 5.49 | 5.04 | 6.07 | met |
| S21 ripple, 26 to 30 GHz (own row, dB) | at most 1 | 0.27 | 0.49 | 0.36 | met |
| common-mode K, 1 to 100 GHz (own row) | at least 1 | 8.61 | 7.30 | 10.00 | met |
| common-mode ring ratio (own row) | at most 0.5 | 0.013 | 0.017 | 0.009 | met |
| calibrated code (closest code) | | 13 (13) | 12 (12) | 20 (20) | |
| calibration error (LSB) | at most 1 | 0 | 0 | 0 | met |
| code margin (own row, LSB) | at least 2 | 13 | 12 | 11 | met |
| power (mW) | | 16.9 | 13.9 | 20.0 | |

Before the retune the same configuration gave +2.18 and -1.92 dB at these crossings.

rppd and cap_cmim have separate corners in the kit, so driver28_crossings now runs the worst
point of each sign with them parted, npn_fast_r_slow_c_fast_cold_1v14 and
npn_slow_r_fast_c_slow_hot_1v14 (block bench document, Stage gain with the rppd and MIM corners
parted). `signoff sim` of its function and rf benches on the same circuit gives +1.49 and
-1.50 dB against tt, at the goal's limit of 1.5 dB, and meets every other row there (S21 at
least 13.51 dB, S11 at most -10.90 dB). The figures are in the Crossings of the ranges
document.

Under mismatch (8 fixed seeds at each corner listed) the same run gives:

| corner | gain (dB) | calibration error (LSB) | code margin (LSB) | power (mW) |
| --- | --- | --- | --- | --- |
| tt | 14.35 to 16.35 | 0 to 1 | | 16.2 to 22.0 |
| slow_hot | 13.65 to 15.34 | | 5 or more | 17.4 to 20.4 |
| fast_cold | 14.70 to 16.93 | | 6 or more | 16.3 to 19.9 |

The own row gain_mismatch asks each seed to lie within 1.5 dB of the nominal typical gain
(14.94 dB, so 13.44 to 16.44 dB). It holds at tt and slow_hot and for seven seeds at fast_cold.
Seed 3 at fast_cold gives 16.93 dB: it calibrated to code 9 against a closest code of 8, which
the calibration row allows, and at fast_cold, where the codes are lowest, a code moves the gain
by about 0.5 dB. It is listed in `signoff/pending`. Calibration under mismatch runs at tt alone,
and the code margin under mismatch at slow_hot and fast_cold.

The core's own configuration, `signoff run signoff/driver28_core.toml`, passes DRC, LVS, its S21
row (the core between the three transformers at a fixed bias, 14.33 to 15.50 dB over the five
corners) and its balance row (the worst p to n difference of extracted capacitance over the
stage nets is 4.3 %, against 5 %), and its planted layout fault is caught. The core is now
77,325 um2.

The model, logic and flow rows come from the same run of driver28: the model bench takes its
parameters from block runs at each corner, runs the real-number model in Icarus and compares its
gain after calibration with the transistors' S21 at their own calibrated code (Behavioural model
document). The calibration logic runs once at tt (Calibration logic document). The reset test in
Icarus finds no unknown output, the self-checking testbench around the model has no failure,
and the stock OpenROAD flow routes calibration_sar on ihp-sg13g2 with no violation. Timed at a
10 ns clock (a tenth of the 100 ns of the bench) with a 5% derate, the setup slack is 0.729 ns
at slow and 1.349 ns at fast, and the hold slack 0.374 and 0.128 ns. The three planted faults of
this configuration are caught: the comparator's missing hold capacitor by the comparator row, a
DAC base unit missing by the DAC zero-code row, and a SAR that ends one decision early by the
logic testbench.

Still open, and listed in `signoff/pending`: the gain under mismatch at fast_cold. A whole
`signoff run` of driver28 therefore ends SIGNOFF OPEN, while driver28_crossings and
driver28_core end SIGNOFF PASS.

## Using it

The project needs the `signoff` command installed on the machine, ngspice with the OpenVAF
models of the kit, Icarus Verilog, KLayout and the IHP SG13G2 kit under `$PDK_ROOT`. Set-up and
the main job (calibrate the whole circuit and amplify a 28 GHz tone at the nominal typical
corner) are:

```
make setup
make calibrate
```

`make calibrate` draws the core first when its GDS is missing or older than its script or
circuits, runs the function bench at tt without mismatch samples into build/calibrate, and ends
by printing the calibrated code, the closest code of the sweep, the calibration error, the gain
at 28 GHz and the supply power. `make test` runs the tests of the project's own measurements.
`make datasheet` plots the datasheet's curves (doc/datasheet.rst) from the run folders of a
whole `signoff run` (`RUNS=` names another run folder), and `make datasheet-temperature` plots
the model's gain and code against temperature. `make layout` draws the core into
build/layout/driver28_core.gds and `make figures` redraws its picture. `make signoff` runs
`signoff run` on every configuration in `signoff/`, and CI (`.ci/run`) does that after building
the logic and the layout and running the tests, and prints the time of each configuration. Only
a run whose last line is SIGNOFF PASS is signed off. While anything in `signoff/pending` is
open, the run ends SIGNOFF OPEN. A whole CI run on a clean clone of commit 9828727 with 8 cores and an empty HOME took 447 s: the sign-off of driver28 took 382 s (its faults included), driver28_crossings 41 s and driver28_core 12 s, against the plan's budgets of about 900 s for driver28 and 250 s for its crossings. The whole-circuit transients run on ngspice's KLU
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
`make comparator-offset` runs the comparator's offset over 32 seeds, `make crossing-sweep` runs
the stage bench with gm held over the 16 ends of the ranges and the points that move one part
alone, and `make crossings` runs the block benches and the function, rf and comparator benches at
the three crossings that CI leaves out. CI runs none of them. Their results are recorded in the block bench, crossings and design notes
documents under doc/.

## Layout of the project

| folder | contents |
| --- | --- |
| circuits/ | one SPICE subcircuit a block: transformer, input_stage, output_stage, driver28_core, bias_dac, strongarm, driver28 |
| layout/ | the klayout.db script that draws driver28_core, its picture script and the core's S21 deck |
| tools/ | set-up, the datasheet's plot generator and the main job's summary |
| rtl/ | calibration_sar and its d_cosim wrapper |
| model/ | the real-number model of the amplifier and its loop, and its start-up testbench |
| flow/ | the OpenROAD flow of calibration_sar: configuration, SDC, run and timing scripts |
| benches/ | whole-circuit command benches (function, rf, noise, compression, model, and the core's balance), their decks, the model records, the logic tests, the block benches with their shared lumped wiring, the crossing sweep and the configuration of the crossings outside CI |
| measure/ | the project's measurements: S-parameters, K, mixed mode, NF, compression, tone gain, code sweep, model fits, flow reports, level power, p to n balance of extracted capacitance |
| signoff/ | the sign-off configurations (driver28, driver28_crossings for the two worst crossings of the ranges, and driver28_core for the drawn core), the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, block bench results, crossings, the behavioural model, the calibration logic, figures |
| tests/ | tests of the measurements, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
