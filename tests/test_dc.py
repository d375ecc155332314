# ============================================================================
# test_dc.py  operating points read back from raw files
# ============================================================================
import pytest

from brelta import dc, measure

# ----------------------------------------------------------------------------
# records in ngspice's ASCII raw layout, written by each test
# ----------------------------------------------------------------------------
NAMES = [("temp-sweep", "temp-sweep"), ("v(vin)", "voltage"), ("v(xdac.n0)", "voltage"),
         ("v(n.xota.xm1.nsg13_lv_pmos#noi)", "voltage"), ("i(vdd)", "current"), ("v(outp)", "voltage")]
POINTS = [[85, 7.4e-4, 0.76, 1e-6, -1.9e-5, 0.540],
          [56, 6.9e-4, 0.77, 2e-6, -1.8e-5, 0.541],
          [27, 6.4e-4, 0.78, 3e-6, -1.7e-5, 0.542]]


def write_raw(path, points=POINTS, values_line="Values:"):
    lines = ["Title: * temperature sweep", "Plotname: DC transfer characteristic", "Flags: real",
             f"No. Variables: {len(NAMES)}", f"No. Points: {len(POINTS)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(NAMES)]
    lines.append(values_line)
    for index, point in enumerate(points):
        lines.append(f" {index}\t{point[0]:.15e}")
        lines += [f"\t{value:.15e}" if isinstance(value, float) else f"\t{value}" for value in point[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def sweep(tmp_path):
    return write_raw(tmp_path / "dc_sweep.raw")


def test_the_last_point_is_read(sweep):
    voltages = dc.last_voltages(sweep)
    assert voltages["vin"] == 6.4e-4
    assert voltages["xdac.n0"] == 0.78
    assert voltages["outp"] == 0.542


def test_inner_nodes_and_currents_are_left_out(sweep):
    voltages = dc.last_voltages(sweep)
    assert sorted(voltages) == ["outp", "vin", "xdac.n0"]


def test_nodeset_lines_name_each_node():
    lines = dc.nodeset_lines({"xdac.n0": 0.78, "vin": -6.4e-4})
    assert lines == [".nodeset v(xdac.n0)=0.78", ".nodeset v(vin)=-0.00064"]


def not_finite(path):
    points = [list(point) for point in POINTS]
    points[-1][1] = "nan"
    return write_raw(path, points)


@pytest.mark.parametrize("make", [
    lambda path: path,
    lambda path: write_raw(path, points=[]),
    not_finite,
    lambda path: write_raw(path, values_line="Binary:"),
], ids=["missing", "short", "not_finite", "binary"])
def test_bad_raw_files_fail(tmp_path, make):
    with pytest.raises(measure.MeasureError):
        dc.last_voltages(make(tmp_path / "bad.raw"))
