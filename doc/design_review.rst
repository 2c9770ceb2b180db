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
     - Not built yet: the model is a later step and stands in ``signoff/pending``
     - none yet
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
