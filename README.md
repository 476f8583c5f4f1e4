# driver28

driver28 is a self-calibrating 28 GHz differential driver amplifier for the transmit chain of a
mmWave transceiver, designed at transistor level on IHP SG13G2. Two transformer-coupled
pseudo-differential npn13G2 stages with cross-coupled neutralization give the gain. At start-up a
SAR search sets a 5-bit current DAC that biases both stages, so that a one-eighth replica of an
output half runs at the current density of a PTAT reference. Holding that density holds gm over
temperature. Every stage, mirror and replica device has its own rppd emitter resistor, so the
stage currents follow resistor ratios rather than the area mismatch of a few devices.

Holding the current is not the same as holding the gain: at fixed current a stage's gain follows
gm/(1 + gm re), and the npn corner moves the emitter resistance re by 27 %, while stage 1's load
follows the rppd corner. So the gain is held where the npn and passive corners part, too. Stage
1's emitters are bypassed differentially at 28 GHz, while stage 2's are not, so stage 2's gain is
the port load over its emitter resistors and falls with the rppd corner where stage 1's rises.
Mirror X1 is one device at more than twice the stage-1 density and X2 six devices at a third of
the replica's, so stage 1's current rises with re and falls with the rppd sheet resistance, as its
gain needs. Stage 1 takes its input resistance from collector-to-base rppd feedback (low noise),
stage 2's collector-to-base feedback, a light collector shunt and a small collector cap set the
output match, and T2 and T3 are stagger-tuned for a flat passband from 26 to 30 GHz.

