Block benches
=============

These benches carry the design of each block. They run with ``make blocks`` and the other block
targets of the Makefile, and are not part of CI. The stage files carry no wire loads, so the decks
of the core add the extracted wiring of the drawn core as lumped capacitors. The figures were
made while the circuit changed, so each section says which circuit and run gave it. The stage
gain and core S-parameter figures come from the retuned circuit before the stage-2 feedback, and
the DAC figures from the DAC whose unit follows iref (section Bias DAC).
The comparator figures come from ``run_bias_blocks.sh
comparator`` and ``make comparator-offset`` after its benches moved onto the core's strings. The
mismatch, passband, compression and noise figures and those of the drawn DAC come from the
runs named in their sections.
T2 was set last (500 and 105 pH) on the extracted core itself, after these runs. Run folders are
under ``build/blocks`` and ``build/work_bias``.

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
     - 1.73
     - 10.39
     - 14.69
   * - slow_cold
     - 0.421
     - 1.88
     - 10.23
     - 14.50
   * - slow_hot
     - 0.595
     - 1.87
     - 10.20
     - 14.23
   * - fast_cold
     - 0.421
     - 1.42
     - 10.48
     - 14.69
   * - fast_hot
     - 0.595
     - 1.35
     - 10.38
     - 14.45

These are from the circuit before the stage-2 feedback and were not rerun. Stage 1 spreads by
0.53 dB and stage 2 by 0.28 dB. The replica-to-reference ratio is 0.997 at
every corner. These figures and those of the next section are from the retuned circuit with the
extracted wiring in the decks (``stage_corners.sh``, five corners).

Stage gain at the crossings of the ranges
-----------------------------------------

``benches/blocks/crossing_sweep.py`` (``make crossing-sweep``) runs ``stage_gain.sp`` with its
ideal loop, which holds the replica at five times iref as the calibration does to within half an
LSB, at tt and at the 16 ends of the ranges. A point is named npn_DEVICES_rc_PASSIVES_TEMPERATURE_SUPPLY:
the npn13G2 and MOS corner, the rppd and cap_cmim corner, -20 or 85 C with iref scaled by
absolute temperature, and 1.14 or 1.26 V. The figure is the change of S21 at 28 GHz from tt,
that is the calibrated gain's change without the quantization of the DAC. Both columns use the
lumped wiring of their own drawn core: before is the stage bench of commit 03819f9 (the circuit
signed off before), after is the retuned circuit of commit e298f45.

.. list-table::
   :header-rows: 1

   * - point
     - S21 before (dB)
     - S21 after (dB)
   * - npn_slow_rc_slow_cold_1v14
     - -0.43
     - -0.55
   * - npn_slow_rc_slow_cold_1v26
     - -0.43
     - -0.53
   * - npn_slow_rc_slow_hot_1v14
     - -0.70
     - -0.77
   * - npn_slow_rc_slow_hot_1v26
     - -0.68
     - -0.74
   * - npn_slow_rc_fast_cold_1v14
     - -1.87
     - -0.95
   * - npn_slow_rc_fast_cold_1v26
     - -1.87
     - -0.93
   * - npn_slow_rc_fast_hot_1v14
     - -2.13
     - -1.18
   * - npn_slow_rc_fast_hot_1v26
     - -2.12
     - -1.15
   * - npn_fast_rc_slow_cold_1v14
     - +1.82
     - +0.77
   * - npn_fast_rc_slow_cold_1v26
     - +1.79
     - +0.76
   * - npn_fast_rc_slow_hot_1v14
     - +1.57
     - +0.63
   * - npn_fast_rc_slow_hot_1v26
     - +1.54
     - +0.63
   * - npn_fast_rc_fast_cold_1v14
     - +0.36
     - +0.45
   * - npn_fast_rc_fast_cold_1v26
     - +0.33
     - +0.45
   * - npn_fast_rc_fast_hot_1v14
     - +0.10
     - +0.31
   * - npn_fast_rc_fast_hot_1v26
     - +0.08
     - +0.31

The worst point of each sign is the same before and after, npn_fast_rc_slow_cold_1v14 and
npn_slow_rc_fast_hot_1v14, so these two are the corners of the CI configuration
driver28_crossings. Supply moves a point by 0.03 dB at most. The fast-and-hot point at 1.14 V
(npn_fast_rc_fast_hot_1v14) is inside the range on both sides.

The split below moves one part at a time at 1.20 V, at both temperature ends: the npn corner
with typical passives, and the passive corner with a typical npn. Columns are the change from
tt of the input transfer (T1 to the stage-1 bases), stage 1 (base to base), stage 2 (stage-2
bases to the port) and S21, before and after.

.. list-table::
   :header-rows: 1

   * - point
     - input before (dB)
     - input after (dB)
     - stage 1 before (dB)
     - stage 1 after (dB)
     - stage 2 before (dB)
     - stage 2 after (dB)
     - S21 before (dB)
     - S21 after (dB)
   * - npn_typical_rc_typical_cold_1v20
     - +0.10
     - +0.08
     - -0.02
     - -0.04
     - +0.01
     - +0.02
     - +0.09
     - +0.07
   * - npn_slow_rc_typical_cold_1v20
     - -0.07
     - -0.18
     - -0.45
     - -0.07
     - -0.56
     - -0.41
     - -1.07
     - -0.67
   * - npn_fast_rc_typical_cold_1v20
     - +0.27
     - +0.37
     - +0.38
     - -0.07
     - +0.51
     - +0.38
     - +1.15
     - +0.69
   * - npn_typical_rc_slow_cold_1v20
     - -0.00
     - +0.14
     - +0.54
     - +0.14
     - +0.20
     - -0.10
     - +0.74
     - +0.17
   * - npn_typical_rc_fast_cold_1v20
     - +0.15
     - -0.03
     - -0.66
     - -0.28
     - -0.21
     - +0.12
     - -0.72
     - -0.19
   * - npn_typical_rc_typical_hot_1v20
     - -0.10
     - -0.09
     - +0.00
     - +0.04
     - -0.05
     - -0.05
     - -0.15
     - -0.10
   * - npn_slow_rc_typical_hot_1v20
     - -0.33
     - -0.41
     - -0.38
     - +0.02
     - -0.62
     - -0.50
     - -1.33
     - -0.89
   * - npn_fast_rc_typical_hot_1v20
     - +0.14
     - +0.24
     - +0.35
     - -0.00
     - +0.41
     - +0.31
     - +0.90
     - +0.55
   * - npn_typical_rc_slow_hot_1v20
     - -0.21
     - -0.05
     - +0.58
     - +0.24
     - +0.13
     - -0.19
     - +0.50
     - +0.01
   * - npn_typical_rc_fast_hot_1v20
     - -0.03
     - -0.20
     - -0.65
     - -0.22
     - -0.27
     - +0.06
     - -0.95
     - -0.36

Before, stage 1 followed the passive corner (its load was rppd) and both stages the npn corner.
After, stage 1 is held by its mirror against both, stage 2 and the input network carry most of
what is left, and that is the npn corner through the tanks. The reasons and the steps between
are in the design notes (Gain at the crossings with gm held).

Stage gain with the rppd and MIM corners parted
-----------------------------------------------

rppd and cap_cmim are separate layers in the PDK, with corners of their own (``res`` and
``cap``, cap_cmim at plus or minus 10 %). The sweep above moves them together, and there the
MIM part cancels part of the rppd part. ``crossing_sweep.py parted`` (part of ``make
crossing-sweep``) parts them. It runs ``stage_gain.sp`` at tt and at the 16 points of npn x
rppd x MIM x both temperature ends at 1.14 V, named npn_DEVICES_r_RPPD_c_MIM_TEMPERATURE_SUPPLY
(for example npn_fast_r_slow_c_fast_cold_1v14), and then runs the worst point of each sign
again at 1.26 V. The same balance check applies. The stage's budget is at most 1.0 dB from tt at
every point.

The table is the change from tt on the circuit of commit a9ec869 (``python3 crossing_sweep.py
parted`` in ``benches/blocks``). tt gives 15.10 dB of S21 on this bench. The retune attempts of
the design notes (Gain with the rppd and MIM corners parted) were not kept, so this is the
sweep both before and after.

