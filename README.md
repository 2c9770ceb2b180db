# LimitPump

LimitPump is a 13.56 MHz RF-to-DC harvester IP in SKY130 for a battery-less industrial
sensor. It turns -12 dBm at a 50 Ohm antenna port into at least 1.0 V on 100 kOhm, keeps its
rail under 1.8 V at full power with a shunt limiter, and raises a power-good flag that
releases the sensor load. The IP has no supply of its own: every block runs from the rail
it makes, and it starts from 0 V.

A board inductor (two halves, one in each leg, Q of 30) and an on-chip capacitive network
boost the antenna voltage. A two-stage modified cross-coupled charge pump rectifies it onto
a 50 pF MIM store. A three-step bank of MIM pairs trims the tank against the MIM corner;
each step is closed by a metal link that is cut by laser at wafer test for the die's code,
so the selection needs no supply and the tank is on tune from the first cycle of a start.
A three-bit TRIM, three pins tied to VOUT or GND, sets the power-good threshold.

## Block diagram

```
          board                   |  lp_harvester
                                  |
 50 Ohm    -- L/2, Q 30 --> ANT_P -+-- lp_vbn --RF_P--> lp_rectifier ------+--> VOUT
 source                           |   C_B, linked     2 stages          |
 (balanced) -- L/2, Q 30 --> ANT_N -+-- bank, C_D --RF_N-->                 +-- lp_storage 50 pF
                                  |                                      +-- lp_limiter (clamp,
                                  |                                      |   RF shunt, swing clamp)
                                  |   VOUT -- lp_bias ---- VREF, NBIAS --+
                                  |   VOUT -- lp_divider -- VDIV --> lp_comparator --> FLAG
                                  |            TRIM[2:0]
```

| Port | Kind | Function |
| --- | --- | --- |
| ANT_P, ANT_N | RF in | Balanced antenna port, after the board inductor |
| VOUT | supply out | Harvested rail |
| FLAG | digital out | High (at VOUT) once VOUT passes the rising threshold |
| TRIM0..2 | static in | Power-good threshold trim, tied to VOUT or GND; code 100 is untrimmed, and open pins hold it |
| GND | ground | Substrate and return |

Wafer test predicts the TUNE code from one measurement of the uncut die (code 7), taken
before any test powers it: VOUT, GND and the TRIM pins held at 0 V, no carrier, 5 to
50 mV a side at 13.56 MHz through 50 Ohm, read from 1 us after the signal starts. From
C7, the capacitance across ANT_P and ANT_N, it cuts the links once:
code = round(311.7 pF / C7 - 16.82), clipped to 0 to 7 (`doc/datasheet.rst`; a die
powered first latches its pump and reads high). At every corner and crossing, at 5 and
at 50 mV a side, the code equals the one that drives the most current into VOUT held at
1.2 V (`tune_rule`, extracted rectifier core; C7 at 5 mV):

| Process and passives | C7 (pF) | TUNE code (links left closed) |
| --- | --- | --- |
| ss_cold, ff_hot_high, tt_high (high C) | 17.63 to 17.67 | 1 (step 0) |
| tt, sf, fs | 15.59 to 15.67 | 3 (steps 0 and 1) |
| ff_hot, ss_cold_low, tt_low (low C) | 13.72 to 13.77 | 6 (steps 1 and 2) |

The code follows the die's MIM more than its transistors, so it is chosen for each die.

## Results

Every figure below comes from `signoff run signoff/limitpump.toml` with the drawn rectifier
core extracted (Magic, capacitance only) in every bench that holds it, and the other blocks
as schematics, at the locked corners: tt (27 C), ss_cold (ss, 0 C, high R and C) and
ff_hot (ff, 70 C, low R and C). Harvest rows are at -12 dBm into 100 kOhm unless marked;
each bench predicts its TUNE code and searches its TRIM code at 27 C.

