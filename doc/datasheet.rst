LimitPump datasheet
===================

LimitPump is a 13.56 MHz RF-to-DC harvester IP in SKY130 for a battery-less sensor. From
-12 dBm available at a balanced 50 Ohm antenna port it delivers at least 1.0 V into
100 kOhm at every process corner; a shunt limiter holds the rail under 1.8 V at full
power, and a power-good flag releases the sensor load. The IP has no supply of its own:
every block runs from the rail it makes, and it starts from 0 V.

A board inductor, two halves of 5 uH with a Q of 30, and the on-chip capacitive network
lp_vbn boost the antenna voltage. A two-stage cross-coupled charge pump rectifies it onto
a 50 pF MIM store. A beta-multiplier reference, a trimmed divider and a comparator with
hysteresis raise FLAG.

Where the figures come from
---------------------------

Every figure names its run and its source:

- *extracted*: the whole circuit with the drawn rectifier core extracted by Magic
  (capacitance only) and the other blocks as schematics, in ``signoff run
  signoff/limitpump.toml``;
- *schematic*: a block bench with the block as a schematic, in the same run;
- *model*: ``limitpump/model.py``, with its parameters from block runs of the leaf cells
  (the core extracted) at the same corner. The model is compared with the transistors on
  the output at -12 dBm into 100 kOhm only (row model_agreement); elsewhere it is a
  prediction.

Corners: tt (27 C), ss_cold (ss, 0 C, high R and C) and ff_hot (ff, 70 C, low R and C).
Min and max below are over these three corners; typ is tt.

Block diagram
-------------

::

             board                 |  lp_harvester
                                   |
   50 Ohm  -- L/2, Q 30 --> ANT_P -+-- lp_vbn --RF_P--> lp_rectifier ------+--> VOUT
   source                          |   C_B, linked      2 stages           |
   (balanced) - L/2, Q 30 -> ANT_N -+-- bank, C_D --RF_N-->                  +-- lp_storage 50 pF
                                   |                                        +-- lp_limiter (clamp,
                                   |                                        |   RF shunt)
                                   |   VOUT -- lp_bias ---- VREF, NBIAS ----+
                                   |   VOUT -- lp_divider -- VDIV --> lp_comparator --> FLAG
                                   |            TRIM[2:0]

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Pin
     - Kind
     - Function
   * - ANT_P, ANT_N
     - RF in
     - Balanced antenna port, after the board inductor halves
   * - VOUT
     - supply out
     - Harvested rail, 50 pF on chip
   * - FLAG
     - digital out
     - High (at VOUT) once VOUT passes the rising threshold; drives a
       sky130_fd_sc_hd inverter supplied from VOUT
   * - TRIM0, TRIM1, TRIM2
     - static in
     - Power-good trim, each tied to VOUT (1) or GND (0); code 100 is untrimmed
   * - GND
     - ground
     - Substrate and return

TUNE has no pins: each of the three bank steps of lp_vbn is closed by a metal link, cut by
laser at wafer test. Both codes are chosen at wafer test, at 27 C, for each die: TUNE as
the code that drives the most current into VOUT held at 1.2 V at -12 dBm, TRIM as the code
whose rising threshold lies nearest 0.875 V. The codes that the benches' own searches pick
at each process corner (``signoff run``, harvest bench):

.. list-table::
   :header-rows: 1

   * - Process corner
     - TUNE code (links left closed)
     - TRIM code (pins at VOUT)
   * - tt
     - 3 (steps 0 and 1)
     - 100 (TRIM2)
   * - ss, high R and C
     - 1 (step 0)
     - 010 (TRIM1)
   * - ff, low R and C
     - 6 (steps 1 and 2)
     - 101 (TRIM2, TRIM0)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Carrier
     - 13.56 MHz
   * - Available input power at the 50 Ohm port
     - -15 to 0 dBm
   * - Temperature
     - 0 to 70 C
   * - Board inductor
     - 2 x 5 uH, one in each leg, Q of 30 at 13.56 MHz
   * - Load on VOUT
     - 20 kOhm to 1 MOhm (sweeps); 100 kOhm for the rated output

Electrical characteristics
--------------------------

At -12 dBm into 100 kOhm unless a condition says otherwise. Runs: *signoff* is ``signoff run
signoff/limitpump.toml``; bench names are its benches.

