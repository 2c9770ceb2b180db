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
