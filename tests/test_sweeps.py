"""The sweep report: parsing what signoff sim prints, and keeping failures in the tables."""

import pytest

from limitpump import sweeps

PRINTED = """harvest tt pin_dbm=-15.0 rload=100000.0: tsearch=27, frmax=0.99328..0.99405, vout_mean_v=1.1365, efficiency_pct=40.85, ripple_mv=6.2
harvest tt pin_dbm=-12.0 rload=100000.0: vout_mean_v=1.4433, efficiency_pct=33.02
row vout_typical, met on the schematic: 1.41697 V (at least 1)
pg_threshold ss_cold temp=70.0: vrise=0.86604, vfall=0.7759, rise_v=0.86604
"""


def test_printed_points_reads_each_bench_line():
    points = sweeps.printed_points(PRINTED, "harvest")
    assert set(points) == {("tt", (("pin_dbm", -15.0), ("rload", 100000.0))),
                           ("tt", (("pin_dbm", -12.0), ("rload", 100000.0)))}
    figures = points[("tt", (("pin_dbm", -15.0), ("rload", 100000.0)))]
    assert figures["vout_mean_v"] == pytest.approx(1.1365)
    # a range of printed values is no figure
    assert "frmax" not in figures
    pg = sweeps.printed_points(PRINTED, "pg_threshold")
    assert pg[("ss_cold", (("temp", 70.0),))]["vfall"] == pytest.approx(0.7759)


def test_missing_and_failed_points_stay_in_the_rows():
    models = {"tt": {"points": [{"pin_dbm": -12.0, "rload_ohm": 100e3, "vout_v": 1.45, "efficiency_pct": 33.3,
                                 "ripple_mv": 14.3, "status": "solved"},
                                {"pin_dbm": -15.0, "rload_ohm": 100e3, "status": "failed: no swing"}]},
              "ss_cold": None, "ff_hot": {"points": []}}
    transistors = sweeps.transistor_points(PRINTED)
    rows = sweeps.rows_for("power", models, transistors)
    assert len(rows) == 4 * len(sweeps.POWERS_DBM)
    by_key = {(r["source"], r["corner"], r["pin_dbm"]): r for r in rows}
    assert by_key[("model", "tt", -12.0)]["status"] == "solved"
    assert by_key[("model", "tt", -15.0)]["status"].startswith("failed")
    assert by_key[("model", "ss_cold", -12.0)]["status"] == "failed: no model record"
    assert by_key[("model", "ff_hot", 0.0)]["status"] == "failed: no model record"
    assert by_key[("transistors", "tt", -15.0)]["vout_v"] == pytest.approx(1.1365)
    assert by_key[("transistors", "tt", 0.0)]["status"].startswith("failed")


def test_csv_cells_keep_loads_whole():
    assert sweeps._cell(100000.0) == "100000"
    assert sweeps._cell(1.23456789) == "1.2346"
    assert sweeps._cell(None) == ""
