Crossings of the ranges
=======================

The five locked corners move process, passives, supply and temperature together. The loop and
the rppd shunts were designed so that slow transistors meet slow passives and fast meet fast, so
we also run the design where these pull apart. ``make crossings`` runs each block's shortest bench
and the whole-circuit function and rf benches at four points of the specification's ranges. CI
does not run it.

.. list-table:: Crossings
   :header-rows: 1

   * - name
     - MOS
     - hbt
     - res, cap
     - vdd (V)
     - temp (C)
     - iref (uA)
   * - slow_cold
     - ss
     - wcs
     - wcs
     - 1.14
     - -20
     - 84.34
   * - fast_hot_low_supply
     - ff
     - bcs
     - bcs
     - 1.14
     - 85
     - 119.32
   * - slow_devices_fast_passives
     - ss
     - wcs
     - bcs
     - 1.14
     - -20
     - 84.34
   * - fast_devices_slow_passives
     - ff
     - bcs
     - wcs
     - 1.26
     - 85
     - 119.32

slow_cold is also a locked corner. The block benches take these corners from
``benches/corner.py``. The command benches and the comparator deck run through
``signoff run benches/crossings.toml --only spec``, a configuration with these four corners and
the specification's limits, kept outside ``signoff/`` so that CI does not run it. The rf rows run
at neut 1.0 only, so the stability rows below do not cover the neutralization at plus and minus
20%. The target takes ``CROSSINGS_JOBS`` (2 by default) as the number of parallel runs.

Every figure below comes from one ``make crossings CROSSINGS_JOBS=1`` run on the schematic at the
commit that holds this file, which took 21 minutes. Run folders are ``build/blocks/stage_gain``,
``build/work_bias`` and ``build/signoff/driver28_crossings``. A second run in a fresh clone, with
the block benches at slow_cold only, built the logic itself and gave the same figures.

Whole circuit
-------------

From the function and rf benches of ``benches/crossings.toml``. The gain against tt compares with
16.48 dB, the S21 at tt of the CI run in the Results section of the README, which was not rerun
here.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - slow_cold
     - fast_hot_low_supply
     - slow_devices_fast_passives
     - fast_devices_slow_passives
   * - S21 at 28 GHz (dB)
     - at least 11
     - 16.69
     - 15.88
     - 14.39
     - 18.66
   * - S21 against tt (dB)
     - within 1.5
     - +0.21
     - -0.60
     - **-2.09**
     - **+2.18**
   * - S11, 26 to 30 GHz (dB)
     - at most -6
     - -17.6
     - -12.4
     - -13.6
     - -16.4
   * - S12 at 28 GHz (dB)
     - at most -25
     - -61.4
     - -66.6
     - -63.5
     - -64.5
   * - S22 at 28 GHz (dB)
     -
     - -2.76
     - -1.27
     - -2.42
     - -1.38
   * - K, 1 to 60 GHz, neut 1.0
     - above 1
     - 38.8
     - 41.9
     - 59.5
     - 26.3
   * - common-mode K, 1 to 100 GHz
     - at least 1
     - 3.49
     - 2.36
     - 3.68
     - 2.12
   * - common-mode ring ratio
     - at most 0.5
     - 0.0034
     - 0.0008
     - 0.0009
     - 0.0033
   * - gain in transient after calibration (dB)
     - at least 11
     - 16.62
     - 15.89
     - 14.35
     - 18.64
   * - calibrated code (closest code)
     -
     - 16 (16)
     - 14 (14)
     - 12 (12)
     - 15 (15)
   * - calibration error (LSB)
     - at most 1
     - 0
     - 0
     - 0
     - 0
   * - code margin (LSB)
     - at least 2
     - 15
     - 14
     - 12
     - 15
   * - power, larger of search and held (mW)
     -
     - 15.8
     - 20.0
     - 14.3
     - 22.8
   * - comparator wrong decisions
     - 0
     - 0
     - 0
     - 0
     - 0

