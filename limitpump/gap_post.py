"""Figures of a field-gap run, from the raw file and log that benches/field_gap.sp leaves."""

import sys

import numpy as np

from limitpump import measure, netlist
from limitpump.harvest_post import (RunError, internal_drift, ip_devices, main, read_run,
                                     trace_value, window_nodes)

# the span that the stress figure covers after the carrier returns
AFTER_RETURN_S = 20e-6


def first_crossing(time, values, level, start, direction):
    """Time of the first crossing of level after start, falling (-1) or rising (+1); None if none."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(values, dtype=float) - level
    after = np.flatnonzero(time >= start)
    if after.size < 2:
        raise measure.MeasureError(f"no samples after {start:.4g} s")
    sign = above[after] * direction
    crossing = np.flatnonzero((sign[:-1] < 0) & (sign[1:] >= 0))
    if crossing.size == 0:
        return None
    first, second = after[crossing[0]], after[crossing[0] + 1]
    share = -above[first] / (above[second] - above[first])
    return float(time[first] + share * (time[second] - time[first]))


def figures(folder, corner_temp, pin_dbm=None):
    """{figure name: value} of one field-gap run folder."""
    lines, waves, start, stop = read_run(folder, corner_temp, "gap.raw")
    cut = trace_value(lines, "measured", "cut")
    back = trace_value(lines, "measured", "return")
    if not start < cut < back < stop:
        raise RunError(f"cut {cut:.4g} s and return {back:.4g} s must lie inside the run, {start:.4g} to {stop:.4g} s")
    if stop - back < AFTER_RETURN_S * (1 - 1e-6):
        raise RunError(f"the run ends {1e6 * (stop - back):.3g} us after the return, "
                       f"{1e6 * AFTER_RETURN_S:.3g} us are needed")
    time = waves["time"]
    vout = waves["v(vout)"]
    flag = waves["v(flag)"]

    internal_net, internal = internal_drift(waves, cut)
    devices = ip_devices(folder)
    mos = [(name, pins) for name, pins in devices if len(pins) == netlist.TERMINALS["fet"]]
    nodes = window_nodes(waves, cut, back + AFTER_RETURN_S)
    peak, device, pair = measure.stress(devices, nodes)
    mos_peak, mos_device, mos_pair = measure.stress(mos, nodes)

    # FLAG against half of the output: a fall after the cut, a rise after the return
    half = flag - 0.5 * vout
    ratio = measure.window(time, flag, cut, stop) / np.maximum(measure.window(time, vout, cut, stop), 1e-3)
    values = {
        "crest_v": float(measure.window(time, vout, back, stop).max()),
        "gap_low_v": float(measure.window(time, vout, cut, back).min()),
        "before_v": measure.settled_mean(time, vout, cut),
        "before_drift_mv": 1e3 * abs(measure.drift(time, vout, cut)),
        "before_internal_drift_mv": internal,
        "before_internal_drift_net": internal_net,
        "stress_v": peak,
        "stress_device": f"{device} {pair[0]} {pair[1]}",
        "stress_mos_v": mos_peak,
        "stress_mos_device": f"{mos_device} {mos_pair[0]} {mos_pair[1]}",
        "flag_min_ratio": float(ratio.min()),
    }
    fall = first_crossing(time, half, 0.0, cut, -1)
    if fall is None:
        values["flag_fall"] = "none after the cut"
    else:
        values["flag_fall_v"] = float(np.interp(fall, time, vout))
        values["flag_fall_us"] = 1e6 * (fall - cut)
        rise = first_crossing(time, half, 0.0, max(fall, back), +1)
        if rise is None:
            values["flag_return"] = "none after the return"
        else:
            values["flag_return_us"] = 1e6 * (rise - back)
    return values


if __name__ == "__main__":
    sys.exit(main(figures))
