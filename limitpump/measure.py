"""Waveform measurements of the harvest runs."""

import re

import numpy as np

CARRIER_HZ = 13.56e6
PERIOD_S = 1 / CARRIER_HZ
SOURCE_OHM = 50.0
# 27 periods, 1.991 us: whole periods, so the ripple averages out
SETTLED_PERIODS = 27


class MeasureError(Exception):
    """A measurement that can't be made from the data given."""


def _inside(time, start, stop):
    """The window, clipped by rounding only; a window past the data fails."""
    slack = 1e-9 * max(abs(time[-1]), abs(time[0]), 1e-30) if len(time) else 0
    if len(time) < 2 or start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the data")
    return max(start, time[0]), min(stop, time[-1])


def window_mean(time, values, start, stop):
    """Time average of a sampled waveform over [start, stop], trapezoidal."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not stop > start:
        raise MeasureError(f"empty window {start} to {stop}")
    start, stop = _inside(time, start, stop)
    inside = (time > start) & (time < stop)
    edges_time = np.concatenate(([start], time[inside], [stop]))
    edges_value = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return np.trapezoid(edges_value, edges_time) / (stop - start)


def window(time, values, start, stop):
    """Samples of a waveform within [start, stop]."""
    time = np.asarray(time, dtype=float)
    start, stop = _inside(time, start, stop)
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise MeasureError("no sample in the window")
    return np.asarray(values, dtype=float)[inside]


def settled_mean(time, values, stop, periods=SETTLED_PERIODS):
    """Mean over the last whole carrier periods before stop."""
    return window_mean(time, values, stop - periods * PERIOD_S, stop)


def drift(time, values, stop, span=5e-6, periods=SETTLED_PERIODS):
    """Mean over the last periods less the mean over as many periods from stop - span.

    A difference of two samples would read the ripple as drift, so both ends are means
    over whole carrier periods.
    """
    first = window_mean(time, values, stop - span, stop - span + periods * PERIOD_S)
    last = settled_mean(time, values, stop, periods)
    return last - first


def period_means(time, values, start, stop):
    """(centre times, means) of the whole carrier periods from start to stop."""
    count = int(np.floor((stop - start) / PERIOD_S + 1e-9))
    if count < 1:
        raise MeasureError(f"no whole carrier period from {start:.4g} to {stop:.4g} s")
    edges = start + PERIOD_S * np.arange(count + 1)
    means = np.array([window_mean(time, values, left, right) for left, right in zip(edges[:-1], edges[1:])])
    return 0.5 * (edges[:-1] + edges[1:]), means


def settle_time(centres, means, final, band):
    """Time from the first centre to the end of the last period mean outside final +- band; 0 if none."""
    outside = np.flatnonzero(np.abs(np.asarray(means) - final) > band)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    period = centres[1] - centres[0] if len(centres) > 1 else PERIOD_S
    return float(centres[last] + period / 2 - centres[0] + period / 2)


def available_power(pin_dbm):
    """Available power in W of a source rated in dBm."""
    return 1e-3 * 10 ** (pin_dbm / 10)


def average_power(time, voltage, current, start, stop):
    """Mean of v i over the window; positive where the current flows into the load."""
    return window_mean(time, np.asarray(voltage) * np.asarray(current), start, stop)


def rms(time, values, start, stop):
    """Root mean square over the window."""
    return np.sqrt(window_mean(time, np.asarray(values) ** 2, start, stop))


def amplitude(time, values, start, stop):
    """Peak amplitude of the sinusoid in the window, from its rms about the mean."""
    mean = window_mean(time, values, start, stop)
    return np.sqrt(2) * rms(time, np.asarray(values) - mean, start, stop)


def source_available_power(time, open_voltage, start, stop, source_ohm=SOURCE_OHM):
    """Available power of a sinusoidal source from its open-circuit voltage: Vrms^2 / 4 Rs."""
    return rms(time, open_voltage, start, stop) ** 2 / (4 * source_ohm)


def dc_output_power(mean_voltage, load_ohm):
    """DC power into the load resistor."""
    if load_ohm <= 0:
        raise MeasureError(f"load of {load_ohm} Ohm")
    return mean_voltage ** 2 / load_ohm


def efficiency(mean_voltage, load_ohm, available_watt):
    """DC output power over available source power."""
    if available_watt <= 0:
        raise MeasureError(f"available power of {available_watt} W")
    return dc_output_power(mean_voltage, load_ohm) / available_watt


def worst(items, side):
    """The (key, value) pair with the highest value (side 'max') or the lowest ('min')."""
    items = list(items)
    if not items:
        raise MeasureError("nothing to pick the worst of")
    if side not in ("max", "min"):
        raise MeasureError(f"unknown side {side!r}")
    pick = max if side == "max" else min
    return pick(items, key=lambda item: item[1])


def stress(devices, waveforms, start=None, stop=None):
    """Largest voltage between two terminals of any device, as (value, device, pair).

    devices: [(device name, [terminal net names])]; waveforms: {net: array}, with the
    ground net absent or zero. Every net a device touches must be in waveforms.
    """
    pairs = []
    for device, nets in devices:
        for first in range(len(nets)):
            for second in range(first + 1, len(nets)):
                a, b = nets[first], nets[second]
                if a == b:
                    continue
                try:
                    difference = np.abs(waveforms[a] - waveforms[b])
                except KeyError as missing:
                    raise MeasureError(f"net {missing} of {device} has no waveform") from None
                pairs.append(((device, a, b), float(difference.max())))
    (device, a, b), value = worst(pairs, "max")
    return value, device, (a, b)


LOG_FAULTS = re.compile(r"abort|gmin stepping|source stepping|transient op|timestep too small|singular matrix|"
                        r"no convergence|doAnalyses", re.I)


def log_faults(text):
    """Lines of an ngspice log that show an aborted, stepped or transient operating point."""
    return [line.strip() for line in text.splitlines() if LOG_FAULTS.search(line)]
