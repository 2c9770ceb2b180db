from pathlib import Path

import numpy as np
import pytest

from limitpump import harvest_post, raw

CASES = Path(__file__).parent / "cases"
NAMES = ["time", "v(vout)", "v(tc)", "v(sp)", "v(sn)"]


def write_raw(path, table):
    header = (f"Title: test\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
              f"No. Variables: {len(NAMES)}\nNo. Points: {len(table)}\nVariables:\n")
    header += "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(NAMES))
    path.write_bytes(header.encode() + b"Binary:\n" + np.asarray(table, "<f8").tobytes())


def run_folder(tmp_path, stop):
    log = (CASES / "harvest_log_clean.txt").read_text()
    log += "".join(f"trace trim {code} temp 27 threshold 0.9\n" for code in range(8))
    log += "trace tune predicted temp 27 capacitance 1.5e-11 exact 3.1\n"
    log += "trace pre 1 temp 27 level 1.3\n"
    log += "trace code trim 4\ntrace code tune 3\ntrace measured load 100000\ntrace measured start 0\ntrace measured stop 40e-6\n"
    (tmp_path / "run.log").write_text(log)
    time = np.linspace(0, stop, 2001)
    table = np.column_stack([time, 1.3 + 0 * time, 27 + 0 * time, 0 * time, 0 * time])
    write_raw(tmp_path / "harvest.raw", table)
    return tmp_path


def test_short_raw_file_fails(tmp_path):
    folder = run_folder(tmp_path, 30e-6)
    assert raw.read(folder / "harvest.raw")["time"][-1] == pytest.approx(30e-6)
    with pytest.raises(harvest_post.RunError, match="ends at"):
        harvest_post.figures(folder, 27.0)


@pytest.mark.parametrize("old, new, message", [
    ("trace trim 5 temp 27", "trace trim 5 temp 0", "prediction ran at 0.0 C, not 27.0 C"),
    ("tune predicted temp 27", "tune predicted temp 70", "prediction ran at 70.0 C"),
])
def test_search_at_wrong_temperature_fails(tmp_path, old, new, message):
    folder = run_folder(tmp_path, 40e-6)
    text = (folder / "run.log").read_text().replace(old, new)
    (folder / "run.log").write_text(text)
    with pytest.raises(harvest_post.RunError, match=message):
        harvest_post.figures(folder, 27.0)


def test_precharge_pass_at_search_temperature_fails(tmp_path):
    folder = run_folder(tmp_path, 40e-6)
    with pytest.raises(harvest_post.RunError, match="precharge pass ran at 27"):
        harvest_post.figures(folder, 70.0)


def test_missing_precharge_pass_fails(tmp_path):
    folder = run_folder(tmp_path, 40e-6)
    text = (folder / "run.log").read_text().replace("trace pre 1 temp 27 level 1.3\n", "")
    (folder / "run.log").write_text(text)
    with pytest.raises(harvest_post.RunError, match="0 pre runs traced"):
        harvest_post.figures(folder, 27.0)


@pytest.mark.parametrize("case", ["harvest_log_gmin.txt", "harvest_log_abort.txt"])
def test_stepped_or_aborted_log_fails(tmp_path, case):
    folder = run_folder(tmp_path, 40e-6)
    (folder / "run.log").write_text((CASES / case).read_text() + (folder / "run.log").read_text())
    with pytest.raises(harvest_post.RunError, match="the log shows"):
        harvest_post.figures(folder, 27.0)


def test_missing_log_fails(tmp_path):
    with pytest.raises(harvest_post.RunError, match="missing"):
        harvest_post.figures(tmp_path, 27.0)


def test_wrong_corner_temperature_fails(tmp_path):
    folder = run_folder(tmp_path, 40e-6)
    text = (folder / "run.log").read_text().replace("pre 1 temp 27", "pre 1 temp 70")
    (folder / "run.log").write_text(text)
    with pytest.raises(harvest_post.RunError, match="corner is at 70"):
        harvest_post.figures(folder, 70.0)
