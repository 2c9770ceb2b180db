# LimitPump

LimitPump is a 13.56 MHz RF-to-DC harvester IP in SKY130 for a battery-less industrial
sensor. It turns -12 dBm at a 50 Ohm antenna port into at least 1.0 V on 100 kOhm, keeps its
rail under 1.8 V at full power with a shunt limiter, and raises a power-good flag that
releases the sensor load. The IP has no supply of its own: every block runs from the rail
it makes.

A board inductor (two halves, one in each leg, Q of 30) and an on-chip capacitive network
boost the antenna voltage. A two-stage modified cross-coupled charge pump rectifies it onto
a 50 pF MIM store. A three-bit TUNE bank trims the tank against the MIM corner, and a
three-bit TRIM sets the power-good threshold. Both are static pins, tied to VOUT or GND.

## Block diagram

```
          board                 |  lp_harvester
                                |
 50 Ohm   -- L/2, Q 30 --> ANT_P -+-- lp_vbn --RF_P--> lp_rectifier ------+--> VOUT
 source                         |   C_B, TUNE bank   2 stages          |
 (balanced) -- L/2, Q 30 --> ANT_N -+-- C_D ------RF_N-->                    +-- lp_storage 50 pF
                                |   TUNE[2:0]                          +-- lp_limiter (clamp,
                                |                                      |   antenna swing clamp)
                                |   VOUT -- lp_bias ---- VREF, NBIAS --+
                                |   VOUT -- lp_divider -- VDIV --> lp_comparator --> FLAG
                                |            TRIM[2:0]
```

| Port | Kind | Function |
| --- | --- | --- |
| ANT_P, ANT_N | RF in | Balanced antenna port, after the board inductor |
| VOUT | supply out | Harvested rail |
| FLAG | digital out | High (at VOUT) once VOUT passes the rising threshold |
| TRIM0..2 | static in | Power-good threshold trim; code 100 is untrimmed |
| TUNE0..2 | static in | Tank trim; each set bit adds MIM to the tank |
| GND | ground | Substrate and return |

## Results

Every figure below comes from `signoff run signoff/limitpump.toml` on the schematic (no
block is drawn yet), at the locked corners: tt (27 C), ss_cold (ss, 0 C, high R and C) and
ff_hot (ff, 70 C, low R and C). Harvest rows are at -12 dBm into 100 kOhm unless marked.

| Row | Limit | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| vout_typical, vout_extracted (lowest VOUT, last 5 us) | at least 1.0 V | 1.361 V | 1.453 V | 1.193 V |
| flag_asserted (FLAG over VOUT) | at least 0.9 | 0.991 | 0.992 | 0.988 |
| settled_nominal (drift, last 5 us) | at most 5 mV | 0.88 mV | 1.07 mV | 0.02 mV |
| vout_limited (highest VOUT, 0 dBm, 1 MOhm) | at most 1.8 V | 1.525 V | 1.664 V | 1.312 V |
| device_stress (0 dBm, 1 MOhm) | at most 1.98 V | 1.963 V | 1.811 V | 1.820 V |
| settled_limited (0 dBm, 1 MOhm) | at most 5 mV | 0.26 mV | 0.05 mV | 0.83 mV |
| limiter_onset (1 uA) | at least 1.1 V | 1.367 V | 1.513 V | 1.170 V |
| pg_rise, after trim | 0.80 to 0.95 V | 0.877 V | 0.871 V | 0.871 V |
| pg_hysteresis, after trim | at least 40 mV | 83.9 mV | 85.6 mV | 51.5 mV |
| flag_low_ramp (FLAG over VOUT, 0.2 to 0.75 V) | at most 0.25 | 0.112 | 0.098 | 0.196 |
| pg_sigma, code 100, 30 samples | at most 25 mV | 13.3 mV | | |
| bias_startup | at most 20 us | 4.20 us | 5.09 us | 2.39 us |
| quiescent, 1.0 V, no RF | at most 0.5 uA | 0.283 uA | | |
| efficiency_stretch (stretch) | at least 40 % | 29.8 % | | |
| vout_low_power_stretch, -15 dBm (stretch) | at least 1.1 V | 1.123 V | | |

The verdict is `SIGNOFF OPEN`: every binding row that has a bench is met on the schematic,
and what is not built yet stands in `signoff/pending` (the Python model with its
vout_sigma and model_agreement rows, the drawn rectifier core, the planted faults and the
datasheet). The efficiency stretch row is bounded by the limiter, which starts near 1.37 V at
tt and so holds the output near 1.36 V.

The TUNE search picked codes 3, 0 and 6 at tt, ss_cold and ff_hot, and the TRIM search
picked 3, 0 and 5.

## Tools

The project needs ngspice 45, the SKY130 kit under `$PDK_ROOT`, Python 3 with the packages
in `requirements.txt`, GNU make, and `signoff`, the sign-off command installed on this
machine. `signoff run` simulates every bench of `signoff/limitpump.toml` at its corners and
holds each figure to the specification's locked rows. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, which lists each row and part that is not met or not built yet.

## Use

```
make harvest    # the whole circuit at tt, -12 dBm into 100 kOhm
make test       # pytest, then signoff run on every configuration in signoff/
```

`.ci/run` installs the Python packages into `build/venv` and runs `make test`.

A whole `signoff run` took about 4 minutes on 8 cores here, most of it in the nine harvest
runs (about 3 minutes each, one core each).

## Layout of the project

| Folder | Contents |
| --- | --- |
| `cells/` | one leaf block a file, and the top `lp_harvester.spice` |
| `benches/` | ngspice decks, one a bench |
| `limitpump/` | raw reader, measurements, the harvest post script, gm/ID plots |
| `signoff/` | the configuration, the locked rows and `pending` |
| `tests/` | pytest, with own inputs in `tests/cases/` |
| `doc/` | design review, failure notes, gm/ID curves |
