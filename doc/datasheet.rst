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
                                   |                                        |   RF shunt, swing clamp)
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
     - Power-good trim, each tied to VOUT (1) or GND (0); code 100 is untrimmed, and
       open pins hold it
   * - GND
     - ground
     - Substrate and return

TUNE has no pins: each of the three bank steps of lp_vbn is closed by a metal link, cut by
laser at wafer test. An uncut die is code 7, and the cells' default is the uncut die. Both
codes are chosen at wafer test, at 27 C, for each die.

TUNE is predicted from one measurement of the uncut die, since a link once cut stays cut
and the code can't be found by trial. Wafer test reads the die before any test powers it:
every link closed, the board lifted, VOUT, GND and the TRIM pins held at 0 V and no
carrier. It drives ANT_P and ANT_N in antiphase at 13.56 MHz through 50 Ohm, 5 to 50 mV
a side, and from 1 us after the signal starts reads C7, the capacitance across the pads
(the imaginary part of the port's admittance over omega). It cuts the links once for

   code = round(311.7 pF / C7 - 16.82), clipped to 0 to 7.

The tank needs a fixed capacitance, so the steps that the bank holds go as 1/C7. The two
constants are the least-worst fit to the searched codes of the nine mixes of process and
passives, and each of their readings lies at least 0.3 of a code inside its code, about
0.2 pF of C7. A die powered before the reading reads high and is cut low: with VOUT at
1.2 V and no carrier each pump stage's cross-coupled pair latches, and at tt the die
reads 17.72 pF with VOUT applied and 16.96 pF 20 us after VOUT is grounded again (codes 1
and 2, against 3; ``tune_rule`` runs with those conditions, ``doc/failures.rst``). At the
three corners and the ten crossings, read at 5 and at 50 mV a side, the rule gives the
code that drives the most current into VOUT held at 1.2 V at -12 dBm (rows
tune_predicted and tune_tester, ``doc/crossings.rst``), and every whole-circuit bench
runs with the 5 mV reading's code. The C7 below are the 5 mV readings (``tune_rule``,
``signoff sim`` at each corner, extracted rectifier core).

TRIM is the code whose rising threshold lies nearest 0.875 V. A set bit raises the
threshold by one, two or four steps of 31 mV (tt); a typical die needs no trim, and every
process corner and crossing trims within 13.5 mV with a code from 001 to 110
(``doc/crossings.rst``). Each TRIM pin has a keeper and a MIM unit that hold the untrimmed
code 100 when it is left open; a tie overrides it.

