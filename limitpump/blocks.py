"""Block simulations that set the model's parameters at one corner: the rectifier core driven
through the tank at known swings into a held output, the same core and limiter with no RF,
the detector, lp_vbn at the carrier and the store.

Every run includes the corner's header and netlist that signoff hands a command bench
($SIGNOFF_HEADER, $SIGNOFF_NETLIST), so the core is the extracted one wherever its layout
exists. Every run also holds the same fixture netlist, whatever it analyses: a mismatch
sample draws its devices in netlist order, so the pump, limiter and detector keep one draw
across all the runs of a sample.
"""

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from limitpump import measure, model, raw

CARRIER_HZ = measure.CARRIER_HZ
PERIOD_S = measure.PERIOD_S
# with the DC servo, the core's output current settles to 0.1% within 3 us
CORE_STOP_S = 5e-6
CORE_STEP_S = 0.35e-9
SERVO_OHM = 5e3
NGSPICE_TIMEOUT_S = 900
NETWORK_CODES = range(8)
# the detector's levels, each held until its current settles
DETECTOR_LEVELS = (1.0, 1.2, 1.4, 1.6, 1.8)
DETECTOR_START_S = 25e-6
DETECTOR_HOLD_S = 10e-6


class BlockError(Exception):
    """A block run that failed or can't be read."""


def detector_steps():
    """PWL points of the detector's supply: up to 1.0 V in 5 us, a wait for the
    multiplier to start, then a step to each level."""
    points = [(0.0, 0.0), (5e-6, DETECTOR_LEVELS[0]), (DETECTOR_START_S, DETECTOR_LEVELS[0])]
    t = DETECTOR_START_S
    for level in DETECTOR_LEVELS[1:]:
        points += [(t + 0.5e-6, level), (t + 0.5e-6 + DETECTOR_HOLD_S, level)]
        t += 0.5e-6 + DETECTOR_HOLD_S
    return points


def plateau_ends(points):
    return [t1 for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 == v1 and t1 > t0]


# The core is driven through the tank as in the harvester: the board's balanced 50 Ohm
# source, the inductor halves of Q 30 and lp_vbn at the TUNE code. The pump's current
# pulses meet the impedance that the tank gives them at the harmonics, which an ideal drive
# at RF_P and RF_N would short: that drive gave 30% more current at tt.
FIXTURE = """
* as in the harvest decks: without them some mismatch samples took gmin stepping
* for the operating point of the DC sweeps
.options itl1=1000 rshunt=1e13

* core through the tank, output held at vhold
BSP sp 0 V={{rf*vamp/2}}*sin(6.2831853*fin*time)
BSN sn 0 V={{-rf*vamp/2}}*sin(6.2831853*fin*time)
RSP sp lp 25
RSN sn ln 25
LP lp lpr {{lhalf}}
LN ln lnr {{lhalf}}
RLP lpr ANT_P {{6.2831853*fin*lhalf/qind}}
RLN lnr ANT_N {{6.2831853*fin*lhalf/qind}}
XVBN ANT_P ANT_N DP DN 0 lp_vbn tune0={{tune0}} tune1={{tune1}} tune2={{tune2}}
VIP DP RF_P 0
VIN DN RF_N 0
VO VOUT 0 {{vhold}}
XCORE RF_P RF_N VOUT 0 lp_rectifier
* the limiter's RF shunt loads the inputs; its output current is taken apart, on VL
VL VL 0 {{vlim}}
XLIM VL RF_P RF_N 0 lp_limiter

* DC servo of the inputs' common mode, a fixture of these runs only
* The inputs' DC level settles through the core's 0.15 MOhm returns on 77 pF, 12 us,
* from an operating point 50 mV off. A current of 1/(5 kOhm) times the filtered
* difference between the inputs' mean and v1, into each input, cuts that to 0.4 us.
* Settled, it carries nothing; it senses the common mode, so the carrier cancels, and
* two 1.6 MHz poles take the second harmonic down 290 times.
BCM ecm 0 V=(v(RF_P)+v(RF_N))/2-v(xcore.v1)
RCM1 ecm fcm 1k
CCM1 fcm 0 100p
RCM2 fcm gcm 1k
CCM2 gcm 0 100p
GCP RF_P 0 gcm 0 {{1/servo}}
GCN RF_N 0 gcm 0 {{1/servo}}

"""

# after the core, so that its presence leaves the core's draws as they are
DETECTOR = """
* detector: bias, divider at code 100 and comparator, with the flag's inverter
VD dsrc 0 pwl({detector_pwl})
RD dsrc DOUT 100
VDS DOUT ds 0
XDBIAS ds DREF DNB 0 lp_bias
XDDIV ds DDIV DT0 DT1 DT2 0 lp_divider
XDCOMP ds DDIV DREF DNB DFLAG 0 lp_comparator
XDINV DFLAG 0 0 ds ds DFLAGB sky130_fd_sc_hd__inv_1
CDINV DFLAGB 0 5f
RDT0 DT0 0 1
RDT1 DT1 0 1
RDT2 DT2 ds 1
"""

