# ============================================================================
# test_wire_loads.py  estimated wire loads of a leaf-cell netlist
# ============================================================================
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "tools"))
import wire_loads  # noqa: E402


def loads(text):
    return [line for line in text.splitlines() if line.startswith("Cw")]


def test_ports_and_inner_nets():
    out = wire_loads.add_loads((CASES / "wire_loads_cell.spice").read_text())
    assert loads(out) == ["Cw1 INN VSS 5f m=1", "Cw2 INP VSS 5f m=1", "Cw3 OUT VSS 5f m=1",
                          "Cw4 mid VSS 2f m=1", "Cw5 tail VSS 2f m=1"]
    lines = out.splitlines()
    assert lines.index("Cw5 tail VSS 2f m=1") + 1 == lines.index("**.ends")
    assert "*+ VDD VSS" in lines


def test_unknown_line_fails():
    text = (CASES / "wire_loads_cell.spice").read_text().replace("XC1", "VC1")
    with pytest.raises(wire_loads.NetlistError):
        wire_loads.add_loads(text)


def test_missing_subcircuit_fails():
    text = (CASES / "wire_loads_cell.spice").read_text().replace("**.ends", "")
    with pytest.raises(wire_loads.NetlistError):
        wire_loads.add_loads(text)
