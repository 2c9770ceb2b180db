import numpy as np
import pytest

from limitpump import measure

PERIOD = measure.PERIOD_S


def sine(amplitude, periods=20, points=2000):
    time = np.linspace(0, periods * PERIOD, periods * points + 1)
    return time, amplitude * np.sin(2 * np.pi * measure.CARRIER_HZ * time)


def test_sine_into_resistor():
    time, voltage = sine(2.0)
    current = voltage / 1e3
    power = measure.average_power(time, voltage, current, 0, time[-1])
    # 2 V peak into 1 kOhm is 2 mW, not 4 mW (peak taken as rms) nor 1 mW
    assert power == pytest.approx(2e-3, rel=1e-4)


def test_reversed_current_reads_negative():
    time, voltage = sine(2.0)
    assert measure.average_power(time, voltage, -voltage / 1e3, 0, time[-1]) == pytest.approx(-2e-3, rel=1e-4)


def test_source_available_power():
    # -12 dBm from 50 Ohm: open-circuit peak sqrt(8 Rs P)
    pav = measure.available_power(-12)
    time, open_voltage = sine(np.sqrt(8 * 50 * pav))
    assert measure.source_available_power(time, open_voltage, 0, time[-1]) == pytest.approx(pav, rel=1e-4)
    assert pav == pytest.approx(63.1e-6, rel=1e-3)


def test_amplitude_ignores_offset():
    time, voltage = sine(0.3)
    assert measure.amplitude(time, voltage + 1.2, 0, time[-1]) == pytest.approx(0.3, rel=1e-4)


def test_efficiency():
    # 1.3 V on 100 kOhm is 16.9 uW, 26.8% of 63.1 uW
    assert measure.efficiency(1.3, 100e3, measure.available_power(-12)) == pytest.approx(0.2678, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.efficiency(1.3, 0, 1e-6)


@pytest.mark.parametrize("items", [[("a", 1.0), ("b", 3.0)], [("b", 3.0), ("a", 1.0)]])
def test_worst_both_orders(items):
    assert measure.worst(items, "max") == ("b", 3.0)
    assert measure.worst(items, "min") == ("a", 1.0)


def test_worst_needs_values():
    with pytest.raises(measure.MeasureError):
        measure.worst([], "max")


def sawtooth(slope, ripple=10e-3, stop=40e-6, points_per_period=400):
    time = np.linspace(0, stop, int(stop / PERIOD * points_per_period) + 1)
    phase = (time / PERIOD) % 1.0
    return time, 1.2 + slope * time + ripple * (phase - 0.5)


def test_drift_of_a_ramp_under_ripple():
    time, values = sawtooth(1e3)  # 1 mV/us
    separation = 5e-6 - 27 * PERIOD
    assert measure.drift(time, values, 40e-6) == pytest.approx(1e3 * separation, rel=1e-3)


def test_ripple_alone_is_no_drift():
    time, values = sawtooth(0.0, ripple=20e-3)
    assert abs(measure.drift(time, values, 40e-6)) < 1e-5


def test_window_outside_data_fails():
    time, values = sawtooth(0.0)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, values, 30e-6, 41e-6)


def test_stress_picks_largest_pair():
    time = np.linspace(0, 1, 11)
    nodes = {"0": 0 * time, "a": 1.5 + 0 * time, "b": -0.6 * time, "c": 0.2 + 0 * time}
    devices = [("m1", ["a", "c", "0", "0"]), ("c1", ["a", "b"])]
    value, device, pair = measure.stress(devices, nodes)
    assert (device, pair) == ("c1", ("a", "b"))
    assert value == pytest.approx(2.1)
    reversed_value, reversed_device, _ = measure.stress(devices[::-1], nodes)
    assert (reversed_value, reversed_device) == (value, device)


def test_stress_missing_net_fails():
    with pytest.raises(measure.MeasureError):
        measure.stress([("m1", ["a", "z"])], {"a": np.zeros(3)})


def test_log_faults():
    assert measure.log_faults("Initial Transient Solution\nNo. of Data Rows : 3\n") == []
    assert len(measure.log_faults("Note: Starting dynamic gmin stepping\n")) == 1
    assert len(measure.log_faults("Warning: source stepping failed\n")) == 1
    assert len(measure.log_faults("tran simulation(s) aborted\n")) == 1


def carrier_settling(tau, start=1.0, final=1.5):
    """An exponential approach from start to final, with carrier ripple on top."""
    time = np.arange(0, 40e-6, 1e-9)
    values = final + (start - final) * np.exp(-time / tau) + 0.02 * np.sin(2 * np.pi * measure.CARRIER_HZ * time)
    return time, values


def test_period_means_remove_the_ripple():
    time, values = carrier_settling(1e-3)
    centres, means = measure.period_means(time, values, 10e-6, 12e-6)
    assert len(centres) == 27
    assert np.allclose(means, 1.0 + 0.5 * centres / 1e-3, atol=2e-4)


def test_settle_time_of_an_exponential():
    tau = 4e-6
    time, values = carrier_settling(tau)
    centres, means = measure.period_means(time, values, 0.0, 38e-6)
    settle = measure.settle_time(centres, means, 1.5, 5e-3)
    # 0.5 V to 5 mV: tau ln 100
    assert settle == pytest.approx(tau * np.log(100), abs=2 * measure.PERIOD_S)
    assert measure.settle_time(centres, means, 1.5, 1.0) == 0.0


def test_settle_time_sees_a_late_excursion():
    centres = np.arange(10) * measure.PERIOD_S
    means = np.full(10, 1.5)
    means[7] = 1.51
    assert measure.settle_time(centres, means, 1.5, 5e-3) == pytest.approx(8 * measure.PERIOD_S)
    means[::-1][7] = 1.49
    assert measure.settle_time(centres, means, 1.5, 5e-3) == pytest.approx(8 * measure.PERIOD_S)
