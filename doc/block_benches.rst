Block benches
=============

These benches carry the design of each block. They run with ``make blocks`` and are not part
of CI. The figures below come from one ``make blocks`` run on the schematic at the commit that
holds this file (the comparator decisions from a rerun after the test level was set to the
smallest LSB, and the DAC figures from a rerun after its load became the core). Run folders are under ``build/blocks`` and ``build/work_bias``.

Stage gain at fixed gm
----------------------

``benches/blocks/stage_gain.sp`` biases both stages as the loop would (replica at five times
iref) and reads each stage's 28 GHz gain between its transformer nodes, with 100 ohm ports.
Review finding R1 asks that each stage move by no more than 0.6 dB over the five corners.

.. list-table::
   :header-rows: 1

   * - corner
     - replica current (mA)
     - stage 1 (dB)
     - stage 2 (dB)
     - S21 (dB)
   * - tt
     - 0.499
     - 3.78
     - 11.91
     - 16.44
   * - slow_cold
     - 0.421
     - 3.69
     - 11.92
     - 16.50
   * - slow_hot
     - 0.595
     - 3.22
     - 12.10
     - 16.05
   * - fast_cold
     - 0.421
     - 3.71
     - 11.78
     - 16.04
   * - fast_hot
     - 0.595
     - 3.49
     - 11.81
     - 15.81

Stage 1 spreads by 0.56 dB and stage 2 by 0.33 dB. The replica-to-reference ratio is 0.997 at
every corner.

Core S-parameters
-----------------

``benches/blocks/core_sparams.sp`` runs the same bias with the neutralization scaled by 0.8,
1.0 and 1.2. The worst differential K from 1 to 60 GHz is 8.0 (fast_cold, neut 0.8), and the
worst common-mode K is 1.50 (fast_cold, near 50 GHz). S11 is at most -11.6 dB from 26 to
30 GHz. The whole-circuit rf bench gives the signed-off values of these figures.

Bias DAC
--------

``benches/blocks/dac_code.sp`` steps the code through 0 to 31 with the half-unit cell off and
then on (printed as codes 32 to 63), every 100 ns. The load is the core itself with its three
transformers, so each array drives its real mirror reference and ballast. ``dac_headroom.sp``
moves the output node from 0.80 to 0.95 V.

.. list-table::
   :header-rows: 1

   * - corner
     - unit current (uA)
     - code 0 (uA)
     - code 31 (uA)
     - half-unit cell (LSB)
     - worst DNL (LSB)
     - current at 0.95 V over 0.80 V
   * - tt
     - 25.7
     - 157
     - 955
     - 0.502
     - 0.009
     - 0.961
   * - slow_cold
     - 19.3
     - 118
     - 715
     - 0.503
     - 0.013
     - 0.945
   * - slow_hot
     - 21.1
     - 129
     - 784
     - 0.502
     - 0.010
     - 0.947
   * - fast_cold
     - 32.0
     - 195
     - 1187
     - 0.502
     - 0.008
     - 0.966
   * - fast_hot
     - 33.9
     - 206
     - 1256
     - 0.502
     - 0.007
     - 0.972

The two arrays agree within 0.031% at every code. 50 ns after a code change the current is
within 1.2% of an LSB of its final value (slow_hot is the worst). The mirror node sits between
0.72 and 0.88 V over all codes and corners, below the 0.95 V of the headroom sweep, where the
current is 3 to 6% lower than at 0.80 V. The loop absorbs that because it trims the current
that flows.

Comparator
----------

``benches/blocks/comparator_decision.sp`` drives the StrongARM through the two 2 kohm rppd
networks with a difference of plus and minus 4 mV, half of the smallest LSB at the sense input
(8.04 mV at slow_cold, from the code sweep of the function bench), and checks that the latch
holds once the clock is gated. Every corner made no wrong decision. The decision delay is 2.3 to
4.7 ns against a 50 ns clock phase, and the supply current is 11 to 17 uA.

``benches/blocks/comparator_offset.sp`` finds the input offset at tt under mismatch for seeds 1
to 8: 1.62, 1.61, 0.16, 0.03, 0.67, 2.35, -0.26 and 1.23 mV. The mean is 0.93 mV and the
sample sigma 0.92 mV. The worst seed is 0.23 of the 10.0 mV LSB at tt and 0.29 of the
smallest LSB. The mean suggests a
systematic offset near 1 mV, which eight seeds cannot separate from chance.

Calibration logic
-----------------

``benches/blocks/sar_cosim.sp`` (``make rtl-cosim``) runs the Icarus image of
calibration_sar under d_cosim against a behavioural replica in eight slots, including targets
below code 0 and above code 31. Every slot ended on the expected code (12, 3, 21, 16, 15, 30, 0
and 31), with no failure. In the first slot done rose at 576 ns, 476 ns after rst_n was
released.

rppd noise
----------

``benches/blocks/rppd_noise.sp`` checks that rppd makes thermal noise in this ngspice. One Rrep
unit (398 ohm at tt) gives 2.568 nV/rtHz at 28 GHz against 2.569 nV/rtHz from 4kTR, so the
noise bench includes resistor noise.
