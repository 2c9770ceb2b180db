"""The model_fit command: its whole-circuit deck and its failures."""

from pathlib import Path

import pytest

from limitpump import model_fit


def test_circuit_deck_inlines_the_harvest_bench(tmp_path):
    env = model_fit.Environment(folder=tmp_path, header=Path("h.spice"), netlist=Path("n.spice"), corner="tt",
                                temp=27.0, pin_dbm=-12.0, rload=100e3)
    deck = model_fit.circuit_deck(env)
    lines = deck.splitlines()
    assert lines[1].startswith(".include") and lines[1].endswith("h.spice")
    assert lines[2].startswith(".include") and lines[2].endswith("n.spice")
    # every include of the bench and its fragments is inlined
    assert not any(line.split()[:1] == [".include"] for line in lines[3:])
    assert ".subckt lp_harvester" in deck and "tune_search" not in deck.split(".control", 1)[0]
    assert "write harvest.raw" in deck
    # the row's point comes last, before .end, where it overrides the bench's defaults
    assert lines[-3:] == [".param pin_dbm=-12.0", ".param rload=100000.0", ".end"]


def test_a_missing_corner_fails_the_bench(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert model_fit.main() == 1
    assert "not set" in capsys.readouterr().err


def test_figures_print_as_name_equals_number(capsys):
    assert model_fit.main(lambda: {"vout_error_pct": 0.46, "tune_code_model": 3}) == 0
    assert capsys.readouterr().out.splitlines() == ["vout_error_pct = 0.46", "tune_code_model = 3"]
