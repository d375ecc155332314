# ============================================================================
# test_loop.py  ideal loop against the plan's figures
# ============================================================================
import numpy as np
import pytest

from brelta import loop, measure

RATE = 256e3
COUNT = 2 ** 16
TONE = 77 * RATE / COUNT  # 300.8 Hz, a whole number of cycles in the record


def test_ideal_loop_at_minus_6_dbfs():
    v, x1, x2 = loop.run(loop.sine(COUNT, 0.5, TONE, RATE))
    assert measure.sndr_db(v, RATE, 1e3, TONE) == pytest.approx(84.7, abs=0.3)
    assert np.max(np.abs(x1)) == pytest.approx(0.34, abs=0.01)
    assert np.max(np.abs(x2)) == pytest.approx(0.52, abs=0.02)


def test_swapped_second_gains_lose_20_db_and_clip_the_first_integrator():
    v, x1, _ = loop.run(loop.sine(COUNT, 0.5, TONE, RATE), a2=loop.C2, c2=loop.A2)
    assert measure.sndr_db(v, RATE, 1e3, TONE) == pytest.approx(64.4, abs=1.0)
    assert np.max(np.abs(x1)) > 1.2


def test_first_integrator_swing_at_the_end_of_the_range():
    _, x1, x2 = loop.run(loop.sine(COUNT, 0.7, TONE, RATE))
    assert np.max(np.abs(x1)) == pytest.approx(0.40, abs=0.015)
    assert np.max(np.abs(x2)) == pytest.approx(0.76, abs=0.08)
