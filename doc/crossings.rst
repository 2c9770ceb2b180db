Crossings
=========

The locked corners are tt (27 C), ss_cold (ss, 0 C, resistors and capacitors high) and
ff_hot (ff, 70 C, resistors and capacitors low). The specification's ranges also allow
their crossings, which ``crossings/limitpump.toml`` adds as corners of its own: ss with low
passives at 0 C and 70 C (ss_cold_low, ss_hot_low), ff with high passives at 70 C and 0 C
(ff_hot_high, ff_cold_high), tt with low and with high passives (tt_low, tt_high), and sf
and fs at 0 C and 70 C. Each bench finds
its own TUNE and TRIM codes at 27 C for its process and passives, as the locked corners
do (TUNE by the datasheet's prediction). ``make crossings`` runs each block's shortest bench
there and the start from 0 V, and ``make gaps`` the field gaps, outside CI. The block
benches run the schematic; the whole-circuit runs hold the extracted rectifier core.

Limiter
-------

``signoff sim crossings/limitpump.toml limiter --corner C``: the output at which the
limiter sinks 1 uA (the limiter_onset row asks at least 1.1 V), the output at 0.2 mA, and
the current at 1.0 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Onset (V)
     - At 0.2 mA (V)
     - At 1.0 V (nA)
   * - tt
     - 1.375
     - 1.613
     - 73
   * - ss_cold
     - 1.515
     - 1.744
     - 37
   * - ff_hot
     - 1.187
     - 1.442
     - 155
   * - ss_cold_low
     - 1.531
     - 1.769
     - 41
   * - ss_hot_low
     - 1.298
     - 1.597
     - 111
   * - ff_hot_high
     - 1.164
     - 1.414
     - 143
   * - ff_cold_high
     - 1.387
     - 1.588
     - 58
   * - tt_low
     - 1.385
     - 1.627
     - 78
   * - tt_high
     - 1.366
     - 1.601
     - 69
   * - sf_cold
     - 1.369
     - 1.587
     - 74
   * - sf_hot
     - 1.132
     - 1.409
     - 211
   * - fs_cold
     - 1.558
     - 1.775
     - 31
   * - fs_hot
     - 1.328
     - 1.600
     - 87

sf_hot has the lowest onset. A stack of 12/4 on 1 MOhm, tried for the power step, put it at
1.095 V, under the row; the 8/4 stack in the cell keeps 32 mV above it. The swing clamp
added for field gaps has no DC path from VOUT, and the table was rerun with it in the cell
(``make crossings``): every figure is unchanged.

Bias start-up
-------------

``signoff sim crossings/limitpump.toml bias_start --corner C``, with the bias loaded by the
comparator and the divider: the time after the output passes 0.8 V at which the
multiplier's current last enters its final +-10 % band (bias_startup asks at most 20 us).
The locked corners are from ``signoff run`` (tt 8.96 us, ss_cold 8.67 us, ff_hot
10.44 us). After the comparator's rebuild only three crossings were rerun; the other
rows are from the comparator before it and are marked so.

.. list-table::
   :header-rows: 1

   * - Corner
     - Start (us)
     - Running current (nA)
     - VREF (V)
   * - ss_cold_low
     - 9.62
     - 76.6
     - 0.673
   * - ss_hot_low
     - 9.73
     - 93.1
     - 0.681
   * - ff_hot_high
     - 9.33
     - 50.8
     - 0.539
   * - tt_low (before the rebuild)
     - 8.51
     - 74.5
     - 0.626
   * - tt_high (before the rebuild)
     - 8.81
     - 49.0
     - 0.587
   * - sf_cold (before the rebuild)
     - 5.32
     - 54.0
     - 0.571
   * - sf_hot (before the rebuild)
     - 4.61
     - 64.6
     - 0.565
   * - fs_cold (before the rebuild)
     - 11.44
     - 55.4
     - 0.641
   * - fs_hot (before the rebuild)
     - 12.54
     - 69.9
     - 0.638

The rebuilt comparator's load adds 0.4 to 1.5 us at the corners rerun; the locked corners
moved from 8.42 to 9.01 us to 8.67 to 10.44 us. ff_cold_high was not run.

Power-good detector
-------------------

``signoff sim crossings/limitpump.toml pg_threshold --corner C``: the code the search
picks, its threshold at 27 C, and at the corner's temperature the rise (0.80 to 0.95 V),
the hysteresis (at least 40 mV), the highest flag over output on the ramps from 0 V (at
most 0.25), and the divider's lag behind k VOUT on the 0.2 V/us ramp. The thirteen rows
are from one set of runs of the cells as committed (schematic), made before the sign-off
run; ``signoff run`` gave the same figures at the locked corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - At 27 C (V)
     - Rise (V)
     - Hysteresis (mV)
     - Early flag
     - Lag (mV)
   * - tt
     - 100
     - 0.8861
     - 0.8861
     - 53.8
     - 0.088
     - 9.0
   * - ss_cold
     - 010
     - 0.8615
     - 0.8613
     - 49.7
     - 0.070
     - 39.1
   * - ff_hot
     - 101
     - 0.8882
     - 0.8985
     - 62.6
     - 0.115
     - 7.6
   * - ss_cold_low
     - 001
     - 0.8868
     - 0.8809
     - 49.6
     - 0.083
     - 58.8
   * - ss_hot_low
     - 001
     - 0.8868
     - 0.8991
     - 55.4
     - 0.083
     - 19.7
   * - ff_hot_high
     - 110
     - 0.8649
     - 0.8710
     - 64.0
     - 0.101
     - 17.9
   * - ff_cold_high
     - 110
     - 0.8649
     - 0.8672
     - 53.2
     - 0.097
     - 16.1
   * - tt_low
     - 011
     - 0.8875
     - 0.8875
     - 52.9
     - 0.096
     - 12.4
   * - tt_high
     - 100
     - 0.8624
     - 0.8624
     - 53.3
     - 0.081
     - 12.7
   * - sf_cold
     - 101
     - 0.8638
     - 0.8644
     - 57.7
     - 0.057
     - 10.4
   * - sf_hot
     - 101
     - 0.8638
     - 0.8658
     - 63.2
     - 0.060
     - 9.0
   * - fs_cold
     - 010
     - 0.8766
     - 0.8727
     - 46.5
     - 0.139
     - 9.6
   * - fs_hot
     - 010
     - 0.8766
     - 0.9022
     - 58.3
     - 0.158
     - 5.3

Every corner and crossing meets the three rows, trims within 13.5 mV of 0.875 V at 27 C
(ss_cold, 13.5 mV under) and picks a code from 001 to 110, so each keeps a step of range
on both sides; tt picks the untrimmed code 100. ss at 70 C with low passives and ff at
0 C with high passives take the codes of their process at 27 C, and rise at 0.899 and
0.867 V. The lowest hysteresis is fs_cold's 46.5 mV: the comparator's hysteresis is a
ratio of NBIAS mirrors steered by its own outputs. The lag column is mostly the divider
itself, not the comparator: at ss the trim switches' on-resistance at 0.5 V of VOUT, at
tt_high the n-well's charge over-compensating the string; with the comparator taken off
the tap the string alone gave 39 of the 42 mV at ss_cold (divider bench run outside the
tree).

Mismatch, 30 fixed-seed samples of ``pg_threshold`` with each sample's own code (``make
mismatch``, ``crossings/mismatch.toml``, the committed cells; codes counted with the
nominal run):

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes found
     - Rise (V)
     - Worst hysteresis (mV)
     - Worst early flag
   * - tt
     - 100 x20, 011 x9, 101 x2
     - 0.8599 to 0.8897
     - 47.9
     - 0.090
   * - ss_cold
     - 011 x16, 010 x14, 100 x1
     - 0.8594 to 0.8899
     - 43.8
     - 0.072
   * - ff_hot
     - 101 x19, 100 x10, 110 x2
     - 0.8508 to 0.8988
     - 32.8 (sample 10; the next lowest is over 40)
     - 0.124

