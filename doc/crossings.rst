Crossings of the ranges
=======================

The five locked corners move process, passives, supply and temperature together. The loop and
the rppd shunts were designed so that slow transistors meet slow passives and fast meet fast, so
we also run the design where these pull apart. CI signs off the two crossings that move the gain
furthest from tt, and ``make crossings`` runs the block benches and the whole-circuit benches at
more points of the specification's ranges, outside CI.

Crossings in CI
---------------

The configuration ``signoff/driver28_crossings.toml`` is of kind models like the main one, with
the same cells and the drawn core extracted, and CI runs it with every other configuration in
``signoff/``. Its corners are tt, exactly as locked, and the worst crossing of each sign from the
stage sweep with gm held (``make crossing-sweep``, block bench document, Stage gain at the
crossings of the ranges). They are named and set as in ``benches/corner.py``, where MOS follows
the npn corner.

The kit's rppd and cap_cmim corners are separate, so the crossings part them too. The stage
sweep over npn x rppd x MIM x both temperature ends at 1.14 V (``make crossing-sweep``, block
bench document, Stage gain with the rppd and MIM corners parted) puts the worst point of each
sign at these two, and their 1.26 V ends lie within 0.04 dB of them.

.. list-table:: Corners of the CI configuration
   :header-rows: 1

   * - name
     - MOS
     - hbt
     - res
     - cap
     - vdd (V)
     - temp (C)
     - iref (uA)
     - stage sweep S21 against tt (dB)
   * - tt
     - tt
     - typ
     - typ
     - typ
     - 1.20
     - 27
     - 100
     -
   * - npn_fast_r_slow_c_fast_cold_1v14
     - ff
     - bcs
     - wcs
     - bcs
     - 1.14
     - -20
     - 84.34
     - +1.19 at a9ec869, +1.16 at b182e0d
   * - npn_slow_r_fast_c_slow_hot_1v14
     - ss
     - wcs
     - bcs
     - wcs
     - 1.14
     - 85
     - 119.32
     - -1.59 at a9ec869, -1.53 at b182e0d

The two crossings that CI ran before moved rppd and MIM together. They are now corners of
``make crossings`` (npn_fast_rc_slow_cold_1v14 and npn_slow_rc_fast_hot_1v14), and the
tables below under their names keep their figures. On the paired sweep they lay at +0.82 and
-1.23 dB (16 points, npn slow or fast, rppd and MIM slow or fast together, -20 or 85 C, 1.14 or
1.26 V), furthest from tt both before and after the retune of the stages. The fast and hot
point at 1.14 V (fast_hot_low_supply below) is one of those 16, at +0.10 dB before and
+0.31 dB after, so it needs no corner in CI.

The rows gain_tt, gain_npn_fast_r_slow_c_fast_cold_1v14 and gain_npn_slow_r_fast_c_slow_hot_1v14 take the
transient gain after calibration from the function bench, one corner each, and the goal
crossing_hold_db is the largest absolute difference of either crossing's gain from gain_tt, at most
1.5 dB as in the specification's gain hold. Because gain_tt comes from the same run, the goal
follows a retune with no stored reference. At all three corners the configuration also judges
S21, S11, S12, K and the calibration error against the specification's limits, and the project's
own rows for code margin, ripple, input and output match (at most -10 dB each), common-mode K and
common-mode ringing. The rf bench runs at neut 1.0 here. The main configuration runs K, the
common-mode rows, the ripple and both match rows at neut 0.8, 1.0 and 1.2 at the locked corners.
The crossings run with no mismatch samples.

On the merged circuit with four X1 devices, the DAC that follows iref and T3's primary at 470 pH,
the clean-clone CI run of commit b182e0d (145 s for this configuration) gives 15.15, 16.26 and
13.52 dB after calibration at tt and at the two parted points, +1.11 and -1.64 dB, each at its
closest code (15, 13 and 19). The goal misses its 1.5 dB by 0.14 dB at the low point, and it is
listed as open. Every other row is met there: S21 at least 13.59 dB, S11 at most -11.08 dB, S22 at
most -11.27 dB, S12 at most -36.04 dB, K at least 4.65, ripple at most 0.85 dB, common-mode K at
least 7.26, calibration error 0 LSB and code margin at least 12 (driver28 overview, Results).
With the coarse DAC of commit a9ec869 the same points read +1.49 and -1.50 dB, because the held
codes then favoured the low point. With gm held the stage bench gives +1.16 and -1.53 dB there.

