import numpy as np
import pytest

from limitpump import gap_post, measure
from test_post import run_folder


def test_first_crossing_both_ways():
    time = np.linspace(0, 2, 20001)
    wave = np.sin(2 * np.pi * time)
    assert gap_post.first_crossing(time, wave, 0.0, 0.1, -1) == pytest.approx(0.5, abs=1e-6)
    assert gap_post.first_crossing(time, wave, 0.0, 0.6, +1) == pytest.approx(1.0, abs=1e-6)
    assert gap_post.first_crossing(time, wave, 0.5, 0.0, +1) == pytest.approx(1 / 12, abs=1e-6)


def test_no_crossing_is_none():
    time = np.linspace(0, 1, 101)
    assert gap_post.first_crossing(time, 1 + 0 * time, 0.0, 0.0, -1) is None


def test_crossing_after_the_data_fails():
    time = np.linspace(0, 1, 101)
    with pytest.raises(measure.MeasureError):
        gap_post.first_crossing(time, time, 0.5, 2.0, +1)


def test_run_without_its_cut_fails(tmp_path):
    folder = run_folder(tmp_path, 40e-6)
    (folder / "harvest.raw").rename(folder / "gap.raw")
    with pytest.raises(gap_post.RunError, match="measured cut"):
        gap_post.figures(folder, 27.0)


def test_return_too_close_to_the_end_fails(tmp_path):
    folder = run_folder(tmp_path, 40e-6)
    (folder / "harvest.raw").rename(folder / "gap.raw")
    with (folder / "run.log").open("a") as log:
        log.write("trace measured cut 10e-6\ntrace measured return 30e-6\n")
    with pytest.raises(gap_post.RunError, match="after the return"):
        gap_post.figures(folder, 27.0)


def brown_out(rise_at, pulse=None):
    """Output down from 1.4 V to 0.3 V and back; FLAG falls at 0.78 V and rises at rise_at,
    with an optional (start, stop) pulse before."""
    time = np.linspace(0, 60e-6, 60001)
    vout = np.where(time < 10e-6, 1.4, 0.3 + 1.1 * np.exp(-(time - 10e-6) / 3e-6))
    back = time >= 25e-6
    vout = np.where(back, 1.4 - (1.4 - vout[np.argmax(back)]) * np.exp(-(time - 25e-6) / 2e-6), vout)
    fallen = np.argmax(vout < 0.78)
    up = np.flatnonzero(back & (vout >= rise_at))[0]
    flag = np.where((np.arange(time.size) < fallen) | (np.arange(time.size) >= up), vout, 0.0)
    if pulse:
        flag = np.where((time >= pulse[0]) & (time < pulse[1]), vout, flag)
    return time, vout, flag


def test_flag_fall_and_rise_read_the_output_there():
    time, vout, flag = brown_out(1.2)
    values = gap_post.flag_events(time, vout, flag, 10e-6, 60e-6)
    assert values["flag_fall_v"] == pytest.approx(0.78, abs=2e-3)
    assert values["flag_rise_v"] == pytest.approx(1.2, abs=2e-3)
    assert values["flag_up_min_ratio"] == pytest.approx(1.0)


def test_flag_pulse_before_the_real_rise_is_caught():
    time, vout, flag = brown_out(1.3, pulse=(26e-6, 27e-6))
    values = gap_post.flag_events(time, vout, flag, 10e-6, 60e-6)
    assert values["flag_rise_v"] == pytest.approx(float(np.interp(26e-6, time, vout)), abs=2e-3)
    assert values["flag_rise_v"] < 0.8
    assert values["flag_up_min_ratio"] == pytest.approx(0.0)


def test_flag_that_never_falls_or_never_returns_has_no_rise():
    time, vout, _ = brown_out(1.2)
    held = gap_post.flag_events(time, vout, vout, 10e-6, 60e-6)
    assert "flag_fall_v" not in held and "flag_rise_v" not in held
    low = gap_post.flag_events(time, vout, np.where(time < 11e-6, vout, 0.0), 10e-6, 60e-6)
    assert "flag_fall_v" in low and "flag_rise_v" not in low


def test_reference_return_time_of_an_exponential():
    time = np.linspace(0, 60e-6, 120001)
    vref = np.where(time < 25e-6, 0.6, 0.6 - 0.3 * np.exp(-(time - 25e-6) / 2e-6))
    values = gap_post.reference_return(time, vref, 10e-6, 25e-6, 60e-6)
    assert values["vref_settled_v"] == pytest.approx(0.6)
    assert values["vref_return_us"] == pytest.approx(2 * np.log(0.3 / 0.012), abs=0.1)


def test_reference_still_low_at_the_end_has_no_return_time():
    time = np.linspace(0, 60e-6, 12001)
    vref = np.where(time < 25e-6, 0.6, 0.5)
    values = gap_post.reference_return(time, vref, 10e-6, 25e-6, 60e-6)
    assert "vref_return_us" not in values and "vref_return" in values


def test_slow_edge_is_not_read_as_a_low_flag():
    time, vout, flag = brown_out(1.2)
    ramp = np.clip((time - 30e-6) / 1e-6, 0, 1)
    late = time >= 30e-6
    slow = np.where(late, vout * np.minimum(1.0, 0.5 + 0.5 * ramp), flag)
    slow[time > 50e-6] *= 0.95
    values = gap_post.flag_events(time, vout, np.where(time < 11e-6, vout, slow * (late | (time < 11e-6))),
                                  10e-6, 60e-6)
    assert values["flag_up_min_ratio"] == pytest.approx(0.95, abs=1e-3)
