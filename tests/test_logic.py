# ============================================================================
# test_logic.py  controller bench and reset test against broken copies
# ============================================================================
import pytest

from brelta import logic
from brelta.bench import BenchError


def broken_copy(folder, old, new):
    """The controller with one line changed, as a designer could slip."""
    text = logic.RTL[0].read_text()
    assert old in text, "the controller no longer holds the line that this test changes"
    path = folder / "cal_ctrl.sv"
    path.write_text(text.replace(old, new, 1))
    return [path]


def test_controller_passes_its_bench(tmp_path):
    figures = logic.controller_bench(tmp_path)
    assert figures["failures"] == 0
    assert figures["cases"] >= 60


@pytest.mark.parametrize("old, new", [
    ("DECISION_LAST = 3'd5", "DECISION_LAST = 3'd4"),
    ("if (cmp) code[bit_index] <= 1'b0;", "if (!cmp) code[bit_index] <= 1'b0;"),
    ("else        bs <= done & cmp;", "else        bs <= cmp;"),
    ("if (bit_index == 4'd0) begin", "if (bit_index == 4'd1) begin"),
])
def test_bench_catches_a_broken_controller(tmp_path, old, new):
    figures = logic.controller_bench(tmp_path, broken_copy(tmp_path, old, new))
    assert figures["failures"] > 0


def test_reset_test_counts_an_unreset_output(tmp_path):
    assert logic.reset_test(tmp_path)["unknown_outputs"] == 0
    broken = broken_copy(tmp_path, "if (!run_n) bs <= 1'b0;", "if (!run_n) bs <= bs;")
    assert logic.reset_test(tmp_path, broken)["unknown_outputs"] == 1


def test_missing_controller_fails(tmp_path):
    with pytest.raises(BenchError):
        logic.reset_test(tmp_path, [tmp_path / "cal_ctrl.sv"])