Before is the first run of the configuration, on the circuit and layout of commit 4ebf7a1 (105 s
of wall time with 3 cores on a shared machine). After is the run on the retuned circuit of commit
e8d5e60 (61 s with 8 cores). Both ran ``signoff run signoff/driver28_crossings.toml`` by hand;
the time CI takes is in the README.

.. list-table:: CI crossings, before and after the retune
   :header-rows: 1

   * - row
     - limit
     - tt
     - npn_fast_rc_slow_cold_1v14
     - npn_slow_rc_fast_hot_1v14
   * - gain in transient after calibration (dB)
     - at least 11
     - 17.59, 14.94
     - 19.77, 16.01
     - 15.67, 13.85
   * - gain against tt, crossing_hold_db (dB)
     - within 1.5
     -
     - +2.18, +1.06
     - -1.92, -1.09
   * - S21 at 28 GHz (dB)
     - at least 11
     - 17.70, 15.01
     - 19.98, 16.11
     - 15.76, 13.92
   * - S11, 26 to 30 GHz (dB), also the input match row at -10 dB
     - at most -6
     - -9.33, -14.20
     - -8.37, -11.82
     - -10.30, -17.34
   * - S22, 26 to 30 GHz (own row, dB)
     - at most -10
     - -8.87, -14.40
     - -6.96, -12.71
     - -12.13, -13.52
   * - S12 at 28 GHz (dB)
     - at most -25
     - -43.8, -36.2
     - -45.0, -36.9
     - -42.9, -35.7
   * - K, 1 to 60 GHz, neut 1.0
     - above 1
     - 8.72, 5.49
     - 7.15, 5.04
     - 10.41, 6.07
   * - S21 ripple, 26 to 30 GHz (own row, dB)
     - at most 1
     - 0.29, 0.27
     - 0.31, 0.49
     - 0.65, 0.36
   * - common-mode K, 1 to 100 GHz (own row)
     - at least 1
     - 5.22, 8.61
     - 3.98, 7.30
     - 6.58, 10.00
   * - common-mode ring ratio (own row)
     - at most 0.5
     - 0.014, 0.013
     - 0.015, 0.017
     - 0.011, 0.009
   * - calibrated code (closest code)
     -
     - 13 (13), 13 (13)
     - 13 (13), 12 (12)
     - 19 (19), 20 (20)
   * - calibration error (LSB)
     - at most 1
     - 0, 0
     - 0, 0
     - 0, 0
   * - code margin (own row, LSB)
     - at least 2
     - 13, 13
     - 13, 12
     - 12, 11
   * - power (mW)
     -
     - 17.5, 16.9
     - 14.6, 13.9
     - 19.9, 20.0

After the retune every row and the goal are met, and the configuration ends SIGNOFF PASS.

With rppd and MIM parted, on the same circuit and layout (commit a9ec869, whose circuit is that
of e8d5e60), ``signoff sim signoff/driver28_crossings.toml function`` and ``rf`` were run once
each at every corner with ``--samples 0``, on the extracted core and the DAC of that commit.
The goal was read from those figures, and ``signoff run`` of the configuration was not run.

