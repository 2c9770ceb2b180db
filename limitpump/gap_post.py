"""Figures of a field-gap run, from the raw file and log that benches/field_gap.sp leaves."""

import sys

import numpy as np

from limitpump import measure, netlist
from limitpump.harvest_post import (RunError, internal_drift, ip_devices, main, read_run,
                                     trace_value, window_nodes)

# the span that the stress figure covers after the carrier returns
AFTER_RETURN_S = 20e-6
# FLAG counts as up from this share of the output
FLAG_HIGH = 0.9
# VREF is back once its period means stay within this share of the level before the cut
REFERENCE_BAND = 0.02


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


def flag_events(time, vout, flag, cut, stop):
    """FLAG's fall after the cut and its first rise after that fall, both through half of VOUT.

    The rise figures are the output there and the lowest FLAG over output from the rise to
    the end; a rise that falls back through half of VOUT before it reaches 0.9 of it counts
    as a pulse, and the lowest ratio after its start stands.
    """
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    flag = np.asarray(flag, dtype=float)
    ratio = flag / np.maximum(vout, 1e-3)
    half = flag - 0.5 * vout
    fall = first_crossing(time, half, 0.0, cut, -1)
    if fall is None:
        return {"flag_fall": "none after the cut"}
    values = {"flag_fall_v": float(np.interp(fall, time, vout)), "flag_fall_us": 1e6 * (fall - cut)}
    rise = first_crossing(time, half, 0.0, fall, +1)
    if rise is None:
        values["flag_rise"] = "none after the fall"
        return values
    values["flag_rise_v"] = float(np.interp(rise, time, vout))
    values["flag_rise_time_s"] = rise
    up = first_crossing(time, ratio, FLAG_HIGH, rise, +1)
    if up is None:
        values["flag_up_min_ratio"] = float(measure.window(time, ratio, rise, stop).min())
        return values
    edge = measure.window(time, ratio, rise, up)
    if edge.min() < 0.49:
        values["flag_up_min_ratio"] = float(edge.min())
        return values
    # the edge ends where the ratio first stops rising past 0.9
    held = measure.window(time, ratio, up, stop)
    top = int(np.argmax(np.diff(held) < 0)) if np.any(np.diff(held) < 0) else held.size - 1
    values["flag_up_min_ratio"] = float(held[top:].min())
    return values


def reference_return(time, vref, cut, back, stop):
    """VREF's settled level before the cut and the time after the return at which its
    period means last enter +-2 % of it."""
    settled = measure.settled_mean(time, vref, cut)
    centres, means = measure.period_means(time, vref, back, stop)
    values = {"vref_settled_v": settled, "vref_low_v": float(measure.window(time, vref, cut, stop).min())}
    if abs(means[-1] - settled) > REFERENCE_BAND * settled:
        values["vref_return"] = f"not within {100 * REFERENCE_BAND:g} % by the end of the run"
    else:
        values["vref_return_us"] = 1e6 * measure.settle_time(centres, means, settled, REFERENCE_BAND * settled)
    return values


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
    events = flag_events(time, vout, flag, cut, stop)
    rise = events.pop("flag_rise_time_s", None)
    if rise is not None:
        events["flag_return_us"] = 1e6 * (rise - back)
    values.update(events)
    values.update(reference_return(time, waves["v(xip.vref)"], cut, back, stop))
    return values


if __name__ == "__main__":
    sys.exit(main(figures))