.. list-table::
   :header-rows: 1

   * - point
     - input (dB)
     - stage 1 (dB)
     - stage 2 (dB)
     - S21 (dB)
   * - npn_slow_r_slow_c_slow_cold_1v14
     - -0.12
     - +0.18
     - -0.56
     - -0.50
   * - npn_slow_r_slow_c_slow_hot_1v14
     - -0.35
     - +0.29
     - -0.66
     - -0.72
   * - npn_slow_r_slow_c_fast_cold_1v14
     - +0.18
     - +0.24
     - -0.52
     - -0.10
   * - npn_slow_r_slow_c_fast_hot_1v14
     - -0.05
     - +0.34
     - -0.62
     - -0.32
   * - npn_slow_r_fast_c_slow_cold_1v14
     - -0.59
     - -0.42
     - -0.35
     - -1.36
   * - npn_slow_r_fast_c_slow_hot_1v14
     - -0.81
     - -0.34
     - -0.44
     - -1.59
   * - npn_slow_r_fast_c_fast_cold_1v14
     - -0.32
     - -0.37
     - -0.31
     - -1.01
   * - npn_slow_r_fast_c_fast_hot_1v14
     - -0.53
     - -0.31
     - -0.39
     - -1.23
   * - npn_fast_r_slow_c_slow_cold_1v14
     - +0.50
     - +0.07
     - +0.26
     - +0.82
   * - npn_fast_r_slow_c_slow_hot_1v14
     - +0.36
     - +0.16
     - +0.17
     - +0.69
   * - npn_fast_r_slow_c_fast_cold_1v14
     - +0.78
     - +0.18
     - +0.23
     - +1.19
   * - npn_fast_r_slow_c_fast_hot_1v14
     - +0.65
     - +0.26
     - +0.16
     - +1.07
   * - npn_fast_r_fast_c_slow_cold_1v14
     - -0.12
     - -0.33
     - +0.51
     - +0.06
   * - npn_fast_r_fast_c_slow_hot_1v14
     - -0.24
     - -0.28
     - +0.43
     - -0.09
   * - npn_fast_r_fast_c_fast_cold_1v14
     - +0.13
     - -0.23
     - +0.49
     - +0.39
   * - npn_fast_r_fast_c_fast_hot_1v14
     - +0.02
     - -0.19
     - +0.42
     - +0.25
   * - npn_fast_r_slow_c_fast_cold_1v26
     - +0.80
     - +0.16
     - +0.23
     - +1.18
   * - npn_slow_r_fast_c_slow_hot_1v26
     - -0.78
     - -0.36
     - -0.41
     - -1.55

On the merged circuit (four X1 devices, the DAC that follows iref and T3's primary at 470 pH,
commit b182e0d) the same sweep gives tt 15.16 dB and the changes below, beside those of commit
a9ec869. The worst points stay the same, at +1.16 and -1.53 dB.

.. list-table::
   :header-rows: 1

   * - point
     - S21 before (dB)
     - S21 after (dB)
   * - npn_slow_r_slow_c_slow_cold_1v14
     - -0.50
     - -0.47
   * - npn_slow_r_slow_c_slow_hot_1v14
     - -0.72
     - -0.66
   * - npn_slow_r_slow_c_fast_cold_1v14
     - -0.10
     - -0.09
   * - npn_slow_r_slow_c_fast_hot_1v14
     - -0.32
     - -0.27
   * - npn_slow_r_fast_c_slow_cold_1v14
     - -1.36
     - -1.34
   * - npn_slow_r_fast_c_slow_hot_1v14
     - -1.59
     - -1.53
   * - npn_slow_r_fast_c_fast_cold_1v14
     - -1.01
     - -1.00
   * - npn_slow_r_fast_c_fast_hot_1v14
     - -1.23
     - -1.19
   * - npn_fast_r_slow_c_slow_cold_1v14
     - +0.82
     - +0.80
   * - npn_fast_r_slow_c_slow_hot_1v14
     - +0.69
     - +0.68
   * - npn_fast_r_slow_c_fast_cold_1v14
     - +1.19
     - +1.16
   * - npn_fast_r_slow_c_fast_hot_1v14
     - +1.07
     - +1.05
   * - npn_fast_r_fast_c_slow_cold_1v14
     - +0.06
     - +0.03
   * - npn_fast_r_fast_c_slow_hot_1v14
     - -0.09
     - -0.10
   * - npn_fast_r_fast_c_fast_cold_1v14
     - +0.39
     - +0.35
   * - npn_fast_r_fast_c_fast_hot_1v14
     - +0.25
     - +0.23
   * - npn_fast_r_slow_c_fast_cold_1v26
     - +1.18
     - +1.15
   * - npn_slow_r_fast_c_slow_hot_1v26
     - -1.55
     - -1.50

The worst points are npn_fast_r_slow_c_fast_cold_1v14 (+1.19 dB) and
npn_slow_r_fast_c_slow_hot_1v14 (-1.59 dB), so both miss the 1.0 dB budget, and the low one
also the 1.5 dB of the whole hold before quantization. The 1.26 V ends lie within 0.04 dB of
their 1.14 V points. Averaged over the other parts, moving one part from its slow to its fast
end (or from cold to hot) changes S21 by:

.. list-table::
   :header-rows: 1

   * - part
     - input (dB)
     - stage 1 (dB)
     - stage 2 (dB)
     - S21 (dB)
   * - npn and MOS
     - +0.58
     - +0.00
     - +0.81
     - +1.40
   * - rppd
     - -0.55
     - -0.52
     - +0.24
     - -0.84
   * - MIM
     - +0.28
     - +0.07
     - +0.01
     - +0.36
   * - temperature
     - -0.17
     - +0.08
     - -0.08
     - -0.18

The worst points take every part at its worst end, so the spread between them is the sum of
the four magnitudes, 2.78 dB. Paired, rppd and MIM give -0.48 dB together, which is why the
paired corners spread only about 2.1 dB.

MIM split
~~~~~~~~~

``benches/blocks/mim_split.py`` moves one group of cap_cmim instances by the MIM corner at a
time. It scales the group's w and l by the square root of 1.1 or 0.9 in a copy of the circuits,
with every other model typical. It runs at tt both ways, and at each worst point with its MIM
corner set back to typical and the group moved to that point's own MIM corner (1.1 at the low
point npn_slow_r_fast_c_slow_hot_1v14, 0.9 at the high point npn_fast_r_slow_c_fast_cold_1v14).
Figures are the change of S21 from the same run without the group moved (``python3
mim_split.py`` on the circuit of commit a9ec869).

.. list-table::
   :header-rows: 1

   * - group
     - tt, +10 % (dB)
     - tt, -10 % (dB)
     - low point, +10 % (dB)
     - high point, -10 % (dB)
   * - T1 tuning cap (XCcb)
     - -0.16
     - +0.13
     - -0.15
     - +0.13
   * - stage-2 collector cap (XCc2)
     - -0.03
     - +0.03
     - -0.04
     - +0.02
   * - feedback DC blocks (XCfp, XCfn, both stages)
     - -0.00
     - +0.00
     - -0.00
     - +0.01
   * - stage-1 emitter bypass (XCe1a, XCe1b)
     - -0.01
     - +0.01
     - -0.01
     - +0.01
   * - centre-tap caps (XCct, both stages)
     - +0.00
     - +0.00
     - +0.00
     - +0.00
   * - supply decoupling (XCdd)
     - +0.00
     - +0.00
     - +0.00
     - +0.00
   * - all of them
     - -0.20
     - +0.17
     - -0.19
     - +0.17

By stage, at tt with the MIM 10 % above typical:

.. list-table::
   :header-rows: 1

   * - group
     - input (dB)
     - stage 1 (dB)
     - stage 2 (dB)
     - S21 (dB)
   * - T1 tuning cap (XCcb)
     - -0.16
     - +0.00
     - +0.00
     - -0.16
   * - stage-2 collector cap (XCc2)
     - +0.01
     - -0.04
     - -0.01
     - -0.03
   * - feedback DC blocks (XCfp, XCfn, both stages)
     - +0.00
     - -0.00
     - -0.00
     - -0.00
   * - stage-1 emitter bypass (XCe1a, XCe1b)
     - -0.01
     - +0.00
     - +0.00
     - -0.01
   * - centre-tap caps (XCct, both stages)
     - +0.00
     - +0.00
     - +0.00
     - +0.00
   * - supply decoupling (XCdd)
     - +0.00
     - +0.00
     - +0.00
     - +0.00
   * - all of them
     - -0.15
     - -0.04
     - -0.01
     - -0.20

T1's tuning cap XCcb carries about 80 % of the MIM part, all of it through the input network.
The stage-2 collector cap XCc2 is next with 0.03 dB, through stage 1's load. The feedback DC
blocks, the emitter bypass, the centre-tap caps and the supply decoupling are large enough to
be shorts at 28 GHz, so their corner does not reach the gain. The groups add up to the MIM
part of the sweep (0.37 dB between the two ends at tt against 0.36 dB).

Core S-parameters
-----------------

``benches/blocks/core_sparams.sp`` runs the same bias with the neutralization scaled by 0.8,
1.0 and 1.2. The worst differential K from 1 to 60 GHz is 18.8 (slow_cold), and the worst
common-mode K from 1 to 100 GHz is 7.6 (fast_cold, near 51 GHz). S11 is at most -10.2 dB from 26
to 30 GHz (slow_hot). The whole-circuit rf bench gives the signed-off values of these figures.

Bias DAC
--------