.. list-table:: CI crossings with rppd and MIM parted
   :header-rows: 1

   * - row
     - limit
     - tt
     - npn_fast_r_slow_c_fast_cold_1v14
     - npn_slow_r_fast_c_slow_hot_1v14
   * - gain in transient after calibration (dB)
     - at least 11
     - 14.94
     - 16.43
     - 13.44
   * - gain against tt, crossing_hold_db (dB)
     - within 1.5
     -
     - +1.49
     - -1.50
   * - S21 at 28 GHz (dB)
     - at least 11
     - 15.01
     - 16.53
     - 13.51
   * - S11, 26 to 30 GHz (dB), also the input match row at -10 dB
     - at most -6
     - -14.20
     - -10.90
     - -13.05
   * - S22, 26 to 30 GHz (own row, dB)
     - at most -10
     - -14.40
     - -12.31
     - -12.30
   * - S12 at 28 GHz (dB)
     - at most -25
     - -36.2
     - -36.5
     - -36.1
   * - K, 1 to 60 GHz, neut 1.0
     - above 1
     - 5.49
     - 4.64
     - 6.48
   * - S21 ripple, 26 to 30 GHz (own row, dB)
     - at most 1
     - 0.27
     - 0.78
     - 0.50
   * - common-mode K, 1 to 100 GHz (own row)
     - at least 1
     - 8.61
     - 7.25
     - 10.11
   * - common-mode ring ratio (own row)
     - at most 0.5
     - 0.013
     - 0.014
     - 0.011
   * - calibrated code (closest code)
     -
     - 13 (13)
     - 12 (12)
     - 20 (20)
   * - calibration error (LSB)
     - at most 1
     - 0
     - 0
     - 0
   * - code margin (own row, LSB)
     - at least 2
     - 13
     - 12
     - 11
   * - power (mW)
     -
     - 16.9
     - 13.9
     - 20.0

Every row is met, but the goal sits at its limit: the low crossing is 1.4998 dB below tt
(14.942 against 13.442 dB), so a change of a few thousandths of a dB fails it. Both crossings
keep the code of their paired neighbours (12 and 20), because the MIM corner does not reach the
bias. The stages' budget of 1.0 dB at fixed gm is not met. The attempts to meet it are in the
design notes (Gain with the rppd and MIM corners parted).

Crossings of make crossings on the retuned circuit
--------------------------------------------------

``make crossings CROSSINGS_JOBS=3`` was run on the retuned circuit of commit e8d5e60 (a clean
clone of commit 7a543a7, whose circuit is the same), and took 216 s. Every row of its
configuration is met. The gain against tt compares with the 14.94 dB of the function bench at tt
in the CI run of commit 9828727, the same circuit.

.. list-table:: make crossings, retuned circuit
   :header-rows: 1

   * - row
     - limit
     - fast_hot_low_supply
     - slow_devices_fast_passives
     - fast_devices_slow_passives
   * - gain in transient after calibration (dB)
     - at least 11
     - 15.40
     - 13.94
     - 15.80
   * - gain against tt (dB)
     -
     - +0.46
     - -1.00
     - +0.86
   * - S21 at 28 GHz (dB)
     - at least 11
     - 15.46
     - 14.02
     - 15.86
   * - S11, 26 to 30 GHz (dB)
     - at most -6
     - -14.7
     - -17.0
     - -11.8
   * - S22, 26 to 30 GHz (dB)
     - at most -6
     - -16.0
     - -14.0
     - -12.9
   * - S12 at 28 GHz (dB)
     - at most -25
     - -35.7
     - -35.5
     - -37.0
   * - K, 1 to 60 GHz, neut 1.0
     - above 1
     - 5.02
     - 5.84
     - 5.21
   * - S21 ripple, 26 to 30 GHz (dB)
     - at most 1
     - 0.40
     - 0.26
     - 0.46
   * - common-mode K, 1 to 100 GHz
     - at least 1
     - 8.00
     - 9.43
     - 7.74
   * - common-mode ring ratio
     - at most 0.5
     - 0.010
     - 0.010
     - 0.017
   * - calibration error (LSB)
     - at most 1
     - 0
     - 0
     - 0
   * - code margin (LSB)
     - at least 2
     - 15
     - 13
     - 14
   * - comparator wrong decisions at plus and minus 3.9 mV
     - 0
     - 0
     - 0
     - 0

Crossings of make crossings
---------------------------

The figures of this section and of the Whole circuit and Blocks sections below come from the
earlier crossings, in the runs described here, before CI ran any crossing. Since then slow_cold has
left ``make crossings``, because it is a locked corner, and the target runs the other three
points below. It also runs the two paired crossings that CI ran before rppd and MIM were
parted, npn_fast_rc_slow_cold_1v14 and npn_slow_rc_fast_hot_1v14. It now names its configuration driver28_crossings_extra, so that its run folder and
pending keys stay apart from those of the CI configuration.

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

* The rf rows at the crossings run at neut 1.0 only.
* The block benches of ``make crossings`` (Blocks below) were last recorded on the circuit
  before the retune; their logs of the run above are in build/crossings.