.. list-table::
   :header-rows: 1
   :widths: 30 18 9 9 9 7 18

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Source (run)
   * - Output, lowest over the last 5 us
     - 
     - 1.267
     - 1.441
     - 1.555
     - V
     - extracted (signoff, harvest)
   * - Output, mean
     - 
     - 1.275
     - 1.446
     - 1.559
     - V
     - extracted (signoff, harvest)
   * - Output, mean
     - 
     - 1.273
     - 1.450
     - 1.564
     - V
     - model (signoff, model_fit)
   * - Model against transistors, output
     - 
     - 0.10
     - 0.29
     - 0.33
     - %
     - model and extracted (signoff, model_fit)
   * - Output sigma, mismatch
     - tt, 30 samples
     - 
     - 0.72
     - 
     - mV
     - model (signoff, model_spread)
   * - Efficiency, DC out over available
     - 
     - 25.8
     - 33.2
     - 38.5
     - %
     - extracted (signoff, harvest)
   * - Ripple, peak to peak
     - 
     - 8.9
     - 10.7
     - 15.2
     - mV
     - extracted (signoff, harvest)
   * - Ripple, I / (2 f C)
     - 
     - 12.1
     - 14.4
     - 15.6
     - mV
     - model (signoff, model_fit); a sawtooth, above the transistors' figure
   * - Output at -15 dBm
     - tt
     - 
     - 1.134
     - 
     - V
     - extracted (signoff, harvest)
   * - Output, highest
     - 0 dBm, 1 MOhm
     - 1.360
     - 1.558
     - 1.706
     - V
     - extracted (signoff, harvest)
   * - Largest device voltage, settled
     - 0 dBm, 1 MOhm
     - 1.506
     - 1.676
     - 1.796
     - V
     - extracted (signoff, harvest)
   * - Crest through a step to 0 dBm
     - from -12 dBm, 1 MOhm
     - 1.382
     - 1.589
     - 1.745
     - V
     - extracted (signoff, power_step)
   * - Settling after that step, 5 mV
     - from -12 dBm, 1 MOhm
     - 1.84
     - 2.43
     - 3.61
     - us
     - extracted (signoff, power_step)
   * - Largest device voltage through that step
     - from -12 dBm, 1 MOhm
     - 1.568
     - 1.781
     - 1.942
     - V
     - extracted (signoff, power_step)
   * - Output with the limiter taken out
     - 
     - 1.350
     - 1.575
     - 1.645
     - V
     - model (signoff, model_fit), the pump extrapolated above its runs
   * - Limiter onset, 1 uA
     - 
     - 1.187
     - 1.375
     - 1.515
     - V
     - schematic (signoff, limiter)
   * - Power-good rising threshold, trimmed
     - 
     - 0.852
     - 0.880
     - 0.880
     - V
     - schematic (signoff, pg_threshold)
   * - Power-good hysteresis, trimmed
     - 
     - 49.0
     - 81.6
     - 82.2
     - mV
     - schematic (signoff, pg_threshold)
   * - Power-good rising threshold sigma
     - code 100, tt, 30 samples
     - 
     - 11.9
     - 
     - mV
     - schematic (signoff, pg_untrimmed)
   * - FLAG over VOUT while VOUT ramps 0.2 to 0.75 V
     - 
     - 0.099
     - 0.112
     - 0.194
     - 
     - schematic (signoff, pg_threshold)
   * - Bias start-up after VOUT passes 0.8 V
     - 
     - 1.44
     - 4.65
     - 6.49
     - us
     - schematic (signoff, bias_start)
   * - Quiescent current
     - 1.0 V on VOUT, no RF, tt
     - 
     - 0.338
     - 
     - uA
     - extracted (signoff, quiescent)

Start-up and power-good
-----------------------

From 0 V, with the store, pump, tank and detector discharged, the output first reaches
1.0 V at -12 dBm into 100 kOhm after 5.7 to 8.0 us, 5.90 us at tt (extracted, signoff,
cold_start). At -15 dBm FLAG first rises through half of VOUT after 18.2 to 23.3 us,
19.1 us at tt, with VOUT then at 0.991 to 1.000 V. FLAG stays low while the output ramps
from 0.2 to 0.75 V (at most 0.194 of VOUT, schematic, pg_threshold), since the comparator
holds it low until its reference has settled. The limiter's gate follows a fast rise of
VOUT through a band-pass from VOUT, so a step of the input from -12 to 0 dBm crests at
1.745 V at ss_cold; a start's slower rise passes it little.

The trimmed thresholds move little over temperature (``make pgtemp``, pg_threshold at 0,
27 and 70 C, schematic detector trimmed at 27 C, ``doc/results/pg_temperature.csv``):

.. image:: results/pg_temperature.png

Input power and load
--------------------

``make sweep`` and ``make loads`` run the model at every corner and the whole circuit
(extracted core) at tt; the tables, failures included, are ``doc/results/sweep_power.csv``
and ``doc/results/sweep_load.csv``.

