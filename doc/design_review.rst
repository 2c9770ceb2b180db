Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each
finding below has its failing case, its severity, what we changed, and the bench or
test that now covers it. A second set of cases, found later by reading the plan and
the specification, follows in its own table.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The MIM corner (+13.6 % / -12.6 % for a 10 um unit) detunes the tank by 6 to 7 %,
       which takes the ss_cold output under 1.0 V
     - blocker
     - Three-bit TUNE bank in ``lp_vbn``, chosen at 27 C for each process corner as the
       code that drives the most current into the rail held at 1.2 V
     - ``harvest`` at every corner (rows vout_typical, flag_asserted, settled_nominal);
       vout_extracted waits for the drawn core
   * - 2
     - The inductor was sized for a 7.5 kOhm rectifier
     - major
     - We measured the rectifier's input at 17 kOhm and 0.4 to 1.2 pF (differential,
       at 1.0 V swing), and chose 2 x 5 uH, the flat optimum of delivered power for Q = 30
     - ``harvest`` at tt
   * - 3
     - One inductor in one leg drives the rectifier single-ended
     - major
     - The bench splits the inductor into two halves of Q 30
     - ``harvest`` post script prints ``balance_ratio``
   * - 4
     - A trim switch on the divider tap is nearly off at the trip point
     - major
     - VDIV is a fixed tap; trim segments sit at the ground end
     - ``pg_threshold`` prints ``vdiv_lag_mv`` on the 0.2 V/us ramp
   * - 5
     - The model leaves out the limiter and detector loads and the input admittance
     - major
     - The model's loads on VOUT are the limiter's curve, the detector's current and the
       pump's reverse leakage, each from its own block run at the corner; the input
       admittance (conductance from power balance, and capacitance) comes from the core's
       runs, which drive it through the board and lp_vbn; the MIM corner, edge term
       included, enters through lp_vbn's two-port from an AC run at the corner
     - ``model_fit`` at every corner (model_agreement); the 0 dBm points of ``make sweep``
   * - 6
     - An aborted or mistimed run can pass
     - major
     - The post script fails a run whose raw file ends early or is cut, whose log shows
       an abort, gmin or source stepping or a transient operating point, or whose traced
       temperature is wrong; no ``uic``
     - ``tests/test_raw.py``, ``tests/test_post.py``; the temperature check caught the
       searches running at the corner temperature once (``doc/failures.rst``)
   * - 7
     - A drift of two samples reads the ripple
     - minor
     - Drift is a difference of means over 27 carrier periods
     - ``tests/test_measure.py`` (sawtooth with a known ramp, and ripple alone)
   * - 8
     - One precharge value can't be within 10 % at every corner
     - minor
     - A 12 us first pass from below sets the precharge; over 10 % fails the run
     - ``harvest`` post script (``precharge_error_pct``)
   * - 9
     - The start-up figure has no crossing at ff_hot
     - minor
     - The figure is the time after 0.8 V at which the current last enters its band, 0
       if already inside
     - ``bias_start`` at every corner
   * - 10
     - The power-good window closes with 3 mV to spare
     - minor
     - VREF drift budget of 0.5 mV/K
     - ``pg_threshold`` (pg_rise at every corner)
   * - 11
     - The limiter onset overlaps the typical output
     - minor
     - Onset near 1.17 V at ff_hot, 1.37 V at tt
     - ``limiter`` (limiter_onset), ``harvest`` (vout_typical)
   * - 12
     - The efficiency stretch is capped by the limiter
     - minor
     - Printed with its best figure; it gates nothing
     - ``harvest`` (efficiency_stretch)
   * - 13
     - CI time on two cores
     - minor
     - Decks save what they measure; block benches are short
     - CI time in the README

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - Case
     - What we did
     - Covered by
   * - 1
     - At 0 dBm the ripple (up to 150 mV) can take the crest over 1.8 V while the mean
       passes
     - The harvest post script reports ``vout_v`` as the crest of the last 5 us at
       0 dBm and above, and as the trough below, so each row reads its own worst side
     - ``harvest`` (vout_limited)
   * - 2
     - A multiplier that never starts passes the start-up row
     - The band is centred on the running current of a separate solution started in
       the running state; a bias that never reaches it prints a failing figure
     - ``bias_start``
   * - 3
     - The early-flag row is judged only on a slow ramp
     - ``flag_early_ratio`` is the highest over a slow ramp and ramps of 0.2 and
       4 V/us, each from a discharged detector. The case held: the flag rose near
       0.56 V on every ramp, so the comparator now holds the flag low until VREF is
       near its final value
     - ``pg_threshold`` (flag_low_ramp)
   * - 4
     - A cold start from 0 V with every TUNE switch off may stall at low MIM
     - The case held at -15 dBm. ``benches/cold_start.sp``, run by hand for 150 us,
       starts at -12 dBm at all three corners but stalls at 0.44 V (tt) and 0.13 V
       (ff_hot) at -15 dBm. Still open, and listed in ``signoff/pending``
     - ``cold_start`` by hand; not gated yet
   * - 5
     - Grounded-source trim switches give four settings, not eight
     - Each switch is across its own segment, the smallest lowest
     - ``pg_threshold`` trim search prints all eight thresholds

