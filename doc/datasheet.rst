driver28 datasheet
==================

driver28 is a self-calibrating differential driver amplifier for the 28 GHz transmit chain of a
mmWave transceiver, on IHP SG13G2. Two transformer-coupled, pseudo-differential common-emitter
stages of npn13G2 give about 15 dB of gain at 28 GHz, and each stage is neutralized by an
inactive npn13G2 cross-coupled from each base to the opposite collector. At start-up a 5-bit SAR
search sets the current DAC that biases both stages, so that a one-eighth replica of an output
half runs at the current density of a PTAT reference current. Holding that density holds gm over
process, supply and temperature. The second stage's emitters are left unbypassed and the bias
mirrors run at unequal densities, so the gain also holds where the transistor and passive
corners part. The DAC's unit is a copy of the reference current, so one code moves the replica
by about 2.4 % at every corner. Gain figures are quoted after calibration.

The drawn core holds both stages, their neutralization devices, emitter resistors and the first
stage's bypass, the bias mirrors, the replica, the sense and reference resistors and the
decoupling. It is 289.8 um by 258.1 um (74773 um2). The three transformers are lumped models with a Q of 12
outside the core, because the kit has no inductor model for sign-off.

.. figure:: figures/driver28_core.png
   :width: 60%

   The drawn core (``make figures``).

Ports
-----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - rf_in_p, rf_in_n
     - input
     - 100 ohm differential, AC-coupled by the input transformer T1
   * - rf_out_p, rf_out_n
     - output
     - 100 ohm differential, from the output transformer T3, whose secondary centre tap is on vss
   * - vdd, vss
     - supply
     - 1.14 to 1.26 V
   * - iref
     - input
     - PTAT reference current, sunk by the host, 100 uA at 27 C. It flows from vdd through a
       PMOS diode inside the IP, whose copies set the bias DAC's unit and the current in the
       reference resistor. It is the DAC's live bias, so it must come up with vdd, be at its value
       at least 125 ns before rst_n rises (as in the function bench) and stay on. With iref
       arriving later, shortly before rst_n, the first decision was seen to be wrong at
       slow_cold. The pin sits one PMOS Vsg below vdd, 0.62 V at 1.14 V and -20 C (slow_cold,
       the lowest of the five corners), and the host's sink must hold its current there.
   * - clk
     - input
     - calibration clock, 10 MHz
   * - rst_n
     - input
     - low holds calibration_sar in reset, and the rising edge starts a calibration
   * - done
     - output
     - high once the search has finished and the code is held
   * - code[4:0]
     - output
     - calibrated DAC code, for test

The analog top ``driver28`` and the logic ``calibration_sar`` meet at three more pins. In every
ngspice run the logic is the RTL under d_cosim (Icarus), joined to these pins by bridges with
100 ps edges.

.. list-table::
   :header-rows: 1

   * - pin
     - from, to
     - description
   * - code0 .. code4
     - calibration_sar to the bias DAC
     - DAC code of both stage mirrors
   * - compare_enable
     - calibration_sar to the DAC and the comparator
     - high during the search. It clocks the comparator and keeps the DAC's half-unit cell off.
   * - replica_high
     - comparator to calibration_sar
     - high when the replica carries more than five times iref

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - minimum
     - typical
     - maximum
     - unit
   * - supply vdd
     - 1.14
     - 1.20
     - 1.26
     - V
   * - temperature
     - -20
     - 27
     - 85
     - C
   * - iref (PTAT)
     - 84.34
     - 100
     - 119.32
     - uA
   * - clk
     -
     - 10
     -
     - MHz
   * - source and load
     -
     - 100
     -
     - ohm differential
   * - band
     - 26
     - 28
     - 30
     - GHz

The testbenches feed vdd through a bond wire of 0.5 nH and 0.1 ohm. They run at the five
corners of the specification:

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - res, cap, hbt
     - vdd (V)
     - temp (C)
     - iref (uA)
   * - tt
     - tt
     - typ
     - 1.20
     - 27
     - 100
   * - slow_cold
     - ss
     - wcs
     - 1.14
     - -20
     - 84.34
   * - slow_hot
     - ss
     - wcs
     - 1.14
     - 85
     - 119.32
   * - fast_cold
     - ff
     - bcs
     - 1.26
     - -20
     - 84.34
   * - fast_hot
     - ff
     - bcs
     - 1.26
     - 85
     - 119.32

Where the figures come from
---------------------------

