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

Every figure below comes from one run of the steps of ``make crossings`` on the final circuit
(emitter degeneration, stage-1 and stage-2 feedback, T2 at 500 and 105 pH), with the whole-circuit
benches on the extracted core and the block benches on the schematic with the lumped wiring of
their decks. Run folders are ``build/crossings``, ``build/work_bias`` and
``build/signoff/driver28_crossings``. The machine was loaded by other runs at the same time, and
the function bench at fast_hot_low_supply did not finish within the bench's 20 minutes of then,
so that crossing had no transient figures from that run. Its column in the function rows comes
from a later run of the same circuit, ``signoff sim benches/crossings.toml function --corner
fast_hot_low_supply``, with the transient decks on KLU (design notes, Run time on the extracted
core), which took 217 s.

Whole circuit
-------------

From the function and rf benches of ``benches/crossings.toml``. The gain against tt compares with
the S21 of 17.70 dB at tt from the rf bench of the signoff run of the same circuit (README,
Results), and the transient gain with the 17.59 dB of the function bench at tt.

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
     - 17.31
     - 18.32
     - 16.26
     - 19.53
   * - S21 against tt (dB)
     - within 1.5
     - -0.39
     - +0.62
     - -1.44
     - **+1.83**
   * - S21 ripple, 26 to 30 GHz (dB)
     - at most 1
     - 0.53
     - 0.22
     - 0.51
     - 0.28
   * - S11, 26 to 30 GHz (dB)
     - at most -6
     - -8.4
     - -10.4
     - -10.5
     - -8.3
   * - S22, 26 to 30 GHz (dB)
     - at most -6
     - -9.8
     - -8.3
     - -11.2
     - -7.1
   * - S12 at 28 GHz (dB)
     - at most -25
     - -44.2
     - -43.4
     - -42.9
     - -45.0
   * - K, 1 to 60 GHz, neut 1.0
     - above 1
     - 9.4
     - 7.9
     - 9.7
     - 7.5
   * - common-mode K, 1 to 100 GHz
     - at least 1
     - 5.74
     - 4.61
     - 6.04
     - 4.28
   * - common-mode ring ratio
     - at most 0.5
     - 0.016
     - 0.011
     - 0.011
     - 0.016
   * - gain in transient after calibration (dB)
     - at least 11
     - 17.18
     - 18.22
     - 16.14
     - 19.43
   * - transient gain against tt (dB)
     - within 1.5
     - -0.41
     - +0.63
     - -1.45
     - **+1.84**
   * - calibrated code (closest code)
     -
     - 16 (16)
     - 15 (14)
     - 13 (12)
     - 15 (15)
   * - calibration error (LSB)
     - at most 1
     - 0
     - 1
     - 1
     - 0
   * - power, larger of search and held (mW)
     -
     - 15.4
     - 20.4
     - 14.7
     - 22.1
   * - comparator wrong decisions
     - 0
     - 0
     - 0
     - 0
     - 0

The whole circuit calibrates within 1 LSB, stays stable and keeps its passband and match at every
crossing, and every row of ``benches/crossings.toml`` that ran is met. The gain hold is met with
slow transistors and fast passives (-1.44 dB) but not with fast transistors and slow passives,
where S21 lies 1.83 dB above tt against the specification's 1.5 dB. Stage 1 follows its rppd
feedback and load while fT follows the npn corner, so the two spreads add at this crossing instead
of partly cancelling as they do at the locked corners. This is listed as an open miss.

Blocks
------

Stage gain at fixed gm (``benches/blocks/stage_gain.sp``, ideal loop, lumped wiring):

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
     - -5.10
     - 3.81
     - 12.93
     - 17.65
   * - fast_hot_low_supply
     - 0.938
     - -4.59
     - 3.00
     - 12.95
     - 17.37
   * - slow_devices_fast_passives
     - 0.997
     - -4.98
     - 2.62
     - 12.52
     - 16.18
   * - fast_devices_slow_passives
     - 0.998
     - -4.78
     - 4.52
     - 13.74
     - 19.50

The two crossings of transistors against passives differ by 1.9 dB in stage 1 and 1.2 dB in
stage 2. At fast_hot_low_supply the bench's ideal loop settled 6% short of five times iref.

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
   * - slow_cold
     - 18.8
     - 118
     - 702
     - 0.502
     - 0.031
     - 2.6%
   * - fast_hot_low_supply
     - 28.5
     - 176
     - 1061
     - 0.501
     - 0.022
     - 1.9%
   * - slow_devices_fast_passives
     - 22.4
     - 140
     - 833
     - 0.502
     - 0.035
     - 2.9%
   * - fast_devices_slow_passives
     - 28.1
     - 172
     - 1044
     - 0.501
     - 0.015
     - 1.3%

The DAC works at every crossing. X1 and X2 now differ by up to 2.9%, because the two mirror
references sit at different voltages (240 and 120 ohm emitter resistors) and the DAC's output
resistance is finite. The loop trims the replica, which hangs on X2, so this moves stage 1 alone.

Comparator decisions (``benches/blocks/comparator_decision.sp``, the ``comparator`` bench of
``benches/crossings.toml``, on the extracted core) at plus and minus 4 mV:

.. list-table::
   :header-rows: 1

   * - crossing
     - code held
     - LSB at sense (mV)
     - wrong decisions
     - rising decision delay (ns)
   * - slow_cold
     - 16
     - 7.89
     - 0
     - 3.67
   * - fast_hot_low_supply
     - 15
     - 10.12
     - 0
     - 3.39
   * - slow_devices_fast_passives
     - 13
     - 7.87
     - 0
     - 3.88
   * - fast_devices_slow_passives
     - 15
     - 12.00
     - 0
     - 2.92

The smallest LSB at the sense input is now 7.87 mV (slow_devices_fast_passives), so the 4 mV of
the row, set from the 8.04 mV of the first circuit, lay 2% above half of it. The row now decides
at plus and minus 3.9 mV, and the CI run of commit 39a6404 met it at the five corners.

Open items
----------

* Gain hold at fast_devices_slow_passives (+1.83 dB in S21, +1.84 dB in the transient) against
  tt, beyond 1.5 dB.
* The rf rows at the crossings ran at neut 1.0 only.