Review of the first circuit
---------------------------

A reviewer who had no part in the first circuit worked start-up, settling, stability and
stress through it on runs of the landed tree. Each case below is its finding, with what we
changed and the bench or row that now covers it. The rows named come from
``signoff/limitpump.toml``; figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 32 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The pump's gate nodes have no DC level of their own: each aux diode only pulls down,
       so the nodes wander from their ``.ic`` for hundreds of us, and at 0 dBm the stage-1
       PMOS gate to drain passed 1.98 V near 90 us
     - blocker
     - A small PMOS diode from each stage output holds each gate node up; the aux diodes
       are 16/0.5, the stage-2 ones in wells of their own. No bench sets an internal node.
       The post script prints the largest drift of the period means of v1, the four gates
       and the limiter's gate
     - ``internal_settled_nominal``, ``internal_settled_limited`` (every corner) and
       ``internal_settled_low_power`` (tt), at most 5 mV; ``device_stress``
   * - 15
     - From 0 V the VOUT-gated TUNE switches hold the tank off tune, and at -15 dBm the
       output stalls at 0.77 V (tt) and 0.13 V (ff_hot)
     - blocker
     - Each bank step is closed by a metal strap, a mask option picked at 27 C for each
       process corner, so the tank is on tune from the first cycle. The change had its own
       review (below)
     - ``cold_start``, ``cold_start_low_power``, ``cold_start_flag`` at every corner
   * - 16
     - The RF shunt conducts during a start, while the inputs still rest near 0 V
     - minor
     - ``cold_start`` prints the shunts' mean power and rms current over the first 20 us.
       In the sign-off run the mean power is under 0.005 uW at every corner and power, and
       the 3 to 35 uA rms is the charging of the shunts' own capacitance, so the shunt
       takes no part of a start
     - ``cold_start`` (printed)
   * - 17
     - The limiter loop's stability through the tank is not shown
     - major
     - ``benches/power_step.sp``: settled at -12 dBm into 1 MOhm, the source stepped to
       0 dBm over 100 ns; it prints the crest, the settling time of the period means and
       the worst device pair during the step
     - ``step_limited``, ``step_settled`` at every corner
   * - 18
     - The start-up bench runs the bias unloaded
     - minor
     - ``bias_start`` loads VREF and NBIAS with the comparator and the divider, and reads
       the multiplier's own current through a sense source
     - ``bias_startup``
   * - 19
     - The runs start 26 % below the final output and judge the precharge 12 us in
     - major
     - A 25 us first pass in the same run sets the store's precharge; the measured run
       starts again from its own operating point, runs 40 us, and the post script judges
       the precharge at t = 0
     - ``harvest`` (``precharge_error_pct``, a run over 10 % is refused)
   * - 20
     - The TUNE search's operating points need gmin stepping at sf, 0 C
     - minor
     - Node hints for the detector and the pump, as shares of the rail; the refusal stays
     - crossings table (``doc/crossings.rst``)
   * - 21
     - At ss transistors, 0 C, res and cap low, the lowest TRIM code trips at 0.926 V
     - minor
     - The divider's range is re-centred (see ``doc/crossings.rst``)
     - crossings table
   * - 22
     - The efficiency is not capped by the limiter, as the pending list said
     - minor
     - A power budget at tt in the README from ``benches/power_budget.sp``; the pending row
       now names the inductor
     - README, ``signoff/pending``

