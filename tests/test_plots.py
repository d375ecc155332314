# ============================================================================
# test_plots.py  figures read for the datasheet plots
# ============================================================================
import shutil
import sys

import numpy as np
import pytest

from brelta import loop
from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import plots  # noqa: E402
import power  # noqa: E402
import track  # noqa: E402

RUN = CASES / "plots_run"
CONFIG = CASES / "plots_config.toml"


def copy_run(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    return tmp_path / "run"


# ----------------------------------------------------------------------------
# run records
# ----------------------------------------------------------------------------
def test_points_are_ordered_by_corner_and_seed():
    points = plots.read_points(RUN, "offset")
    assert [(corner, seed) for corner, seed, _, _ in points] == [("tt", 1), ("tt", 2), ("ss_hot", 1)]


def test_figures_keep_the_last_value_and_read_meas_lines():
    figures = plots.read_figures("gain_db             =  7.0e+01 at= 10\ngain_db = 71\nnote = failed\n")
    assert figures["gain_db"] == 71
    assert np.isnan(figures["note"])


@pytest.mark.parametrize("bench", ["ota1", "missing"])
def test_a_missing_bench_or_log_fails(tmp_path, bench):
    run = copy_run(tmp_path)
    (run / "spec/ota1/tt/run.log").unlink()
    with pytest.raises(plots.PlotError, match="no log|no runs"):
        plots.read_points(run, bench)


def test_supplies_come_through_the_include():
    assert plots.read_supplies(ROOT / "signoff/brelta.toml") == {"tt": 1.2, "ss_hot": 1.08, "ss_cold": 1.08,
                                                                  "ff_cold": 1.32}
    assert plots.read_supplies(CONFIG) == {}


def test_limits_come_through_the_include():
    assert plots.read_limits(CONFIG, "offset.residual_uv") == [
        ("offset_residual_stretch", "max", 80, True), ("offset_residual", "max", 150, False)]
    assert plots.read_limits(CONFIG, "track.track_error_pct") == [
        ("dc_tracking", "max", 1.0, False), ("dc_tracking_typical", "max", 0.5, False)]
    with pytest.raises(plots.PlotError, match="no such configuration"):
        plots.read_limits(CASES / "missing.toml", "ota1.gain_db")


# ----------------------------------------------------------------------------
# figures of each plot
# ----------------------------------------------------------------------------
def test_gain_swing_takes_both_signs_and_the_rest_point():
    curves = plots.gain_swing(plots.read_points(RUN, "ota1"))
    assert list(curves) == ["tt", "ss_hot"]
    assert curves["tt"] == [(-0.12, 67.0), (0.0, 70.0), (0.06, 69.0), (0.12, 68.0), (0.24, 60.0)]
    assert curves["ss_hot"] == [(-0.12, 64.6), (0.0, 67.4), (0.12, 64.5)]


@pytest.mark.parametrize("old, new, message", [
    ("held_error_mv = 9.8e-05", "held_error_mv = 3", "missed its output swing"),
    ("gain_db = 70\n", "gain_db = failed\n", "not a number"),
])
def test_a_bad_gain_record_fails(tmp_path, old, new, message):
    run = copy_run(tmp_path)
    log = run / "spec/ota1/tt/run.log"
    log.write_text(log.read_text().replace(old, new))
    with pytest.raises(plots.PlotError, match=message):
        plots.gain_swing(plots.read_points(run, "ota1"))


def test_gain_swing_needs_a_swing_point(tmp_path):
    run = copy_run(tmp_path)
    (run / "spec/ota1/ss_hot/run.log").write_text("gain_db = 67.4\n")
    with pytest.raises(plots.PlotError, match="no gain_Nmv_db"):
        plots.gain_swing(plots.read_points(run, "ota1"))


def test_residuals_group_the_seeds_of_each_corner():
    assert plots.residuals(plots.read_points(RUN, "offset")) == {"tt": [12.5, -36.7], "ss_hot": [48.0]}


def test_a_sample_without_its_residual_fails(tmp_path):
    run = copy_run(tmp_path)
    (run / "spec/offset/tt_sample_2/command.log").write_text("bench failed: ngspice failed\n")
    with pytest.raises(plots.PlotError, match="tt_sample_2: no figure residual_uv"):
        plots.residuals(plots.read_points(run, "offset"))


def test_transfer_reads_the_sign_of_each_step():
    assert plots.transfer(plots.read_points(RUN, "track")) == {"tt": [(-0.7, -0.699), (0.5, 0.5012), (0.7, 0.7007)]}


def test_a_track_run_that_stopped_fails(tmp_path):
    run = copy_run(tmp_path)
    (run / "spec/track/tt/command.log").write_text("bench failed: timestep too small\n")
    with pytest.raises(plots.PlotError, match="no mean_plus_N"):
        plots.transfer(plots.read_points(run, "track"))


# ----------------------------------------------------------------------------
# DC steps from their records
# ----------------------------------------------------------------------------
PERIOD = 1 / 256e3
EDGE = 1e-9
DONE_CLOCK = 10


def write_step_record(path, bits, vdd=1.2):
    """A wrdata record of the track deck: reset released at clock 3, CAL_DONE after clock 10, then bits[k] on
    BS through the rising CLK edge of conversion clock k + 1."""
    clocks = DONE_CLOCK + 1 + len(bits) + 2
    held = [1] * (DONE_CLOCK + 1) + list(bits) + [1, 1]
    rows = []
    for clock in range(clocks):
        start = clock * PERIOD
        for instant, high, bit in ((start, 0, held[clock]), (start + EDGE, 1, held[clock]),
                                   (start + PERIOD / 2, 1, held[clock]),
                                   (start + PERIOD / 2 + EDGE, 0, held[min(clock + 1, clocks - 1)])):
            values = {"clk": vdd * high, "rst_n": vdd * (clock >= 3), "bs": vdd * bit,
                      "cal_done": vdd * (instant > (DONE_CLOCK + 0.5) * PERIOD), "vcmo": vdd / 2}
            rows.append(sum(([instant, values.get(name, 0.0)] for name in track.NAMES + track.PROBES), []))
    np.savetxt(path, rows)
    return path


def pattern(ones, period, count):
    return [1 if index % period < ones else 0 for index in range(count)]


def step_run(tmp_path, steps, corner="tt"):
    """A signoff folder of one track run, with a record for each (name, bits) step."""
    folder = tmp_path / "run/spec/track" / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("")
    for name, bits in steps:
        write_step_record(folder / f"track_{name}.txt", bits)
    return tmp_path / "run"


def records_config(tmp_path):
    (tmp_path / "records.toml").write_text('include = "tests/cases/plots_limits.toml"\n\n'
                                           '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
    return tmp_path / "records.toml"


def test_steps_are_read_in_the_track_windows(tmp_path):
    # ones outside each window would move the mean if a window slipped
    plus = [1] * 20 + pattern(3, 4, 180)
    minus = [1] * 22 + pattern(3, 20, 118) + [1] * 5
    run = step_run(tmp_path, [("plus_5", plus), ("minus_7", minus)])
    pairs = plots.step_transfer(run / "spec/track/tt", 1.2)
    assert [level for level, _ in pairs] == [-0.7, 0.5]
    assert [mean for _, mean in pairs] == [pytest.approx(-0.7, abs=1e-12), pytest.approx(0.5, abs=1e-12)]


def test_steps_follow_the_bitstream_not_the_name(tmp_path):
    run = step_run(tmp_path, [("plus_7", [0] * 22 + pattern(1, 4, 118))])
    assert plots.step_transfer(run / "spec/track/tt", 1.2) == [(0.7, pytest.approx(-0.5, abs=1e-12))]


@pytest.mark.parametrize("steps, message", [
    ([], "no track_plus_N"),
    ([("plus_5", [1] * 150)], "of the step's 200 conversion clocks"),
    ([("plus_3", [1] * 200)], "no step to \\+0.3 FS"),
])
def test_bad_step_records_fail(tmp_path, steps, message):
    run = step_run(tmp_path, steps)
    with pytest.raises(plots.PlotError, match=message):
        plots.step_transfer(run / "spec/track/tt", 1.2)


def test_a_garbled_step_record_fails(tmp_path):
    run = step_run(tmp_path, [("plus_5", [1] * 200)])
    (run / "spec/track/tt/track_plus_5.txt").write_text("0 1 2\nnot numbers\n")
    with pytest.raises(plots.PlotError, match="unreadable"):
        plots.step_transfer(run / "spec/track/tt", 1.2)


def test_transfer_is_drawn_from_step_records(tmp_path):
    run = step_run(tmp_path, [("plus_5", [1] * 20 + pattern(3, 4, 180))])
    out = tmp_path / "transfer.png"
    assert plots.main(["transfer", "--records", str(run), "--config", str(records_config(tmp_path)),
                       "--out", str(out)]) == 0
    assert 0 < out.stat().st_size < plots.MAX_PNG_BYTES


def test_step_records_of_an_unknown_corner_or_twice_fail(tmp_path, capsys):
    run = step_run(tmp_path, [("plus_5", [1] * 20 + pattern(3, 4, 180))], corner="nokit_corner")
    out = tmp_path / "transfer.png"
    assert plots.main(["transfer", "--records", str(run), "--config", str(records_config(tmp_path)),
                       "--out", str(out)]) == 1
    other = step_run(tmp_path / "other", [("plus_5", [1] * 20 + pattern(3, 4, 180))])
    assert plots.main(["transfer", "--records", str(other), str(other), "--config", str(records_config(tmp_path)),
                       "--out", str(out)]) == 1
    assert not out.exists()
    errors = capsys.readouterr().err
    assert "not a corner" in errors and "a second run of corner tt" in errors


# ----------------------------------------------------------------------------
# offset with the code held from 27 C
# ----------------------------------------------------------------------------
def drift_run(tmp_path):
    run = copy_run(tmp_path)
    for point, drift in (("tt_sample_1", 12.5), ("tt_sample_2", -36.7), ("ss_hot_sample_1", 95.0)):
        log = run / "spec/offset" / point / "command.log"
        log.write_text(log.read_text() + f"residual_drift_uv = {drift}\n")
    return run


def test_drift_is_drawn_beside_the_residual(tmp_path):
    run = drift_run(tmp_path)
    assert plots.residuals(plots.read_points(run, "offset"), "residual_drift_uv") == {"tt": [12.5, -36.7],
                                                                                      "ss_hot": [95.0]}
    out = tmp_path / "offset.png"
    assert plots.main(["offset", "--drift", "--run", str(run), "--config", str(CONFIG), "--out", str(out)]) == 0
    assert 0 < out.stat().st_size < plots.MAX_PNG_BYTES


def test_a_sample_without_its_drift_fails(tmp_path, capsys):
    run = copy_run(tmp_path)
    out = tmp_path / "offset.png"
    assert plots.main(["offset", "--drift", "--run", str(run), "--config", str(CONFIG), "--out", str(out)]) == 1
    assert "no figure residual_drift_uv" in capsys.readouterr().err
    assert not out.exists()


# ----------------------------------------------------------------------------
# inversion tables
# ----------------------------------------------------------------------------
INVERSION_HEADER = ",".join(plots.INVERSION_COLUMNS)
INVERSION_ROWS = [
    "ota_fc,xota1,XM1,pmos,216,1.2,2.519,0.07,,0.071,0.07,1,1,0",
    "cal_dac,xdac,XB9A,nmos,0.6,23,0.2028,48,,9.5,39,0,1,1",
    "cal_dac,xdac,XN9,nmos,4,1,6.6e-18,0.062,,2e-18,8.5e-08,1,1,0",
    "cal_dac,xdac,XM1P,pmos,12,2,0.227,0.4,at full scale,0.19,0.19,1,0,0",
    "bias_mirror,xbias,XMsd,nmos,0.3,60,0.0273,,triode,6.6,21,0,0,0",
]


def write_inversion(tmp_path, rows=INVERSION_ROWS, header=INVERSION_HEADER):
    (tmp_path / "inversion.csv").write_text("\n".join([header, *rows]) + "\n")
    return tmp_path / "inversion.csv"


def test_inversion_rows_carry_their_notes(tmp_path):
    cells = plots.inversion_rows(write_inversion(tmp_path))
    assert list(cells) == ["ota_fc", "cal_dac", "bias_mirror"]
    assert cells["ota_fc"] == [("XM1", "pmos", "216 / 1.2", "2.52", "0.07", "0.071", "0.07", "")]
    assert [row[-1] for row in cells["cal_dac"]] == ["beyond 3x, triode, forward IF within 3x", "off at this point",
                                                    "not at this point"]
    assert cells["cal_dac"][2][4] == "0.4 at full scale"
    assert cells["bias_mirror"][0][4:] == ("triode", "6.6", "21", "not at this point, triode")


def test_inversion_tables_follow_the_order_asked(tmp_path):
    text = plots.inversion_rst(plots.inversion_rows(write_inversion(tmp_path)), ["bias_mirror", "ota_fc"])
    assert text.index(".. table:: bias_mirror") < text.index(".. table:: ota_fc")
    assert "cal_dac" not in text
    lines = text.splitlines()
    rule = lines[2]
    assert lines[3].split()[:2] == ["Device", "Type"] and lines[4] == rule and lines.count(rule) == 3
    assert all(len(line) <= len(rule) for line in lines if line.startswith("   "))
    with pytest.raises(plots.PlotError, match="no cell comparator"):
        plots.inversion_rst(plots.inversion_rows(write_inversion(tmp_path)), ["comparator"])


@pytest.mark.parametrize("rows, header, message", [
    (INVERSION_ROWS, "cell,device,type", "expected the columns"),
    (["ota_fc,xota1,XM1,pmos,216,1.2,lots,0.07,,0.071,0.07,1,1,0"], INVERSION_HEADER, "line 2 is garbled"),
    (["ota_fc,xota1,XM1,pmos,216,1.2,2.5"], INVERSION_HEADER, "line 2 is garbled"),
    (["ota_fc,xota1,XM1,pmos,216,0,2.5,0.07,,nan,0.07,1,1,0"], INVERSION_HEADER, "not a finite"),
    ([], INVERSION_HEADER, "no device"),
])
def test_a_bad_inversion_table_fails(tmp_path, rows, header, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.inversion_rows(write_inversion(tmp_path, rows, header))


def test_a_missing_inversion_table_fails(tmp_path, capsys):
    assert plots.main(["inversion-table", "--csv", str(tmp_path / "none.csv"), "ota_fc"]) == 1
    assert "no inversion table" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# supplies of the power bench
# ----------------------------------------------------------------------------
LEVEL_FILES = {name: ROOT / path for name, path in power.LEVELS.items()}


def test_each_block_gets_its_own_ammeter():
    text = power.split_supplies(LEVEL_FILES)
    lines = text.splitlines()
    assert sorted(line.split()[0] for line in lines if line.startswith("vam_")) == sorted(
        f"vam_{block}" for block in power.BLOCKS)
    assert all(line.split()[1:] == ["VDD", line.split()[0].replace("vam_", "vdd_"), "0"]
               for line in lines if line.startswith("vam_"))
    assert "xdac D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 IREF injp injn VDD_CAL_DAC VSS cal_dac" in lines
    core = next(line for line in lines if line.startswith("xint1 "))
    assert core.endswith("vdd_sc_int1 vdd_ota_fc vdd_cal_dac VSS integrator1_power")
    # inside the core, VDD feeds the ammeters alone
    assert [line.split()[0] for line in lines if " VDD " in f" {line} " and not line.startswith(".subckt")] == [
        f"vam_{block}" for block in ("bias_mirror", "phase_gen", "sc_int1", "ota_fc", "cal_dac", "sc_int2",
                                     "ota_fc_quarter", "cmp_mux", "comparator")]


def copy_levels(tmp_path, edit):
    files = {}
    for name, path in LEVEL_FILES.items():
        files[name] = tmp_path / path.name
        files[name].write_text(edit(name, path.read_text()))
    return files


@pytest.mark.parametrize("edit, message", [
    (lambda name, text: text.replace("cw_x1p x1p VSS", "cw_x1p x1p VDD"), "VDD reaches 'cw_x1p x1p VDD 10f'"),
    (lambda name, text: text.replace("xmux ", "* xmux "), "expected each of"),
    (lambda name, text: text.replace(".ends", "xcmp2 a b ck q qb VDD VSS comparator\n.ends") if name == "integrator2"
     else text, "expected each of"),
])
def test_a_supply_that_misses_its_ammeter_fails(tmp_path, edit, message):
    with pytest.raises(power.measure.MeasureError, match=message):
        power.split_supplies(copy_levels(tmp_path, edit))


def test_mean_power_keeps_a_spike_between_grid_points():
    # a triangle of 1 mA peak and 0.5 ns base at 1.2 V carries 0.3 pJ, which is 3 uW over 100 ns
    time = [0, 10e-9, 10.25e-9, 10.5e-9, 100e-9]
    current = [0, 0, 1e-3, 0, 0]
    assert power.mean_power(time, [1.2] * 5, current, 0, 100e-9) == pytest.approx(3e-6, rel=1e-9)
    assert power.mean_power(time, [1.2] * 5, current, 20e-9, 100e-9) == 0


def test_mean_power_reads_the_window_edges_between_points():
    time, voltage = [0, 10e-9, 20e-9], [1.0, 1.0, 1.0]
    rising = [0, 2e-6, 4e-6]
    assert power.mean_power(time, voltage, rising, 5e-9, 15e-9) == pytest.approx(2e-6)
    assert power.mean_power(time, voltage, rising, 10e-9, 20e-9) == pytest.approx(3e-6)
    assert power.mean_power(time, voltage, [4e-6, 2e-6, 0], 10e-9, 20e-9) == pytest.approx(1e-6)


@pytest.mark.parametrize("current, start, stop, message", [
    ([1e-6, 1e-6, 1e-6], 0, 30e-9, "outside the record"),
    ([1e-6, 1e-6, 1e-6], 15e-9, 5e-9, "outside the record"),
    ([1e-6, float("nan"), 1e-6], 0, 20e-9, "not finite"),
])
def test_a_bad_power_window_or_record_fails(current, start, stop, message):
    with pytest.raises(power.measure.MeasureError, match=message):
        power.mean_power([0, 10e-9, 20e-9], [1.0] * 3, current, start, stop)


def test_record_columns_follow_the_deck():
    names = power.recorded_vectors((ROOT / "benches/power.sp").read_text())
    assert names[:4] == ["clk", "rst_n", "bs", "cal_done"]
    assert [name for name in names if name.startswith("i_")] == [
        "i_vvdd", "i_vrefp", "i_vrefn", "i_vbias_top", "i_bridges"] + [f"i_{block}" for block in power.BLOCKS]


# ----------------------------------------------------------------------------
# model spectrum
# ----------------------------------------------------------------------------
def ideal_bits(count=2 ** 14, cycles=37):
    tone = cycles * plots.RATE / count
    v, _, _ = loop.run(loop.sine(count, 0.5, tone, plots.RATE))
    return (v > 0).astype(int), tone


def test_spectrum_of_a_tone_at_minus_6_dbfs():
    bits, tone = ideal_bits()
    frequency, level, found, sndr = plots.spectrum(2.0 * bits - 1.0)
    assert found == pytest.approx(tone)
    assert level[np.argmin(np.abs(frequency - tone))] == pytest.approx(-6.02, abs=0.2)
    assert sndr > 75


@pytest.mark.parametrize("columns", [1, 2])
def test_bits_are_read_with_or_without_the_clock(tmp_path, columns):
    bits, _ = ideal_bits(2048)
    table = np.column_stack([np.arange(len(bits)), bits])[:, 2 - columns:]
    np.savetxt(tmp_path / "bits.txt", table, fmt="%d")
    values = plots.read_bits(tmp_path / "bits.txt")
    assert list(values[:8]) == list(2.0 * bits[:8] - 1.0)


@pytest.mark.parametrize("change, message", [
    (lambda table: table[:100], "1024 or more"),
    (lambda table: np.vstack([table[:10], table[11:]]), "not consecutive"),
    (lambda table: np.column_stack([table[:, 0], np.where(np.arange(len(table)) == 5, 2, table[:, 1])]),
     "neither 0 nor 1"),
])
def test_bad_bits_fail(tmp_path, change, message):
    bits, _ = ideal_bits(2048)
    np.savetxt(tmp_path / "bits.txt", change(np.column_stack([np.arange(len(bits)), bits])), fmt="%d")
    with pytest.raises(plots.PlotError, match=message):
        plots.read_bits(tmp_path / "bits.txt")


def test_missing_or_garbled_bits_fail():
    with pytest.raises(plots.PlotError, match="no bitstream"):
        plots.read_bits(CASES / "missing_bits.txt")
    with pytest.raises(plots.PlotError, match="unreadable"):
        plots.read_bits(CASES / "garbled_bits.txt")


# ----------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("command", ["gain-swing", "offset", "transfer"])
def test_each_plot_is_drawn(tmp_path, command):
    out = tmp_path / f"{command}.png"
    assert plots.main([command, "--run", str(RUN), "--config", str(CONFIG), "--out", str(out)]) == 0
    assert 0 < out.stat().st_size < plots.MAX_PNG_BYTES


def test_spectrum_is_drawn(tmp_path):
    bits, _ = ideal_bits()
    np.savetxt(tmp_path / "bits.txt", np.column_stack([np.arange(len(bits)), bits]), fmt="%d")
    out = tmp_path / "spectrum.png"
    assert plots.main(["spectrum", "--bits", str(tmp_path / "bits.txt"), "--out", str(out)]) == 0
    assert out.stat().st_size < plots.MAX_PNG_BYTES


def test_missing_inputs_draw_nothing(tmp_path, capsys):
    out = tmp_path / "plot.png"
    assert plots.main(["offset", "--run", str(tmp_path), "--config", str(CONFIG), "--out", str(out)]) == 1
    assert plots.main(["spectrum", "--bits", str(tmp_path / "none.txt"), "--out", str(out)]) == 1
    assert plots.main(["layout", str(tmp_path / "none.gds"), "--out", str(out)]) == 1
    assert not out.exists()
    assert capsys.readouterr().err.count("plots:") == 3
