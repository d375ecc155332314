# ============================================================================
# test_track.py  track's reuse of the model bench's fit
# ============================================================================
import importlib.util

import pytest

from brelta import measure
from conftest import ROOT

spec = importlib.util.spec_from_file_location("track", ROOT / "benches/track.py")
track = importlib.util.module_from_spec(spec)
spec.loader.exec_module(track)

CELLS = "* The cells of bench {bench}\n.subckt ota_fc a b\nXM1 a b VSS VSS sg13_lv_nmos w=1u l=1u\n.ends\n"


def corner_folders(tmp_path, model_cells=None, table="b1 = 0.125\nc1 = 0.1250064\n"):
    """A run's spec folder with the model bench's results beside track's."""
    model, own = tmp_path / "spec/model/tt", tmp_path / "spec/track/tt"
    for folder, bench in ((model, "model"), (own, "track")):
        folder.mkdir(parents=True)
        (folder / "header.spice").write_text(".lib cornerMOSlv.lib mos_tt\n")
        (folder / "cells.spice").write_text(CELLS.format(bench=bench))
    if model_cells is not None:
        (model / "cells.spice").write_text(model_cells)
    if table is not None:
        (model / "model_parameters.txt").write_text(table)
    return {"folder": own, "netlist": own / "cells.spice", "header": own / "header.spice"}


@pytest.fixture
def own_fit(monkeypatch):
    monkeypatch.setattr(track.fit, "corner_fit", lambda: ({"b1": -1.0}, {}))


def test_reuses_the_model_fit_on_the_same_cells(tmp_path, own_fit):
    parameters, source = track.model_fit(corner_folders(tmp_path))
    assert parameters == {"b1": 0.125, "c1": 0.1250064}
    assert source.endswith("model_parameters.txt")


def test_fits_itself_when_the_cells_differ(tmp_path, own_fit):
    other = CELLS.format(bench="model").replace("w=1u", "w=2u")
    parameters, source = track.model_fit(corner_folders(tmp_path, model_cells=other))
    assert parameters == {"b1": -1.0} and source == "own fit"


def test_fits_itself_without_the_model_bench(tmp_path, own_fit):
    parameters, source = track.model_fit(corner_folders(tmp_path, table=None))
    assert source == "own fit"


def test_garbled_table_fails(tmp_path, own_fit):
    with pytest.raises(measure.MeasureError):
        track.model_fit(corner_folders(tmp_path, table="b1 = 0.125\nc1 0.125\n"))
    with pytest.raises(measure.MeasureError):
        track.model_fit(corner_folders(tmp_path / "second", table="b1 = none\n"))


def test_steps_end_after_the_trim():
    start = track.bench.RELEASE + track.bench.TRIM_CLOCKS * track.bench.PERIOD
    periods = [200, 340, 480]
    assert track.ends(track.STEPS) == pytest.approx([start + count * track.bench.PERIOD for count in periods])