Review of the tuning links and the settled pump
-----------------------------------------------

The answers to findings 14, 15 and the tank's swing changed the architecture: the TUNE
switches became links, the pump's gate nodes got pull-ups, C_D grew to 60 pF and the RF
shunt doubled. A reviewer who had no part in the change read the specification, the plan
and the changed cells and benches, and ran its own cases on three successive states of the
tree. Each finding below is its case, with what we did.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 23
     - The boost capacitor exceeds 1.98 V at 0 dBm, ss_cold: 2.17 V in the first 2 us of
       the precharged run, above 1.98 V until about 26 us; 2.10 V through a step from
       -12 dBm. The rectifier inputs start at the operating point's v1, 0.1 to 0.15 V above
       their final level, and the shunt's drive follows that level. The settled-window
       figure passes
     - blocker
     - The inputs' DC return is 0.15 MOhm, so they settle in about 12 us. ``device_stress``
       stays on the settled state, and the post script prints the whole run's figure too
       (``stress_run_v``). The step's figure is a row of its own, ``step_stress``, met
       since the limiter's band-pass feed-forward (1.94 V at ss_cold); the whole run's
       figure, 2.19 V at ss_cold, stands in ``signoff/pending``
     - ``device_stress``, ``step_stress``
   * - 24
     - Straps picked per process corner are no product: the code follows the MIM corner, so
       tt and tt_low need 3 and 6, and with the wrong code a start at -15 dBm stalls
       (0.49 V at ff_hot, 0.24 V at tt_low with code 3)
     - blocker
     - The links are cut by laser at wafer test, for each die, so the code follows the
       die's own MIM and the selection needs no supply. A die whose links are not cut
       (code 7) is out of tune; the test flow must trim before use
     - every harvest and cold-start row, with the corner's own code
   * - 25
     - The inputs' DC level does not settle in 40 us: loss times settling time is about
       0.3 us, so 1 % of loss means at least 32 us. At 0.45 MOhm RF_P was 18 mV off at
       40 us
     - major
     - 0.15 MOhm: 2.8 % of the available power at -12 dBm, against the plan's 1 %, so the
       inputs settle within the run. RF_P and RF_N are back in the settled rows
     - ``internal_settled_nominal``, ``internal_settled_limited``
   * - 26
     - The stage-2 aux diodes' wells forward-bias to the substrate in a start at 0 dBm:
       the gate nodes dip to -0.65 V at ss_cold, about 0.4 uA for a few us. The schematic
       carries no well diode
     - minor
     - None: the current is small and lasts a few us of a start. The cell's comment now
       says so
     - none
   * - 27
     - The rectifier's estimated wire loads were gone while the harvest still ran its
       schematic
     - minor
     - The harvest rows run on the extracted core
     - ``vout_extracted`` and every harvest row

Found sound on these runs: the output at -12 dBm at tt, ss_cold, ff_hot and ss_cold_low
(1.417 to 1.549 V); starts from 0 V with each corner's own code (1.0 V and FLAG within
10 to 22 us, FLAG rising at 1.01 to 1.06 V of output); a start at 0 dBm from 0 V (tank peak
1.70 V at ss_cold); the stress on the new diodes; the quiescent current.

Review of the harvester through field events
--------------------------------------------