The whole circuit calibrates to the closest code, keeps its code margin and stays stable at
every crossing, and every row of ``benches/crossings.toml`` is met. The gain hold is not. Where
transistors and passives pull apart, S21 moves by -2.09 dB (slow transistors, fast passives) and
+2.18 dB (fast transistors, slow passives) from tt, against the specification's 1.5 dB. With slow
transistors and fast passives the stage-gain bench below puts most of the loss in stage 1, whose
gain at fixed gm follows its rppd base and collector shunts. At the locked corners slow passives
come with slow transistors and the two spreads partly cancel, while at these crossings they add.
This is listed as an open miss of the gain hold, and the circuit has not been changed. Power is
at most 22.8 mW, but the specification sets power at tt only.

Blocks
------

Stage gain at fixed gm (``benches/blocks/stage_gain.sp``):

.. list-table::
   :header-rows: 1

   * - crossing
     - replica over five iref
     - input network (dB)
     - stage 1 (dB)
     - stage 2 (dB)
     - S21 (dB)
   * - slow_cold
     - 0.998
     - -5.13
     - 3.69
     - 11.92
     - 16.50
   * - fast_hot_low_supply
     - 0.997
     - -5.52
     - 3.52
     - 11.88
     - 15.90
   * - slow_devices_fast_passives
     - 0.997
     - -5.71
     - 2.18
     - 11.90
     - 14.40
   * - fast_devices_slow_passives
     - no result
     -
     -
     -
     -

At slow_devices_fast_passives stage 1 loses 1.5 dB and the input network 0.6 dB against
slow_cold, while stage 2 holds. At fast_devices_slow_passives the bench's operating point did not
converge (gmin and source stepping failed, then the transient operating point stopped with
"timestep too small" at a stage-1 npn13G2). Copies of the deck with ``method=gear``, more
iterations and nodesets on x1, x2, sense and ref failed in the same way. The whole circuit
calibrates and amplifies at that crossing, so this is a failure of the bench's ideal loop at its
operating point, and no stage-gain figure exists there.

DAC current against code (``benches/blocks/dac_code.sp``, loaded by the core):

.. list-table::
   :header-rows: 1

   * - crossing
     - unit current (uA)
     - code 0 (uA)
     - code 31 (uA)
     - half-unit cell (LSB)
     - worst DNL (LSB)
     - X1 against X2, worst
     - error 50 ns after a step (LSB)
     - mirror node (V)
   * - slow_cold
     - 19.3
     - 118
     - 715
     - 0.503
     - 0.013
     - 0.019%
     - 0.009
     - 0.83 to 0.88
   * - fast_hot_low_supply
     - 29.0
     - 177
     - 1075
     - 0.502
     - 0.009
     - 0.009%
     - 0.007
     - 0.72 to 0.79
   * - slow_devices_fast_passives
     - 22.9
     - 140
     - 850
     - 0.503
     - 0.014
     - 0.022%
     - 0.005
     - 0.83 to 0.89
   * - fast_devices_slow_passives
     - 28.4
     - 172
     - 1054
     - 0.501
     - 0.006
     - 0.006%
     - 0.008
     - 0.72 to 0.79

The DAC works at every crossing. Its range holds the calibrated codes with a margin of 12 LSB or
more.

Comparator decisions (``benches/blocks/comparator_decision.sp``, the ``comparator`` bench of
``benches/crossings.toml``) at plus and minus 4 mV:

.. list-table::
   :header-rows: 1

   * - crossing
     - code held
     - LSB at sense (mV)
     - wrong decisions
     - rising decision delay (ns)
   * - slow_cold
     - 16
     - 8.06
     - 0
     - 3.65
   * - fast_hot_low_supply
     - 15
     - 10.32
     - 0
     - 3.37
   * - slow_devices_fast_passives
     - 13
     - 8.04
     - 0
     - 3.85
   * - fast_devices_slow_passives
     - 15
     - 12.26
     - 0
     - 2.90

The smallest LSB at the sense input stays 8.04 mV (slow_devices_fast_passives), so 4 mV is still
half the smallest LSB at the crossings.

Open items
----------

* Gain hold at slow_devices_fast_passives (-2.09 dB) and fast_devices_slow_passives (+2.18 dB)
  against tt, beyond 1.5 dB. The stage circuits are being redesigned, and the crossings will be
  rerun on the final circuit with ``make crossings``.
* Stage-gain bench without a result at fast_devices_slow_passives.
* The rf rows at the crossings ran at neut 1.0 only.
