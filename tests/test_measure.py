# ============================================================================
# test_measure.py  bitstream, spectrum and power measurements
# ============================================================================
import math

import numpy as np
import pytest

from brelta import loop, measure
from conftest import CASES

RATE = 256e3
GAIN_70_DB = 10 ** (70 / 20)


# ----------------------------------------------------------------------------
# records
# ----------------------------------------------------------------------------
def test_columns_are_read_by_name():
    columns = measure.read_columns(CASES / "two_vectors.txt", ["vdd", "ivdd"])
    assert columns["vdd"][0] == 1.2
    assert columns["ivdd"][2] == -3e-6
    assert columns["time"][-1] == 3e-6


@pytest.mark.parametrize("name", ["missing.txt", "garbled.txt", "not_finite.txt"])
def test_bad_records_fail(name):
    with pytest.raises(measure.MeasureError):
        measure.read_columns(CASES / name, ["vdd", "ivdd"])


def test_a_repeated_instant_keeps_its_last_value():
    columns = measure.read_columns(CASES / "repeated_instant.txt", ["vdd", "ivdd"])
    assert list(columns["time"]) == [0.0, 1e-6, 2e-6]
    assert columns["vdd"][1] == 1.1
    assert columns["ivdd"][1] == -2e-6


def test_time_going_back_fails():
    with pytest.raises(measure.MeasureError, match="goes back"):
        measure.read_columns(CASES / "time_back.txt", ["vdd", "ivdd"])


def test_wrong_column_count_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_columns(CASES / "two_vectors.txt", ["vdd"])


def test_bits_are_sampled_at_their_instants():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    voltage = np.array([0.0, 1.2, 0.0, 1.2])
    assert list(measure.sample_bits(time, voltage, [1.0, 2.0, 2.9], 0.6)) == [1, 0, 1]
    with pytest.raises(measure.MeasureError):
        measure.sample_bits(time, voltage, [3.5], 0.6)


def test_crossings_in_each_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    voltage = np.array([0.0, 1.2, 1.2, 0.0, 1.2])
    assert list(measure.crossings(time, voltage, 0.6)) == pytest.approx([0.5, 3.5])
    assert list(measure.crossings(time, voltage, 0.6, rising=False)) == pytest.approx([2.5])
    assert measure.first_crossing(time, voltage, 0.6, after=1.0) == pytest.approx(3.5)
    with pytest.raises(measure.MeasureError):
        measure.first_crossing(time, voltage, 2.0)
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, voltage[:3], 0.6)


def test_common_mode_error_at_each_instant():
    time = np.array([0.0, 1.0, 2.0])
    positive = np.array([0.7, 0.8, 0.9])
    negative = np.array([0.5, 0.5, 0.3])
    reference = np.full(3, 0.6)
    errors = measure.common_mode_error(time, positive, negative, reference, [0.0, 1.0, 2.0])
    assert list(errors) == pytest.approx([0.0, 0.05, 0.0])
    assert measure.common_mode_error(time, negative, positive, reference, [1.0])[0] == pytest.approx(0.05)
    with pytest.raises(measure.MeasureError):
        measure.common_mode_error(time, positive, negative, reference, [2.5])
    with pytest.raises(measure.MeasureError):
        measure.common_mode_error(time, positive, negative, reference, [])


def test_code_is_read_with_bit_9_most_significant():
    time = np.array([0.0, 1.0])
    record = {f"code{bit}": np.zeros(2) for bit in range(10)}
    record["code9"] = np.full(2, 1.2)
    record["code0"] = np.full(2, 1.2)
    assert measure.read_code(time, record, 0.5, 0.6) == 513
    with pytest.raises(KeyError):
        measure.read_code(time, {"code9": np.zeros(2)}, 0.5, 0.6)


# ----------------------------------------------------------------------------
# bitstream means
# ----------------------------------------------------------------------------
def test_plain_mean_in_full_scale():
    assert measure.plain_mean([1, 1, 1, 0]) == pytest.approx(0.5)
    assert measure.plain_mean([0, 0, 0, 1]) == pytest.approx(-0.5)


@pytest.mark.parametrize("bits", [[], [0, 2, 1], [[0, 1], [1, 0]]])
def test_bad_bitstreams_fail(bits):
    with pytest.raises(measure.MeasureError):
        measure.plain_mean(bits)