A reviewer who had no part in the design read the sign-off as a design review of the
harvester in a switching field: a carrier that stops and returns, a load that FLAG
releases, and the process and temperature crossings that the specification allows. Its
cases ran on our board fixture (2 x 5 uH, Q 30, balanced 50 Ohm, each corner's own codes,
schematic core). Figures after the fix are from ``signoff run signoff/limitpump.toml``
(extracted core) unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - The tank overstresses when the field returns to a charged store. Settled at 0 dBm
       into 1 MOhm, a 10 us gap: 2.108 V at tt, 2.151 V at ss_cold with the output at
       1.812 V, 2.275 V after 30 us; the limiter's gate G had decayed through the gap and
       the tank rang up within the first microsecond. The pending ``start-stress``
       (2.19 V in the first microsecond of the precharged 0 dBm run) is the same physics
     - blocker
     - A swing clamp in ``lp_limiter``: a 120 um shunt across RF_P and RF_N on a gate H of
       its own, lifted by two lvt peak diodes from the tank's swing within a carrier
       cycle and bled by 8 MOhm; X of the band-pass returns through 0.4 MOhm. After a 10
       and a 30 us gap: device stress 1.701 and 1.697 V at tt, 1.764 and 1.769 V at
       ss_cold, 1.621 and 1.550 V at ff_hot; the output crests at 1.599 V at most at tt
       and 1.749 V at ss_cold. The first microsecond of the precharged 0 dBm run reads
       1.808 V at ss_cold, so ``start-stress`` is closed. The clamp and the swing clamp
       take 9.85 and 0.14 % of the available power at -12 dBm, tt (``make budget``)
     - ``gap_limited``, ``gap_stress`` (field_gap at every corner); harvest
       ``stress_run_v``; ``make gaps`` at the crossings
   * - 29
     - FLAG drops for 2 us on the return from a 10 us gap at 0 dBm, with the output never
       under 1.04 V: HOLD, coupled to VOUT by 0.8 pF, followed the output's fast rise
     - blocker
     - The start-up hold is driven: a release node switched by VREF, a delay node and an
       inverter that drives HOLD; only the release node sees VOUT, through 32 fF. Lowest
       FLAG over output from the cut to the end of the run: 0.970, 0.974 and 0.961 at tt,
       ss_cold and ff_hot
     - ``gap_flag_held`` (field_gap, 10 us at 0 dBm)
   * - 30
     - At the fs_hot crossing the detector has 22.1 mV of hysteresis and an early flag of
       0.90, and in a start from 0 V FLAG is over half the output at 0.1 V; one of 30
       mismatch samples at ff_hot has 34.9 mV. The lvt PMOS loads' off device leaked a
       tenth of the tail at fs and 70 C, and the off pull-up leaked into FLAG
     - major
     - The hysteresis is an NMOS current ratio, switched by a standard-threshold device on
       X, in place of cross-coupled PMOS loads, and the pull-up has a series PMOS that is
       off during the hold. The bias's start-up latch (MS3, L 20) releases before VREF can
       run early at sf and 0 C. fs_hot now reads 77.5 mV and an early flag of 0.163; every
       crossing is inside the rows, and in a start from 0 V at -15 dBm FLAG first rises
       with the output at 0.91 to 1.10 V. Worst of 30 samples: 58.3, 46.5 and 72.4 mV at
       tt, ss_cold and ff_hot
     - ``pg_threshold`` and ``cold_start`` at every crossing, ``make mismatch``
       (``doc/crossings.rst``)
   * - 31
     - The power step came before the rectifier inputs settled, so ``step_stress`` erred
       about 30 mV high
     - minor
     - The step comes at 45 us; the post script prints the inner nets' drift over the
       5 us before it (at most 1.08 mV, at ss_cold)
     - ``step_stress``, ``step_limited``, ``step_settled``
   * - 32
     - The efficiency stretch has no recorded design attempt
     - stretch
     - Not yet: it stands in ``signoff/pending`` (efficiency-stretch) with its best figure
     - ``efficiency_stretch`` (printed)
   * - 33
     - The third pump stage is not built
     - major
     - Not yet: it stands in ``signoff/pending`` (third-stage)
     - none yet
   * - 34
     - FLAG falls 300 mV late when the output discharges through 100 kOhm after a cut: at
       0.50 V at tt, against a falling threshold of 0.80 V. The pull-down and the latch
       ran on the starving bias, and the falling output drove HOLD under ground. A 20 kOhm
       load that FLAG releases settles the output at 0.55 to 0.6 V, so FLAG must drop
       before that
     - blocker
     - Comparator rebuilt: a 1.5/3 input pair, a W/L 1 mirror, a 3 I_U tail, the
       hysteresis current steered into the tail while FLAG is high, and 20 fF from the
       bias's cascode node to VOUT so that VREF does not droop. FLAG now falls at 0.775,
       0.794 and 0.761 V at tt, ss_cold and ff_hot. On the comparator alone, with VDIV
       moving at 0.14 V/us, it trips 41 mV late rising and 29 mV late falling against the
       slow triangle (comparator bench, tt), where the pending ``flag-lag`` read about
       140 mV
     - ``gap_flag_fall`` (field_gap, 30 us cut at -12 dBm)
   * - 35
     - The bias's start-up latch may not re-arm after a partial brown-out; the datasheet
       did not say how long FLAG takes to return
     - minor
     - After a 5 us cut at -12 dBm FLAG returns 1.35, 1.44 and 1.11 us after the carrier
       at tt, ss_cold and ff_hot (``make gaps``), and 13.9, 18.6 and 9.9 us after a 30 us
       cut; the datasheet gives both. No bench holds VOUT up with the loop dead, so
       ``bias-rearm`` stays in ``signoff/pending``
     - field_gap ``flag_return_us``
   * - 36
     - A floating TRIM pin moves the threshold out of the window: the pins charge to 0.62 of
       VOUT and read code 111, 55 mV up at tt
     - minor
     - A keeper on each pin and a MIM unit that picks its side as VOUT rises; a tie
       overrides it. Floating pins read code 100 at the three corners and the eight
       crossings, and the rise moves by at most 0.02 mV
     - ``trim_default_code``, ``trim_default_shift`` (trim_float)
   * - 37
     - Wafer test cannot pick the TUNE code by trial: an uncut die is code 7 and each trial
       cuts a link for good. The netlist's default (every link cut) is the opposite of an
       untrimmed die
     - major
     - Cut once from the unpowered uncut die's capacitance across the pads, 5 to 50 mV a
       side (a powered die latches and reads high); equals the searched code at every
       corner and crossing; every whole-circuit bench uses it. The cells' default is the
       uncut die
     - ``tune_predicted``, ``tune_tester`` (tune_rule); ``cold_start_low_power`` and every harvest row