| Row | Limit | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| vout_typical, vout_extracted (lowest output, last 5 us) | at least 1.0 V | 1.441 V | 1.555 V | 1.264 V |
| flag_asserted (FLAG over VOUT) | at least 0.9 | 0.996 | 0.997 | 0.995 |
| settled_nominal (drift, last 5 us) | at most 5 mV | 0.04 mV | 0.14 mV | 0.03 mV |
| vout_limited (highest output, 0 dBm, 1 MOhm) | at most 1.8 V | 1.547 V | 1.694 V | 1.350 V |
| device_stress (0 dBm, 1 MOhm, settled) | at most 1.98 V | 1.549 V | 1.695 V | 1.405 V |
| settled_limited (0 dBm, 1 MOhm) | at most 5 mV | 0.06 mV | 0.05 mV | 0.02 mV |
| limiter_onset (1 uA) | at least 1.1 V | 1.375 V | 1.515 V | 1.187 V |
| model_agreement (model against the whole circuit) | at most 5 % | 0.25 % | 0.34 % | 0.09 % |
| vout_sigma (model, 30 mismatch samples) | at most 20 mV | 0.76 mV | | |
| pg_rise, after trim | 0.80 to 0.95 V | 0.886 V | 0.861 V | 0.899 V |
| pg_hysteresis, after trim | at least 40 mV | 53.8 mV | 49.7 mV | 62.6 mV |
| flag_low_ramp (FLAG over VOUT, 0.2 to 0.75 V) | at most 0.25 | 0.088 | 0.070 | 0.115 |
| pg_sigma, code 100, 30 samples | at most 25 mV | 15.5 mV | | |
| bias_startup | at most 20 us | 8.96 us | 8.67 us | 10.44 us |
| cold_start (0 V to 1.0 V, -12 dBm) | at most 100 us | 7.30 us | 7.41 us | 8.85 us |
| cold_start_low_power (0 V to FLAG, -15 dBm) | at most 100 us | 29.8 us | 38.7 us | 30.0 us |
| cold_start_flag (output at FLAG, -15 / -12 dBm) | at least 0.80 V | 1.019 / 1.433 V | 0.988 / 1.538 V | 1.083 / 1.254 V |
| step_limited (crest, -12 to 0 dBm, 1 MOhm) | at most 1.8 V | 1.560 V | 1.711 V | 1.363 V |
| step_settled | at most 40 us | 1.40 us | 1.55 us | 1.40 us |
| gap_limited (crest after a 10 / 30 us gap, 0 dBm, 1 MOhm) | at most 1.8 V | 1.586 / 1.599 V | 1.733 / 1.749 V | 1.382 / 1.363 V |
| gap_stress (from the cut to 20 us after the return) | at most 1.98 V | 1.701 / 1.697 V | 1.764 / 1.768 V | 1.620 / 1.551 V |
| gap_flag_rise (output at FLAG's first rise after a 10 / 30 us cut, -12 dBm) | at least 0.80 V | 1.442 / 1.446 V | 1.554 / 1.565 V | 1.263 / 1.258 V |
| quiescent, 1.0 V, no RF | at most 0.5 uA | 0.342 uA | | |
| efficiency_stretch (stretch) | at least 40 % | 33.2 % | | |
| vout_low_power_stretch, -15 dBm (stretch) | at least 1.1 V | 1.131 V | | |

The project's own rows, from the same run:

| Row | Limit | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| step_stress (largest device voltage through the step) | at most 1.98 V | 1.634 V | 1.755 V | 1.494 V |
| internal_settled_* (drift of the pump's inner period means, -12 / 0 dBm) | at most 5 mV | 0.75 / 0.89 mV | 1.60 / 1.83 mV | 0.21 / 0.28 mV |
| gap_flag_held (lowest FLAG over VOUT, 10 us gap, 0 dBm) | at least 0.9 | 0.953 | 0.961 | 0.939 |
| gap_flag_fall (VOUT where FLAG falls, 30 us cut, -12 dBm) | at least 0.75 V | 0.799 V | 0.775 V | 0.794 V |
| gap_flag_up (lowest FLAG over VOUT after its first rise, 10 / 30 us cut, -12 dBm) | at least 0.9 | 0.995 / 0.995 | 0.994 / 0.996 | 0.991 / 0.987 |
| dip_flag_decided (longest FLAG between 0.1 and 0.9 of VOUT, dips either side of the falling threshold) | at most 0.1 us | 0.05 us | 0.08 us | 0.04 us |
| tune_predicted (TUNE cut from the 5 mV reading less the searched code) | 0 | 0 | 0 | 0 |
| tune_tester (the same from the 50 mV reading) | 0 | 0 | 0 | 0 |
| trim_default_code (open TRIM pins) | 4 | 4 | 4 | 4 |
| trim_default_shift (rise, open pins less code 100 tied) | within 5 mV | 0.00 mV | -0.05 mV | 0.00 mV |

After a brown-out FLAG rises again only once the bias has restarted and VREF has settled: after a 10 or 30 us cut at -12 dBm the output is at 1.26 to 1.57 V when it does, 8.4 to 31.3 us after the carrier's return (the datasheet gives each corner). At -15 dBm (tt) the inner drift is 2.95 mV. The verdict is `SIGNOFF PASS`: every locked row
and the project's own rows hold at every corner, and the one stretch row that is missed
(efficiency) is printed and gates nothing. `signoff/pending` lists what is not met outside
the rows or not built yet (the third pump stage, the comparator's current and topology
against the plan and the specification's description, the divider's tracking, the bias's
re-arm and return after a brown-out, the area and others), each with its reason. The crossings of process and temperature, the mismatch
runs and the field gaps outside CI are in `doc/crossings.rst`. The planted circuit faults
are caught: a limiter stack device wired with its gate on VOUT fails limiter_onset at
every corner, and, in the drawn core, the auxiliary capacitors moved onto the gate buses
of their own phase take the core's output to 0.46 to 0.49 V and fail vout_core (its fault
run in `signoff run signoff/lp_rectifier.toml`). The same fault moves the model: in one
run of the model's block runs on the faulty extraction at tt, outside CI and any make
target, the fitted stage drops at the operating swing rose from 0.20 and 0.24 V to 0.64
and 0.73 V, and the model's output at -12 dBm fell from 1.45 to 0.79 V.

The drawn core, `signoff run signoff/lp_rectifier.toml`, is `SIGNOFF PASS`: DRC clean in
Magic and KLayout, LVS matched in netgen, 1,778 fF of extracted wiring, 241.75 x 140.38 um
(33,937 um2). Its own row, the core alone driven at 1.0 V peak differential through C_D
into 100 kOhm and the store, reads 1.507, 1.599 and 1.323 V extracted at tt, ss_cold and
ff_hot (at least 1.2 V). The planted layout fault, MIM units on different plates drawn at
the same-plate spacing, fails DRC.

The extraction costs the whole harvester almost nothing at -12 dBm (both runs of an earlier
state of the circuit, before the swing clamp and the rebuilt comparator):

| Output at -12 dBm, 100 kOhm | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| schematic core (`signoff sim signoff/limitpump.toml harvest`, before the layout key) | 1.437 V | 1.550 V | 1.262 V |
| extracted core (`signoff run signoff/limitpump.toml`) | 1.438 V | 1.551 V | 1.262 V |

A 250 us run of the harvest bench (`make long`, schematic core, before the swing clamp and
the rebuilt comparator; not rerun since) reads the same output as the 40 us run within 1 mV at -12 dBm and 3 mV at 0 dBm at every corner, and a settled stress at
0 dBm that is lower by at most 26 mV (1.838 V at ss_cold), so the 40 us run is settled.

## Model

`limitpump/model.py` predicts the output, the efficiency, the ripple and the output spread
from the input power and the load at one corner, one short function a stage of the signal
path: the source, lp_vbn as a two-port with the rectifier's input admittance closing it,
each pump stage's drop and output resistance, the loads on VOUT (resistor, limiter,
detector, reverse leakage), and scipy's root finders for the point where they meet. Every
parameter comes from block runs of the leaf cells at the same corner, the core extracted
(`limitpump/blocks.py`): the core driven through the board and lp_vbn at four points
about the operating point, the same core and limiter with no RF, the detector, lp_vbn at
the carrier and the store. The command benches `model_fit` (model against the whole
circuit) and `model_spread` (one mismatch sample) run them inside `signoff run`.

