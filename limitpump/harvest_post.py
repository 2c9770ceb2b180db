"""Figures of a harvest run, from the raw file and log that benches/harvest.sp leaves."""

import os
import sys
from pathlib import Path

import numpy as np

from limitpump import measure, netlist, raw

SEARCH_TEMP_C = 27.0
PRECHARGE_LIMIT = 0.10
# at or above this input power the clamp binds, and the crest is the output's worst side
LIMITING_DBM = -6.0
SETTLED_SPAN_S = 5e-6


class RunError(Exception):
    """A run that must not be judged."""


def traces(log):
    """The bench's own 'trace' lines, as lists of words."""
    return [line.split()[1:] for line in log.splitlines() if line.startswith("trace ")]


def trace_value(lines, *keys):
    """The number after the words keys in the one trace line that starts with them."""
    found = [words for words in lines if words[:len(keys)] == list(keys)]
    if len(found) != 1:
        raise RunError(f"{len(found)} trace lines for {' '.join(keys)}")
    return float(found[0][len(keys)])


def check_log(log, lines):
    faults = measure.log_faults(log)
    if faults:
        raise RunError(f"the log shows {faults[0]!r}")
    temperatures = [float(words[3]) for words in lines if words[0] in ("trim", "tune") and words[2] == "temp"]
    if len(temperatures) != 16:
        raise RunError(f"{len(temperatures)} search runs traced, 16 expected")
    wrong = [value for value in temperatures if abs(value - SEARCH_TEMP_C) > 0.01]
    if wrong:
        raise RunError(f"a search ran at {wrong[0]} C, not {SEARCH_TEMP_C} C")


def figures(folder, corner_temp, pin_dbm=None):
    """{figure name: value} of one harvest run folder."""
    folder = Path(folder)
    log_path = folder / "run.log"
    if not log_path.is_file():
        raise RunError(f"{log_path}: missing")
    log = log_path.read_text(errors="replace")
    lines = traces(log)
    check_log(log, lines)

    start = trace_value(lines, "measured", "start")
    stop = trace_value(lines, "measured", "stop")
    load_ohm = trace_value(lines, "measured", "load")
    waves = raw.read(folder / "harvest.raw")
    time = waves["time"]
    if time[-1] < stop * (1 - 1e-9):
        raise RunError(f"the raw file ends at {time[-1]:.6g} s, the run asked for {stop:.6g} s")

    measured_temp = measure.window_mean(time, waves["v(tc)"], start, stop)
    if abs(measured_temp - corner_temp) > 0.01:
        raise RunError(f"the measured run was at {measured_temp:.2f} C, the corner is at {corner_temp} C")

    vout = waves["v(vout)"]
    settled_start = stop - SETTLED_SPAN_S
    mean = measure.settled_mean(time, vout, stop)
    late = measure.window(time, vout, settled_start, stop)
    precharge = measure.settled_mean(time, vout, start)
    precharge_error = abs(precharge - mean) / mean
    if precharge_error > PRECHARGE_LIMIT:
        raise RunError(f"precharge {precharge:.4f} V is {100 * precharge_error:.1f}% from the final {mean:.4f} V")

    window_start = stop - measure.PERIOD_S * measure.SETTLED_PERIODS
    open_voltage = waves["v(sp)"] - waves["v(sn)"]
    available = measure.source_available_power(time, open_voltage, window_start, stop)
    if pin_dbm is not None:
        rated = measure.available_power(pin_dbm)
        if abs(available / rated - 1) > 0.01:
            raise RunError(f"the source gives {available:.4g} W available, {pin_dbm} dBm is {rated:.4g} W")
    limiting = pin_dbm is not None and pin_dbm >= LIMITING_DBM

    flag = measure.window(time, waves["v(flag)"], settled_start, stop)
    balance = (measure.amplitude(time, waves["v(xip.rf_p)"], window_start, stop)
               / measure.amplitude(time, waves["v(xip.rf_n)"], window_start, stop))

    cells = netlist.subcircuits((folder / "cells.spice").read_text() + "\n" + (folder / "run.sp").read_text())
    nets, model = netlist.top_instance((folder / "run.sp").read_text(), "xip")
    ports = cells[model][0]
    devices = netlist.kit_devices(cells, model, "xip", dict(zip(ports, nets)))
    run = (time >= start) & (time <= stop)
    nodes = {name[2:-1]: values[run] for name, values in waves.items() if name.startswith("v(")}
    nodes["0"] = np.zeros(run.sum())
    peak, device, pair = measure.stress(devices, nodes)

    return {
        "vout_v": late.max() if limiting else late.min(),
        "vout_mean_v": mean,
        "ripple_mv": 1e3 * (late.max() - late.min()),
        "flag_ratio": float(np.min(flag / late)),
        "drift_mv": 1e3 * abs(measure.drift(time, vout, stop)),
        "efficiency_pct": 100 * measure.efficiency(mean, load_ohm, available),
        "available_uw": 1e6 * available,
        "stress_v": peak,
        "stress_device": f"{device} {pair[0]} {pair[1]}",
        "balance_ratio": balance,
        "precharge_v": precharge,
        "precharge_error_pct": 100 * precharge_error,
        "trim_code": trace_value(lines, "code", "trim"),
        "tune_code": trace_value(lines, "code", "tune"),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    temp = os.environ.get("SIGNOFF_TEMP")
    if not folder or temp is None:
        print("error: SIGNOFF_DIR and SIGNOFF_TEMP must be set", file=sys.stderr)
        return 2
    pin = os.environ.get("SIGNOFF_PIN_DBM")
    try:
        values = figures(folder, float(temp), float(pin) if pin else None)
    except (RunError, raw.RawError, measure.MeasureError, netlist.NetlistError, OSError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    for name, value in values.items():
        if isinstance(value, str):
            print(f"worst stress pair: {value}")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
