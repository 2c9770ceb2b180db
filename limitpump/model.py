"""LimitPump's harvester model: output voltage, efficiency, ripple and output spread from the
available input power and the load, at one corner.

The signal path, one function a stage:
    source      the board's balanced source, open-circuit peak Vs = sqrt(8 Rs Pav)
    network     inductor halves (Q 30) and lp_vbn, a two-port at the carrier; the rectifier's
                input admittance Yr closes it, which sets the swing A at each input
    pump        stage i adds 2A less its drop:  V_i = V_{i-1} + 2A - (D_i + K_i A) - R_i I_f
    loads       I_f = V/R_load + I_lim(V) + I_det(V) + I_rev(V)
    output      the V where the pump's current meets the loads' (scipy's brentq, nested
                in the swing's own brentq)
    efficiency  V^2 / R_load over Pav
    ripple      (I_f - I_rev) / (2 f C_store): the store alone carries the ripple current
    spread      sigma_V = dV/dD * sqrt(sum sigma_D_i^2), from the stages' drop spread

Every parameter comes from block simulations of the leaf cells at the corner
(limitpump.blocks): the core driven through the tank at known swings into a held output
(drops, output resistances and input admittance), the core with no RF (reverse leakage),
the limiter and the detector on their own, lp_vbn at the carrier, and the store. The core
is the extracted one wherever its layout exists.

Figures from this model: the output, efficiency and ripple of `make sweep` and `make loads`,
and the output sigma of the vout_sigma row (model_spread). The model is compared with the
transistors (the whole circuit with the extracted core) on the output at -12 dBm into
100 kOhm only (model_fit, row model_agreement); at other points it is a prediction.
"""

from dataclasses import dataclass, field, replace

import numpy as np
from scipy.optimize import brentq

CARRIER_HZ = 13.56e6
OMEGA = 2 * np.pi * CARRIER_HZ
# the swing is sought up to here; the limiter holds the inputs well below it
MAX_SWING_V = 3.0


class ModelError(Exception):
    """A point the model can't solve."""


# board, as benches/board.sp builds it
@dataclass(frozen=True)
class Board:
    source_ohm: float = 50.0
    lhalf: float = 5e-6
    qind: float = 30.0


def available_power(pin_dbm):
    return 1e-3 * 10 ** (pin_dbm / 10)


def source_amplitude(p_available, source_ohm):
    """Open-circuit differential peak of a source of p_available into a matched load."""
    return np.sqrt(8 * source_ohm * p_available)


def series_impedance(board):
    """Source resistance and both inductor halves with their loss."""
    inductor = 2 * board.lhalf
    return board.source_ohm + OMEGA * inductor / board.qind + 1j * OMEGA * inductor


# --- network --------------------------------------------------------------------------

@dataclass
class Network:
    """lp_vbn at the carrier, differential: port 1 the antenna pins, port 2 RF_P-RF_N.
    y11 for each TUNE code, in siemens; the store's capacitance in farads."""
    y11: list
    y12: complex
    y21: complex
    y22: complex
    store: float


def source_for_swing(network, code, z_series, y_rect, swing):
    """Complex open-circuit source voltage that puts swing (peak, each input) on the rectifier."""
    v_rf = 2 * swing
    v_ant = -(network.y22 + y_rect) * v_rf / network.y21
    i_ant = network.y11[code] * v_ant + network.y12 * v_rf
    return v_ant + z_series * i_ant


# --- rectifier input admittance --------------------------------------------------------

@dataclass
class Admittance:
    """Differential input admittance Yr = G + j w C, each linear in swing and current:
    G from power balance, G = 2 P / (2A)^2."""
    g: tuple   # (G0, dG/dA, dG/dI) at A0, I0
    c: tuple   # (C0, dC/dA, dC/dI)
    a0: float
    i0: float

    def __call__(self, swing, current):
        da, di = swing - self.a0, current - self.i0
        g = self.g[0] + self.g[1] * da + self.g[2] * di
        c = self.c[0] + self.c[1] * da + self.c[2] * di
        return max(g, 0.0) + 1j * OMEGA * max(c, 0.0)


# --- pump -----------------------------------------------------------------------------

@dataclass
class Stage:
    """One pump stage: drop D + K A, output resistance R, drop spread sigma (mismatch)."""
    drop: float
    per_swing: float
    rout: float
    sigma: float = 0.0

    def step(self, swing, current):
        return 2 * swing - (self.drop + self.per_swing * swing) - self.rout * current


def pump_output(stages, swing, current):
    """Output of the stages in series at a forward current."""
    return sum(stage.step(swing, current) for stage in stages)


def pump_current(stages, swing, vout):
    """Forward current that the stages deliver into vout; negative where vout is above the
    open-circuit output."""
    open_circuit = pump_output(stages, swing, 0.0)
    return (open_circuit - vout) / sum(stage.rout for stage in stages)


# --- loads on VOUT ----------------------------------------------------------------------

@dataclass
class Curve:
    """A current against VOUT, sampled; linear between samples, held flat outside them."""
    volts: np.ndarray
    amps: np.ndarray

    def __call__(self, vout):
        return float(np.interp(vout, self.volts, self.amps))


