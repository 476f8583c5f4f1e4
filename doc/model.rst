Behavioural model
=================

``model/driver28_model.sv`` is a real-number SystemVerilog model of driver28 and its calibration
loop. It runs in Icarus (``-g2012``) and holds one module a block: the bias DAC, a mirror module
used three times (mirror 1, mirror 2 and the replica), a drop module used for the sense and the
reference resistors, the StrongARM, the two stages, and the RTL ``calibration_sar`` itself, which
is instantiated from ``rtl/calibration_sar.sv`` and not copied. Every parameter is named for what
it is and comes from a block simulation at the same corner, so the model is no fit of the whole
circuit. The model bench takes the parameters, runs the model's start-up, and compares its gain
after calibration with the transistors' own calibration at the same corner.

Interface
---------

.. list-table:: Ports of ``driver28_model``
   :header-rows: 1

   * - port
     - direction
     - type
     - function
   * - clk
     - in
     - logic
     - calibration clock; the comparator decides on the rising edge
   * - rst_n
     - in
     - logic
     - low holds the SAR in reset, release starts a search
   * - iref
     - in
     - real
     - reference current sunk from the iref pin (A)
   * - code
     - out
     - logic [4:0]
     - DAC code from calibration_sar
   * - compare_enable
     - out
     - logic
     - high during the search
   * - replica_high
     - out
     - logic
     - comparator decision, high when the replica drop exceeds the reference drop
   * - done
     - out
     - logic
     - search finished, code held
   * - gain_db
     - out
     - real
     - differential 28 GHz gain (S21 between 100 ohm ports) at the present code (dB)
   * - replica_drop, reference_drop
     - out
     - real
     - the two voltages below vdd that the comparator compares (V)

The parameters are read at time zero from the file named by ``+params=PATH``. Each line is
``name value``, and a line starting with ``#`` is a comment. A missing, unknown or non-numeric
parameter stops the simulation with ``$fatal``, because a real left at zero would still give
some code. ``model/driver28_model_tb.sv`` is the start-up testbench that the model bench and the
records use. It gives the model the clock and reset of the whole-circuit bench (rising edges at
150 ns plus 100 ns steps, reset released at 225 ns) and prints the code, done and gain at the end.

Equations
---------

The DAC's x2 array carries

.. math::

   I_{x2} = u\,i_{ref} \left(N_0 + \mathrm{code} + h\,\overline{\mathrm{compare\_enable}}\right),
   \qquad I_{x1} = a\,I_{x2}

where the unit u iref is a copy of iref, N0 is the number of base units (43 are drawn in
``circuits/bias_dac.spice``) and h the half-unit cell that is on only while compare_enable is
low. The mirrors and the replica multiply
their reference current by a ratio:

.. math::

   I_1 = m_1 I_{x1}, \qquad I_2 = m_2 I_{x2}, \qquad I_{rep} = r\,I_{x2}

Each ratio is output current over the current that the DAC feeds into the reference node, so the
base currents that the node supplies through the ballast and base resistors are inside it. The
drawn emitter ratios are 16 (16 stage-1 emitters against the one of X1), 32 against the six of
X2 and 2 against six. Since the retune of the stages X1 and X2 run at other densities than the
devices they feed, so the ratios are not constant over the code: the replica moves about 1.4 times
the DAC step. The model bench fits each ratio as a line through the origin over the closest code
and three codes each side, which puts the fitted current a few percent off at the ends of that
span, and the model lands on the transistors' code at every corner all the same (README,
Results). The drops are
``replica_drop`` = Rsense Irep and ``reference_drop`` = Rref c iref, where c is the copy ratio of
the DAC's copy of iref into Rref. On each rising clock edge while
compare_enable is high the comparator sets

.. math::

   \mathrm{replica\_high} = \left(V_{ref,drop} - V_{rep,drop} < V_{os}\right)

where Vos is its input offset, referred as V(sense) minus V(ref) at the threshold, and holds the
decision while the clock is gated. Each stage's gain from its bases to its collectors follows its
own current as

.. math::

   G_k(I_k) = G_{k0} + S_k \log_{10}\frac{I_k}{I_{k0}}

and the gain is the sum along the path, with the voltage transfer of each transformer between:

.. math::

   G = T_1 + G_1(I_1) + T_2 + G_2(I_2) + T_3

T1 is counted from the source EMF, so it carries the factor 2 of S21 and the input match. The
slope Sk is that of the whole gain against stage k's current, so it also carries what that
current does to the loads that the transformers on either side present.

Parameters
----------