Review of the detector after the field-event fixes
--------------------------------------------------

After the swing clamp, the rebuilt comparator and bias, the TRIM keepers and the TUNE rule
landed, a reviewer who had no part in the design read the changed cells and benches, and
our board fixture ran the IP through brown-outs of every depth (the carrier cut at
-12 dBm into 100 kOhm for 3 to 15 us, and at 0 dBm for gaps that stop the output just
above or below the falling threshold). One row was added to the lock for it
(gap_flag_rise). Figures after the fix are from ``signoff run signoff/limitpump.toml``
(extracted core) unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 38
     - The hold's release node VLOW follows a return step through its 32 fF, and returns
       from just above the falling threshold were benched at one gap only. At tt a 3.2 us
       cut at 0 dBm into 100 kOhm that stopped the output at 0.795 V left FLAG at 0.86 to
       0.88 of VOUT for 0.14 us
     - minor
     - VLOW resets the hold's timer only while the hold is on, so a return step can no
       longer re-arm it once FLAG is up; only the comparator's own fall re-arms it.
       ``pg_events`` stops the 5 us discharge 3 to 30 mV above and below the output where
       FLAG falls there and returns with tau 0.3 us: FLAG spends at most 0.08 us
       between 0.1 and 0.9 of VOUT at the three corners
     - ``dip_flag_decided`` (pg_events, every corner; at most 0.1 us)
   * - 39
     - The trim range did not reach 0.875 V at ss with low passives (code 000, 0.905 V),
       and tt used code 010, two under the untrimmed code 100
     - major
     - Trim steps of 31 mV at tt and the tap re-centred so that code 100 sits 11 mV over
       0.875 V at tt. Every corner and crossing now picks a code from 001 to 110 and trims
       within 13.5 mV at 27 C; ss_hot_low and ff_cold_high are added to the crossings and
       rise at 0.899 and 0.867 V
     - ``pg_threshold`` at every crossing (``doc/crossings.rst``)
   * - 40
     - FLAG pulses high on the return from a brown-out, below the rising threshold: a
       10 us cut at -12 dBm took the output to 0.24 V and VREF to 0.28 V, and FLAG rose
       at 0.686 V of output with VREF at 0.38 V (field_gap, tt, schematic core), then
       the hold pulled it low again for 17 us
     - blocker
     - The hold is re-armed by the comparator's own fall once FLAG has been up, its timer
       stays reset until the comparator is above again, and it runs only while VREF is
       over 0.93 of its level. FLAG now first rises after a 10 and a 30 us cut at
       1.258 to 1.565 V of output, and stays over 0.987 of it
     - locked ``gap_flag_rise``; ``gap_flag_up`` (field_gap, 10 and 30 us cuts at -12 dBm,
       every corner); ``make gaps`` for 5 to 15 us cuts
   * - 41
     - The comparator's hysteresis is not the cross-coupled positive feedback that the
       specification describes
     - major
     - The comparator is rebuilt: a hysteresis current of 0.23 of the tail is steered
       between the two branches by the comparator's own buffered outputs, so each switch
       is off by the whole swing of its gate. Three cross-coupled forms were built or
       sized and missed at fs, 70 C or at ss and sf, 0 C from 0.75 V
       (``doc/failures.rst``), so ``comparator-topology`` stays in ``signoff/pending``.
       The comparator draws 56 nA at 1.0 V, tt, against 104 nA before
     - every power-good row at every corner and crossing, ``make mismatch``