Sample 10 at ff_hot misses the 40 mV hysteresis, and stands in ``signoff/pending``
(``detector-mismatch``); the cause was not run down in this round. Every rise is inside
the window. The untrimmed sigma at tt (``pg_untrimmed``, 30 samples, signoff run) is
15.5 mV.

TUNE prediction and TRIM pins
-----------------------------

``signoff sim crossings/limitpump.toml tune_rule --corner C`` reads C7 on the unpowered
uncut die at 27 C, 5 mV a side (the prediction every whole-circuit bench uses) and 50 mV
a side, cuts the datasheet's code = round(311.7 pF / C7 - 16.82) from each, and compares
them with a search of the eight codes for the most current into VOUT held at 1.2 V.
"Rule" is 311.7 pF / C7 - 16.82 before rounding. Every corner was run in this
round, the extracted rectifier core with the other blocks as schematic; the corners that
differ only in temperature read alike, since TUNE is read and searched at 27 C.
``trim_float`` leaves the TRIM pins open and reads the code they settle to and the shift of
the rising threshold against code 100 tied; its columns are from earlier runs, the locked
corners' from ``signoff run`` and the crossings' as marked.

.. list-table::
   :header-rows: 1

   * - Corner
     - C7, 5 mV (pF)
     - Rule, 5 / 50 mV
     - Code, 5 / 50 mV
     - Searched
     - Open pins read
     - Shift (mV)
   * - tt
     - 15.63
     - 3.12 / 3.15
     - 3 / 3
     - 3
     - 100
     - 0.00
   * - ss_cold
     - 17.67
     - 0.82 / 0.83
     - 1 / 1
     - 1
     - 100
     - -0.05
   * - ff_hot
     - 13.72
     - 5.89 / 5.93
     - 6 / 6
     - 6
     - 100
     - 0.00
   * - ss_cold_low
     - 13.77
     - 5.82 / 5.84
     - 6 / 6
     - 6
     - 100
     - 0.03
   * - ss_hot_low
     - 13.77
     - 5.82 / 5.84
     - 6 / 6
     - 6
     - 100
     - 0.01
   * - ff_hot_high
     - 17.63
     - 0.86 / 0.89
     - 1 / 1
     - 1
     - 100
     - 0.25
   * - ff_cold_high
     - 17.63
     - 0.86 / 0.89
     - 1 / 1
     - 1
     - not run
     -
   * - tt_low
     - 13.75
     - 5.86 / 5.89
     - 6 / 6
     - 6
     - 100 (before the rebuild)
     - 0.00
   * - tt_high
     - 17.65
     - 0.84 / 0.86
     - 1 / 1
     - 1
     - 100 (before the rebuild)
     - 0.00
   * - sf_cold, sf_hot
     - 15.59
     - 3.18 / 3.21
     - 3 / 3
     - 3
     - 100 (before the rebuild)
     - 0.00
   * - fs_cold, fs_hot
     - 15.67
     - 3.07 / 3.09
     - 3 / 3
     - 3
     - 100 (before the rebuild)
     - 0.00, 0.03