.. list-table:: Model parameters and how the model bench takes them
   :header-rows: 1

   * - name
     - symbol
     - taken from
     - tt
   * - dac_unit_ratio
     - u
     - slope of a least-squares line through the x2 current against code, search state, over
       iref
     - 0.0854
   * - dac_base_units
     - N0
     - intercept of that line at code 0, over the slope
     - 43.78
   * - dac_half_cell
     - h
     - mean x2 current after the search minus during it, over the slope
     - 0.500
   * - dac_array_ratio
     - a
     - x1 current over x2 current, line through the origin over the 32 codes
     - 0.9985
   * - mirror1_ratio
     - m1
     - stage-1 collector current over x1 current, both states, codes within 3 of the closest
     - 7.035
   * - mirror2_ratio
     - m2
     - stage-2 collector current over x2 current, same codes
     - 15.92
   * - replica_ratio
     - r
     - replica current over x2 current, same codes
     - 0.987
   * - sense_resistance
     - Rsense
     - replica drop over replica current, same codes
     - 398.1 ohm
   * - copy_ratio
     - c
     - mean current into the DAC's ref pin after the search, over iref
     - 1.0011
   * - reference_resistance
     - Rref
     - mean reference drop over that current
     - 1991 ohm
   * - comparator_offset
     - Vos
     - midpoint of the last high and the first low decision over a staircase of sense minus ref
     - -0.1 mV
   * - transformer1_gain_db
     - T1
     - 20 log10 of 2 v(b1) over the EMF, stage runs at the closest code
     - 1.32 dB
   * - stage1_gain_db, stage1_nominal_current
     - G10, I10
     - v(c1) over v(b1), at m1 times the x1 current of the closest code
     - 10.38 dB, 3.56 mA
   * - stage1_slope_db_per_decade
     - S1
     - least-squares slope of S21 against log10 of the x1 current at 0.85, 1 and 1.15 of it
     - 8.04 dB
   * - transformer2_gain_db
     - T2
     - v(b2) over v(c1)
     - -4.01 dB
   * - stage2_gain_db, stage2_nominal_current
     - G20, I20
     - v(c2) over v(b2), at m2 times the x2 current of the closest code
     - 10.57 dB, 8.07 mA
   * - stage2_slope_db_per_decade
     - S2
     - as S1, with the x2 current stepped
     - 9.64 dB
   * - transformer3_gain_db
     - T3
     - v(out) over v(c2)
     - -3.16 dB

The typical file as the model bench wrote it is kept in ``tests/cases/model_params_tt.txt``,
where the tests of the model use it. The tt column is that file, from ``signoff sim
signoff/driver28.toml model --corner tt --samples 0`` on the circuit of commit f702b4a.

The model bench
---------------

``benches/model.py`` is the command of the bench ``model`` in ``signoff/driver28.toml``. Its block
runs go through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, so the core is the extracted layout
and the DAC, comparator and transformers are their schematics. At each corner it runs:

.. list-table::
   :header-rows: 1

   * - deck
     - circuit
     - what it gives
   * - ``model_bias.sp``
     - bias_dac, the core and T1 to T3, with a supply for each current to be read
     - DC sweep of codes 0 to 31 with compare_enable high and then low: DAC, stage, replica
       currents and both drops
   * - ``model_comparator.sp``
     - strongarm, each input fed through 2 kohm at the reference level of the sweep
     - 31 decisions over sense minus ref from -3 to +3 mV in 0.2 mV steps
   * - ``model_stages.sp``
     - the core and T1 to T3, the bench setting both mirror reference currents
     - AC at 28 GHz at the x1 and x2 currents of the closest code, and with each stepped
       to 0.85 and 1.15 alone
   * - ``driver28_model_tb.sv``
     - the model in Icarus
     - code and gain after the model's own search
   * - ``calibrate.sp``, then ``model_gain.sp``
     - the whole top, the RTL under d_cosim
     - the transistors' code (``harness.calibrate``), then AC S21 at 28 GHz at that code

The comparator staircase resolves 0.2 mV, so without mismatch the offset reads as plus or minus
0.1 mV. The calibration deck keeps 1 Mohm from the iref pin to ground beside the sink, so the
model bench gives the model iref plus that resistor's current (about 0.9 uA). The AC S21 at the
calibrated code agrees with the rf bench's S-parameter S21 (17.703 against 17.70 dB at tt,
driver28 overview, Results) and costs a single AC point. Every figure is named after its source,
model or transistors. A whole corner took 56 to 115 s on one core while two other runs shared
the machine.

