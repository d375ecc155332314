# ============================================================================
# test_dc.py  operating points read back from raw files
# ============================================================================
import pytest

from brelta import dc, measure
from conftest import CASES


def test_the_last_point_is_read():
    voltages = dc.last_voltages(CASES / "dc_sweep.raw")
    assert voltages["vin"] == 6.4e-4
    assert voltages["xdac.n0"] == 0.78
    assert voltages["outp"] == 0.542


def test_inner_nodes_and_currents_are_left_out():
    voltages = dc.last_voltages(CASES / "dc_sweep.raw")
    assert sorted(voltages) == ["outp", "vin", "xdac.n0"]


def test_nodeset_lines_name_each_node():
    lines = dc.nodeset_lines({"xdac.n0": 0.78, "vin": -6.4e-4})
    assert lines == [".nodeset v(xdac.n0)=0.78", ".nodeset v(vin)=-0.00064"]


@pytest.mark.parametrize("name", ["missing.raw", "dc_sweep_short.raw", "dc_sweep_not_finite.raw", "dc_sweep_binary.raw"])
def test_bad_raw_files_fail(name):
    with pytest.raises(measure.MeasureError):
        dc.last_voltages(CASES / name)