At -12 dBm into 100 kOhm the model reads 1.450, 1.564 and 1.271 V where the whole circuit
reads 1.446, 1.558 and 1.272 V (mean output at tt, ss_cold and ff_hot; model_fit in
`signoff run`: 0.26, 0.35 and 0.09 %), and it picks the same TUNE code as the circuit's
prediction at every corner. Over 30 fixed-seed mismatch samples of its block runs at tt its
output spreads by 0.77 mV
(model_spread): the pump's devices are wide and the limiter's stack long. The model is
compared with the transistors on that output only; its other figures (the sweeps, the
ripple, the spread) are predictions, and say so in the datasheet.

The datasheet, `doc/datasheet.rst`, gathers the characteristics with min, typical and max
over the corners, the sweeps of input power and load (`make sweep`, `make loads`) and the
power-good thresholds against temperature (`make pgtemp`).

## Power budget

`make budget` (`benches/power_budget.sp`, tt, -12 dBm into 100 kOhm, extracted core) splits
the available power of the 50 Ohm source. The resistors' shares use their drawn values;
the pump's and the detector's share is what remains of the power into the IP. The table
is from the circuit before the detector's rebuild and was not rerun; the rebuilt detector
draws about 50 nA less at 1.0 V (quiescent 0.342 against 0.395 uA), under 0.1 uW here.