.. list-table::
   :header-rows: 1

   * - Process corner
     - C7 (pF)
     - TUNE code (links left closed)
     - TRIM code (pins at VOUT)
   * - tt
     - 15.63
     - 3 (steps 0 and 1)
     - 100 (TRIM2)
   * - ss, high R and C
     - 17.67
     - 1 (step 0)
     - 010 (TRIM1)
   * - ff, low R and C
     - 13.72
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
     - 1.264
     - 1.441
     - 1.555
     - V
     - extracted (signoff, harvest)
   * - Output, mean
     - 
     - 1.272
     - 1.447
     - 1.559
     - V
     - extracted (signoff, harvest)
   * - Output, mean
     - 
     - 1.271
     - 1.450
     - 1.564
     - V
     - model (signoff, model_fit)
   * - Model against transistors, output
     - 
     - 0.09
     - 0.25
     - 0.34
     - %
     - model and extracted (signoff, model_fit)
   * - Output sigma, mismatch
     - tt, 30 samples
     - 
     - 0.76
     - 
     - mV
     - model (signoff, model_spread)
   * - Efficiency, DC out over available
     - 
     - 25.7
     - 33.2
     - 38.5
     - %
     - extracted (signoff, harvest)
   * - Ripple, peak to peak
     - 
     - 8.6
     - 10.8
     - 14.9
     - mV
     - extracted (signoff, harvest)
   * - Ripple, I / (2 f C)
     - 
     - 12.1
     - 14.3
     - 15.3
     - mV
     - model (signoff, model_fit); a sawtooth, above the transistors' figure
   * - Output at -15 dBm
     - tt
     - 
     - 1.131
     - 
     - V
     - extracted (signoff, harvest)
   * - Output, highest
     - 0 dBm, 1 MOhm
     - 1.350
     - 1.547
     - 1.694
     - V
     - extracted (signoff, harvest)
   * - Largest device voltage, settled
     - 0 dBm, 1 MOhm
     - 1.405
     - 1.549
     - 1.695
     - V
     - extracted (signoff, harvest)
   * - Largest device voltage, first microsecond of the settled run
     - 0 dBm, 1 MOhm
     - 1.571
     - 1.724
     - 1.808
     - V
     - extracted (signoff, harvest stress_run_v)
   * - Crest through a step to 0 dBm
     - from -12 dBm, 1 MOhm
     - 1.363
     - 1.560
     - 1.711
     - V
     - extracted (signoff, power_step)
   * - Settling after that step, 5 mV
     - from -12 dBm, 1 MOhm
     - 1.40
     - 1.40
     - 1.55
     - us
     - extracted (signoff, power_step)
   * - Largest device voltage through that step
     - from -12 dBm, 1 MOhm
     - 1.493
     - 1.634
     - 1.755
     - V
     - extracted (signoff, power_step)
   * - Crest after a field gap, worst of 10 and 30 us
     - 0 dBm, 1 MOhm
     - 1.382
     - 1.599
     - 1.749
     - V
     - extracted (signoff, field_gap)
   * - Largest device voltage, gap until 20 us after the return
     - 0 dBm, 1 MOhm, 10 and 30 us
     - 1.620
     - 1.701
     - 1.768
     - V
     - extracted (signoff, field_gap)
   * - Output with the limiter taken out
     - 
     - 1.341
     - 1.572
     - 1.646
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
     - 0.861
     - 0.886
     - 0.899
     - V
     - schematic (signoff, pg_threshold)
   * - Power-good hysteresis, trimmed
     - 
     - 49.7
     - 53.8
     - 62.6
     - mV
     - schematic (signoff, pg_threshold)
   * - Power-good rising threshold sigma
     - code 100, tt, 30 samples
     - 
     - 15.5
     - 
     - mV
     - schematic (signoff, pg_untrimmed)
   * - FLAG over VOUT while VOUT ramps 0.2 to 0.75 V
     - 
     - 0.070
     - 0.088
     - 0.115
     - 
     - schematic (signoff, pg_threshold)
   * - Lowest FLAG over VOUT through a 10 us gap
     - 0 dBm, 1 MOhm
     - 0.939
     - 0.953
     - 0.961
     - 
     - extracted (signoff, field_gap)
   * - VOUT where FLAG falls, carrier cut
     - -12 dBm, 100 kOhm
     - 0.775
     - 0.799
     - 0.799
     - V
     - extracted (signoff, field_gap)
   * - VOUT at FLAG's first rise after a 10 or 30 us cut
     - -12 dBm, 100 kOhm
     - 1.258
     - 1.442
     - 1.565
     - V
     - extracted (signoff, field_gap)
   * - Bias start-up after VOUT passes 0.8 V
     - 
     - 8.67
     - 8.96
     - 10.44
     - us
     - schematic (signoff, bias_start)
   * - Quiescent current
     - 1.0 V on VOUT, no RF, tt
     - 
     - 0.342
     - 
     - uA
     - extracted (signoff, quiescent)

Start-up and power-good
-----------------------