Every figure in this datasheet comes from the CI run of commit b182e0d on a clean clone, which
ran ``signoff run`` on the three configurations, unless a section names another run.
``signoff/driver28.toml`` simulates the whole circuit with the drawn core extracted by Magic
(capacitance only) and the transformers, bias DAC and comparator on their schematics. It ended
SIGNOFF PASS. Signoff's own table marks the rows of this configuration "met on the schematic",
but the cells handed to each bench (``cells.spice`` in its run folder) hold ``driver28_core,
extracted by Magic``, and signoff's note does not list driver28_core among the cells simulated
from their SPICE netlists. ``signoff/driver28_core.toml`` passed whole on the same commit (DRC,
LVS, extraction, its S21 and balance rows and its planted layout fault), with SIGNOFF PASS.
``signoff/driver28_crossings.toml``, which runs the function and rf benches at the two crossings
of the ranges that move the gain furthest from tt, ended SIGNOFF OPEN, because its goal is in
the pending list (see Open items below).

The plots were generated by ``tools/datasheet.py`` through ``make datasheet RUNS=<run folder>``
from the run folders of that run, and none was drawn by hand. Each PNG names its generator and
the files it was read from in its text chunks (Software, Description and Source). The mixed-mode
S-parameters and K come from ``measure/sparams.py``, and the output power of each level of the
compression sweep from ``measure/power_sweep.py``, which fits the 28 GHz tone over the second
half of each 1 ns level.

Results
-------

The bench column names the bench of ``signoff/driver28.toml`` that gave the figure. Every one of
them simulates the extracted core. Where a row runs at neut 0.8, 1.0 and 1.2 (the neutralization
capacitance scaled by plus and minus 20%), the worst of the three is given.

.. list-table::
   :header-rows: 1

   * - figure
     - bench
     - limit
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - Sdd21 at 28 GHz (dB)
     - rf
     - at least 11
     - 15.22
     - 14.64
     - 14.44
     - 15.67
     - 15.50
   * - Sdd21 against tt (dB)
     - rf
     - at most 1.5
     -
     - -0.58
     - -0.79
     - +0.45
     - +0.28
   * - Sdd11, 26 to 30 GHz, neut 1.0 (dB)
     - rf
     - at most -6
     - -14.2
     - -12.4
     - -12.5
     - -14.5
     - -15.2
   * - Sdd12 at 28 GHz (dB)
     - rf
     - at most -25
     - -36.1
     - -36.6
     - -36.8
     - -35.6
     - -35.6
   * - Rollett K, 1 to 60 GHz, neut 0.8 to 1.2
     - rf
     - above 1
     - 4.15
     - 4.37
     - 4.61
     - 3.89
     - 4.01
   * - Sdd21 ripple, 26 to 30 GHz, neut 0.8 to 1.2 (dB)
     - rf
     - at most 1
     - 0.60
     - 0.78
     - 0.93
     - 0.79
     - 0.73
   * - Sdd11, 26 to 30 GHz, neut 0.8 to 1.2 (dB)
     - rf
     - at most -10
     - -13.2
     - -11.4
     - -11.4
     - -14.1
     - -14.8
   * - Sdd22, 26 to 30 GHz, neut 0.8 to 1.2 (dB)
     - rf
     - at most -10
     - -13.8
     - -11.5
     - -11.4
     - -13.0
     - -13.5
   * - common-mode K, 1 to 100 GHz, neut 0.8 to 1.2
     - rf
     - at least 1
     - 8.02
     - 8.51
     - 9.01
     - 7.20
     - 7.54
   * - common-mode ring ratio at the stage nodes, neut 0.8 to 1.2
     - rf
     - at most 0.5
     - 0.015
     - 0.018
     - 0.016
     - 0.013
     - 0.012
   * - gain in transient after calibration (dB)
     - function
     - at least 11
     - 15.15
     - 14.56
     - 14.37
     - 15.59
     - 15.45
   * - calibration error (LSB)
     - function
     - at most 1
     - 0
     - 0
     - 0
     - 0
     - 0
   * - code margin from codes 0 and 31 (LSB)
     - function
     - at least 2
     - 15
     - 15
     - 15
     - 15
     - 14
   * - code step at the closest code (% of the reference drop)
     - function
     - at most 3
     - 2.39
     - 2.27
     - 2.26
     - 2.43
     - 2.47
   * - power (mW)
     - function
     - at most 30 at tt
     - 19.03
     -
     -
     -
     -
   * - comparator wrong decisions at plus and minus 1.8 mV
     - comparator
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - noise figure at 28 GHz, .noise estimate (dB)
     - noise
     - at most 6, stretch
     - 4.83
     -
     -
     -
     -
   * - OP1dB at 28 GHz (dBm)
     - compression
     - at least -3, stretch
     - -2.92
     -
     -
     -
     -