def test_sinc3_weights():
    weights = measure.sinc3_weights(118)
    assert len(weights) == 118
    assert weights.sum() == pytest.approx(1.0)
    assert np.allclose(weights, weights[::-1])
    assert np.argmax(weights) in (58, 59)
    assert weights[0] == pytest.approx(1 / 40 ** 3)


def test_sinc3_mean_weights_the_middle():
    bits = np.zeros(118, dtype=int)
    bits[59] = 1
    assert measure.sinc3_mean(bits) == pytest.approx(-1 + 2 * measure.sinc3_weights(118)[59])


def test_worst_window_is_picked_in_either_order():
    high = (np.array([1, 1, 1, 0] * 30), 0.5)
    low = (np.array([1, 0] * 60), 0.1)
    assert measure.tracking_error_pct([high, low]) == pytest.approx(10.0, abs=0.5)
    assert measure.tracking_error_pct([low, high]) == pytest.approx(10.0, abs=0.5)
    with pytest.raises(measure.MeasureError):
        measure.tracking_error_pct([])


def ideal_steps(offset=0.0):
    """Bitstream of the ideal loop with 70 dB of gain through the tracking steps, with each step's windows."""
    steps = [(0.5, 200), (-0.7, 140), (0.7, 140)]
    leak = 1 - loop.B1 / GAIN_70_DB
    inputs = np.concatenate([np.full(count, level) for level, count in steps])
    v, _, _ = loop.run(inputs, leak1=leak, leak2=1 - 0.5 / GAIN_70_DB, offset=offset)
    bits = ((v + 1) / 2).astype(int)
    windows, start = [], 0
    for index, (level, count) in enumerate(steps):
        first = start + 20 if index == 0 else start + count - 118
        windows.append((bits[first:start + count], level))
        start += count
    return windows


def test_tracking_windows_on_the_ideal_loop():
    assert measure.tracking_error_pct(ideal_steps()) <= 0.15


def test_tracking_windows_see_a_swapped_sign_and_a_halved_input():
    flipped = [(bits, -level) for bits, level in ideal_steps()]
    halved = [(bits, level / 2) for bits, level in ideal_steps()]
    assert measure.tracking_error_pct(flipped) > 100
    assert measure.tracking_error_pct(halved) > 20


def test_tracking_windows_see_an_offset_of_half_a_percent():
    assert measure.tracking_error_pct(ideal_steps(offset=0.005)) > 0.3


# ----------------------------------------------------------------------------
# spectrum
# ----------------------------------------------------------------------------
def test_sndr_of_a_sine_in_white_noise():
    count, tone, sigma = 2 ** 16, 77 * RATE / 2 ** 16, 1e-3
    noise = np.random.default_rng(7).normal(0, sigma, count)
    record = loop.sine(count, 0.5, tone, RATE) + noise
    expected = 10 * math.log10((0.5 ** 2 / 2) / (sigma ** 2 * 2 * 1e3 / RATE))
    assert measure.sndr_db(record, RATE, 1e3, tone) == pytest.approx(expected, abs=0.5)
    assert measure.sndr_db(loop.sine(count, 0.25, tone, RATE) + noise, RATE, 1e3, tone) == pytest.approx(expected - 6.02, abs=0.5)


def test_sndr_rejects_short_or_broken_records():
    with pytest.raises(measure.MeasureError):
        measure.sndr_db(np.zeros(100), RATE, 1e3, 300)
    with pytest.raises(measure.MeasureError):
        measure.sndr_db(np.full(4096, np.nan), RATE, 1e3, 300)
    with pytest.raises(measure.MeasureError):
        measure.sndr_db(np.ones(4096), RATE, 1e3, 2e3)


# ----------------------------------------------------------------------------
# supply power
# ----------------------------------------------------------------------------
def test_power_of_a_source_that_delivers_current():
    time = np.array([0.0, 1e-6, 2e-6, 3e-6])
    supply = (np.full(4, 1.2), np.array([-1e-6, -1e-6, -3e-6, -3e-6]))
    assert measure.average_power(time, [supply], 0.0, 1e-6) == pytest.approx(1.2e-6)
    assert measure.average_power(time, [supply], 2e-6, 3e-6) == pytest.approx(3.6e-6)
    other = (np.full(4, 0.9), np.full(4, -1e-6))
    assert measure.average_power(time, [supply, other], 0.0, 1e-6) == pytest.approx(2.1e-6)


def test_power_window_outside_the_record_fails():
    time = np.array([0.0, 1e-6])
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, [(np.ones(2), np.ones(2))], 0.0, 2e-6)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, [], 0.0, 1e-6)