| Where | uW | Share of available |
| --- | --- | --- |
| available at the source | 63.10 | 100.0 % |
| reflected at the antenna port | 2.93 | 4.6 % |
| inductor halves, Q of 30 | 22.40 | 35.5 % |
| tank bank's bias resistors | 0.29 | 0.5 % |
| rectifier inputs' DC returns | 1.79 | 2.8 % |
| RF shunt | 0.00 | 0.0 % |
| swing clamp (shunt and peak diodes) | 0.09 | 0.1 % |
| clamp, at 1.446 V | 6.21 | 9.8 % |
| pump and detector | 8.47 | 13.4 % |
| load, 100 kOhm | 20.91 | 33.1 % |

The board inductor takes the largest share. The clamp, whose onset is 1.375 V at tt,
takes a tenth, and the load keeps a third. The swing clamp, added for the field's return,
takes 0.09 uW here. At ff_hot, -12 dBm, the lowest output is 3 mV under that of the circuit
before the swing clamp and the rebuilt comparator (1.264 against 1.267 V, signoff runs).

## Tools

The project needs ngspice 45, the SKY130 kit under `$PDK_ROOT`, Magic, netgen and KLayout
(for the drawn core's DRC, LVS and extraction), Python 3 with the packages in
`requirements.txt` (gdstk draws the core), GNU make, and `signoff`, the sign-off command
installed on this machine. `signoff run` simulates every bench of a configuration at its
corners and holds each figure to the specification's locked rows; for the drawn core it also
runs DRC, LVS and extraction. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`,
which lists each row and part that is not met or not built yet.

## Use

```
make layout     # draws build/gds/lp_rectifier.gds and doc/lp_rectifier_layout.png
make harvest    # the whole circuit at tt, -12 dBm into 100 kOhm
make test       # pytest, the layout, then signoff run on every configuration in signoff/
make crossings  # block benches, detector events and starts from 0 V at the crossings, outside CI
make gaps       # brown-outs of 5 to 15 us at -12 dBm and an 8 us cut at 0 dBm, 0 dBm gaps at the crossings
make mismatch   # 30 samples of the trimmed detector at each locked corner
make budget     # where the power goes at tt
make sweep      # -15 to 0 dBm: the model at every corner, the transistors at tt
make loads      # 20 kOhm to 1 MOhm at -12 dBm, the same way
make pgtemp     # power-good thresholds at 0, 27 and 70 C
```

`.ci/run` installs the Python packages into `build/venv` and runs `make test`.

A clean-clone `.ci/run` with an empty HOME passed (SIGNOFF PASS on both configurations) in
19 min 9 s on this 8-core machine with nothing else running, and 147 CPU-minutes (user and
system time of the whole run, `/usr/bin/time`), within the aims of 30 minutes on an idle
machine and 200 CPU-minutes. The CPU goes mostly into the whole-circuit runs (harvest, field_gap,
cold_start, power_step; 12 field-gap runs now, three more than before, for the 10 us
brown-out of `gap_flag_rise`) and the model's benches (model_fit runs the whole circuit again
at each corner, model_spread 30 samples of its block runs); `signoff/lp_rectifier.toml` runs
beside it (DRC, LVS, extraction, the core's bench and its two faults). The rebuilt
detector's comparator has 55 kit devices against 29 before; what that adds to the whole-circuit
runs was not measured apart.
The field-gap runs at -12 dBm settle 15 us before the cut, against 30 us at 0 dBm, and look
35 us past the return, since FLAG returns up to 31 us after a 10 us cut at ss_cold.

Of the records outside CI, each 250 us run of `make long`
took about 12 minutes on one core of a shared machine. `make sweep loads` took about 21 minutes:
the model's sweep 14 to 15 minutes a corner (three corners side by side, two ngspice runs
each, 36 points of four to eight core runs), then the transistor sweeps 3.1 minutes (input
power) and 2.8 minutes (loads), six runs side by side, on a machine also running other
benches. `make pgtemp` was not timed; the
other targets were run in pieces and not timed as a whole.

## Layout of the project

| Folder | Contents |
| --- | --- |
| `cells/` | one leaf block a file, and the top `lp_harvester.spice` |
| `benches/` | ngspice decks, one a bench, the board fixture and the search fragments |
| `layout/` | the gdstk script of the rectifier core |
| `limitpump/` | raw reader, measurements, the post scripts, the model with its block runs, command benches and sweeps, gm/ID plots |
| `signoff/` | the configurations, the locked rows and `pending` |
| `crossings/` | the configuration of the crossing corners, run outside CI |
| `sweep/` | the configuration of the model's sweep bench, run outside CI |
| `tests/` | pytest, with own inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, failure notes, crossings, gm/ID curves, layout plot; `doc/results/` the sweeps' tables and plots |
