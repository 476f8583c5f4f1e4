Calibration logic
=================

calibration_sar (rtl/calibration_sar.sv) is a 5-bit successive-approximation register that sets
the bias DAC code at start-up. The StrongARM decides on each rising clk edge whether the replica
carries more than five times iref, and on the following falling edge the SAR clears the bit under
trial if replica_high is set and moves on to the next lower bit. After the fifth decision it
asserts done, holds the code and drops compare_enable, which gates the comparator clock off and
turns on the DAC's half-unit cell. The clock comes from the bench at 10 MHz, so every code
change has half a period (50 ns) to settle through the DAC, mirrors and replica before the next
decision.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - function
   * - clk
     - in
     - calibration clock, 10 MHz
   * - rst_n
     - in
     - low holds the SAR in reset; its release starts a search
   * - replica_high
     - in
     - comparator decision, high when the replica current exceeds five times iref
   * - code[4:0]
     - out
     - DAC code
   * - compare_enable
     - out
     - high during reset and the search
   * - done
     - out
     - search finished, code held

.. list-table:: Registers
   :header-rows: 1

   * - register
     - reset value
     - function
   * - code[4:0]
     - 10000
     - bits decided so far, with the bit under trial set
   * - trial[4:0]
     - 10000
     - one-hot bit under trial, shifted right on every update
   * - done
     - 0
     - set on the update that decides bit 0

Search
------

The table below follows one search with iref at 100 uA and the model's typical parameters
(tests/cases/model_params_tt.txt), where the comparator threshold lies at code 13.79. Times
count from the first rising edge after rst_n is released in the low phase.

.. list-table:: Search to code 13
   :header-rows: 1

   * - step
     - rising edge (ns)
     - code compared
     - replica_high
     - falling edge (ns)
     - code after the update
     - done
   * - 1
     - 0
     - 10000 (16)
     - 1
     - 50
     - 01000 (8)
     - 0
   * - 2
     - 100
     - 01000 (8)
     - 0
     - 150
     - 01100 (12)
     - 0
   * - 3
     - 200
     - 01100 (12)
     - 0
     - 250
     - 01110 (14)
     - 0
   * - 4
     - 300
     - 01110 (14)
     - 1
     - 350
     - 01101 (13)
     - 0
   * - 5
     - 400
     - 01101 (13)
     - 0
     - 450
     - 01101 (13)
     - 1

The result is the highest code whose replica current does not exceed the reference during the
search, or 0 when every code does. A reference beyond what code 31 balances gives 31. Because
the half-unit cell is off during the search and on after it, the calibrated current lies within
half an LSB of the balance point.

Reset
-----

rst_n is asynchronous. While it is low the code is 10000, done is low and compare_enable is
high, so the comparator keeps deciding on code 10000. Each of the five updates takes place on a
falling edge with rst_n high, so done rises on the fifth falling edge after the release, 400 to
500 ns after it. If rst_n is released in the high phase, the first update uses the decision
that the comparator made on code 10000 at the rising edge just before the release. The search
is then the same as above.

A reset in the middle of a search returns the code to 10000 at once, and the release starts a
fresh search. After done the code is held until the next reset, whatever replica_high does, so
a second calibration needs a pulse on rst_n. A stopped clock holds the state in either phase,
and the search goes on when the clock returns.

The SAR has no reset synchronizer. The host must release rst_n clear of the recovery and
removal window of the falling edge (a few hundred ps at the slow corner, timed by the flow
below). In Icarus a release exactly on the falling edge is a race with a defined outcome, not
an unknown.

Verification
------------

Three command benches of signoff/driver28.toml run the logic once, at tt, because no supply,
temperature or process reaches an Icarus run or the flow's own corners.

.. list-table:: Logic benches
   :header-rows: 1

   * - bench
     - source
     - figure
     - result
   * - reset
     - benches/logic/reset_test.sv
     - unknown_outputs
     - 0 over 2110 samples and 40 searches
   * - logic
     - benches/logic/logic_test.sv with the model
     - failures
     - 0 over 50 searches
   * - flow
     - flow/run.sh
     - slack, derate, route violations
     - see Flow below

The figures come from ``signoff sim signoff/driver28.toml BENCH --corner tt``. ``make
reset-test``, ``make logic-test`` and ``make flow`` run the same scripts into build/.

Reset test
~~~~~~~~~~

The reset test drives calibration_sar alone, with a comparator stand-in that sets replica_high
2 ns after each rising edge. It counts every sample at which any output is x or z, from the
power-on reset to four cycles after done. Samples are taken at every output change, and 1 ns
after and 1 ns before every clock edge, so both clock phases are covered. It runs a search for
each threshold from below code 0 to above code 31, releases reset in the high phase, on the
falling edge, in the low phase and on the rising edge, and asserts reset once after done and
once in the middle of a search. A search that does not assert done within 12 cycles ends the bench with an error.