```
            T1                  T2                   T3
 rf_in ==[500p:405p]==+==[Q1 neut]==[415p:199p]==+==[Q2 neut]==[482p:450p]== rf_out   100 ohm diff
                     ct1   8 x Nx=1 a half      ct2   16 x Nx=1 a half
                      |    Re 218 ohm each,      |    Re 126 ohm each, unbypassed
                      |    bypassed              |    Rf 382 ohm c-b, Rc 1.26 kohm, Cc 10 fF
                      |    Rf 396 ohm c-b        |
               ballast Rb1                ballast Rb2   replica Q3 (2 x Nx=1, Re 126 ohm), collector through Rrep
                      |                          |          |
  bias_dac ==> mirror X1 (1 x Nx=1, 34 ohm) ==> mirror X2 (6 x Nx=1, 805 ohm)   sense ----+
  (code[4:0], half-unit cell after the search)                                          |--> strongarm --> replica_high
                       vdd -- Rref (5 rppd units) -- iref (bench sink) -----------------+          |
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
| iref | in | PTAT reference current sunk by the host, 100 uA at 27 C |
| clk | in | calibration clock, 10 MHz |
| code0 .. code4 | in | DAC code from calibration_sar |
| compare_enable | in | high during the search: clocks the comparator and turns the half-unit cells off |
| replica_high | out | comparator decision, high when the replica carries more than five times iref |

calibration_sar (rtl/calibration_sar.sv) starts at code 10000 when rst_n is released, decides a
bit on each rising clk edge, updates on the falling edge, and after five decisions raises done,
holds the code and drops compare_enable.

## Results

The extracted figures below come from `signoff run signoff/driver28.toml` in the CI run of
commit 39a6404 on a clean clone (the same circuit and layout as commit 46c7b2a, whose run gave
the same figures, with the transient decks on KLU, the compression sweep on the trapezoidal rule
and the comparator row at 3.9 mV), with the core drawn and extracted
(capacitance only) and every other block on its schematic. The figures in brackets come from
`signoff sim signoff/driver28.toml rf --schematic` on the same commit at neut 1.0, which
simulates the core's schematic with no wiring at all. The RF path was tuned on the extracted core,
so the schematic misses the passband and output-match rows. Worst values are taken over neut 0.8,
1.0 and 1.2 where a row runs at all three.

| row | limit | tt | slow_cold | slow_hot | fast_cold | fast_hot | status |
| --- | --- | --- | --- | --- | --- | --- | --- |
| S21 at 28 GHz (dB) | at least 11 | 17.70 (17.14) | 17.31 (17.02) | 17.16 (17.00) | 18.57 (17.74) | 17.86 (17.06) | met |
| gain hold against tt (dB) | at most 1.5 | | -0.39 (-0.12) | -0.55 (-0.14) | +0.87 (+0.60) | +0.16 (-0.08) | met |
| S11, 26 to 30 GHz (dB) | at most -6 | -9.3 (-12.1) | -8.4 (-10.5) | -8.4 (-10.4) | -10.6 (-13.7) | -10.5 (-14.0) | met |
| S12 at 28 GHz (dB) | at most -25 | -43.8 (-43.7) | -44.2 (-43.8) | -44.4 (-43.8) | -43.4 (-43.7) | -43.3 (-43.5) | met |
| K, 1 to 60 GHz, neut 0.8 to 1.2 (neut 1.0) | above 1 | 5.71 (7.31) | 5.78 (7.80) | 6.08 (8.25) | 5.32 (6.45) | 5.73 (6.97) | met |
| S21 ripple, 26 to 30 GHz (own row, dB) | at most 1 | 0.29 (1.20) | 0.53 (0.96) | 0.70 (0.74) | 0.31 (1.43) | 0.27 (1.40) | met |
| S22, 26 to 30 GHz (own row, dB) | at most -6 | -8.9 (-4.4) | -9.8 (-4.8) | -10.7 (-5.2) | -7.8 (-4.1) | -8.1 (-4.2) | met |
| common-mode K, 1 to 100 GHz (own row) | at least 1 | 5.21 | 5.74 | 6.11 | 4.22 | 4.66 | met |
| common-mode ring ratio at the stage nodes (own row) | at most 0.5 | 0.014 | 0.016 | 0.015 | 0.011 | 0.011 | met |
| gain in transient after calibration (dB) | at least 11 | 17.59 | 17.18 | 17.05 | 18.41 | 17.77 | met |
| calibrated code (closest code) | | 13 (13) | 16 (16) | 24 (24) | 7 (7) | 11 (11) | |
| calibration error (LSB) | at most 1 | 0 | 0 | 0 | 0 | 0 | met |
| code margin from codes 0 and 31 (own row, LSB) | at least 2 | 13 | 15 | 7 | 7 | 11 | met |
| power (mW) | at most 30 at tt | 17.5 | 15.4 | 19.5 | 17.1 | 22.2 | met |
| comparator wrong decisions at plus and minus 3.9 mV (own row) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| noise figure at 28 GHz, .noise estimate (dB) | at most 6, stretch | 4.82 | | | | | met |
| OP1dB at 28 GHz (dBm) | at least -3, stretch | -2.33 | | | | | met |
| model gain after calibration against the transistors, absolute (dB) | at most 1 | 0.028 | 0.034 | 0.032 | 0.029 | 0.018 | met |
| model and transistor calibrated code | | 13, 13 | 16, 16 | 24, 24 | 7, 7 | 11, 11 | |
| DAC current at code 0 in units of its step (own row, LSB) | 5.7 to 6.9 | 6.28 | 6.40 | 6.26 | 6.30 | 6.21 | met |

Under mismatch (8 fixed seeds at each corner listed) the same run gives:

| corner | gain (dB) | calibration error (LSB) | code margin (LSB) | power (mW) |
| --- | --- | --- | --- | --- |
| tt | 17.59 to 18.79 | 0 to 1 | 12 or more | 17.5 to 18.9 |
| slow_hot | 16.74 to 17.85 | 0 to 1 | 5 or more | 18.9 to 20.5 |
| fast_cold | 17.59 to 19.38 | 0 to 1 | 6 or more | 16.9 to 20.0 |

The spread at tt fell from 15.07 to 18.32 dB for the first circuit to 17.59 to 18.79 dB, because
every stage, mirror and replica device now has its own emitter resistor. The own row
gain_mismatch asks each seed to lie within 1.5 dB of the nominal typical gain (17.59 dB, so
16.09 to 19.09 dB). It holds at tt and slow_hot and is missed at fast_cold, where two seeds reach
19.12 and 19.38 dB, because the fast_cold corner itself sits 0.87 dB above tt. It is listed in
`signoff/pending`.

The compression bench now integrates its sweep with the trapezoidal rule. With gear, the
numerical damping of the tone fell with the step and read as 0.28 dB of gain expansion from -40
to -30 dBm, so the bench refused its sweep (design notes, Compression bench gave no figure on the
extracted core). The small-signal gain of the sweep is 17.51 dB at tt.

The core's own configuration, `signoff run signoff/driver28_core.toml`, passes DRC, LVS and its
S21 row (the core between the three transformers at a fixed bias, 17.05 to 18.25 dB over the five
corners), and its planted layout fault is caught. At the crossings of the ranges (`make
crossings`, recorded in the Crossings of the ranges document) every row that ran is met, but with fast transistors and slow
passives S21 lies 1.83 dB above tt, beyond the 1.5 dB of the gain hold. This is listed as open.

The model, logic and flow rows come from the CI run of commit 88da306 on a clean clone, the same
circuit, whose RF and transient figures equal those above: the model bench takes its parameters from block runs
at each corner, runs the real-number model in Icarus and compares its gain after calibration with
the transistors' S21 at their own calibrated code (Behavioural model document). The calibration
logic runs once at tt (Calibration logic document). The reset test in Icarus finds no unknown
output over 2110 samples, the self-checking testbench around the model has no failure over 50
searches, and the stock OpenROAD flow routes calibration_sar on ihp-sg13g2 with no violation.
Timed at a 10 ns clock (a tenth of the 100 ns of the bench) with a 5% derate, the setup slack is
0.729 ns at slow and 1.349 ns at fast, and the hold slack 0.374 and 0.128 ns. The three planted
faults of this configuration are caught: the comparator's missing hold capacitor by the
comparator row, a DAC base unit missing by the DAC zero-code row (the model's code moves up by
one at every corner), and a SAR that ends one decision early by the logic testbench.

Still open, and listed in `signoff/pending`: the gain under mismatch at fast_cold and the gain
hold at one crossing. A whole `signoff run` therefore ends SIGNOFF OPEN.

## Using it

The project needs the `signoff` command installed on the machine, ngspice with the OpenVAF
models of the kit, Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`. Set-up and the main
job (calibrate the whole circuit and amplify a 28 GHz tone at the typical corner) are:

