Crossings
=========

The locked corners are tt (27 C), ss_cold (ss, 0 C, resistors and capacitors high) and
ff_hot (ff, 70 C, resistors and capacitors low). The specification's ranges also allow
their crossings, which ``crossings/limitpump.toml`` adds as corners of its own: ss at 0 C
with low passives (ss_cold_low), ff at 70 C with high passives (ff_hot_high), tt with low
and with high passives (tt_low, tt_high), and sf and fs at 0 C and 70 C. Each bench finds
its own TUNE and TRIM codes at 27 C for its process and passives, as the locked corners
do. ``make crossings`` runs each block's shortest bench there, outside CI; every figure
below is from the schematic.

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
   * - ff_hot_high
     - 1.164
     - 1.414
     - 143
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
1.095 V, under the row; the 8/4 stack in the cell keeps 32 mV above it.

Bias start-up
-------------

``signoff sim crossings/limitpump.toml bias_start --corner C``, with the bias loaded by the
comparator and the divider: the time after the output passes 0.8 V at which the
multiplier's current last enters its final +-10 % band (bias_startup asks at most 20 us).

.. list-table::
   :header-rows: 1

   * - Corner
     - Start (us)
     - Running current (nA)
     - VREF (V)
   * - ss_cold_low
     - 1.34
     - 76.6
     - 0.673
   * - ff_hot_high
     - 5.74
     - 50.8
     - 0.539
   * - tt_low
     - 1.45
     - 74.5
     - 0.626
   * - tt_high
     - 6.15
     - 49.0
     - 0.587
   * - sf_cold
     - 5.82
     - 54.0
     - 0.571
   * - sf_hot
     - 4.89
     - 64.6
     - 0.565
   * - fs_cold
     - 1.70
     - 55.4
     - 0.641
   * - fs_hot
     - 1.62
     - 69.9
     - 0.638

Power-good detector
-------------------

``signoff sim crossings/limitpump.toml pg_threshold --corner C``: the code the search
picks, its threshold at 27 C, and at the corner's temperature the rise (0.80 to 0.95 V),
the hysteresis (at least 40 mV), the highest flag over output on the ramps from 0 V (at
most 0.25), and the divider's lag behind k VOUT on the 0.2 V/us ramp.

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
     - 0.8795
     - 0.8795
     - 81.6
     - 0.112
     - 29.0
   * - ss_cold
     - 010
     - 0.8692
     - 0.8718
     - 82.2
     - 0.099
     - 37.9
   * - ff_hot
     - 101
     - 0.8672
     - 0.8520
     - 49.0
     - 0.194
     - 27.4
   * - ss_cold_low
     - 000
     - 0.8674
     - 0.8645
     - 73.3
     - 0.122
     - 64.9
   * - ff_hot_high
     - 111
     - 0.8649
     - 0.8386
     - 46.7
     - 0.168
     - 18.3
   * - tt_low
     - 011
     - 0.8842
     - 0.8842
     - 78.2
     - 0.124
     - 36.7
   * - tt_high
     - 101
     - 0.8830
     - 0.8830
     - 85.7
     - 0.101
     - 23.5
   * - sf_cold
     - 110
     - 0.8835
     - 0.8869
     - 94.6
     - 0.118
     - 28.4
   * - sf_hot
     - 110
     - 0.8835
     - 0.8793
     - 104.7
     - 0.120
     - 27.9
   * - fs_cold
     - 010
     - 0.8644
     - 0.8718
     - 60.2
     - 0.203
     - 31.8
   * - fs_hot
     - 010
     - 0.8644
     - 0.8448
     - 22.1
     - 0.900
     - 27.4

Every crossing trims within 11 mV of 0.875 V at 27 C. fs_hot misses the hysteresis and
early-flag rows, as it did before the divider moved its trim to the VOUT end (23.9 mV,
0.900); its cause, in the comparator or the bias, is not found yet and stands in
``signoff/pending``. The lag column is mostly the comparator's input kicked as the bias
starts; on the divider alone it is -1.8 to +2.2 mV at the chosen codes.

Mismatch, 30 fixed-seed samples of ``pg_threshold`` with each corner's own code, from a
scratch configuration that gives the three rows ``samples = 30``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes found
     - Rise (V)
     - Worst hysteresis (mV)
     - Worst early flag
   * - ss_cold
     - 010 x22, 011 x7, 001 x1
     - 0.8635 to 0.8903
     - 64.2
     - 0.099
   * - ff_hot
     - 101 x19, 110 x9, 111 x1, 100 x1
     - 0.8457 to 0.8706
     - 34.9
     - 0.234

One ff_hot sample has 34.9 mV of hysteresis (mean 50.1 mV, sigma 5.4 mV), under the 40 mV
of the nominal row; it stands in ``signoff/pending``. The untrimmed sigma at tt
(``pg_untrimmed``, 30 samples) is 11.9 mV.

Whole circuit
-------------

The rectifier, the tank and the store have no bench shorter than the whole circuit at the
crossings, so they are run there: the harvest bench at -12 dBm into 100 kOhm, ``signoff sim crossings/limitpump.toml harvest
--corner C --at pin_dbm=-12 --at rload=100e3``, at the crossings that move the tank and the
pump most, and at -15 dBm at ff_hot (``signoff sim signoff/limitpump.toml harvest --corner
ff_hot``). The rectifier core is the schematic in the first two runs, made before the drawn
core entered the configuration, and the extracted core in the sf_cold run.

.. list-table::
   :header-rows: 1

   * - Corner, input
     - TUNE, TRIM
     - Output (V)
     - Flag over output
     - Inner drift (mV)
     - Core
   * - ss_cold_low, -12 dBm
     - 7, 000
     - 1.538
     - 0.994
     - 0.68
     - schematic
   * - ff_hot_high, -12 dBm
     - 1, 111
     - 1.252
     - 0.991
     - 0.59
     - schematic
   * - sf_cold, -12 dBm
     - 3, 110
     - 1.408
     - 0.994
     - 3.64
     - extracted
   * - ff_hot, -15 dBm
     - 6, 101
     - 1.099
     - 0.991
     - 0.20
     - schematic

ss_cold_low and ff_hot_high pick the two ends of the TUNE range, so the bank just spans the
MIM corners with the transistor corners crossed. At sf_cold every operating point of the
searches converged without gmin stepping, which the first circuit's TUNE switches needed
there. The start from 0 V at -15 dBm at ff_hot is a locked row (``cold_start_low_power``)
and stands in the README's results.