Agreement at the five corners
-----------------------------

.. list-table:: ``signoff run signoff/driver28.toml``, model bench, clean-clone CI run of commit b182e0d, extracted core
   :header-rows: 1

   * - corner
     - model code
     - transistor code
     - model gain (dB)
     - transistor gain (dB)
     - gain_error_db
     - dac_unit_ratio
     - copy_ratio
     - array match
   * - tt
     - 15
     - 15
     - 15.224
     - 15.224
     - 0.001
     - 0.0854
     - 1.0011
     - 0.9985
   * - slow_cold
     - 17
     - 16
     - 14.758
     - 14.639
     - 0.119
     - 0.0817
     - 0.9967
     - 0.9975
   * - slow_hot
     - 15
     - 15
     - 14.437
     - 14.437
     - 0.000
     - 0.0857
     - 0.9933
     - 0.9974
   * - fast_cold
     - 16
     - 16
     - 15.675
     - 15.674
     - 0.000
     - 0.0849
     - 1.0078
     - 0.9987
   * - fast_hot
     - 14
     - 14
     - 15.501
     - 15.500
     - 0.001
     - 0.0886
     - 1.0074
     - 0.9988

The row model_agreement asks for at most 1 dB. The unit ratio moves only 0.082 to 0.089 over
the corners and the copy ratio 0.993 to 1.008, and what is left is the DAC's small curvature and
the log-linear gain law between the stage runs. Before the model was given the 1 Mohm current,
it calibrated to code 23 at slow_hot against the transistors' 24 on the first DAC, and the error
was 0.28 dB, because one code moved the gain by about 0.3 dB then.

The DAC array match row and its planted fault
---------------------------------------------

The first planted fault of this row gave the x2 array's base source
m=42 instead of m={base_units}, one base unit of 43 missing, a slip that is easy to make when the
array is redrawn. With 43 base units the intercept N0 of the line through the sweep no longer
guards it well: it lies at 43.56 (fast_hot) to 44.19 (slow_cold) over the five corners, because
the cells' output conductance tilts the line, and the fault moves it to 42.54 to 43.15, only 0.41
units below the lowest clean value. The own row dac_array_match therefore reads the x1 current
over the x2 current during the search, a line through the origin over the 32 codes, divided by
``x1_ratio`` so that it stays near 1 when the X1 array is scaled. Clean, it lies at 0.9976 to
0.9989. With the fault it is 1.0142 to 1.0156, because the missing unit is 1.4 to 2.3 % of the x2
current over the codes. The window is 0.990 to 1.006.

.. list-table:: ``signoff sim signoff/driver28.toml model --corner C --samples 0`` with and without the planted fault, circuit of commit f702b4a, bench's transistor part left out for the faulted copy
   :header-rows: 1

   * - corner
     - N0, clean
     - N0, fault
     - array match, clean
     - array match, fault
   * - tt
     - 43.78
     - 42.75
     - 0.9985
     - 1.0152
   * - slow_cold
     - 44.19
     - 43.15
     - 0.9977
     - 1.0142
   * - slow_hot
     - 44.12
     - 43.08
     - 0.9976
     - 1.0142
   * - fast_cold
     - 43.60
     - 42.58
     - 0.9987
     - 1.0155
   * - fast_hot
     - 43.56
     - 42.54
     - 0.9989
     - 1.0156

Since the DAC is drawn, the whole circuit simulates its extraction and not its schematic, and
signoff checks that extraction against the schematic before it runs a bench. A slip in the
schematic alone therefore never reaches a simulation, so the planted fault is now a slip drawn
into both: ``tests/faults/dac_x2_base_switch.patch`` leaves the drain of the x2 array's base
switch on x1, as in the x1 line it was copied from, in circuits/bias_dac.spice and in
layout/bias_dac.py. The base current of x2 then flows into x1, the row reads 3.52 at tt, the
search runs to code 31 and the gain falls to 12.9 dB (``signoff sim`` of the model bench on the
patched copy of commit ded879b). The CI run's faults step reruns it at every corner.

The row model_agreement alone would not see the slip, because the model and the transistors
move together.

Records
-------

