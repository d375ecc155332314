# ============================================================================
# test_model.py  real-number model runs, SNDR records and agreement
# ============================================================================
import math

import numpy as np
import pytest

from brelta import loop, measure, model
from brelta.bench import BenchError
from conftest import CASES

RATE = 256e3
CLOCKS = 2 ** 14
CYCLES = 19
WEIGHTS = {f"dac_weight{bit}": 42.7e-6 * 1.86 ** bit for bit in range(model.BITS)}


def ideal(**changes):
    """Model parameters of the ideal loop: no leak, no clipping, no offset, no noise."""
    parameters = {name: 0.0 for name in model.NAMES}
    parameters |= {"vref": 0.6, "b1": 0.125, "c1": 0.125, "a2": 1.0, "c2": 0.25, "swing1": 100.0, "swing2": 100.0,
                   "inverse1_1": 1e-12, "inverse2_1": 1e-12, "comparator_offset": -1e-15, "cal_gain": 1000.0,
                   "cal_tau": 6e-6}
    parameters |= {f"ota{stage}_pole{index}": 0.5 for stage in (1, 2) for index in range(model.POLES)}
    return parameters | changes


def sndr(bits, cycles=CYCLES):
    return measure.sndr_db(2.0 * bits - 1.0, RATE, 1e3, cycles * RATE / len(bits))


def sine_run(folder, parameters, noise=True, seed=1):
    bits, _ = model.run(parameters, folder, CLOCKS, amplitude=0.5, cycles=CYCLES, noise=noise, seed=seed)
    return bits


def write_record(path, v):
    path.write_text("".join(f"{index} {int(value > 0)}\n" for index, value in enumerate(v, start=1)))
    return path


# ----------------------------------------------------------------------------
# equations
# ----------------------------------------------------------------------------
def test_ideal_model_follows_the_difference_equations(tmp_path):
    bits = sine_run(tmp_path, ideal())
    v, _, _ = loop.run(loop.sine(CLOCKS, 0.5, CYCLES * RATE / CLOCKS, RATE))
    # BS of conversion clock n + 1 is the decision of clock n; clock 1 reads the register's reset value
    assert bits[0] == 0
    assert np.mean((2 * bits[1:] - 1) == v[:-1]) > 0.999


def test_second_integrator_gains_the_wrong_way_round_lose_15_db(tmp_path):
    right = sndr(sine_run(tmp_path, ideal()))
    swapped = sndr(sine_run(tmp_path, ideal(a2=0.25, c2=1.0)))
    assert right > 82
    assert swapped < right - 15


def test_white_input_noise_sets_the_floor(tmp_path):
    # 0.045 V^2 of signal against sigma^2 / OSR in the band gives 60 dB, and 0.7 dB more because the SNDR
    # leaves 10 of the band's 64 bins out; one record of 2^14 clocks scatters by about 0.6 dB
    sigma = math.sqrt(0.045 / 1e6 * 128)
    assert sndr(sine_run(tmp_path, ideal(ota1_white=sigma))) == pytest.approx(60.7, abs=1.0)
    assert sndr(sine_run(tmp_path, ideal(ktc1_sigma=2 * sigma))) == pytest.approx(54.7, abs=1.0)


def test_gain_that_falls_with_swing_costs_little_and_a_tiny_gain_costs_much(tmp_path):
    right = sndr(sine_run(tmp_path, ideal()))
    falling = sndr(sine_run(tmp_path, ideal(inverse1_1=1 / 3000, inverse1_3=2 / 3000 / 0.09)))
    assert falling > right - 3
    assert sndr(sine_run(tmp_path, ideal(inverse1_1=1 / 20, inverse2_1=1 / 20))) < right - 6


def test_clipping_limits_the_first_integrator(tmp_path):
    assert sndr(sine_run(tmp_path, ideal(swing1=0.05))) < 70


# ----------------------------------------------------------------------------
# SNDR records
# ----------------------------------------------------------------------------
def test_record_sndr_of_the_ideal_loop(tmp_path):
    # the plan's 84.7 dB at -6 dBFS, within 0.3 dB, so a factor of 2 in power or amplitude shows; nothing at a
    # wrong tone bin
    count, tone = model.SNDR_CLOCKS, model.SNDR_CYCLES * RATE / model.SNDR_CLOCKS
    full = write_record(tmp_path / "full.txt", loop.run(loop.sine(count, 0.5, tone, RATE))[0])
    assert model.record_sndr(full) == pytest.approx(84.7, abs=0.3)
    assert model.record_sndr(full, cycles=model.SNDR_CYCLES + 10) < 10


def test_worst_of_two_records_in_either_order(tmp_path):
    count, tone = model.SNDR_CLOCKS, model.SNDR_CYCLES * RATE / model.SNDR_CLOCKS
    good = write_record(tmp_path / "good.txt", loop.run(loop.sine(count, 0.5, tone, RATE))[0])
    poor = write_record(tmp_path / "poor.txt", loop.run(loop.sine(count, 0.5, tone, RATE), a2=0.25, c2=1.0)[0])
    low = model.record_sndr(poor)
    assert low < model.record_sndr(good) - 10
    assert model.worst_sndr([good, poor]) == (pytest.approx(low), poor)
    assert model.worst_sndr([poor, good]) == (pytest.approx(low), poor)