From 0 V, with the store, pump, tank and detector discharged, the output first reaches
1.0 V at -12 dBm into 100 kOhm after 7.3 to 8.9 us, 7.30 us at tt (extracted, signoff,
cold_start). At -15 dBm FLAG first rises through half of VOUT after 29.8 to 38.7 us,
29.8 us at tt, with VOUT then at 0.988 to 1.083 V; at the crossings rerun with the rebuilt
detector, 23.0 to 47.1 us at 0.908 to 1.113 V (``doc/crossings.rst``, extracted core).
FLAG stays low while the output ramps from 0.2 to 0.75 V (at most 0.115 of VOUT,
schematic, pg_threshold), since the comparator
holds it low until its reference has settled. The limiter's gate follows a fast rise of
VOUT through a band-pass from VOUT, and a swing clamp on a gate of its own bounds the tank
within a carrier cycle whatever VOUT did before, so a step of the input from -12 to 0 dBm
crests at 1.711 V at ss_cold, and the return of the carrier after a gap at 1.749 V.

FLAG through a field gap (extracted, field_gap in the signoff run). The flag falls only
through its falling threshold: through a 10 us gap at 0 dBm the output stays above it and
FLAG stays high. When the output discharges through 100 kOhm after the carrier is cut
(about 0.16 V/us through the threshold), FLAG falls through half of VOUT with VOUT at the
figure below, and the comparator's fall re-arms the start-up hold. On the return FLAG
waits for the bias to restart, for VREF to come within 7 % of its level and then for the
hold's timer, so it rises only once VOUT is well above the rising threshold, whatever
depth the output fell to. Return is the time from the carrier's return to FLAG rising
through half of VOUT; VREF is the time until its period means stay within 2 % of their
level before the cut.

.. list-table::
   :header-rows: 1

   * - Corner
     - VOUT at the fall (V)
     - Lowest VOUT, 10 / 30 us cut (V)
     - VOUT at the rise, 10 / 30 us cut (V)
     - FLAG return, 10 / 30 us cut (us)
     - VREF return, 10 / 30 us cut (us)
   * - tt
     - 0.799
     - 0.244 / 0.016
     - 1.442 / 1.446
     - 16.2 / 13.2
     - 6.0 / 5.0
   * - ss_cold
     - 0.775
     - 0.327 / 0.028
     - 1.554 / 1.565
     - 31.3 / 13.8
     - 18.1 / 7.4
   * - ff_hot
     - 0.794
     - 0.163 / 0.007
     - 1.263 / 1.258
     - 8.4 / 10.3
     - 2.2 / 7.6

The longest return is after a cut that leaves the bias half running: at ss_cold the
10 us cut stops the output at 0.33 V, and the multiplier creeps back to 2 % of VREF over
18 us where a start from nothing takes 7 us. A 30 us cut empties the store (under 30 mV),
so its return is a start from 0 V. FLAG stays over 0.98 of VOUT once it has risen (row
gap_flag_up). A 10 us gap at 0 dBm into 1 MOhm keeps VREF within 2 % after 0.7 us.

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
harvest with the extracted core at tt. No point of these tables failed.

.. list-table::
   :header-rows: 1

   * - Input (dBm)
     - Transistors tt (V)
     - Model tt (V)
     - Model ss_cold (V)
     - Model ff_hot (V)
     - Efficiency, transistors tt (%)
   * - -15
     - 1.132
     - 1.113
     - 1.099
     - 1.110
     - 40.5
   * - -12
     - 1.446
     - 1.450
     - 1.564
     - 1.270
     - 33.1
   * - -9
     - 1.505
     - 1.505
     - 1.641
     - 1.306
     - 18.0
   * - -6
     - 1.516
     - 1.519
     - 1.665
     - 1.317
     - 9.1
   * - -3
     - 1.520
     - 1.523
     - 1.672
     - 1.321
     - 4.6
   * - 0
     - 1.520
     - 1.525
     - 1.674
     - 1.324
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
     - 0.584
     - 0.585
     - 0.535
     - 0.609
     - 27.1
   * - 50
     - 1.200
     - 1.220
     - 1.202
     - 1.159
     - 45.7
   * - 100
     - 1.446
     - 1.450
     - 1.564
     - 1.270
     - 33.1
   * - 200
     - 1.481
     - 1.484
     - 1.615
     - 1.297
     - 17.4
   * - 500
     - 1.494
     - 1.498
     - 1.631
     - 1.309
     - 7.1
   * - 1000
     - 1.498
     - 1.502
     - 1.636
     - 1.312
     - 3.6