@dataclass
class Loads:
    limiter: Curve
    detector: Curve
    reverse: Curve

    def current(self, vout, rload):
        return vout / rload + self.limiter(vout) + self.detector(vout) + self.reverse(vout)


# --- the corner's parameters and the solution -------------------------------------------

@dataclass
class Parameters:
    corner: str
    code: int
    network: Network
    admittance: Admittance
    stages: list
    loads: Loads
    board: Board = field(default_factory=Board)


@dataclass
class Point:
    pin_dbm: float
    rload: float
    vout: float
    swing: float
    current: float       # into the loads on VOUT, leakage included
    efficiency: float
    ripple: float
    sigma: float


def swing_at(params, p_available, vout):
    """Swing at which the network, driven at p_available, meets the rectifier's admittance
    while the rectifier delivers into vout."""
    target = source_amplitude(p_available, params.board.source_ohm)
    z_series = series_impedance(params.board)

    def mismatch(swing):
        current = max(pump_current(params.stages, swing, vout), 0.0)
        y_rect = params.admittance(swing, current)
        return abs(source_for_swing(params.network, params.code, z_series, y_rect, swing)) - target

    # the network boosts the source many times; the first crossing on a scan is the root
    scan = np.linspace(1e-3, MAX_SWING_V, 200)
    values = [mismatch(swing) for swing in scan]
    for k in range(len(scan) - 1):
        if values[k] <= 0 < values[k + 1]:
            return brentq(mismatch, scan[k], scan[k + 1], xtol=1e-7)
    raise ModelError(f"no swing up to {MAX_SWING_V} V meets the source at {vout:.3f} V")


def settled_output(params, p_available, rload, vmin=0.05, vmax=2.5, xtol=1e-7):
    """The output at which the pump's current, at the swing the network gives, meets the loads'."""
    def surplus(vout):
        swing = swing_at(params, p_available, vout)
        return pump_current(params.stages, swing, vout) - params.loads.current(vout, rload)

    if surplus(vmin) < 0 or surplus(vmax) > 0:
        raise ModelError(f"no output between {vmin} and {vmax} V at {p_available:.4g} W into {rload:g} Ohm")
    return brentq(surplus, vmin, vmax, xtol=xtol)


def solve(params, pin_dbm, rload):
    """The settled operating point at pin_dbm into rload."""
    p_available = available_power(pin_dbm)
    vout = settled_output(params, p_available, rload)
    swing = swing_at(params, p_available, vout)
    current = params.loads.current(vout, rload)
    return Point(pin_dbm=pin_dbm, rload=rload, vout=vout, swing=swing, current=current,
                 efficiency=vout ** 2 / rload / p_available,
                 ripple=ripple(current - params.loads.reverse(vout), params.network.store),
                 sigma=output_sigma(params, pin_dbm, rload, vout))


def ripple(current, store):
    """Peak-to-peak ripple of a full-wave pump, charged twice a carrier period."""
    return current / (2 * CARRIER_HZ * store)


def output_sigma(params, pin_dbm, rload, vout, step=1e-3):
    """Output spread from the stages' drop spread, through the output's sensitivity to a
    drop shift found by solving again with the drops moved by step."""
    spread = np.sqrt(sum(stage.sigma ** 2 for stage in params.stages))
    if spread == 0:
        return 0.0
    moved = [replace(stage, drop=stage.drop + step, sigma=0.0) for stage in params.stages]
    v_moved = settled_output(replace(params, stages=moved), available_power(pin_dbm), rload, xtol=1e-8)
    per_drop = (v_moved - vout) / (len(params.stages) * step)
    return abs(per_drop) * spread


# --- fits from the block runs -------------------------------------------------------------

def swings_and_currents(points, reverse):
    """Each core run's swing, and its forward current: the output current plus the reverse
    leakage that the run's output level draws back."""
    amps = np.array([p.amp for p in points])
    forward = np.array([p.current + reverse(p.vout) for p in points])
    return amps, forward


def fit_stages(points, reverse):
    """Stage drops and output resistances from the core runs, by least squares of
    2A - (stage step) = D + K A + R I_f for each stage."""
    amps, forward = swings_and_currents(points, reverse)
    steps = [np.array([p.v1 for p in points]), np.array([p.vout - p.v1 for p in points])]
    basis = np.column_stack([np.ones_like(amps), amps, forward])
    stages = []
    for step in steps:
        loss = 2 * amps - step
        (drop, per_swing, rout), *_ = np.linalg.lstsq(basis, loss, rcond=None)
        stages.append(Stage(drop=drop, per_swing=per_swing, rout=rout))
    return stages


def fit_admittance(points, reverse):
    amps, forward = swings_and_currents(points, reverse)
    a0, i0 = amps.mean(), forward.mean()
    basis = np.column_stack([np.ones_like(amps), amps - a0, forward - i0])
    conductance = np.array([2 * p.power / (2 * p.amp) ** 2 for p in points])
    capacitance = np.array([p.admittance.imag / OMEGA for p in points])
    g, *_ = np.linalg.lstsq(basis, conductance, rcond=None)
    c, *_ = np.linalg.lstsq(basis, capacitance, rcond=None)
    return Admittance(g=tuple(g), c=tuple(c), a0=a0, i0=i0)