def test_missing_or_garbled_records_fail(tmp_path):
    assert list(model.read_bits(CASES / "good_bits.txt", 8)) == [0, 1, 1, 1, 0, 1, 1, 0]
    for name, clocks in (("garbled_bits.txt", 8), ("skipped_bits.txt", 8), ("good_bits.txt", 9),
                         ("no_such_bits.txt", 8)):
        with pytest.raises(measure.MeasureError):
            model.read_bits(CASES / name, clocks)
    with pytest.raises(measure.MeasureError):
        model.worst_sndr([])
    with pytest.raises(measure.MeasureError):
        model.worst_sndr([CASES / "good_bits.txt", tmp_path / "missing.txt"])


# ----------------------------------------------------------------------------
# comparison with the transistors
# ----------------------------------------------------------------------------
def test_comparison_run_is_noiseless(tmp_path):
    noisy = ideal(ota1_white=2e-3, ktc1_sigma=2e-3, ktc2_sigma=2e-3) | WEIGHTS
    first = model.agreement_bits(noisy, 538, 0.5, 200, tmp_path)
    again = model.agreement_bits(noisy, 538, 0.5, 200, tmp_path)
    dithered, _ = model.run(noisy, tmp_path, 200, level=0.5, noise=True, seed=7, replay_code=538)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, dithered)


def test_trim_replays_the_transistors_code(tmp_path):
    _, figures = model.run(ideal() | WEIGHTS, tmp_path, 10, replay_code=601)
    assert figures["final_code"] == 601
    assert figures["trim_clocks"] == 72
    with pytest.raises(measure.MeasureError):
        model.agreement_bits(ideal(), 1024, 0.5, 200, tmp_path)


def test_residual_offset_moves_the_mean_with_its_sign(tmp_path):
    # +6 mV at the input is +1 % of FS, whatever the code
    parameters = ideal() | WEIGHTS
    for offset in (6e-3, -6e-3):
        bits = model.agreement_bits(parameters, 300, 0.25, 8000, tmp_path, offset_v=offset)
        assert measure.plain_mean(bits[20:]) == pytest.approx(0.25 + offset / 0.6, abs=0.002)


def test_stimulus_is_followed_clock_by_clock(tmp_path):
    inputs = np.where(np.arange(3000) < 1500, 0.5, -0.7)
    bits = model.agreement_bits(ideal() | WEIGHTS, 512, inputs, 3000, tmp_path)
    assert measure.plain_mean(bits[100:1500]) == pytest.approx(0.5, abs=0.005)
    assert measure.plain_mean(bits[1600:]) == pytest.approx(-0.7, abs=0.005)
    with pytest.raises(measure.MeasureError):
        model.agreement_bits(ideal() | WEIGHTS, 512, inputs[:100], 3000, tmp_path)


def test_agreement_sees_a_one_clock_shift(tmp_path):
    parameters = ideal(ota_offset=30e-6, inverse1_1=1 / 3000, inverse2_1=1 / 3600) | WEIGHTS
    bits = model.agreement_bits(parameters, 538, 0.5, 201, tmp_path)
    same = model.agreement(bits[:200], bits[:200])
    shifted = model.agreement(bits[:200], bits[1:201])
    assert same["agree_error_pct"] == 0 and same["mismatched_clocks"] == 0
    assert shifted["mismatched_clocks"] > 50


def test_agreement_of_plain_means():
    model_bits = np.array([1, 1, 1, 0] * 50)
    transistor_bits = np.array([1, 0] * 100)
    figures = model.agreement(model_bits, transistor_bits)
    assert figures["agree_error_pct"] == pytest.approx(50.0)
    assert figures["model_mean"] == pytest.approx(0.5)

    # clock 20 lies outside the window and clock 21 inside it
    outside, inside = transistor_bits.copy(), transistor_bits.copy()
    outside[19] = 1 - outside[19]
    inside[20] = 1 - inside[20]
    assert model.agreement(model_bits, outside)["agree_error_pct"] == pytest.approx(50.0)
    assert model.agreement(model_bits, inside)["agree_error_pct"] == pytest.approx(50.0 + 100 * 2 / 180)


def test_agreement_rejects_short_or_broken_bitstreams():
    with pytest.raises(measure.MeasureError):
        model.agreement(np.ones(150, dtype=int), np.ones(200, dtype=int))
    with pytest.raises(measure.MeasureError):
        model.agreement(np.full(200, 2), np.ones(200, dtype=int))


# ----------------------------------------------------------------------------
# inputs
# ----------------------------------------------------------------------------
def test_missing_or_broken_parameters_fail(tmp_path):
    broken = ideal()
    del broken["c2"]
    with pytest.raises(measure.MeasureError, match="c2"):
        model.run(broken, tmp_path, 10)
    with pytest.raises(measure.MeasureError, match="b1"):
        model.run(ideal(b1=float("nan")), tmp_path, 10)
    with pytest.raises(BenchError):
        model.run(ideal(swing1=-1.0), tmp_path, 10)
    with pytest.raises(BenchError):
        model.run(ideal(ota2_pole3=1.0), tmp_path, 10)


def test_parameters_read_back_as_written(tmp_path):
    parameters = {"b1": 0.124998630792, "ota_offset": -3.611095e-05, "inverse1_1": 3.1e-4}
    model.write_parameters(tmp_path / "fit.txt", parameters)
    assert model.read_parameters(tmp_path / "fit.txt") == pytest.approx(parameters, rel=1e-11)
    (tmp_path / "bad.txt").write_text("b1 = 0.125\nc1 = nothing\n")
    with pytest.raises(measure.MeasureError):
        model.read_parameters(tmp_path / "bad.txt")