The records below use the model, because each would take hours on transistors. They run with
make targets, outside CI, and take their block runs through ``signoff sim`` with the bench's
transistor part left out (``MODEL_BENCH_BLOCKS_ONLY=1``). The figures below come from the three
targets run on commit c0eb8aa, with three block runs at a time, before the retune of the stages.
The temperature record was run again on the retuned circuit (commit e8d5e60); its figures are
given beside the first. The start-up record was run again on the DAC that follows iref
(commit 7c89c2e). The temperature record was run once more on the circuit of commit f0cce04
with four X1 devices and the DAC that follows iref: the code moves from 17 to 15 at 1.14 V, from
16 to 15 at 1.20 V and from 16 to 14 at 1.26 V over -20 to 85 C, and the gain stays within
15.07 to 15.33 dB (the datasheet's plot). With the bias sweep on KLU that run stopped three
times at 1.26 V and 85 C with an ngspice abort, and it ran through with the sweep on SPARSE,
where the deck now is (design notes, ngspice aborted in the model bench's bias sweep on KLU).

Temperature and supply
~~~~~~~~~~~~~~~~~~~~~~

``make model-temperature`` runs the block simulations at the typical process at 1.14, 1.20 and
1.26 V and at -20, 27 and 85 C, each with the PTAT iref of its temperature. For each supply,
every parameter is interpolated in temperature on the parabola through its three values, and
the model calibrates at each 5 C step from -20 to 85 C with iref = 100 uA (T + 273.15) / 300.15.
The result is ``build/model/temperature.csv`` with the columns ``vdd_v,temp_c,code,gain_db``.

.. list-table:: ``make model-temperature``, typical process, interpolated parameters, commit c0eb8aa and the retuned circuit of e8d5e60
   :header-rows: 1

   * - vdd (V)
     - codes, -20 to 85 C
     - gain (dB)
     - codes, retuned
     - gain, retuned (dB)
   * - 1.14
     - 12 to 18
     - 17.46 to 18.03
     - 12 to 19
     - 14.91 to 15.27
   * - 1.20
     - 11 to 16
     - 17.50 to 18.15
     - 11 to 16
     - 14.88 to 15.38
   * - 1.26
     - 9 to 15
     - 17.53 to 18.12
     - 9 to 15
     - 14.82 to 15.22

The code rises by one every 17 to 21 C. Between code steps the gain falls slowly with
temperature, and each step lifts it by 0.3 to 0.45 dB, so it moves as a sawtooth. Over the whole table the gain stays within 0.69 dB. The
record ends with one check point between the block temperatures, at 1.20 V and 50 C, where the
model bench runs in full.

.. list-table:: Check point of ``make model-temperature``, typical process, 1.20 V, 50 C, iref 107.7 uA
   :header-rows: 1

   * - source
     - code
     - gain (dB)
   * - model, parameters interpolated in temperature
     - 15
     - 17.971
   * - model, parameters from block runs at 50 C
     - 15
     - 17.981
   * - transistors, own calibration under d_cosim and AC S21
     - 15
     - 17.992

On the retuned circuit the same check point gives code 15 and 15.243, 15.239 and 15.235 dB in the
three rows above, and the gain stays within 0.56 dB over the whole table.

Mismatch
~~~~~~~~

``make model-mismatch`` takes the parameters at tt, slow_hot and fast_cold and draws 500 samples
at each (fixed seed 28) of the three mismatches that matter to the loop. The mirror and replica
ratios are drawn together from the covariance of their relative deviations over the model
bench's block runs at the 8 fixed seeds of each corner (``signoff sim ... model --samples 8``,
run by the target), so the shared X2 reference moves mirror 2 and the replica together. The
comparator offset has the sample sigma of 1.253 mV from ``make comparator-offset`` (tt, seeds 1
to 32, Block benches, Comparator), because the bench's staircase resolves only 0.2 mV. Its own
8 seeds gave 0.97 to 1.36 mV. The closest code of each draw comes from the same equations
without the offset.

.. list-table:: Sigma of the ratios over 8 seeds, block runs of the model bench (``make model-mismatch``)
   :header-rows: 1

   * - corner
     - mirror 1 (%)
     - mirror 2 (%)
     - replica (%)
   * - tt
     - 2.86
     - 4.60
     - 7.46
   * - slow_hot
     - 2.72
     - 4.31
     - 7.15
   * - fast_cold
     - 2.95
     - 4.74
     - 7.62

These are wider than the kit's 10% area sigma, divided by the 3.3 of the 60 mV emitter drop and
by the square root of the instance count, predicts (2.3%, 2.2% and 3.0%), so more than the npn
area factor takes part, for example the rppd emitter resistors. This was not broken down. An
earlier version of this record drew from that prediction and gave a gain sigma of 0.31 dB at tt.

.. list-table:: ``make model-mismatch``, 500 draws a corner
   :header-rows: 1

   * - corner
     - codes
     - calibration error 0 / 1 / more (LSB)
     - gain (dB)
     - gain sigma (dB)
     - draws beyond 1.5 dB of the typical gain
   * - tt
     - 9 to 18
     - 444 / 56 / 0
     - 15.75 to 19.91
     - 0.579
     - 5
   * - slow_hot
     - 17 to 30
     - 446 / 54 / 0
     - 15.61 to 18.60
     - 0.551
     - 27
   * - fast_cold
     - 4 to 10
     - 459 / 41 / 0
     - 16.28 to 20.25
     - 0.671
     - 46

No draw misses the calibration row (at most 1 LSB). The typical gain of the model is 17.675 dB,
so the window of the gain_mismatch row is 16.18 to 19.18 dB here. The model's spread is wider
than that of the whole circuit over its 8 seeds (0.37 dB sigma at tt, 17.59 to 18.79 dB, and
codes 13 to 15 against the model's 11 to 16 over the block runs' own seeds). The seeds draw
other values in the two decks, because the decks hold different devices, so the seeds cannot be
matched one to one, and 8 seeds per group give a coarse covariance. We read the record as a
pessimistic bound: it agrees with the transistors that fast_cold is the corner that leaves the
window most often, and it says the window is also left at slow_hot and, rarely, at tt, which the
8 whole-circuit seeds have not shown. The model holds no mismatch of the stage devices
themselves (their fT and Cbc).

The figures above are from the circuit of commit c0eb8aa. ``make model-mismatch`` was run again
on the circuit of commit f0cce04 (four X1 devices, the DAC that follows iref, the bias sweep on
SPARSE). Over the 8 seeds of the block runs the ratio sigmas are now 1.78 to 1.81 % for mirror 1,
3.21 to 3.85 % for mirror 2 and 3.30 to 3.79 % for the replica, against 2.72 to 2.95, 4.31 to
4.74 and 7.15 to 7.62 % on commit c0eb8aa, whose stages and mirrors were sized differently. The
model's nominal typical gain is 15.169 dB.

.. list-table:: ``make model-mismatch``, 500 draws a corner, circuit of commit f0cce04
   :header-rows: 1

   * - corner
     - codes
     - calibration error 0 / 1 / more (LSB)
     - gain (dB)
     - gain sigma (dB)
     - draws beyond 1.5 dB of the typical gain
   * - tt
     - 8 to 22
     - 368 / 132 / 0
     - 14.53 to 15.88
     - 0.193
     - 0
   * - slow_hot
     - 9 to 21
     - 392 / 108 / 0
     - 13.89 to 15.06
     - 0.193
     - 0
   * - fast_cold
     - 10 to 24
     - 312 / 185 / 3
     - 15.05 to 16.23
     - 0.214
     - 0

No draw leaves the gain_mismatch window now. The record still draws the comparator offset with
the sigma of 1.253 mV measured before the StrongARM was resized, against 0.631 mV after it
(Block benches, Comparator), so its calibration errors are pessimistic. With the finer step a
code is worth about 0.1 dB, so the three draws of 2 LSB at fast_cold move the gain by about
0.2 dB and stay inside the window. The model's gain sigma (0.19 to 0.21 dB) is close to that of
the CI draw on the whole circuit (0.20 to 0.22 dB) and below that of the second draw (0.27 to
0.30 dB, driver28 overview, Results). The model holds no mismatch of the stage devices
themselves.

Start-up cases
~~~~~~~~~~~~~~

``make model-cases`` runs the model at tt and writes ``build/model/cases.txt``.

.. list-table:: ``make model-cases``, tt parameters, commit 7c89c2e
   :header-rows: 1

   * - case
     - code
     - done
     - what the user sees
   * - normal start-up
     - 15
     - 1
     - done rises at 700 ns with the closest code
   * - reset low from 420 to 520 ns, in the middle of the search
     - 15
     - 1
     - the search restarts at code 16 and finishes 300 ns later with the same code
   * - clock stopped at 430 ns, after two decisions
     - 12
     - 0
     - done stays low, compare_enable stays high, the code is the trial code (12, 0.47 dB
       below the calibrated gain) and the half-unit cells stay off
   * - iref absent when rst_n rises
     - 31
     - 1
     - done rises as usual with code 31 and the amplifier has no bias

The DAC unit and Rref's current both follow iref, so the closest code (15 at tt) is the same at
any iref, and no iref is out of range. Without iref both drops are zero and the comparator's
offset decides every bit. The typical offset is -0.1 mV, so replica_high never rises and the
search keeps every bit. This is why iref must be present before rst_n rises.