The DAC unit is a copy of iref. The bench's sink draws iref out of the iref pin through a PMOS
diode inside the IP, and every unit of both arrays is a PMOS copy of that diode, so the code
only has to span the mirror, npn and mismatch part of the loop and not the DAC's own reference.
Rref (the five-unit string of the core, port ``ref``) carries a second copy of iref, pulled
down by an NMOS mirror, so its drop from vdd is what it was when iref flowed through it
directly. The comparator compares sense with the core's ref node.

.. list-table:: bias_dac devices
   :header-rows: 1

   * - devices
     - size
     - why
   * - unit cell (every source of both arrays)
     - W=12u L=1u, two fingers
     - about 0.085 of iref (6.9 to 10.6 uA), gm/Id 12 to 15, in saturation down to about 0.2 V
       between vdd and X2
   * - base units
     - 43 a array, one instance
     - tt near code 16, and a code near 2.3 % of the reference drop
   * - half-unit cell
     - W=6u L=1u
     - on only while compare_enable is low, as before
   * - iref diode, and the copy into Rref
     - W=32u L=2u, four fingers, m=8 (512 um2 each)
     - the copy sets the loop's target one for one, so its PMOS pair is large
   * - copy cascode and its follower
     - PMOS W=16u L=1u m=4; NMOS follower W=1.5u L=1u with a quarter of iref and a W=1u L=5u
       pull-down
     - the copy's drain within about 0.1 V of the diode's, so the copy ratio stays within 0.8 %
   * - NMOS sink pair and its cascodes
     - W=40u L=8u (320 um2 each, gm/Id near 6); cascodes W=48u L=1u, gate from a quarter of iref
     - the sink at the same drain voltage on both sides, the ref node cascoded against the supply
   * - bias filter
     - rppd of about 70 ohm and a 2 pF cap_cmim, with the array gates
     - settles by the first decision, 150 ns after the supply ramp, with the X1 array at four
       times (500 ohm did with the array at one time, and held tt one code high at four)
   * - switches
     - W=4u L=0.13u a unit, as before
     - X1 array and its switches scaled by ``x1_ratio`` (4, for the four X1 devices)

Every bit and each array is its own instance, since the kit divides a MOS mismatch sigma by
sqrt(m) and m copies share one draw. The X1 array is written with ``x1_ratio`` multiplying every
m of its sources and switches. It was 1 against the one-device X1 of the runs below and is 4
with the four X1 devices, whose array delivers four times the X2 array's current.

iref is now the DAC's live bias. It must be present before rst_n rises and stay on, because
without it both drops are near zero and the comparator's offset decides every bit (the model's
case "iref absent when rst_n rises"). The pin sits one PMOS Vsg below vdd: 0.619 V at slow_cold
(1.14 V and -20 C), the lowest of the five corners, and 0.73 V at tt
(``run_bias_blocks.sh dac``, figure ``iref_pin``).

``benches/blocks/dac_code.sp`` steps the code through 0 to 31 with the half-unit cell off and
then on (printed as codes 32 to 63), every 100 ns. The load is the core itself with its three
transformers, so each array drives its real mirror reference and ballast, and the DAC's copy
of iref feeds the core's Rref. ``dac_headroom.sp`` moves the output node from 0.80 to 0.95 V at
full scale. The table comes from ``sh benches/blocks/run_bias_blocks.sh dac`` on the circuit
of commit f702b4a.

.. list-table::
   :header-rows: 1

   * - corner
     - unit (uA)
     - unit over iref
     - code 0 (uA)
     - code 31 (uA)
     - half-unit cell (LSB)
     - worst DNL (LSB)
     - X2 node (V)
     - current at 0.95 V over 0.80 V
     - iref pin (V)
   * - tt
     - 8.54
     - 0.0854
     - 374
     - 639
     - 0.551
     - 0.007
     - 0.825 to 0.876
     - 0.976
     - 0.729
   * - slow_cold
     - 6.89
     - 0.0817
     - 304
     - 518
     - 0.562
     - 0.012
     - 0.869 to 0.913
     - 0.964
     - 0.619
   * - slow_hot
     - 10.23
     - 0.0857
     - 451
     - 768
     - 0.546
     - 0.013
     - 0.795 to 0.859
     - 0.958
     - 0.630
   * - fast_cold
     - 7.16
     - 0.0849
     - 312
     - 534
     - 0.559
     - 0.005
     - 0.851 to 0.891
     - 0.978
     - 0.835
   * - fast_hot
     - 10.57
     - 0.0885
     - 460
     - 788
     - 0.541
     - 0.005
     - 0.770 to 0.828
     - 0.982
     - 0.850

The unit moves only 0.082 to 0.089 of iref over the corners, against 18.6 to 33.2 uA of the
first DAC, so the codes now span only the loop's own part. The tightest headroom is at
slow_cold, where X2 reaches 0.913 V, 0.227 V below vdd. There the current is 3.6 % lower at
0.95 V than at 0.80 V, and the loop absorbs that because it trims the current that flows. The
two arrays agree within 0.41 % at every code (slow_cold is the worst), a systematic difference
of the two mirror nodes. 50 ns after a code change the current is within 0.035 LSB of its final
value, except for the step from code 31 to code 0 with the half-unit cells turning on (0.38 to
0.57 LSB), which is larger than any step of the search. The half-unit cell is 0.54 to 0.56 of a
unit, against 0.50 for the first DAC, because it has one finger where the unit has two.

The copy into Rref was checked on its own: 40 separate bias_dac instances in one DC run with the
kit's mismatch models (seed 1) give 0.25 % of current sigma at tt and 0.31 % at fast_cold,
inside the 0.5 % that the hold budget gives it. Its systematic ratio over the corners (DC
operating point of bias_dac with a 2 kohm load) is 0.993 at slow_hot to 1.008 at fast_cold. The
model bench fits it as its own parameter (``copy_ratio``).

On the whole circuit, ``signoff sim signoff/driver28.toml function --corner C --samples 0 --out
build/final/C`` on the circuit of commit 7c89c2e with the extracted core gives the table below.
The same runs on commit f702b4a, before the comparator was resized, gave the same codes and gains.

.. list-table::
   :header-rows: 1

   * - corner
     - calibrated code (closest)
     - calibration error (LSB)
     - code margin (LSB)
     - code step (%)
     - LSB at sense (mV)
     - gain (dB)
     - power (mW)
   * - tt
     - 15 (15)
     - 0
     - 15
     - 2.39
     - 4.79
     - 15.08
     - 16.67
   * - slow_cold
     - 16 (16)
     - 0
     - 15
     - 2.27
     - 4.16
     - 14.45
     - 13.79
   * - slow_hot
     - 15 (15)
     - 0
     - 15
     - 2.26
     - 5.88
     - 14.24
     - 18.64
   * - fast_cold
     - 16 (16)
     - 0
     - 15
     - 2.43
     - 3.76
     - 15.55
     - 15.77
   * - fast_hot
     - 14 (14)
     - 0
     - 14
     - 2.47
     - 5.44
     - 15.39
     - 21.13

The codes now span 14 to 16 over the corners, against 7 to 23 with the first DAC, and a code
moves the replica drop by 2.26 to 2.47 % of the reference drop. The step grows slowly with the
code (2.2 % at code 0 and 2.5 % at code 31 at tt), because the replica current rises a little
faster than the DAC current. The gain against tt is -0.84 dB at slow_hot and +0.47 dB at
fast_cold.

With 8 mismatch seeds at fast_cold (``signoff sim signoff/driver28.toml function --corner
fast_cold --samples 8``, commit 7c89c2e, and the same figures on commit f702b4a) the codes are
12 to 22, the code step 2.37 to 2.52 %, the
code margin at least 8 and the calibration error at most 1 LSB. The gain is 14.82 to 16.59 dB.
Seed 3 calibrated to code 22 against a closest code of 23 and gives 16.59 dB, above the 16.44 dB
of gain_mismatch. Its closest code is 7 codes above the nominal one, so its gain comes from the
mismatch of the npn instances (Gain under mismatch, below) and not from the DAC step, which the
code step row now holds to 2.4 %.