Whole circuit
-------------

The rectifier, the tank and the store have no bench shorter than the whole circuit, so the
whole circuit runs at the crossings too, with the extracted core and each crossing's own
predicted TUNE and searched TRIM codes.

Start from 0 V at -15 dBm into 100 kOhm with the rebuilt detector, ``signoff sim
crossings/limitpump.toml cold_start --corner C --at pin_dbm=-15``: the time until FLAG
first rises through half of the output (cold_start_low_power, at most 100 us) and the
output then (cold_start_flag, at least 0.80 V). The locked corners are from ``signoff
run`` (29.8, 38.7 and 30.0 us at 1.019, 0.988 and 1.083 V). The -12 dBm starts were not
rerun at the crossings after the rebuild; before it they reached 1.0 V after 5.5 to
12.8 us. Every crossing meets both rows; sf_cold raises FLAG at the lowest output,
0.908 V, and at -15 dBm its output does not reach 1.0 V within the run, as before the
rebuild; no row asks 1.0 V there.

.. list-table::
   :header-rows: 1

   * - Corner
     - FLAG at -15 dBm (us)
     - Output at FLAG (V)
   * - ss_cold_low
     - 25.7
     - 0.938
   * - ss_hot_low
     - 23.0
     - 1.034
   * - ff_hot_high
     - 47.1
     - 1.109
   * - ff_cold_high
     - 44.0
     - 1.053
   * - tt_low
     - 23.8
     - 1.005
   * - tt_high
     - 37.0
     - 1.062
   * - sf_cold
     - 30.0
     - 0.908
   * - sf_hot
     - 26.8
     - 0.969
   * - fs_cold
     - 39.0
     - 1.030
   * - fs_hot
     - 45.0
     - 1.113