NETWORK = """
* lp_vbn for each code, driven at each port in turn, and the store
{network}
XST ST 0 lp_storage
VST ST 0 dc 0 ac 1
"""

NETWORK_CODE = """XA{code} AP{code} AN{code} RP{code} RN{code} 0 lp_vbn tune0={b0} tune1={b1} tune2={b2}
VAP{code} AP{code} 0 dc 0 ac 0.5
VAN{code} AN{code} 0 dc 0 ac 0.5 180
VRP{code} RP{code} 0 dc 0 ac 0
VRN{code} RN{code} 0 dc 0 ac 0
XB{code} BP{code} BN{code} SP{code} SN{code} 0 lp_vbn tune0={b0} tune1={b1} tune2={b2}
VBP{code} BP{code} 0 dc 0 ac 0
VBN{code} BN{code} 0 dc 0 ac 0
VSP{code} SP{code} 0 dc 0 ac 0.5
VSN{code} SN{code} 0 dc 0 ac 0.5 180
"""


def fixture(detector=False, network=False):
    """The core's fixture, then the detector's, then lp_vbn's; a part left out comes after
    all that a run measures."""
    text = FIXTURE.format()
    if detector or network:
        pwl = " ".join(f"{t:.6g} {v}" for t, v in detector_steps())
        text += DETECTOR.format(detector_pwl=pwl)
    if network:
        text += NETWORK.format(network="".join(NETWORK_CODE.format(code=code, b0=code % 2, b1=code // 2 % 2,
                                                                   b2=code // 4) for code in NETWORK_CODES))
    return text


@dataclass
class Deck:
    header: Path
    netlist: Path
    folder: Path
    board: model.Board = model.Board()

    def run(self, name, control, pin_dbm=-12.0, vhold=1.2, vlim=1.2, code=0, rf=1, detector=False, network=False):
        """Run the fixture with one control section on one thread; return the log."""
        self.folder.mkdir(parents=True, exist_ok=True)
        deck = self.folder / f"{name}.sp"
        params = (f".param pin_dbm={pin_dbm} vhold={vhold} vlim={vlim} rf={rf} fin={CARRIER_HZ}\n"
                  f".param tune0={code % 2} tune1={code // 2 % 2} tune2={code // 4}\n"
                  f".param lhalf={self.board.lhalf} qind={self.board.qind} servo={SERVO_OHM}\n"
                  f".param vamp={{sqrt(8*{self.board.source_ohm}*1e-3*pow(10,pin_dbm/10))}}\n")
        deck.write_text(f"{name}\n.include {Path(self.header).resolve()}\n"
                        f".include {Path(self.netlist).resolve()}\n{params}{fixture(detector, network)}\n"
                        f".control\nset num_threads=1\n{control}\n.endc\n.end\n")
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True,
                                  text=True, timeout=NGSPICE_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise BlockError(f"{deck}: ngspice ran past {NGSPICE_TIMEOUT_S} s") from None
        log = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(log)
        faults = measure.log_faults(log)
        if done.returncode != 0 or faults:
            raise BlockError(f"{deck}: {faults[0] if faults else f'exit {done.returncode}'}")
        return log


def fundamental(time, values, start, stop):
    """Complex amplitude of the carrier component over [start, stop] (whole periods)."""
    run = (time >= start) & (time <= stop)
    t = time[run]
    weight = np.gradient(t)
    phase = np.exp(-2j * np.pi * CARRIER_HZ * t)
    return 2 * np.sum(values[run] * phase * weight) / np.sum(weight)


@dataclass
class CorePoint:
    """The core driven through the tank at pin_dbm into an output held at vout."""
    pin_dbm: float
    vout: float
    code: int
    amp: float            # swing, fundamental peak at each input
    current: float        # DC out of the core's output
    limiter: float        # DC into the limiter's output, held at vout too
    v1: float             # stage-1 output, mean
    power: float          # RF power into both inputs of core and limiter
    admittance: complex   # differential: input current over the RF_P-RF_N voltage
    servo: float          # mean current of the DC servo into each input over the window


def core_point(deck, pin_dbm, vout, code):
    name = f"core_{code}_{pin_dbm:+.1f}_{vout:.3f}"
    deck.run(name, "save v(rf_p) v(rf_n) v(xcore.v1) i(vo) i(vl) i(vip) i(vin) v(gcm)\n"
                   f"tran 0.5n {CORE_STOP_S} 0 {CORE_STEP_S}\nlinearize\nwrite {name}.raw",
             pin_dbm=pin_dbm, vhold=vout, vlim=vout, code=code)
    waves = raw.read(deck.folder / f"{name}.raw")
    time = waves["time"]
    stop = time[-1]
    if stop < CORE_STOP_S * (1 - 1e-9):
        raise BlockError(f"{name}: the run ends at {stop:.4g} s")
    start = stop - measure.SETTLED_PERIODS * PERIOD_S

    def mean(vector):
        return measure.window_mean(time, waves[vector], start, stop)

    into_p, into_n = waves["i(vip)"], waves["i(vin)"]
    power = (measure.average_power(time, waves["v(rf_p)"], into_p, start, stop)
             + measure.average_power(time, waves["v(rf_n)"], into_n, start, stop))
    v_diff = fundamental(time, waves["v(rf_p)"] - waves["v(rf_n)"], start, stop)
    i_diff = fundamental(time, (into_p - into_n) / 2, start, stop)
    return CorePoint(pin_dbm=pin_dbm, vout=vout, code=code, amp=abs(v_diff) / 2,
                     current=mean("i(vo)"), limiter=-mean("i(vl)"), v1=mean("v(xcore.v1)"),
                     power=power, admittance=i_diff / v_diff,
                     servo=abs(mean("v(gcm)")) / SERVO_OHM)


def core_grid(deck, levels, vouts, code):
    return [core_point(deck, pin_dbm, vout, code) for pin_dbm in levels for vout in vouts]


def _sweep(deck, name, source, start, stop, vector, step=0.01, vlim=1.2):
    """A DC sweep of source from start to stop with RF off; vector against the swept
    voltage, in rising order."""
    table = f"{name}.txt"
    step = abs(step) if stop > start else -abs(step)
    deck.run(name, f"set wr_singlescale\nset wr_vecnames\ndc {source} {start} {stop} {step}\n"
                   f"wrdata {table} {vector}", rf=0, vlim=vlim)
    rows = np.loadtxt(deck.folder / table, skiprows=1, ndmin=2)
    if rows.shape[1] != 2 or len(rows) < 2:
        raise BlockError(f"{deck.folder / table}: {rows.shape[1]} columns, 2 expected")
    rows = rows[np.argsort(rows[:, 0])]
    return rows[:, 0], rows[:, 1]


# sweep steps tried in turn; each run's log must be clean
REVERSE_STEPS_V = (0.01, 0.02, 0.005)


def reverse_leakage(deck):
    """Current into the core's output with no RF, against the output voltage; the limiter off.

    Swept up from 0 V. With no RF the cross-coupled pairs have more than one DC state, and
    the leakage at 1.0 V, tt, read 19 to 38 nA in the states that different sweeps found,
    under 1% of the load current at -12 dBm. In about one mismatch sample of thirty the
    sweep's continuation took gmin stepping part-way at 10 mV steps, so a sweep at another
    step follows; none of them is used unless its log is clean."""
    problems = []
    for step in REVERSE_STEPS_V:
        try:
            return _sweep(deck, f"reverse_{1e3 * step:g}mv", "VO", 0.0, 2.0, "-i(VO)", step=step, vlim=0.0)
        except BlockError as problem:
            problems.append(str(problem))
    raise BlockError("; ".join(problems))


def limiter_curve(deck):
    """The limiter's current out of VOUT against VOUT, with RF off."""
    return _sweep(deck, "limiter", "VL", 0.0, 1.9, "-i(VL)")


def detector_curve(deck):
    """Current of the detector at each of DETECTOR_LEVELS (RF off)."""
    points = detector_steps()
    stop = points[-1][0]
    deck.run("detector", f"option method=gear\nsave i(vds)\ntran 20n {stop} 0 50n\nlinearize\n"
                         "write detector.raw", rf=0, detector=True)
    waves = raw.read(deck.folder / "detector.raw")
    time = waves["time"]
    currents = [measure.window_mean(time, waves["i(vds)"], end - 2e-6, end) for end in plateau_ends(points)]
    return np.array(DETECTOR_LEVELS), np.array(currents)


def network(deck):
    """lp_vbn as a differential two-port at the carrier for every code, and the store."""
    vectors = []
    for code in NETWORK_CODES:
        vectors += [f"i(vap{code})", f"i(vrp{code})", f"i(vbp{code})", f"i(vsp{code})"]
    vectors.append("i(vst)")
    prints = "\n".join(f"print {vector}" for vector in vectors)
    log = deck.run("network", f"ac lin 1 {CARRIER_HZ} {CARRIER_HZ}\n{prints}", rf=0, network=True)
    values = _printed_complex(log, vectors)
    # a source's current flows into its + node from outside, so the pin's current is its negative
    return model.Network(
        y11=[-values[f"i(vap{code})"] for code in NETWORK_CODES],
        y21=-np.mean([values[f"i(vrp{code})"] for code in NETWORK_CODES]),
        y12=-np.mean([values[f"i(vbp{code})"] for code in NETWORK_CODES]),
        y22=-np.mean([values[f"i(vsp{code})"] for code in NETWORK_CODES]),
        store=abs(values["i(vst)"].imag) / (2 * np.pi * CARRIER_HZ))


def _printed_complex(log, vectors):
    """{vector: complex} from ngspice's 'print' of a one-point AC analysis."""
    values = {}
    for vector in vectors:
        pattern = re.escape(vector) + r"\s*=\s*([-+0-9.eE]+),\s*([-+0-9.eE]+)"
        found = re.search(pattern, log, re.IGNORECASE)
        if not found:
            raise BlockError(f"no value printed for {vector}")
        values[vector] = complex(float(found.group(1)), float(found.group(2)))
    return values