Testbench around the model
~~~~~~~~~~~~~~~~~~~~~~~~~~

The testbench instantiates driver28_model, which contains the RTL, and reads the same parameter
file as the model. It takes the comparator threshold from the model's equations,
``Iu (N0 + code) k Rsense > iref Rref - offset`` (half-unit cell off), and from it the code after
each of the five updates and the calibrated code. It never reads the result from the SAR.

.. list-table:: Cases
   :header-rows: 1

   * - case
     - stimulus
   * - whole range
     - threshold at every half code from -2.5 to 34.5, reset released alternately in the high
       and the low phase
   * - near a boundary
     - threshold at 0.02, 12.02, 12.98 and 30.98
   * - PTAT reference
     - iref at 84.34, 100 and 119.32 uA (codes 10, 13 and 17 at the typical parameters)
   * - reset in a search
     - reset asserted after two updates, a new iref, and a full search after the release
   * - second calibration
     - after done a new iref must not move the code, and a reset then calibrates to the new one
   * - clock held
     - clock stopped for 2 us in the low phase after step 2 and in the high phase after step 3

Each search checks the reset state, the code after every update, done and compare_enable after
every update, that the code moves only on a falling edge, the calibrated code, the reference and
replica drops of the model at that code, and that code and done hold for four cycles after done.

The planted fault tests/faults/sar_done_early.patch takes done from trial bit 1, so the search
stops after four decisions with code[0] left at 1. In ``signoff run signoff/driver28.toml --only
faults`` its copy gave 103 failures on the logic bench at tt. The faults check then reruns every
row on a clean copy, which takes hours with the whole-circuit benches, so that part of the run
was stopped.

Verilator lint (``make rtl-lint``, -Wall, on calibration_sar_cosim and calibration_sar) reports
nothing, and CI runs it after ``make rtl``.

Flow
----

flow/run.sh takes calibration_sar through the stock OpenROAD flow of the PDK's platform
(``$FLOW_HOME``, ihp-sg13g2) to a routed database in the bench's run folder, then times the routed
block in OpenSTA, once with the slow and once with the fast Liberty loaded. Each session reads
the flow's SPEF, propagates the clock and applies the derate of the SDC. The flow and each timing
session run on two threads.

.. list-table:: Flow settings
   :header-rows: 1

   * - setting
     - value
   * - corners
     - slow (sg13g2_stdcell_slow_1p08V_125C), fast (sg13g2_stdcell_fast_1p32V_m40C); slow for
       synthesis
   * - clock
     - 10 ns, uncertainty 0.2 ns for setup and 0.05 ns for hold
   * - derate
     - 0.95 early and 1.05 late on every cell and net
   * - inputs
     - replica_high and rst_n at 3 ns after the rising edge at most and 0 at least, driven by
       sg13g2_buf_4
   * - outputs
     - 3 ns ahead of the rising edge, 10 fF
   * - floorplan
     - die 130 x 130 um, core 80 x 80 um, placement density 0.6
   * - clock tree
     - clusters of 8 at most, buffers every 100 um
   * - hold repair margin
     - 0.1 ns
   * - fill
     - sg13g2_fill_1 and sg13g2_fill_2, no decap cells

The logic is timed at 10 ns rather than the 100 ns of the bench clock. At 100 ns every path
would pass by tens of ns, and the slack would say nothing about the netlist. At 10 ns a path
from a falling edge to an output or from an input to a falling edge has 2 ns left after the
3 ns budgets of the comparator and the DAC, which is where the margin shows.

The core is much larger than the 811 um2 of synthesized cells (34 cells, 11 of them flip-flops)
because the platform's power grid needs room for its TopMetal straps.

.. list-table:: Routed calibration_sar (signoff sim signoff/driver28.toml flow --corner tt)
   :header-rows: 1

   * - figure
     - slow
     - fast
     - worst path
   * - setup slack (ns)
     - 0.729
     - 1.349
     - done flip-flop to the done port
   * - hold slack (ns)
     - 0.374
     - 0.128
     - code[4] flip-flop to itself
   * - derate measured on the worst paths (%)
     - 5.00
     - 5.00
     -
   * - detailed-route violations
     - 0
     -
     - 21, 2 and 0 after the three iterations

The derate figure is measured, not copied from the SDC. The timing script reports the worst
setup and hold paths with the derate and then again without it, and measure/flow_reports.py
takes the ratio of their cell and net delays. It prints the smallest of the four, to 0.01%.
The recovery and removal checks of rst_n pass with 1.24 ns and 5.01 ns at slow.

Not run: the flow's KLayout DRC and its LVS (``make lvs`` fails as installed), and any
extraction other than the flow's own, which gives the same SPEF to both corners.