```
make setup
make calibrate
```

`make test` runs the tests of the project's own measurements. `make datasheet` plots the
datasheet's curves (doc/datasheet.rst) from the run folders of a whole `signoff run` (`RUNS=`
names another run folder), and `make datasheet-temperature` plots the model's gain and code
against temperature. `make layout` draws the core into
build/layout/driver28_core.gds and `make figures` redraws its picture. `make signoff` runs
`signoff run` on every configuration in `signoff/`, and CI (`.ci/run`) does that after building
the logic and the layout and running the tests. Only a run whose last line is SIGNOFF PASS is
signed off. While anything in `signoff/pending` is open, the run ends SIGNOFF OPEN. A whole CI
run on a clean clone of commit 88da306 with 8 cores took 796 s, of which the sign-off of
driver28 took 621 s for its rows and 137 s for its three planted faults. The whole-circuit transients run on ngspice's KLU solver, which factors the
extracted core's matrix about 14 times faster than the default one (design notes, Run time on the
extracted core). Each whole-circuit bench has 45 minutes.

`make model-temperature`, `make model-mismatch` and `make model-cases` run the records that use
the behavioural model: the calibrated code and gain from -20 to 85 C at three supplies, the
calibration over 500 mismatch draws, and start-up with a reset or a stopped clock during the
search or with iref out of range (Behavioural model document). `make reset-test`, `make
logic-test` and `make flow` run the logic benches into build/.

`make blocks` runs the block benches that carry the design (stage gain at fixed gm over the
corners, DAC current against code, comparator decisions and offset, the SAR under d_cosim).
`make gain-mismatch` breaks the gain spread under mismatch down by device group, `make passband`
and `make core-noise` run the passband and noise decks with the extracted wiring as lumped loads,
`make comparator-offset` runs the comparator's offset over 32 seeds, and `make crossings` runs
the block benches and the function, rf and comparator benches at the crossings of the ranges.
CI runs none of them. Their results are recorded in the block bench, crossings and design notes
documents under doc/.

## Layout of the project

| folder | contents |
| --- | --- |
| circuits/ | one SPICE subcircuit a block: transformer, input_stage, output_stage, driver28_core, bias_dac, strongarm, driver28 |
| layout/ | the klayout.db script that draws driver28_core, its picture script and the core's S21 deck |
| rtl/ | calibration_sar and its d_cosim wrapper |
| model/ | the real-number model of the amplifier and its loop, and its start-up testbench |
| flow/ | the OpenROAD flow of calibration_sar: configuration, SDC, run and timing scripts |
| benches/ | whole-circuit command benches (function, rf, noise, compression, model), their decks, the model records, the logic tests, the block benches and the crossings configuration |
| measure/ | the project's measurements: S-parameters, K, mixed mode, NF, compression, tone gain, code sweep, model fits, flow reports, level power |
| signoff/ | the sign-off configurations (driver28, and driver28_core for the drawn core), the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, block bench results, crossings, the behavioural model, the calibration logic, figures |
| tests/ | tests of the measurements, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
