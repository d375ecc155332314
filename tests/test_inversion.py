# ============================================================================
# test_inversion.py  design and measured inversion factors
# ============================================================================
import math
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "tools"))
import inversion  # noqa: E402

CURRENT = {"nmos": 800e-9, "pmos": 200e-9}
SLOPE = 1.25


def ekv_sweep(current_per_square, width_over_length, slope=SLOPE, temp_c=27.0):
    """Gate voltage and drain current of the charge-based EKV model in saturation."""
    charge = np.logspace(-5, 1.5, 700)
    thermal = inversion.thermal_voltage(temp_c)
    gate = 0.4 + slope * thermal * (2 * charge + np.log(charge))
    return gate, current_per_square * width_over_length * (charge ** 2 + charge)


def write_sweep(path, scale=1.0):
    columns = []
    for kind in ("nmos", "pmos"):
        for _ in inversion.SWEEP_LENGTHS_UM:
            gate, current = ekv_sweep(scale * CURRENT[kind], inversion.SWEEP_WIDTH_OVER_LENGTH)
            columns += [gate, -current if kind == "pmos" else current]
    np.savetxt(path, np.column_stack(columns))
    return path


# ----------------------------------------------------------------------------
# technology current
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_fit_returns_the_model_current_and_slope(kind):
    gate, current = ekv_sweep(CURRENT[kind], 4)
    slope, value = inversion.fit_sweep(gate, current, 4)
    assert value == pytest.approx(CURRENT[kind], rel=0.02)
    assert slope == pytest.approx(SLOPE, rel=0.01)


def test_fit_divides_by_the_aspect_ratio():
    gate, current = ekv_sweep(CURRENT["nmos"], 8)
    _, value = inversion.fit_sweep(gate, current, 4)
    assert value == pytest.approx(2 * CURRENT["nmos"], rel=0.02)


def test_fit_refuses_a_sweep_that_stays_weak():
    gate, current = ekv_sweep(CURRENT["nmos"], 4)
    keep = current < 1e-7
    with pytest.raises(inversion.InversionError):
        inversion.fit_sweep(gate[keep], current[keep], 4)


def test_technology_current_of_a_record(tmp_path):
    current, fits = inversion.technology_current(write_sweep(tmp_path / "sweep.txt"))
    assert current["nmos"] == pytest.approx(800e-9, rel=0.02)
    assert current["pmos"] == pytest.approx(200e-9, rel=0.02)
    assert len(fits) == 2 * len(inversion.SWEEP_LENGTHS_UM)


def test_a_garbled_sweep_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("0.1 1e-9 x\n")
    with pytest.raises(inversion.InversionError):
        inversion.technology_current(path)
    with pytest.raises(inversion.InversionError, match="no sweep record"):
        inversion.technology_current(tmp_path / "missing.txt")


# ----------------------------------------------------------------------------
# cells and comments
# ----------------------------------------------------------------------------
def test_cell_devices_and_their_comments():
    cell, devices = inversion.read_cell(CASES / "if_pair.spice")
    assert cell == "if_pair"
    by_name = {device.name: device for device in devices}
    assert list(by_name) == ["XMtail", "XM1", "XM2", "XMs", "XMc", "XSw"]
    assert by_name["XM1"].length == pytest.approx(1e-6)
    assert by_name["XM1"].width == pytest.approx(20e-6)
    assert (by_name["XMtail"].design, by_name["XMtail"].compared) == (2.0, True)
    assert (by_name["XMs"].design, by_name["XMs"].condition, by_name["XMs"].compared) == (1.0, "at full scale", False)
    assert (by_name["XSw"].design, by_name["XSw"].condition) == (None, "switch")


@pytest.mark.parametrize("name, message", [("if_bad_comment", "no IF"), ("if_bad_value", "not a number"),
                                           ("if_no_comment", "no sizing comment"), ("missing", "no such cell")])
def test_a_bad_cell_fails(name, message):
    with pytest.raises(inversion.InversionError, match=message):
        inversion.read_cell(CASES / f"{name}.spice")


def test_drawn_cell_devices_and_their_info():
    cell, devices = inversion.read_schematic(CASES / "if_drawn.sch")
    assert cell == "if_drawn"
    by_name = {device.name: device for device in devices}
    assert list(by_name) == ["XMtail", "XM1", "XMs", "XSw"]
    assert (by_name["XM1"].kind, by_name["XM1"].width, by_name["XM1"].length) == ("pmos", pytest.approx(20e-6),
                                                                                   pytest.approx(1e-6))
    assert (by_name["XMtail"].design, by_name["XMtail"].compared) == (2.0, True)
    assert (by_name["XSw"].design, by_name["XSw"].condition, by_name["XSw"].compared) == (0.5, "on", False)


def test_drawn_cell_without_info_fails():
    with pytest.raises(inversion.InversionError, match="no info"):
        inversion.read_schematic(CASES / "if_no_info.sch")


def test_source_prefers_the_drawing(tmp_path):
    assert len(inversion.read_source(CASES, "if_drawn")[1]) == 4
    assert len(inversion.read_source(CASES, "if_pair")[1]) == 6
    (tmp_path / "if_pair.spice").write_text((CASES / "if_pair.spice").read_text())
    (tmp_path / "if_pair.sch").write_text((CASES / "if_drawn.sch").read_text())
    assert len(inversion.read_source(tmp_path, "if_pair")[1]) == 4
    with pytest.raises(inversion.InversionError, match="no such cell"):
        inversion.read_source(tmp_path, "missing")