Output (mean) and efficiency against available input power into 100 kOhm, and against the
load at -12 dBm. Model: the model_sweep runs of ``make sweep`` and ``make loads`` (each
corner's parameters from its own block runs, linearised about each point). Transistors:
harvest with the extracted core at tt. No point failed.

.. list-table::
   :header-rows: 1

   * - Input (dBm)
     - Transistors tt (V)
     - Model tt (V)
     - Model ss_cold (V)
     - Model ff_hot (V)
     - Efficiency, transistors tt (%)
   * - -15
     - 1.137
     - 1.112
     - 1.104
     - 1.110
     - 40.9
   * - -12
     - 1.446
     - 1.450
     - 1.564
     - 1.272
     - 33.2
   * - -9
     - 1.508
     - 1.509
     - 1.643
     - 1.311
     - 18.1
   * - -6
     - 1.524
     - 1.528
     - 1.672
     - 1.325
     - 9.2
   * - -3
     - 1.530
     - 1.534
     - 1.682
     - 1.332
     - 4.7
   * - 0
     - 1.533
     - 1.538
     - 1.686
     - 1.337
     - 2.3

.. list-table::
   :header-rows: 1

   * - Load (kOhm)
     - Transistors tt (V)
     - Model tt (V)
     - Model ss_cold (V)
     - Model ff_hot (V)
     - Efficiency, transistors tt (%)
   * - 20
     - 0.592
     - 0.590
     - 0.541
     - 0.616
     - 27.8
   * - 50
     - 1.202
     - 1.221
     - 1.207
     - 1.164
     - 45.8
   * - 100
     - 1.446
     - 1.450
     - 1.564
     - 1.272
     - 33.2
   * - 200
     - 1.481
     - 1.485
     - 1.615
     - 1.299
     - 17.4
   * - 500
     - 1.494
     - 1.498
     - 1.632
     - 1.311
     - 7.1
   * - 1000
     - 1.498
     - 1.502
     - 1.636
     - 1.314
     - 3.6

Off the -12 dBm point the model stays within 1.6% of the transistors at tt, except at
-15 dBm, where it reads 2.3% low. Above -9 dBm the limiter holds the output, and the
efficiency falls as the clamp takes the rest. The pump and network deliver most into
about 50 kOhm (46% at tt). At -15 dBm into 100 kOhm the model gives 1.10 to 1.11 V over
the corners, and the transistors 1.137 V at tt.

.. image:: results/sweep_power.png

.. image:: results/sweep_load.png

Quiescent current and area
--------------------------

With 1.0 V forced on VOUT and no RF, the IP draws 0.338 uA at tt (schematic blocks with the
extracted core, quiescent bench): the bias, comparator, divider, limiter stack and the
pump's reverse path.

The rectifier core is drawn: 241.75 x 140.38 um, 33,937 um2 (``make layout``). The other
blocks are not drawn yet. Their MIM alone (C_B and its bank 135 units, C_D 576 units, the
store 243 units, the limiter's feed-forward 40 units, each unit 10 x 10 um) comes to about
127,000 um2 at the core's unit pitch, so the IP is near 0.17 mm2, over the plan's
0.15 mm2; this is an estimate from unit counts, not a drawing.

.. image:: lp_rectifier_layout.png

Unmet figures
-------------

Each stands in ``signoff/pending`` with its reason.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Figure
     - Best
     - Where it stands
   * - Efficiency at -12 dBm into 100 kOhm, tt (stretch, at least 40 %)
     - 33.2 % (extracted, signoff, harvest)
     - The inductor halves take 35 % of the available power (``make budget``). The model
       with the limiter taken out reads 39.3 % at tt (model_fit), so the clamp alone
       cannot reach 40 %.
   * - Largest device voltage in the first microsecond of a precharged run at 0 dBm,
       ss_cold (not a row; the settled figure is)
     - 2.19 V (extracted, signoff, harvest ``stress_run_v``)
     - The rectifier inputs start at the operating point's level, above their settled one,
       and the RF shunt's drive follows it; a start from 0 V at 0 dBm peaks lower
   * - Power-good hysteresis at the fs_hot crossing (fs, 70 C)
     - 22.1 mV (schematic, ``make crossings``)
     - Outside the locked corners; the comparator or the bias is the cause, not yet found
   * - Power-good hysteresis, one of 30 mismatch samples at ff_hot
     - 34.9 mV (schematic, ``make mismatch``)
     - The locked row holds the nominal 49.0 mV
   * - Area against the plan's 0.15 mm2
     - about 0.17 mm2 (estimate)
     - The blocks other than the core are not drawn