The runs above had ``x1_ratio`` at 1 and one X1 device. On the merged circuit (four X1 devices,
``x1_ratio`` at 4, the filter at about 70 ohm and T3's primary at 470 pH) the clean-clone CI run
of commit b182e0d gives codes 15, 16, 15, 16 and 14 at tt, slow_cold, slow_hot, fast_cold and
fast_hot, each the closest code, code steps of 2.26 to 2.47 %, and with 8 seeds at tt, slow_hot
and fast_cold code steps of at most 2.54 %, calibration errors of at most 1 LSB and every seed
inside gain_mismatch (driver28 overview, Results).

Drawn bias DAC
--------------

The drawn DAC has a row of its own, dac_zero_code: the X2 current at code 0 in units of its own
code step. ``benches/blocks/dac_zero_code.sp`` sweeps the codes 0 to 31 at DC with
compare_enable high, so the half-unit cells are off, and fits a least-squares line through the
X2 current. The load is the core's schematic with its transformers, so x1 and x2 drive the X1
and X2 mirror inputs. The row asks for 43.0 to 44.7 units, since 43 base units are drawn and
the output conductance of the cells lifts the intercept by a fraction of a unit.

The extracted figures come from ``signoff run signoff/bias_dac.toml -j 3`` on commit 9819ffe,
which ends in SIGNOFF PASS, and the schematic figures from ``signoff sim
signoff/bias_dac.toml dac --schematic`` on the same commit. ``lsb`` is the fitted code step.

.. list-table::
   :header-rows: 1

   * - corner
     - zero code, extracted (units)
     - zero code, schematic (units)
     - step, extracted (uA)
     - step, schematic (uA)
   * - tt
     - 43.7797
     - 43.7798
     - 8.5444
     - 8.5443
   * - slow_cold
     - 44.1911
     - 44.1911
     - 6.8935
     - 6.8935
   * - slow_hot
     - 44.1236
     - 44.1235
     - 10.228
     - 10.228
   * - fast_cold
     - 43.5995
     - 43.6000
     - 7.1601
     - 7.1600
   * - fast_hot
     - 43.5588
     - 43.5594
     - 10.566
     - 10.566

The extracted block differs from its schematic by at most 0.0006 units, because the
extraction adds only wiring capacitance and the row is a DC figure. The same run passes DRC
and LVS (78 devices and 12 ports match, after Magic's one device a finger is merged), and its
planted fault, the half-unit pair drawn at L=0.5u, is caught by LVS. It took 200 s on this
machine (DRC 30 s, LVS 12 s, the row 177 s and the fault 22 s), with three other ngspice runs
on the same cores, where about 30 s was aimed at. The five sweeps took 18 to 122 s each
(fast_hot the longest), because every Newton iteration loads the 1,442 extracted MOS devices
(design notes, Zero-code sweep that did not finish).

The row now simulates the same extraction with its parallel fingers merged (77 instances, ``make
merged``), as the whole circuit does. ``signoff sim signoff/bias_dac.toml dac`` at the five
corners on commit a350892 gives 43.78, 44.191, 44.123, 43.60 and 43.559 units (tt, slow_cold,
slow_hot, fast_cold, fast_hot), the figures of the table to the fourth digit, in 21 s for all
five with five at a time.

Comparator
----------

Both comparator benches instantiate the whole ``driver28`` top, so the StrongARM sees the core's
own networks: Rrep and the four series units on the sense side, the five-unit Rref string on the
reference side, the replica's collector and both 2 pF hold capacitors. The code pins are held at
the code whose replica drop is closest to the reference drop (a DC sweep of the 32 codes with the
PTAT iref). The DAC copies iref into Rref, so moving iref would move both inputs. A small bench
current drawn from the core's ref node (the flattened node ``xdut.ref``) sets sense minus ref
instead. Rref is read from the move of the ref node under 1 uA of that current, and the balance
and step currents follow from the operating point at the held code, so the difference at the
comparator inputs is exact at every corner and under mismatch. Each bench also prints the
difference it measured at the inputs just before the clock edge.

The smallest LSB at the sense input is now 3.76 mV, at fast_cold. The other corners give 4.16 to
5.88 mV and the CI crossings npn_fast_rc_slow_cold_1v14 and npn_slow_rc_fast_hot_1v14 give 4.59
and 4.65 mV (the function bench's code sweeps, section Bias DAC, and ``signoff sim
signoff/driver28_crossings.toml function --corner C --samples 0`` on commit f702b4a, codes 13
and 19 with 15.79 and 13.80 dB). ``benches/blocks/comparator_decision.sp``
decides at plus and minus 1.8 mV, half of that rounded down, in the pattern + - - + + -, and then
checks that replica_high holds for two more cycles once compare_enable is low. The same deck is
the ``comparator`` bench of the sign-off configuration, whose own row ``comparator_decisions``
allows no wrong decision.

The first StrongARM had 1.253 mV of offset sigma over 32 seeds, so 3 sigma (3.76 mV) was twice
half the new LSB. Its input pair went from 60 to 240 um2 (W=120u L=2u) and its latch pairs from
4 and 2 um2 to 64 and 32 um2. The 2 pF hold capacitors and the equal 2 kohm feeds are unchanged,
so the kickback stays common mode. Sixteen separate comparators fed through 2 kohm in one run
(mismatch models at tt, seed 1, a 0.25 mV staircase) gave 0.57 mV of sigma with the new sizes,
of which 0.30 mV comes from the pair alone (every other MOS with ``mm_ok=0``). The larger latch
regenerates more slowly: the rising decision now takes 13 to 21 ns against 2.5 to 4.1 ns, inside the
45 ns before the bench reads it and the 50 ns before the SAR's falling edge.

.. list-table:: ``run_bias_blocks.sh comparator``, five corners, resized StrongARM (commit 7c89c2e)
   :header-rows: 1

   * - corner
     - code held
     - LSB at sense (mV)
     - wrong decisions
     - smallest difference (mV)
     - rising decision delay (ns)
   * - tt
     - 15
     - 4.74
     - 0
     - 1.800
     - 16.6
   * - slow_cold
     - 17
     - 4.13
     - 0
     - 1.798
     - 16.4
   * - slow_hot
     - 16
     - 5.86
     - 0
     - 1.793
     - 21.0
   * - fast_cold
     - 16
     - 3.70
     - 0
     - 1.798
     - 13.2
   * - fast_hot
     - 15
     - 5.40
     - 0
     - 1.795
     - 18.1

These runs used KLU. At fast_hot the DC sweep of the codes then stopped at code 24 ("timestep
too small" at a stage-1 npn13G2), after it had passed the balance, so the fast_hot figures come
from the rest of that run. The deck now uses SPARSE (design notes, Comparator bench without an
operating point at fast_hot), and ``signoff sim signoff/driver28.toml comparator`` on it gives
no wrong decision at any of the five corners (commit efac448). The LSB column is the local
slope of the replica drop at the held code, from the bench's own sweep.

``benches/blocks/comparator_offset.sp`` finds the input offset under mismatch in two staircases
of 16 decisions, each one transient. The first steps sense minus ref from -15 to +15 mV in 2 mV
steps, and the second steps through the 2 mV interval that holds the crossing in 0.133 mV steps.
The offset is the midpoint of the two measured differences around the last change of decision.
The same seeds as ``make comparator-offset`` (tt, seeds 1 to 32) ran on the resized StrongARM,
two at a time:

.. list-table:: comparator offset at tt, seeds 1 to 32, resized StrongARM (mV)
   :header-rows: 1

   * - seeds
     - offsets
   * - 1 to 8
     - 0.136, 0.535, 0.799, 0.135, 0.532, 0.667, none, 1.334
   * - 9 to 16
     - -0.133, -0.268, -0.134, 0.130, 1.333, -0.535, 1.200, 1.068
   * - 17 to 24
     - 0.932, -0.403, -0.132, -0.000, none, 0.265, 0.135, 1.865
   * - 25 to 32
     - -0.136, 0.400, 0.933, 0.668, -0.668, none, 0.933, -0.133

Three seeds gave no offset. ngspice aborted during the code sweep of seeds 7 and 30 ("malloc():
smallbin double linked list corrupted"), and the fine staircase of seed 21 stopped with
"timestep too small" at X1. Over the other 29 seeds the mean is +0.395 mV, the sample sigma
0.631 mV and the standard error of the mean 0.117 mV, and the worst seed (24) is +1.865 mV. The
sigma is half that of the first StrongARM (1.253 mV), and 3 sigma (1.89 mV) equals half the
smallest LSB (1.88 mV) within the uncertainty of 29 seeds, so the resize reaches the limit but
leaves no margin. The mean lies 3.4 standard errors from zero, and the standalone run above gave
+0.38 mV as well, so the resized comparator has a mean offset of about +0.4 mV under mismatch
that the first one did not show. Without mismatch it reads -0.1 mV (model bench, tt). The cause
is not known yet (design notes, Comparator offset too large for the finer LSB).

The ``comparator_decisions`` row guards the planted fault
``tests/faults/comparator_ref_hold_cap.patch``, which drops the 2 pF hold capacitor from the
reference input. The kickback then no longer stays common mode, and replica_high never rose.
The faulted copy made 10 wrong decisions at each of the five corners with the first StrongARM
(the ``faults`` check of ``signoff run signoff/driver28.toml --only faults``). On the resized
StrongARM a patched copy of commit efac448 made 10 wrong decisions at tt and at fast_cold
(``signoff sim signoff/driver28.toml comparator``). The other three corners were not run.

Comparator drawn alone
----------------------

The drawn StrongARM (design notes, StrongARM drawn) has its own configuration,
``signoff/strongarm.toml``, with DRC, LVS and one row on the extracted block alone.
``benches/blocks/comparator_block.sp`` feeds sense and ref each through five rppd units of the
core's string size (2 kohm), behind voltage sources at a common mode taken from iref through five
more units from vdd, as at the core's balance. The inputs then sit 0.199 V below vdd at tt, from
0.152 V at fast_cold to 0.261 V at slow_hot. Sense minus ref is +-1.8 mV, split evenly about the
common mode, in the pattern of the whole-circuit deck (+ - - + + -, then + + with enable low).
The clock runs at 10 MHz through 50 ohm with 100 ps edges, enable comes through 100 ohm, and out
drives 5 fF. The row ``comparator_block_decisions`` allows no wrong or unheld decision and runs
four fixed seeds of mismatch at every corner. ``benches/blocks/comparator_block_offset.sp`` is
the staircase of ``comparator_offset.sp`` driven the same way, from -7.5 to +7.5 mV in 1 mV steps
and then over the step that holds the crossing in 0.067 mV steps, so an offset is good to
0.033 mV. It runs from ``benches/comparator_block.toml``, outside CI.

The figures below come from ``make comparator-block`` on commit 6103934, with the input pair at
360 um2 and the latch NMOS at 256 um2 a side (design notes, StrongARM offset by device group). It
runs both decks on the schematic and on the extraction (Magic, capacitance only). The mismatch
draws follow the netlist's device order, and the extraction has 62 MOS fingers where the
schematic has 33 devices, so a seed of the extraction is another draw than the same seed of the
schematic.

.. list-table:: Wrong decisions of ``comparator_block_decisions``, and the rising decision delay without mismatch
   :header-rows: 1

   * - corner
     - no mismatch, schematic
     - no mismatch, extracted
     - seeds 1 to 4, schematic
     - seeds 1 to 4, extracted
     - delay, schematic (ns)
     - delay, extracted (ns)
   * - tt
     - 0
     - 0
     - 0, 0, 0, 0
     - 0, 0, 0, 0
     - 19.8
     - 20.5
   * - slow_cold
     - 0
     - 0
     - 0, 0, 0, 0
     - 0, 0, 0, 0
     - 19.7
     - 20.6
   * - slow_hot
     - 0
     - 0
     - 0, 0, 0, 0
     - 0, 0, 0, 0
     - 25.0
     - 26.4
   * - fast_cold
     - 0
     - 0
     - 0, 0, 0, 0
     - 0, 0, 0, 0
     - 15.9
     - 16.3
   * - fast_hot
     - 0
     - 0
     - 0, 0, 0, 0
     - 0, 0, 0, 0
     - 23.0
     - 23.7

The deck's 1 ns time step puts the delay within about 0.3 ns. Under mismatch the slowest decision
is 26.7 ns, at slow_hot on the extraction, inside the aim of 30 ns, which keeps 20 ns before
the SAR reads the result at the falling edge. The extraction is up to 1.4 ns slower than the schematic (slow_hot). Before the
resize the delays were 13.4 to 21.9 ns.

.. list-table:: Offset of the block (mV), ``comparator_block_offset.sp``
   :header-rows: 1

   * - corner
     - no mismatch, schematic
     - no mismatch, extracted
     - seeds 1 to 4, schematic
     - seeds 1 to 4, extracted
   * - tt
     - 0.00
     - +0.07
     - -0.27, +0.20, +0.73, -0.67
     - +0.07, -0.33, +0.07, +0.26
   * - slow_cold
     - 0.00
     - +0.07
     - -0.27, +0.20, +0.60, -0.68
     - 0.00, -0.33, +0.07, +0.25
   * - slow_hot
     - 0.00
     - +0.07
     - -0.20, +0.20, +0.67, -0.61
     - 0.00, -0.27, +0.14, +0.26
   * - fast_cold
     - 0.00
     - +0.07
     - -0.33, +0.20, +0.80, -0.74
     - +0.13, -0.33, +0.13, +0.20
   * - fast_hot
     - 0.00
     - +0.07
     - -0.27, +0.20, +0.87, -0.60
     - +0.07, -0.40, +0.13, +0.20

Over seeds 1 to 16 at tt the schematic gives a mean of +0.130 mV and a sample sigma of 0.394 mV,
and the extraction -0.028 mV and 0.343 mV, with standard errors of 0.10 and 0.09 mV. Before the
resize the same runs gave 0.673 and 0.681 mV with means near +0.26 mV. The largest offset of any
seed at any corner is +0.87 mV (schematic, seed 3 at fast_hot), so every run lies at least
0.9 mV inside the 1.8 mV that the row tests. Without mismatch the drawing adds +0.07 mV at every
corner.

The row passes at every corner and seed on both netlists and is no longer listed in
``signoff/pending``. ``signoff run signoff/strongarm.toml -j 3`` on commit 810d1db took 48 s and
ended SIGNOFF PASS: DRC 14 s with no violation, LVS matched, and the 20 runs of the row 47 s, three
at a time beside DRC. The configuration has no planted fault. ``make comparator-block
BLOCK_JOBS=3`` took 8 min 32 s.

The whole circuit with the new sizes, ``signoff sim signoff/driver28.toml comparator --corner tt
--samples 0`` on commit 810d1db, gives no wrong decision and a decision delay of 19.55 ns, in
33 s. The other corners and the mismatch seeds of the whole circuit were not rerun.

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

Gain under mismatch
-------------------

``benches/blocks/gain_mismatch.sp`` stands in for the 720 ns calibration transient. It sweeps the
DAC code at DC as the code sweep of the function bench does, takes the code whose replica drop is
closest to the reference drop, and then runs an AC analysis of the whole circuit at that code
for S21 at 28 GHz. One run takes about 5 s. ``benches/blocks/gain_mismatch.sh CORNER [GROUP ...]``
(``make gain-mismatch``) runs seeds 1 to 8 with mismatch on in one group of devices at a time and
``mm_ok=0`` on every other npn13G2, MOS, rppd and cap_cmim instance, which gives them their
nominal values.

.. list-table::
   :header-rows: 1

   * - group
     - instances
   * - replica
     - XQ31, XQ32 and their emitter resistors
   * - x1
     - the X1 devices (XX1*) and their emitter resistors (XRx1*)
   * - x2
     - the X2 devices (XX2*) and their emitter resistors (XRx2*)
   * - stage1, stage2
     - the active halves and their emitter resistors
   * - neut
     - the neutralization devices
   * - dac
     - every MOS of bias_dac and its reference resistor
   * - sense
     - Rrep, the sense string and Rref
   * - passives
     - every other rppd and cap_cmim of the core
   * - all
     - everything, the comparator included

Three things of the kit and ngspice must be kept in mind when reading the tables. An instance
with ``mm_ok=0`` draws no random number, so the instances that stay on take different draws
from the same seed than in the run with every group on. The groups are therefore independent
samples, not a split of the seeds of the ``all`` run. The kit's rppd with ``mm_ok=0`` sits about
0.5% above its value in the nominal library (398.1 against 400.3 ohm for one Rrep unit at tt),
because its mismatch factors are centred on one standard deviation. That offset is common to
every unit of one size, so it moves the nominal code and gain slightly and no ratio. Finally, the
gain is read at the closest code, so a group that moves the replica current by less than half
an LSB moves no gain at all (the sense group below).

For the first whole circuit (emitters on vss, two-instance replica and mirror references) the
``all`` row reproduces the function bench's spread of 15.07 to 18.32 dB at tt. The replica and
the mirror references carry almost all of it.

.. list-table:: First whole circuit, tt, seeds 1 to 8 (gain_mismatch.sh tt)
   :header-rows: 1

   * - group
     - gain min (dB)
     - gain max (dB)
     - sigma (dB)
     - closest codes
   * - all
     - 15.08
     - 18.39
     - 1.24
     - 10 to 16
   * - replica
     - 15.09
     - 18.40
     - 1.20
     - 11 to 16
   * - mirror
     - 15.93
     - 17.84
     - 0.79
     - 12 to 15
   * - stage1
     - 16.44
     - 16.79
     - 0.13
     - 13
   * - stage2
     - 16.18
     - 16.92
     - 0.29
     - 13
   * - neut
     - 16.34
     - 16.95
     - 0.21
     - 13
   * - dac
     - 16.43
     - 16.68
     - 0.10
     - 13
   * - sense
     - 16.55
     - 16.55
     - 0.00
     - 13
   * - passives
     - 16.51
     - 16.58
     - 0.03
     - 13

The loop fixes the replica's current, while each stage's current follows the DAC through its
mirror. A replica area error therefore moves the code and both stage currents together, and a
mirror-reference error moves stage 1 alone. Each stage's gain follows its current through gm,
so both errors reach the gain almost in full.

With 60 mV of rppd emitter degeneration in every stage device, mirror reference and replica
device (bypassed differentially at 28 GHz) the same bench gives:

.. list-table:: Degenerated circuit, seeds 1 to 8 (gain_mismatch.sh)
   :header-rows: 1

   * - corner, group
     - gain min (dB)
     - gain max (dB)
     - sigma (dB)
     - closest codes
   * - tt, all
     - 16.50
     - 18.38
     - 0.60
     - 13 to 15
   * - tt, replica
     - 16.48
     - 17.79
     - 0.54
     - 13 to 15
   * - tt, mirror
     - 16.61
     - 17.38
     - 0.29
     - 13 to 14
   * - tt, stage1
     - 17.11
     - 17.29
     - 0.07
     - 14
   * - tt, stage2
     - 16.84
     - 17.48
     - 0.25
     - 14
   * - tt, neut
     - 16.91
     - 17.63
     - 0.24
     - 14
   * - tt, dac
     - 16.62
     - 17.27
     - 0.19
     - 13 to 14
   * - tt, sense
     - 16.48
     - 17.16
     - 0.24
     - 13 to 14
   * - tt, passives
     - 17.08
     - 17.24
     - 0.06
     - 14
   * - slow_hot, all
     - 16.02
     - 17.55
     - 0.48
     - 23 to 26
   * - fast_cold, all
     - 15.55
     - 18.36
     - 0.86
     - 6 to 8

The replica row now takes three values only, one for each closest code. At a given code the
stage currents no longer depend on the replica, so what is left of that row is the DAC step.
One LSB moves the gain by 0.65 dB at tt and by more at fast_cold, where an LSB is 7% of the
current, because both stages still have a gain proportional to gm at 28 GHz (a 5% step of
iref in ``stage_gain.sp`` at tt raises stage 1 by 0.35 dB and stage 2 by 0.33 dB). The nominal
operating point now sits near a code boundary, so even the sense resistors move one seed by a
code. A 90 mV emitter drop instead of 60 mV brought the tt sigma only from 0.60 to 0.59 dB
(replica 0.45, mirror 0.18) and leaves 0.19 V for the DAC at slow_cold, so we kept 60 mV.

``signoff sim signoff/driver28.toml function --corner tt --samples 3`` on the degenerated
circuit gives 16.84, 16.36 and 18.17 dB at codes 13, 13 and 15 for seeds 1 to 3, against
17.02, 16.50 and 18.38 dB at the same codes from this bench. The transient gain sits 0.15 to
0.2 dB below the AC figure, as it does without mismatch (16.92 against 17.08 dB at tt).

With the retuned passband (stage-2 collector shunt, stage-1 feedback, T2 and T3 of the RF path
notes) and the extracted wiring in the deck, the nominal calibrated gain is 15.02 dB at tt and
the hold over the five corners is 0.75 dB (slow_hot). Every seed stays within 1.5 dB of the
nominal typical gain, the farthest being slow_hot seed 6 at 1.20 dB below it.

.. list-table:: Retuned circuit on the extracted wiring, seeds 1 to 8, all groups (gain_mismatch.sh)
   :header-rows: 1

   * - corner
     - gain min (dB)
     - gain max (dB)
     - sigma (dB)
     - closest codes
   * - tt
     - 14.33
     - 15.49
     - 0.43
     - 13 to 14
   * - slow_hot
     - 13.82
     - 14.67
     - 0.27
     - 23 to 24
   * - fast_cold
     - 14.18
     - 15.51
     - 0.38
     - 6 to 7

The nominal runs (no seed) at the corners and at the crossings of the ranges come from the same
deck through ``benches/blocks/tune.py --deck gain_mismatch.sp``, which writes its own corner
header so that the res, cap and hbt corners can differ.

.. list-table:: Retuned circuit, no mismatch, real DAC at the closest code
   :header-rows: 1

   * - corner
     - code
     - S21 (dB)
     - stage 1 (dB)
     - stage 2 (dB)
     - supply (mW)
     - vdd minus x1 (V)
   * - tt
     - 14
     - 15.02
     - 1.92
     - 10.57
     - 18.06
     - 0.315
   * - slow_cold
     - 17
     - 14.83
     - 2.07
     - 10.41
     - 14.29
     - 0.216
   * - slow_hot
     - 24
     - 14.27
     - 1.89
     - 10.23
     - 19.27
     - 0.269
   * - fast_cold
     - 7
     - 14.97
     - 1.59
     - 10.63
     - 16.95
     - 0.363
   * - fast_hot
     - 12
     - 14.88
     - 1.61
     - 10.62
     - 23.08
     - 0.425
   * - slow transistors, fast passives, 1.14 V, -20 C
     - 13
     - 12.74
     - 0.56
     - 9.63
     - 14.57
     - 0.225
   * - fast transistors, slow passives, 1.26 V, 85 C
     - 15
     - 16.64
     - 2.92
     - 11.17
     - 21.96
     - 0.416
   * - fast_hot at 1.14 V
     - 15
     - 14.73
     - 1.53
     - 10.55
     - 20.32
     - 0.306

The two crossings of transistors against passives miss the 1.5 dB window (2.28 dB below and
1.62 dB above tt). The design notes (Gain at the crossings of the ranges) give the cause and
what was tried.

X1 as four instances
~~~~~~~~~~~~~~~~~~~~

The kit draws one area factor (sigma 10 %) for each npn13G2 instance, whatever its Nx. X1 was a
single instance, so its area error went straight into the stage-1 current. X1 is now four
instances at the same density (0.5 mA each), each with its own 34 ohm emitter resistor, and
Rbx is four units in parallel for the same base drop. The X1 DAC array has to deliver four
times its former current. For these runs the array and its switches were simply made four
times larger in a commit of its own, which the DAC that follows iref replaces. The block
decks drive X1 from their ideal loop with four times the X2 current.

The group ``mirror`` of ``gain_mismatch.sh`` is now split into ``x1`` and ``x2``. The earlier
tables above ran with one group for both. One run takes about 3 s, so all ten groups at one
corner take about 80 s with ``JOBS=3``. The breakdown was run with ``JOBS=3 sh
benches/blocks/gain_mismatch.sh CORNER`` on commit e545f72 (one X1 instance) and with
``JOBS=2`` on commit c2a6beb (four instances, with the temporary DAC). The table gives the
sample sigma of the gain over seeds 1 to 8 in dB.

.. list-table:: Gain sigma (dB) by group, seeds 1 to 8, one X1 instance against four
   :header-rows: 1

   * - group
     - tt, one
     - slow_hot, one
     - fast_cold, one
     - tt, four
     - slow_hot, four
     - fast_cold, four
   * - all
     - 0.22
     - 0.23
     - 0.20
     - 0.24
     - 0.19
     - 0.30
   * - replica
     - 0.27
     - 0.20
     - 0.38
     - 0.19
     - 0.20
     - 0.38
   * - x1
     - 0.23
     - 0.21
     - 0.24
     - 0.07
     - 0.07
     - 0.08
   * - x2
     - 0.02
     - 0.02
     - 0.02
     - 0.02
     - 0.02
     - 0.02
   * - stage1
     - 0.06
     - 0.05
     - 0.07
     - 0.06
     - 0.05
     - 0.07
   * - stage2
     - 0.06
     - 0.04
     - 0.07
     - 0.06
     - 0.04
     - 0.07
   * - neut
     - 0.05
     - 0.05
     - 0.05
     - 0.05
     - 0.05 (7 seeds)
     - 0.05
   * - dac
     - 0.06
     - 0.06
     - 0.07
     - 0.06
     - 0.05
     - 0.06
   * - sense
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - passives
     - 0.02
     - 0.02
     - 0.02
     - 0.02
     - 0.02
     - 0.02


The x1 row falls from 0.21 to 0.24 dB to 0.07 or 0.08 dB. Four draws halve the sigma on
average, and eight seeds are few, so the third seen here is partly luck. Every other group stays
where it was, apart from two effects of the sampling. The replica row at tt fell from 0.27 to
0.19 dB only because seed 6 now calibrates to code 13 instead of 12, as the nominal operating
point moved slightly. The ``all`` rows take other draws with three more instances, so they are
a new sample, not the old seeds with X1 averaged. Added in quadrature, the group rows after the
change give 0.24 dB at tt and 0.41 dB at fast_cold, where the replica's code step alone gives
0.38 dB. One run at slow_hot (group neut, seed 5) had no operating point at code 0 and is left
out of its row.

The stage bench (``sh benches/blocks/stage_corners.sh stage_gain.sp``) shows that stage 1
keeps its current and its direction over the corners. At the split points the npn corner or the
passive corner moves alone (tt otherwise, 1.2 V, 27 C).

.. list-table:: Stage-1 current a half (mA), stage_gain.sp with the ideal loop
   :header-rows: 1

   * - corner
     - one X1 instance
     - four X1 instances
   * - tt
     - 1.774
     - 1.783
   * - slow_cold
     - 1.472
     - 1.481
   * - slow_hot
     - 2.118
     - 2.146
   * - fast_cold
     - 1.511
     - 1.514
   * - fast_hot
     - 2.174
     - 2.182
   * - slow npn, typical passives
     - 1.854
     - 1.871
   * - fast npn, typical passives
     - 1.701
     - 1.706
   * - typical npn, slow passives
     - 1.682
     - 1.690
   * - typical npn, fast passives
     - 1.882
     - 1.891


Stage 1 carries 0.2 to 1.3 % more than before, because the base current of its 16 devices,
which the X1 array supplies too, is now a smaller share of that array's current. It still
rises with the npn emitter resistance and falls with the rppd sheet resistance, and it gains
0.03 dB at tt on the same wiring. The run at slow_hot after the change reports a singular
matrix that gmin stepping solved, so ``stage_corners.sh`` marks it failed. Its loop sits at the
balance (the replica at 0.998 of five times iref), so its figures are used.

The power with the real DAC at the closest code (``tune.py --deck gain_mismatch.sp``, no
mismatch, before on a copy of the circuits of e545f72) is:

.. list-table:: Supply power (mW), real DAC at the closest code
   :header-rows: 1

   * - corner
     - closest code
     - one X1 instance
     - four X1 instances
   * - tt
     - 13
     - 17.02
     - 20.50
   * - slow_cold
     - 16
     - 13.74
     - 16.28
   * - slow_hot
     - 23
     - 18.59
     - 21.35
   * - fast_cold
     - 7
     - 16.43
     - 21.27
   * - fast_hot
     - 12
     - 22.39
     - 27.27


X1's own current costs 1.8 mW at tt (1.5 mA more at 1.2 V), as planned. The other 1.7 mW is the
DAC itself. Every bit that is off dumps its current to vss, so a four times larger X1 array
draws four times its whole current (37.5 units) whatever the code. At fast_cold,
where the code is lowest and the unit largest, the cost is 4.8 mW. Power at tt stays within the
specification's 30 mW. A DAC that follows iref and steers only the X1 current it needs would
save most of that 1.7 mW.

On the block decks with the new stage-1 wiring (``make passband``, first plan), S21 is 14.45 to
15.51 dB over the five corners at neut 1.0, the worst S11 is -12.3 dB and the worst S22
-12.2 dB over neut 0.8 to 1.2, and the ripple is at most 0.57 dB at neut 1.0 and 0.87 dB over
all three. ``tune.py --deck core_compression.sp --corners tt`` gives an OP1dB of -2.94 dBm,
against -3.04 dBm for the circuit of e545f72 on the same deck.

The whole circuit ran with ``signoff sim signoff/driver28.toml function --corner CORNER
--samples 8 --out build/sim/CORNER`` (the CI draw) and once more with ``--seed 101`` (a second
draw), on the extracted core, for the circuit of e545f72 (in a copy of that tree) and for that
of c2a6beb (four X1 instances and the temporary DAC). The gain is the function bench's gain
after calibration, and the codes are the calibrated codes.

.. list-table:: Function bench, 8 samples a corner, one X1 instance (e545f72) against four (c2a6beb)
   :header-rows: 1

   * - corner
     - draw
     - gain, one (dB)
     - sigma, one (dB)
     - codes, one
     - gain, four (dB)
     - sigma, four (dB)
     - codes, four
   * - tt
     - CI
     - 14.35 to 16.35
     - 0.54
     - 12 to 16
     - 14.86 to 15.58
     - 0.23
     - 13 to 15
   * - tt
     - seed 101
     - 14.45 to 15.53
     - 0.37
     - 12 to 14
     - 14.57 to 15.46
     - 0.30
     - 12 to 14
   * - slow_hot
     - CI
     - 13.65 to 15.34
     - 0.47
     - 21 to 26
     - 14.11 to 14.73
     - 0.22
     - 22 to 25
   * - slow_hot
     - seed 101
     - 13.80 to 14.66 (7 seeds)
     - 0.33
     - 22 to 24
     - 14.14 to 14.68 (7 seeds)
     - 0.19
     - 21 to 24
   * - fast_cold
     - CI
     - 14.70 to 16.93
     - 0.63
     - 6 to 9
     - 15.19 to 15.95
     - 0.24
     - 7 to 8
   * - fast_cold
     - seed 101
     - 14.63 to 15.76
     - 0.43
     - 6 to 7
     - 15.06 to 15.65
     - 0.19
     - 6 to 7


With four X1 instances every seed of both draws lies inside the gain_mismatch window (13.44 to
16.44 dB), and the sigma is 0.19 to 0.30 dB against 0.33 to 0.63 dB with one. Seed 3 of the CI
draw at fast_cold, which missed the window at 16.93 dB, now gives 15.43 dB. The 0.25 dB aim is
met by five of the six draws. tt with the second draw is at 0.30 dB. Eight seeds give a sigma
only to about 25 %, and the DAC is still today's 5-bit array with its coarse step, so one code
moves the gain by 0.3 to 0.5 dB and the calibrated code may sit one LSB from the closest code.
Both add to these figures, and a DAC that follows iref with a finer step will change them.
Sample 6 of the second draw at slow_hot stopped in the calibration transient with "timestep
too small" at 57 ns (a stage-1 device of the extracted core) and gave no gain, as sample 8 of
that draw did with one instance, so both of those rows are from 7 seeds. The nominal runs gave 14.97, 14.58 and 15.53 dB at tt, slow_hot and fast_cold,
at 20.4, 22.0 and 21.2 mW.

The replica's share, priced
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The replica is two instances at the stage-2 density and drop. Its area errors move the code and
both stage currents together (about 3 % of current sigma), and at fast_cold its row is the
largest. Two levers were priced with ``python3 benches/blocks/replica_pricing.py`` (commit
45f32ce for the replica instances, 795f998 for the drops, whose code is the same in both). The
script writes changed copies of output_stage into ``build/`` and runs the stage bench (ideal
loop, extracted wiring), ``core_compression.sp`` at tt, ``gain_mismatch.sp`` at tt (real DAC
at the closest code, for the power) and ``gain_mismatch.sh`` with the replica group alone at tt
(seeds 1 to 8). Nothing in ``circuits/`` was changed for it.

(a) A larger emitter drop in the replica and stage 2, 48 or 64 mV (189 or 252 ohm, the rppd
1.58u long and 2.53u or 1.90u wide). X2's resistors are longer by the same drop (3.57u and
4.31u), so the DAC current and stage 1 stay where they are.

(b) Three or four replica instances and eight times as many devices a half (24 or 32), at
today's density and drop. Rrep, Rrb and the stage-2 ballast are scaled, so the balance and the
base drops hold, and the neutralization keeps 13 of 16 emitters. T3, the stage-2 feedback, the
collector shunt and the collector cap were not retuned, and the wiring file still holds the
16-device wiring.

.. list-table:: Replica levers on the block decks (replica_pricing.py)
   :header-rows: 1

   * - variant
     - S21 tt (dB)
     - S21 npn_fast_rc_slow_cold_1v14 (dB)
     - S21 npn_slow_rc_fast_hot_1v14 (dB)
     - replica Vcb, slow_cold (mV)
     - replica Vcb, npn_fast_rc_slow_cold_1v14 (mV)
     - stage-2 Vcb, slow_cold (mV)
     - vdd minus x2, slow_cold (mV)
     - power tt (mW)
     - OP1dB tt (dBm)
     - replica group sigma tt (dB)
   * - today (32 mV, 2 replica instances)
     - 15.13
     - 15.94
     - 13.93
     - 65
     - 80
     - 238
     - 246
     - 20.5
     - -2.94
     - 0.19
   * - (a) 48 mV
     - 13.57
     - 14.23
     - 12.52
     - 50
     - 66
     - 224
     - 231
     - 20.4
     - -4.00
     - 0.17
   * - (a) 64 mV
     - 12.25
     - 12.80
     - 11.31
     - 36
     - 51
     - 210
     - 217
     - 21.2
     - -4.87
     - 0.16
   * - (b) 3 replica instances, 24 a half
     - 17.17
     - 18.27
     - 15.70
     - 64
     - 80
     - 234
     - 246
     - 26.5
     - -0.62
     - 0.16
   * - (b) 4 replica instances, 32 a half
     - 17.68
     - 18.94
     - 16.07
     - 64
     - 79
     - 229
     - 245
     - 31.6
     - -0.01
     - 0.11


The headroom columns are at 1.14 V and -20 C. vdd minus x2 is the compliance left to the X2
DAC array, and the replica's collector-to-base voltage is its margin before saturation. The
stage bench reads S21 and the crossing hold about 0.15 dB wider than the whole circuit.

A larger drop costs what the review expected. S21 at tt falls by 1.6 dB at 48 mV and by 2.9 dB
at 64 mV, which puts tt below the 13.5 dB budget at 64 mV and the npn_slow_rc_fast_hot crossing
at 11.3 dB. OP1dB falls to -4.00 and -4.87 dBm, below the stretch row's -3 dBm already at
48 mV, because less gain follows stage 1, which compresses first. The replica's
collector-to-base voltage at slow_cold falls from 65 mV to 50 and 36 mV. Its share of the gain
sigma at tt moves only from 0.19 to 0.17 and 0.16 dB, because at tt that share is mostly the
closest code stepping by one LSB (the row takes two or three values).

More replica instances lose no headroom. Four take the replica's share to 0.11 dB, and
stage 2 at twice the current raises S21 by 2.6 dB and OP1dB to -0.01 dBm before any retune,
but the power at tt is 31.6 mW, above the specification's 30 mW (of the 11.1 mW added, 9.6 mW
is stage 2 and 0.6 mW the replica). Three take the share to 0.16 dB for 6.0 mW, so the tt
power is 26.5 mW, and S21 rises by 2.0 dB and OP1dB to -0.62 dBm.

We recommend (b) with three replica instances and 24 devices a half. It keeps S21, OP1dB and
the headroom, and it stays within 30 mW at tt with 3.5 mW to spare even with the temporary X1
array, which dumps 1.7 mW at tt that a DAC following iref need not. The output network has to
be retuned for the larger stage 2 before it is built. It should be built once the new DAC is
in and only if gain_mismatch on it still shows more than 0.25 dB, because a finer code step
removes part of what the replica row now shows. (a) is ruled out by the OP1dB row, and four
replica instances by the power row.

Passband on the extracted wiring
--------------------------------

``benches/blocks/passband.sp`` is ``core_sparams.sp`` without the common-mode part, with a finer
frequency step (0.25 GHz) and the band figures of the rf bench: S21 at 28 GHz, its ripple from 26
to 30 GHz, the worst S11 and S22 over that band, S12 at 28 GHz and the lowest K from 1 to 60 GHz.
Bias comes from the ideal loop. ``benches/blocks/tune.py`` runs it over corners and tuning points
(``make passband``). A point can set the transformer parameters, add devices, take another copy
of the circuits or put an inductance ``lbyp`` in series with each plate of every emitter bypass
cap. Every block deck now carries the extracted wiring of the drawn core as lumped capacitors
(b1 18.5, c1 17, b2 28.6, c2 25 fF a side and 20 fF on each emitter net), because the stage files
no longer have wire loads.

.. list-table:: passband.sp at neut 1.0 (tune.py, five corners)
   :header-rows: 1

   * - corner
     - S21 (dB)
     - ripple (dB)
     - peak (GHz)
     - S11 worst (dB)
     - S22 worst (dB)
     - K min, neut 0.8 to 1.2
   * - tt
     - 19.10
     - 0.30
     - 27.50
     - -12.2
     - -9.0
     - 4.7
   * - slow_cold
     - 18.70
     - 0.61
     - 26.75
     - -10.5
     - -9.9
     - 4.9
   * - slow_hot
     - 18.35
     - 0.82
     - 26.25
     - -10.2
     - -10.8
     - 5.2
   * - fast_cold
     - 19.39
     - 0.45
     - 29.00
     - -15.2
     - -7.9
     - 4.4
   * - fast_hot
     - 19.12
     - 0.36
     - 28.50
     - -14.7
     - -8.2
     - 4.6

These figures are from the circuit with the stage-2 output match by collector-to-base feedback
(design notes, Output 1 dB compression near -8 dBm). S12 is -41.6 dB or better and the gain
hold against tt is 0.75 dB (slow_hot). At neut 0.8 and 1.2 the ripple reaches 1.19 dB
(slow_hot, neut 0.8), S22 is at most -7.8 dB and S11 at most -10.0 dB. The core draws
15.2 mW at tt. The larger wiring of the core drawn with bypass units over the rows and the
emitter bypass loop below were not rerun on this circuit.

Compression and gain under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/blocks/core_compression.sp`` (``tune.py --deck core_compression.sp``, tt, ideal loop)
gives an output 1 dB compression point of -2.77 dBm at 28 GHz. ``gain_mismatch.sp`` through
``tune.py`` (real DAC at the closest code, no mismatch) gives:

.. list-table:: gain_mismatch.sp, nominal
   :header-rows: 1

   * - corner
     - code
     - S21 (dB)
     - supply (mW)
   * - tt
     - 13
     - 18.96
     - 17.5
   * - slow_hot
     - 24
     - 18.45
     - 19.4
   * - fast_cold
     - 7
     - 19.72
     - 17.2

``gain_mismatch.sh tt all`` (seeds 1 to 8, mismatch on every device) gives 18.40 to 19.63 dB at
codes 12 to 14, with a sigma of 0.45 dB, so every seed is within 0.67 dB of the nominal 18.96 dB.

Emitter bypass loop
~~~~~~~~~~~~~~~~~~~

S21 at 28 GHz and neut 1.0 with ``lbyp`` in each plate lead of XCe1 and XCe2 (passband.sp
through tune.py). The inductance sits in the leads of the whole cap, the pessimistic reading of
the layout, where the drawn units are in parallel.

.. list-table:: S21 (dB) against the inductance in each plate lead
   :header-rows: 1

   * - corner
     - 0 pH
     - 5 pH
     - 10 pH
   * - tt
     - 14.69
     - 14.38
     - 13.86
   * - slow_cold
     - 14.50
     - 14.16
     - 13.66
   * - slow_hot
     - 14.23
     - 13.85
     - 13.32
   * - fast_cold
     - 14.69
     - 14.44
     - 13.95
   * - fast_hot
     - 14.45
     - 14.17
     - 13.66
   * - worst ripple
     - 0.68
     - 0.70
     - 0.77

On the larger wiring the worst ripple is 0.90, 0.91, 0.95 and 1.04 dB at 1, 2, 5 and 10 pH, and
S21 stays at 13.24 dB or more. The layout estimate for the units over the rows is about 1 pH a
plate lead for XCe1 and 0.5 pH for XCe2.

Noise
-----

``benches/blocks/core_noise.sp`` runs ``.noise`` at 28 GHz from a floating 100 ohm source with
the ideal loop and the extracted wiring, and prints the noise figure and every device's output
noise (``tune.py --deck core_noise.sp``). At tt the noise figure is 4.49 dB. The shares below
are from the circuit before the stage-2 feedback (5.08 dB, 5.10 dB on the larger wiring) and were
not rerun:

.. list-table:: core_noise.sp, tt
   :header-rows: 1

   * - source of noise
     - share (%)
   * - 100 ohm source
     - 31.0
   * - stage-1 devices
     - 23.0
   * - stage-2 devices
     - 15.6
   * - stage-1 feedback resistors
     - 11.0
   * - transformer loss (T1 to T3)
     - 9.4
   * - stage-2 base shunt
     - 4.1
   * - stage-1 collector shunt
     - 3.8
   * - 100 ohm load
     - 1.2
   * - stage-2 collector shunt
     - 0.8

Whole circuit on the schematic
------------------------------

This section is from the circuit before the stage-2 feedback and was not rerun. The whole-circuit
benches were run with ``signoff sim signoff/driver28.toml BENCH --corner
CORNER`` on the retuned schematic. The stage files no longer carry wire loads and the extracted
core of this circuit is not in the configuration yet, so these runs have no wiring on the stage
nets. Without it every tank sits higher, and the fast corners miss the passband and output-match
rows that the block decks meet with the wiring. The rf figures are at neut 1.0, with the worst
over neut 0.8 to 1.2 in parentheses where it differs.

.. list-table:: rf bench
   :header-rows: 1

   * - corner
     - code
     - S21 (dB)
     - ripple (dB)
     - S22 band (dB)
     - S11 band (dB)
     - S12 (dB)
     - K min
     - common-mode K min
   * - tt
     - 14
     - 14.54
     - 0.90 (0.99)
     - -6.57 (-6.52)
     - -11.99 (-11.88)
     - -53.8 (-46.2)
     - 14.0
     - 5.85
   * - slow_cold
     - 17
     - 14.54
     - 0.57 (0.71)
     - -7.20 (-7.17)
     - -12.48 (-12.08)
     - -52.7 (-45.0)
     - 13.3
     - 6.53
   * - slow_hot
     - 24
     - 14.08
     - 0.39 (0.52)
     - -7.67 (-7.63)
     - -12.35 (-11.99)
     - -52.6 (-45.0)
     - 14.7
     - 7.11
   * - fast_cold
     - 7
     - 14.25
     - 1.33 (1.34)
     - -5.87 (-5.79)
     - -9.95 (-9.87)
     - -55.3 (-47.9)
     - 14.5
     - 4.75
   * - fast_hot
     - 12
     - 14.23
     - 1.20 (1.23)
     - -6.07 (-6.02)
     - -10.62 (-10.58)
     - -55.1 (-47.7)
     - 15.2
     - 5.12

The gain hold against tt is 0.46 dB (slow_hot) and the common-mode ring ratio is 0.013 or less.
The function bench at tt gives 14.37 dB at code 14, a calibration error of 0 LSB, a code margin
of 14 and 18.06 mW. Its eight seeds give 13.66 to 14.89 dB, calibration errors of 0 to 1 LSB
and a code margin of 13 or more. The noise bench gives a noise figure of 5.19 dB at tt. The
compression bench stopped without a figure (see the design notes, Output 1 dB compression
near -8 dBm).