def test_deck_instances_are_top_level_only():
    assert inversion.deck_instances(CASES / "if_deck.sp", ["if_pair"]) == {"xdut": "if_pair"}


# ----------------------------------------------------------------------------
# operating point
# ----------------------------------------------------------------------------
def rows_of(points):
    _, devices = inversion.read_cell(CASES / "if_pair.spice")
    rows = inversion.measure({"if_pair": devices}, {"xdut": "if_pair"}, points, CURRENT)
    return {row.device.name: row for row in rows}


def test_measured_factors_and_flags():
    points, temp_c = inversion.read_operating_point(CASES / "if_op.log")
    assert temp_c == 27.0
    rows = rows_of(points)
    assert rows["XMtail"].measured == pytest.approx(2.0)
    assert rows["XMtail"].forward == pytest.approx(2.0, rel=0.01)
    assert rows["XM1"].measured == pytest.approx(0.1)
    assert rows["XM2"].ratio == pytest.approx(4.0)
    assert rows["XMc"].ratio == pytest.approx(0.25)
    assert [name for name, row in rows.items() if row.flagged] == ["XM2", "XMc"]
    assert not rows["XMs"].flagged and not rows["XSw"].flagged
    assert not rows["XSw"].saturated and rows["XMtail"].saturated


def test_a_device_turned_off_is_not_flagged(tmp_path):
    text = (CASES / "if_op.log").read_text().replace("xm2.nsg13_lv_pmos[ids] = 1.6000000000e-06",
                                                      "xm2.nsg13_lv_pmos[ids] = 1.0000000000e-18")
    (tmp_path / "op.log").write_text(text)
    rows = rows_of(inversion.read_operating_point(tmp_path / "op.log")[0])
    assert rows["XM2"].off and not rows["XM2"].flagged


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("@n.xdut.xsw", "@n.xdut.xother"), "no operating point printed for xdut.xsw"),
    (lambda text: text + "@n.xdut.xmextra.nsg13_lv_nmos[ids] = 1e-6\n", "no such device"),
    (lambda text: text + "@n.xelse.xm1.nsg13_lv_nmos[ids] = 1e-6\n", "not in a tabled instance"),
    (lambda text: "\n".join(line for line in text.splitlines() if "xm1.nsg13_lv_pmos[gds]" not in line), "no gds"),
])
def test_an_unmatched_device_fails(tmp_path, change, message):
    (tmp_path / "op.log").write_text(change((CASES / "if_op.log").read_text()))
    with pytest.raises(inversion.InversionError, match=message):
        rows_of(inversion.read_operating_point(tmp_path / "op.log")[0])


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("[ids] = 2.0000000000e-06", "[ids] = 2.0e-06x"), "unreadable value"),
    (lambda text: text.replace("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", ""), "temperature"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("@")), "no device parameters"),
])
def test_a_garbled_log_fails(tmp_path, change, message):
    (tmp_path / "op.log").write_text(change((CASES / "if_op.log").read_text()))
    with pytest.raises(inversion.InversionError, match=message):
        inversion.read_operating_point(tmp_path / "op.log")


# ----------------------------------------------------------------------------
# decks and command line
# ----------------------------------------------------------------------------
def test_operating_point_deck_prints_every_device():
    deck = inversion.operating_point_deck(CASES / "if_deck.sp", ["if_pair"], cell_dir=CASES)
    prints = [line for line in deck.splitlines() if line.startswith("print ")]
    assert len(prints) == 6
    assert prints[0].split()[1] == "@n.xdut.xmtail.nsg13_lv_pmos[ids]"
    assert f".include {CASES / 'if_nodesets.inc'}" in deck
    assert deck.count(".control") == 1 and "\nop\n" in deck


def test_sweep_deck_names_every_length():
    deck = inversion.sweep_deck("record.txt")
    assert deck.count("sg13_lv_nmos") == deck.count("sg13_lv_pmos") == len(inversion.SWEEP_LENGTHS_UM)
    assert "wrdata record.txt" in deck


def test_table_command(tmp_path, capsys):
    sweep = write_sweep(tmp_path / "sweep.txt")
    arguments = ["table", "--sweep", str(sweep), "--log", str(CASES / "if_op.log"), "--deck", str(CASES / "if_deck.sp"),
                 "--cell-dir", str(CASES), "--csv", str(tmp_path / "table.csv"), "if_pair"]
    assert inversion.main(arguments) == 0
    out = capsys.readouterr().out
    assert "2 beyond 3x" in out
    assert len((tmp_path / "table.csv").read_text().splitlines()) == 7


def test_table_command_fails_on_a_missing_cell(tmp_path, capsys):
    sweep = write_sweep(tmp_path / "sweep.txt")
    arguments = ["table", "--sweep", str(sweep), "--log", str(CASES / "if_op.log"), "--deck", str(CASES / "if_deck.sp"),
                 "--cell-dir", str(CASES), "if_pair", "if_bad_comment"]
    assert inversion.main(arguments) == 1
    assert "inversion:" in capsys.readouterr().err


def test_spice_numbers():
    assert inversion.spice_number("18.75u") == pytest.approx(18.75e-6)
    assert inversion.spice_number("1meg") == pytest.approx(1e6)
    assert math.isclose(inversion.spice_number("0.13u"), 0.13e-6)
    with pytest.raises(inversion.InversionError):
        inversion.spice_number("abc")
