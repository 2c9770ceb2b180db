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
PRECHARGE_PASSES = 1
# pump gate nodes, stage tap, limiter gate and the rectifier inputs: their period means
# settle with the output
INTERNAL_NETS = ("xip.xrect.v1", "xip.xrect.ga1", "xip.xrect.gb1", "xip.xrect.ga2", "xip.xrect.gb2",
                 "xip.xlim.g", "xip.rf_p", "xip.rf_n")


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


def run_temperatures(lines, kinds):
    return [float(words[3]) for words in lines if words[0] in kinds and len(words) > 3 and words[2] == "temp"]


def check_log(log, lines, corner_temp):
    faults = measure.log_faults(log)
    if faults:
        raise RunError(f"the log shows {faults[0]!r}")
    for kinds, count, temp, what in ((("trim", "tune"), 9, SEARCH_TEMP_C, "a search or the TUNE prediction"),
                                     (("pre",), PRECHARGE_PASSES, corner_temp, "a precharge pass")):
        temperatures = run_temperatures(lines, kinds)
        if len(temperatures) != count:
            raise RunError(f"{len(temperatures)} {' and '.join(kinds)} runs traced, {count} expected")
        wrong = [value for value in temperatures if abs(value - temp) > 0.01]
        if wrong:
            raise RunError(f"{what} ran at {wrong[0]} C, not {temp} C")


def internal_drift(waves, stop):
    """(net, drift in mV) of the inner net whose period mean moves most over the 5 us to stop."""
    time = waves["time"]
    return measure.worst([(net, 1e3 * abs(measure.drift(time, waves[f"v({net})"], stop))) for net in INTERNAL_NETS],
                         "max")


def ip_devices(folder):
    """[(device path, [nets])] of every kit device of the IP instance xip in a run folder."""
    folder = Path(folder)
    cells = netlist.subcircuits((folder / "cells.spice").read_text() + "\n" + (folder / "run.sp").read_text())
    nets, model = netlist.top_instance((folder / "run.sp").read_text(), "xip")
    ports = cells[model][0]
    return netlist.kit_devices(cells, model, "xip", dict(zip(ports, nets)))


def window_nodes(waves, start, stop):
    """{net: voltage within [start, stop]} of every saved node, ground included."""
    time = waves["time"]
    run = (time >= start) & (time <= stop)
    nodes = {name[2:-1]: values[run] for name, values in waves.items() if name.startswith("v(")}
    nodes["0"] = np.zeros(run.sum())
    return nodes


def window_stress(devices, waves, start, stop):
    """Largest voltage across any of the devices within [start, stop], as (value, device, pair)."""
    return measure.stress(devices, window_nodes(waves, start, stop))


def ip_stress(folder, waves, *windows):
    """Largest voltage across any kit device of the IP instance xip, one (value, device, pair)
    for each (start, stop) window; the netlist is read once."""
    devices = ip_devices(folder)
    return [window_stress(devices, waves, start, stop) for start, stop in windows]


def read_run(folder, corner_temp, raw_name):
    """Trace lines, waveforms and the measured window of a checked run folder."""
    folder = Path(folder)
    log_path = folder / "run.log"
    if not log_path.is_file():
        raise RunError(f"{log_path}: missing")
    log = log_path.read_text(errors="replace")
    lines = traces(log)
    check_log(log, lines, corner_temp)

    start = trace_value(lines, "measured", "start")
    stop = trace_value(lines, "measured", "stop")
    waves = raw.read(folder / raw_name)
    time = waves["time"]
    if time[-1] < stop * (1 - 1e-9):
        raise RunError(f"the raw file ends at {time[-1]:.6g} s, the run asked for {stop:.6g} s")
    measured_temp = measure.window_mean(time, waves["v(tc)"], start, stop)
    if abs(measured_temp - corner_temp) > 0.01:
        raise RunError(f"the measured run was at {measured_temp:.2f} C, the corner is at {corner_temp} C")
    return lines, waves, start, stop


def figures(folder, corner_temp, pin_dbm=None):
    """{figure name: value} of one harvest run folder."""
    folder = Path(folder)
    lines, waves, start, stop = read_run(folder, corner_temp, "harvest.raw")
    load_ohm = trace_value(lines, "measured", "load")
    time = waves["time"]

    vout = waves["v(vout)"]
    settled_start = stop - SETTLED_SPAN_S
    mean = measure.settled_mean(time, vout, stop)
    late = measure.window(time, vout, settled_start, stop)
    precharge = float(np.interp(start, time, vout))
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

    internal_net, internal = internal_drift(waves, stop)

    flag = measure.window(time, waves["v(flag)"], settled_start, stop)
    balance = (measure.amplitude(time, waves["v(xip.rf_p)"], window_start, stop)
               / measure.amplitude(time, waves["v(xip.rf_n)"], window_start, stop))

    # stress of the settled state, and over the whole run from the precharged start
    (peak, device, pair), (run_peak, run_device, run_pair) = ip_stress(
        folder, waves, (settled_start, stop), (start, stop))

    return {
        "vout_v": late.max() if limiting else late.min(),
        "vout_mean_v": mean,
        "ripple_mv": 1e3 * (late.max() - late.min()),
        "flag_ratio": float(np.min(flag / late)),
        "drift_mv": 1e3 * abs(measure.drift(time, vout, stop)),
        "internal_drift_mv": internal,
        "internal_drift_net": internal_net,
        "efficiency_pct": 100 * measure.efficiency(mean, load_ohm, available),
        "available_uw": 1e6 * available,
        "stress_v": peak,
        "stress_device": f"{device} {pair[0]} {pair[1]}",
        "stress_run_v": run_peak,
        "stress_run_device": f"{run_device} {run_pair[0]} {run_pair[1]}",
        "balance_ratio": balance,
        "precharge_v": precharge,
        "precharge_error_pct": 100 * precharge_error,
        "trim_code": trace_value(lines, "code", "trim"),
        "tune_code": trace_value(lines, "code", "tune"),
    }


def main(figures_of=figures):
    """Print the figures of the run folder that signoff names, or fail."""
    folder = os.environ.get("SIGNOFF_DIR")
    temp = os.environ.get("SIGNOFF_TEMP")
    if not folder or temp is None:
        print("error: SIGNOFF_DIR and SIGNOFF_TEMP must be set", file=sys.stderr)
        return 2
    pin = os.environ.get("SIGNOFF_PIN_DBM")
    try:
        values = figures_of(folder, float(temp), float(pin) if pin else None)
    except (RunError, raw.RawError, measure.MeasureError, netlist.NetlistError, OSError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    for name, value in values.items():
        if isinstance(value, str):
            print(f"{name.replace('_', ' ')}: {value}")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