Every row of the table is met. The gain hold is 0.79 dB at worst (slow_hot). The two stretch rows
are specified on the schematic, and the figures given here come from the extracted core like
every other. The noise figure is an estimate from .noise at the calibrated code, because ngspice
has no periodic noise analysis. The rows are judged at nominal neutralization where the table
gives no range.

The core alone (``signoff/driver28_core.toml``, its extraction between the three transformers
with the replica held at five times iref by an ideal loop) gives an S21 of 15.15 dB at tt,
14.64 dB at slow_cold, 14.46 dB at slow_hot, 15.54 dB at fast_cold and 15.42 dB at fast_hot.

At the two worst crossings of the ranges with the rppd and MIM corners parted, fast npn with
slow rppd and fast MIM at 1.14 V and -20 C, and slow npn with fast rppd and slow MIM at 1.14 V
and 85 C, the transient gain after calibration is 16.26 and 13.52 dB, +1.11 and -1.64 dB from
tt. The low point misses the 1.5 dB that the project asks of the crossings, and every other row
holds there (Crossings of the ranges document).

Under mismatch the function bench ran 8 fixed seeds at each corner below.

.. list-table::
   :header-rows: 1

   * - corner
     - gain (dB)
     - sigma (dB)
     - calibration error (LSB)
     - code margin (LSB)
     - power (mW)
   * - tt
     - 14.83 to 15.53
     - 0.224
     - 0 to 1
     - 12 or more
     - 18.3 to 20.2
   * - slow_hot
     - 14.15 to 14.75
     - 0.204
     - 0 to 1
     - 12 or more
     - 20.7 to 22.6
   * - fast_cold
     - 15.28 to 15.85
     - 0.204
     - 0 to 1
     - 12 or more
     - 16.4 to 17.8

The calibration error under mismatch is judged at tt and the code margin at slow_hot and
fast_cold. The project's own row gain_mismatch asks each seed to lie within 1.5 dB of the nominal
typical gain of 15.15 dB (13.65 to 16.65 dB), and every seed does.

Main curves
~~~~~~~~~~~

.. figure:: figures/driver28_sdd.png

   Differential S-parameters from 1 to 60 GHz at the five corners at neut 1.0, mixed mode of
   the rf bench's four-port sweep on the extracted core. The shaded band is 26 to 30 GHz.

The gain peaks inside the band at every corner, and the stages are stagger-tuned so that the
top stays flat from 26 to 30 GHz while the npn corner moves the peaks. The input and output
match are best near 28 GHz, the output held there by a 10 fF cap across the second stage's
collectors.

.. figure:: figures/driver28_k.png

   Differential Rollett K from 1 to 60 GHz at neut 0.8, 1.0 and 1.2, rf bench on the extracted
   core, at tt and at fast_cold, the corner with the lowest K (3.93 at neut 0.8, against 4.24 at
   tt).

K is lowest between 20 and 35 GHz, and lowest of all with the neutralization 20% low, which
leaves part of the base-collector capacitance uncancelled.

.. figure:: figures/driver28_compression.png

   Output power against input power at 28 GHz at tt, compression bench on the extracted core.
   The input steps by 2 dB a nanosecond from -40 dBm, and each level is read over its second
   half. The dotted line carries the gain at -40 dBm.

The small-signal gain in this sweep is 14.89 dB. The output 1 dB compression point is -2.92 dBm,
reached near -16.8 dBm in, and the output saturates near 8 dBm. The first stage compresses
first.

Calibration
-----------

The host brings up vdd and iref together with clk running, and releases rst_n at least 125 ns
after iref has reached its value. calibration_sar starts
at code 10000 and the comparator decides on each rising clk edge. On the following falling edge
the SAR clears the trial bit if replica_high is set and tries the next lower bit. After the
fifth decision it raises done, holds the code and drops compare_enable, which stops the
comparator's clock and turns on the DAC's half-unit cell. The search thus runs half an LSB
below the final current, so it rounds to the nearest code instead of truncating. At 10 MHz done
rises five clock periods after the first rising edge. In the function bench the supply and iref
ramp up over 100 ns, rst_n is released at 225 ns and done rises at about 700 ns. Each code change has
half a period (50 ns) to settle before the next decision.

Code against corner
~~~~~~~~~~~~~~~~~~~

