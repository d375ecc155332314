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
import plots  # noqa: E402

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
