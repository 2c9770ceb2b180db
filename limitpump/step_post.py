"""Figures of a power-step run, from the raw file and log that benches/power_step.sp leaves."""

import sys

from limitpump import measure
from limitpump.harvest_post import RunError, internal_drift, ip_stress, main, read_run, trace_value

SETTLE_BAND_V = 5e-3


def figures(folder, corner_temp, pin_dbm=None):
    """{figure name: value} of one power-step run folder."""
    lines, waves, start, stop = read_run(folder, corner_temp, "step.raw")
    step = trace_value(lines, "measured", "step")
    if not start < step < stop:
        raise RunError(f"the step at {step:.4g} s lies outside the run, {start:.4g} to {stop:.4g} s")
    time = waves["time"]
    vout = waves["v(vout)"]

    before = measure.settled_mean(time, vout, step)
    before_drift = measure.drift(time, vout, step)
    internal_net, internal = internal_drift(waves, step)
    final = measure.settled_mean(time, vout, stop)
    centres, means = measure.period_means(time, vout, step, stop)
    settle = measure.settle_time(centres, means, final, SETTLE_BAND_V)
    [(peak, device, pair)] = ip_stress(folder, waves, (step, stop))

    return {
        "crest_v": float(measure.window(time, vout, step, stop).max()),
        "settle_us": 1e6 * settle,
        "before_v": before,
        "before_drift_mv": 1e3 * abs(before_drift),
        "before_internal_drift_mv": internal,
        "before_internal_drift_net": internal_net,
        "final_v": final,
        "stress_v": peak,
        "stress_device": f"{device} {pair[0]} {pair[1]}",
    }


if __name__ == "__main__":
    sys.exit(main(figures))