Found in simulation
-------------------

These changed the plan after both reviews, and no independent review has read them yet.

.. list-table::
   :header-rows: 1
   :widths: 34 36 30

   * - Failing case
     - Change
     - Covered by
   * - At 0 dBm the pump can't absorb the excess, and the tank rang up to 3.3 V across
       the boost capacitance
     - An NMOS shunt across RF_P and RF_N on the limiter's gate; the rectifier inputs
       return to v1 so that the shunt stays off at -12 dBm; C_D raised to 40 pF a side
     - ``harvest`` (device_stress at every corner)
   * - The rectifier's input is near 17 kOhm, not 7.5 kOhm, because the pump wastes
       less than the plan assumed
     - 2 x 5 uH in place of 6 to 7 uH
     - ``harvest`` at every corner
   * - VREF needs 10 us or more to settle once the bias starts near 0.56 V
     - A start-up hold in the comparator (see the second review, case 3)
     - ``pg_threshold`` (flag_low_ramp)
   * - Once the pump's gates settled, the boost capacitor reached 2.05 V at tt and 2.10 V
       at ss_cold at 0 dBm
     - C_D 60 pF a side, and the RF shunt doubled (two 640 um halves); 1.85 V at ss_cold
     - ``device_stress``
   * - With the bank re-centred for the new rectifier, ss_cold picked the end of the range
       and a start at -15 dBm stalled at 0.2 V
     - 51 units of fixed boost capacitance; codes 1, 3, 6 at ss_cold, tt, ff_hot
     - ``cold_start_low_power``
   * - A step to 0 dBm crested 1.795 V at ss_cold, 5 mV under the limit, because the stack
       charged the limiter's gate through 4 MOhm of load
     - Stack devices 8/4 on a 1 MOhm pull-down; the stack draws 73 nA at 1.0 V, tt, over
       the plan's 30 nA, inside the quiescent row
     - ``step_limited``, ``quiescent``
   * - Driven straight at RF_P and RF_N, the core gave 30% more current than in the
       whole circuit, because ideal sources short the harmonics of the pump's pulses
     - The model's core runs drive it through the board's source, the inductor halves
       and lp_vbn, with a DC servo of the inputs' common mode as a fixture
       (``doc/failures.rst``)
     - ``model_fit`` (model_agreement)
   * - Through a step from -12 to 0 dBm the boost capacitor reached 2.04 V at ss_cold
       before the limiter's gate followed VOUT up through its stack
     - A band-pass feed-forward from VOUT to the gate (two 4 pF MIM in series, the middle
       returned to GND); a plain capacitor also slowed the start from 0 V threefold
     - ``power_step`` (step_stress, 1.94 V at ss_cold); ``cold_start``
   * - Trim below the tap gives steps that grow threefold across the range, and the range
       sat high at ss with low resistance
     - The trim segments sit at the VOUT end, shorted by lvt PMOS switches, in even 26 mV
       steps; the plan's grounded-source NMOS switches are gone. Part of the string lies in
       an n-well at VOUT, whose charge cancels most of the tap's lag
     - ``pg_threshold`` at every crossing (``doc/crossings.rst``)
