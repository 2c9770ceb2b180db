from pathlib import Path

import pytest

from limitpump import netlist

CASES = Path(__file__).parent / "cases"


def test_flatten_two_levels():
    cells = netlist.subcircuits((CASES / "hierarchy.spice").read_text())
    devices = dict(netlist.kit_devices(cells, "outer", "xip", {"in": "ant", "out": "vout", "gnd": "0"}))
    assert devices["xip.x1.xm1"] == ["ant", "xip.mid", "0", "0"]
    assert devices["xip.x2.xm1"] == ["xip.mid", "vout", "0", "0"]
    assert devices["xip.x2.xc1"] == ["xip.mid", "xip.x2.n1"]
    assert devices["xip.x1.xr1"] == ["xip.x1.n1", "0", "0"]
    assert len(devices) == 6


def test_unknown_cell_fails():
    cells = netlist.subcircuits(".subckt top A\nX1 A missing_cell\n.ends top\n")
    with pytest.raises(netlist.NetlistError):
        netlist.kit_devices(cells, "top", "x", {"a": "a"})


def test_wrong_port_count_fails():
    text = (CASES / "hierarchy.spice").read_text() + "\n.subckt top A\nX1 A B inner\n.ends top\n"
    with pytest.raises(netlist.NetlistError):
        netlist.kit_devices(netlist.subcircuits(text), "top", "x", {"a": "a"})