Field gaps at 0 dBm into 1 MOhm, ``signoff sim crossings/limitpump.toml field_gap --corner
C --at pin_dbm=0 --at rload=1e6 --at gap_us=10,30`` (``make gaps``): the highest output
after the return (gap_limited, at most 1.8 V), the largest voltage across any device from
the cut to 20 us after the return (gap_stress, at most 1.98 V), the lowest FLAG over
output through the 10 us gap (at least 0.9), and the output where FLAG falls when the
30 us gap takes the output under the falling threshold.

This table is from the circuit before the detector's rebuild and was not rerun; its crest
and stress columns do not depend on the detector, its flag columns do.

.. list-table::
   :header-rows: 1

   * - Corner
     - Crest, 10 / 30 us (V)
     - Stress, 10 / 30 us (V)
     - Lowest FLAG / VOUT, 10 us
     - FLAG falls, 30 us (V)
   * - ss_cold_low
     - 1.752 / 1.761
     - 1.816 / 1.830
     - 0.970
     - 0.830
   * - ff_hot_high
     - 1.371 / 1.374
     - 1.544 / 1.515
     - 0.966
     - 0.784
   * - tt_low
     - 1.595 / 1.603
     - 1.724 / 1.721
     - 0.968
     - 0.799
   * - tt_high
     - 1.576 / 1.595
     - 1.677 / 1.670
     - 0.970
     - 0.801
   * - sf_cold
     - 1.571 / 1.585
     - 1.657 / 1.649
     - 0.970
     - 0.793
   * - sf_hot
     - 1.373 / 1.392
     - 1.580 / 1.541
     - 0.941
     - 0.795
   * - fs_cold
     - 1.740 / 1.746
     - 1.775 / 1.822
     - 0.980
     - 0.820
   * - fs_hot
     - 1.559 / 1.550
     - 1.710 / 1.672
     - 0.970
     - 0.819

ss_cold_low reads the highest crest and stress of all the corners and crossings.

The harvest at two more points, ``signoff sim crossings/limitpump.toml harvest``, extracted
core, from the circuit before the detector's rebuild (not rerun, so the TRIM codes are the
old divider's):

.. list-table::
   :header-rows: 1

   * - Corner, input
     - TUNE, TRIM
     - Output, lowest (V)
     - Flag over output
     - Inner drift (mV)
   * - ff_hot, -15 dBm, 100 kOhm
     - 6, 011
     - 1.101
     - 0.997
     - 0.22
   * - sf_cold, -12 dBm, 100 kOhm
     - 3, 100
     - 1.417
     - 0.997
     - 2.35

The -15 dBm point at ff_hot is the low end of the input range at the corner with the
lowest output; the start from 0 V there is a locked row (``cold_start_low_power``) and
stands in the README's results.
