"""The model's parameters at one corner, from the block runs of limitpump.blocks.

The network, the loads and the TUNE code hold for every operating point. The pump's stages
and the input admittance are linearised about the point sought, from four core runs that
bracket it: input power 1 dB either side, output 60 mV either side.
"""

from dataclasses import dataclass

import numpy as np

from limitpump import blocks, model

# the limiter's 1 uA point; the -12 dBm output lies 40 to 90 mV above it at every corner
ONSET_A = 1e-6
ONSET_OFFSET_V = 0.06
LEVEL_SPAN_DB = 1.0
OUTPUT_SPAN_V = 0.06
# the provisional code and point of the pilot run that picks the TUNE code; the wafer
# test's code search holds the output at 1.2 V
PILOT_CODE = 3
PILOT_DBM = -12.0
SEARCH_VOUT_V = 1.2


@dataclass
class Base:
    """What holds at every operating point of the corner."""
    network: model.Network
    loads: model.Loads
    onset: float
    pilot: blocks.CorePoint
    code: int


def onset(curve):
    above = np.nonzero(curve.amps >= ONSET_A)[0]
    if len(above) == 0 or above[0] == 0:
        raise blocks.BlockError("the limiter's curve never crosses 1 uA inside its sweep")
    k = above[0]
    return float(np.interp(ONSET_A, curve.amps[k - 1:k + 1], curve.volts[k - 1:k + 1]))


def tune_code(network, board, y_rect):
    """The code that puts the largest swing on a rectifier of admittance y_rect: the optimum
    that the wafer test's prediction from the uncut die aims at."""
    z_series = model.series_impedance(board)
    gains = [abs(model.source_for_swing(network, code, z_series, y_rect, 1.0)) for code in range(len(network.y11))]
    return int(np.argmin(gains))


def base(deck):
    network = blocks.network(deck)
    limiter = model.Curve(*blocks.limiter_curve(deck))
    reverse = model.Curve(*blocks.reverse_leakage(deck))
    detector = model.Curve(*blocks.detector_curve(deck))
    pilot = blocks.core_point(deck, PILOT_DBM, SEARCH_VOUT_V, PILOT_CODE)
    return Base(network=network, loads=model.Loads(limiter=limiter, detector=detector, reverse=reverse),
                onset=onset(limiter), pilot=pilot, code=tune_code(network, deck.board, pilot.admittance))


def local(deck, corner, found, pin_dbm, vcentre):
    """Parameters linearised about pin_dbm and vcentre, and the four core runs."""
    levels = (pin_dbm - LEVEL_SPAN_DB, pin_dbm + LEVEL_SPAN_DB)
    vouts = (vcentre - OUTPUT_SPAN_V, vcentre + OUTPUT_SPAN_V)
    points = blocks.core_grid(deck, levels, vouts, found.code)
    reverse = found.loads.reverse
    params = model.Parameters(corner=corner, code=found.code, network=found.network,
                              admittance=model.fit_admittance(points, reverse),
                              stages=model.fit_stages(points, reverse), loads=found.loads, board=deck.board)
    return params, points


def parameters(deck, corner, pin_dbm=-12.0):
    """Parameters about the -12 dBm point, its output taken above the limiter's onset."""
    found = base(deck)
    params, points = local(deck, corner, found, pin_dbm, found.onset + ONSET_OFFSET_V)
    return params, found, points