Off the -12 dBm point the model stays within 1.7% of the transistors at tt (1.6% high at
50 kOhm, 1.6% low at -15 dBm). Above -9 dBm the limiter holds the output, and the
efficiency falls as the clamp takes the rest. The pump and network deliver most into
about 50 kOhm (46% at tt). At -15 dBm into 100 kOhm the model gives 1.10 to 1.11 V over
the corners, and the transistors 1.132 V at tt. Into 20 kOhm at -12 dBm the output settles
at 0.584 V at tt and FLAG stays low (FLAG over VOUT under 0.001, transistors), so a sensor
load of 20 kOhm is not released. One point of the model's grid that no table shows,
-15 dBm into 20 kOhm at ff_hot (near 0.31 V), did not settle inside the bracket of its own
runs and is left out.

.. image:: results/sweep_power.png

.. image:: results/sweep_load.png

Quiescent current and area
--------------------------

With 1.0 V forced on VOUT and no RF, the IP draws 0.342 uA at tt (schematic blocks with the
extracted core, quiescent bench, signoff run): the bias, the comparator, the divider
(115 nA at code 100), the limiter stack, the swing clamp's bleed and the pump's reverse
path. The comparator alone draws 56 nA with FLAG high and 57 nA with it low at tt, over
the plan's 50 nA (comparator bench, schematic, a block run outside the sign-off, which
runs that bench only where a row uses it).

The rectifier core is drawn: 241.75 x 140.38 um, 33,937 um2 (``make layout``). The other
blocks are not drawn yet. Their MIM alone (C_B and its bank 135 units, C_D 576 units, the
store 243 units, the limiter's feed-forward 40 units, the TRIM keepers 3 units, each unit
10 x 10 um) comes to about 127,500 um2 at the core's unit pitch, and the swing clamp's
8 MOhm bleed to about 10,000 um2 of res_high_po, so the IP is near 0.17 mm2, over the
plan's 0.15 mm2; this is an estimate from unit counts, not a drawing.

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
     - The inductor halves take 35.5 % of the available power (``make budget``, before the
       detector's rebuild). The model with the limiter taken out reads 39.2 % at tt
       (model_fit), so the clamp alone cannot reach 40 %.
   * - Comparator current against the plan's 50 nA
     - 56 nA (schematic, comparator bench, tt)
     - A tail of two I_U, a hysteresis current of 0.23 of it and the hold's mirror; the
       quiescent row is met
   * - Comparator hysteresis by cross-coupled positive feedback, as the specification
       describes it
     - a current of 0.23 of the tail steered by the comparator's own outputs
     - Three cross-coupled forms missed at fs and 70 C or at ss and sf, 0 C from 0.75 V
       (``doc/failures.rst``)
   * - VDIV within 1 mV of k VOUT on the 0.2 V/us ramp (plan)
     - 5.3 to 58.8 mV (schematic, pg_threshold)
     - Mostly the divider itself: at ss the trim switches' on-resistance at 0.5 V of VOUT
   * - Bias re-arm with the loop dead and VOUT up, and VREF's return after a partial
       brown-out
     - VREF back within 2 % 18.1 us after a 10 us cut at ss_cold (extracted, signoff,
       field_gap)
     - No bench holds VOUT up with the loop dead; the start-up latch fires only when VOUT
       has fallen
   * - Area against the plan's 0.15 mm2
     - about 0.17 mm2 (estimate)
     - The blocks other than the core are not drawn