The function bench compares the calibrated code with the code whose replica current lies
closest to five times iref in a sweep of all 32 codes.

.. list-table::
   :header-rows: 1

   * - corner
     - calibrated code
     - closest code
     - error (LSB)
     - margin from 0 and 31 (LSB)
     - code step (%)
   * - tt
     - 15
     - 15
     - 0
     - 15
     - 2.39
   * - slow_cold
     - 16
     - 16
     - 0
     - 15
     - 2.27
   * - slow_hot
     - 15
     - 15
     - 0
     - 15
     - 2.26
   * - fast_cold
     - 16
     - 16
     - 0
     - 15
     - 2.43
   * - fast_hot
     - 14
     - 14
     - 0
     - 14
     - 2.47

The DAC's unit is a copy of iref, so the code no longer corrects the DAC's own reference. What is
left is the mirror ratios, the npn corner and mismatch, and every corner calibrates to code 14
to 16. The code step is the replica drop's change from the closest code to the next, over the
reference drop (own row code_step, at most 3 %; see the Block benches document, Bias DAC).

Code and gain against temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The behavioural model gives the calibrated code and the 28 GHz gain from -20 to 85 C at 1.14,
1.20 and 1.26 V. ``make model-temperature`` writes its table (``build/model/temperature.csv``)
and ``make datasheet-temperature`` plots it into ``doc/figures/driver28_temperature.png``. The
model takes its parameters from block runs at typical process at each supply and at -20, 27 and
85 C, interpolated between them (Behavioural model document). From the run of
``make model-temperature`` on the circuit of commit f0cce04 with the model bench's bias sweep on
SPARSE, the code moves from 17 to 15 at 1.14 V, from 16 to 15 at 1.20 V and from 16 to 14 at
1.26 V over -20 to 85 C, and the gain stays within 15.07 to 15.33 dB. The DAC's unit follows the
PTAT reference, so the code no longer climbs with temperature. It falls by one or two codes for
what the mirrors and the replica do with temperature, and each code step takes about 0.1 dB.

.. figure:: figures/driver28_temperature.png
   :width: 60%

   Calibrated code and 28 GHz gain against temperature, behavioural model, typical process
   (``make model-temperature``, ``make datasheet-temperature``).

Power
-----

The function bench takes the supply power from the source in front of the bond wire, as its
mean over the search (250 to 700 ns) and over the 40 ns after it, and reports the larger. It
includes the stages, mirrors, replica, DAC, comparator and the reference current through the
reference resistor.

.. list-table::
   :header-rows: 1

   * - corner
     - during the search (mW)
     - after calibration (mW)
   * - tt
     - 18.17
     - 19.03
   * - slow_cold
     - 15.48
     - 14.96
   * - slow_hot
     - 20.42
     - 21.38
   * - fast_cold
     - 17.74
     - 17.02
   * - fast_hot
     - 23.48
     - 24.19

The specification sets 30 mW at the typical corner, where the circuit takes 19.03 mW, against 16.92 mW
with one X1 device and the earlier DAC.

Model and logic
---------------

The behavioural model agrees with the transistors after calibration within 0.12 dB at the five
corners. It lands on the transistors' code at four of them and one code higher at slow_cold
(model bench, Behavioural model document). The calibration logic passes its reset test in
Icarus with no unknown output, its self-checking testbench around the model with no failure,
and the stock OpenROAD flow on ihp-sg13g2 with no routing violation and positive setup and hold
slack at slow and fast with a 5% derate (Calibration logic document).

Both the DAC unit and the reference drop follow iref, so no value of iref is out of range for
the code. Without iref when rst_n rises, both drops are near zero, the comparator's offset
decides every bit and the search ends at code 31 with done high, and nothing else tells the
host (``make model-cases``). iref must therefore come up with vdd, be at its value at least
125 ns before rst_n rises, and stay on.

Open items
----------

The items below are open in the pending list, so the run of driver28_crossings ends SIGNOFF OPEN:

* the gain at the parted crossings, where the low point lies 1.64 dB below tt against 1.5 dB
  (above);
* two bars of the gain hold budget that are not signoff rows: the stages at fixed gm within
  1.0 dB at the parted points (+1.16 and -1.53 dB), and the corner hold of 0.65 dB of the
  earlier circuit (0.79 dB now, against the limit of 1.5 dB);
* the gain sigma under mismatch aimed at 0.25 dB, met by the CI draw (0.20 to 0.22 dB) and
  missed by a second draw of seed 101 (0.27 to 0.30 dB), with every seed of both inside the
  window.
