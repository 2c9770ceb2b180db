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

RESULTS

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
