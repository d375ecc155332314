# ============================================================================
# test_fit.py  model parameters from block simulation results
# ============================================================================
import math

import numpy as np
import pytest
from scipy import optimize, signal

from brelta import fit, measure
from conftest import CASES

VREF = 0.6


# ----------------------------------------------------------------------------
# integrator gains
# ----------------------------------------------------------------------------
def loop_states(b1, c1, a2, c2, offset=0.0, count=16, inverse1=(), inverse2=()):
    """States of a loop with separate input and reference gains and finite OTA gain curves, in volts."""
    u = np.where(np.arange(count) < count // 2, 0.5, -0.4) * VREF
    x1, x2 = [0.0], [0.0]
    v = []
    for level in u:
        decision = 1.0 if x2[-1] >= 0 else -1.0
        v.append(decision)
        right1 = x1[-1] + fit.inverse_gain(inverse1, x1[-1]) + b1 * (level + offset) - c1 * decision * VREF
        right2 = x2[-1] + fit.inverse_gain(inverse2, x2[-1]) + a2 * x1[-1] - c2 * decision * VREF
        x1.append(optimize.brentq(lambda x: x + (1 + fit.B1) * fit.inverse_gain(inverse1, x) - right1, -2, 2))
        x2.append(optimize.brentq(lambda x: x + (1 + fit.A2 + fit.C2) * fit.inverse_gain(inverse2, x) - right2, -2, 2))
    return np.array(x1), np.array(x2), u, np.array(v)


def test_gains_come_back_from_the_states():
    found = fit.fit_integrators(*loop_states(0.126, 0.124, 0.99, 0.26, offset=50e-6), VREF)
    assert found["b1"] == pytest.approx(0.126, rel=1e-9)
    assert found["c1"] == pytest.approx(0.124, rel=1e-9)
    assert found["a2"] == pytest.approx(0.99, rel=1e-9)
    assert found["c2"] == pytest.approx(0.26, rel=1e-9)
    assert found["offset1"] / found["b1"] == pytest.approx(50e-6, rel=1e-6)


def test_gains_with_finite_gain_curves():
    # gain 3000 at rest falling to about 1000 at 0.3 V
    curve = [1 / 3000, 0.0, 2 / 3000 / 0.09]
    states = loop_states(0.125, 0.125, 1.0, 0.25, inverse1=curve, inverse2=curve)
    found = fit.fit_integrators(*states, VREF, curve, curve)
    assert [found[name] for name in ("b1", "c1", "a2", "c2")] == pytest.approx([0.125, 0.125, 1.0, 0.25], rel=1e-8)
    # read as if the gain were infinite, the same states give gains off by about 1/3000
    ideal = fit.fit_integrators(*states, VREF)
    assert abs(ideal["b1"] / 0.125 - 1) > 1e-4


def test_gain_error_is_the_worst_of_the_four():
    design = {"b1": 0.125, "c1": 0.125, "a2": 1.0, "c2": 0.25}
    assert fit.gain_error_pct(design) == 0
    assert fit.gain_error_pct(design | {"a2": 0.875}) == pytest.approx(12.5)
    assert fit.gain_error_pct(design | {"c1": 0.126, "c2": 0.2475}) == pytest.approx(1.0)
    assert fit.gain_error_pct(design | {"c2": 0.2475, "c1": 0.126}) == pytest.approx(1.0)


def test_second_integrator_gains_are_told_apart():
    found = fit.fit_integrators(*loop_states(0.125, 0.125, 0.25, 1.0), VREF)
    assert found["a2"] == pytest.approx(0.25) and found["c2"] == pytest.approx(1.0)


def test_integrator_fit_needs_two_levels_and_finite_states():
    x1, x2, u, v = loop_states(0.125, 0.125, 1.0, 0.25)
    with pytest.raises(measure.MeasureError):
        fit.fit_integrators(x1, x2, np.full(len(u), 0.3), v, VREF)
    with pytest.raises(measure.MeasureError):
        fit.fit_integrators(x1[:-1], x2, u, v, VREF)
    x1[3] = np.nan
    with pytest.raises(measure.MeasureError):
        fit.fit_integrators(x1, x2, u, v, VREF)


# ----------------------------------------------------------------------------
# trim
# ----------------------------------------------------------------------------
def test_trim_settling_of_a_single_pole():
    elapsed = (np.arange(5) + 0.5) * fit.PERIOD
    step = 80e-6
    gain = 1200 * (1 - np.exp(-elapsed / 6e-6))
    found = fit.fit_trim_settling(0.01 + gain * step, 0.01 + 0 * gain, step)
    assert found["cal_gain"] == pytest.approx(1200, rel=1e-3)
    assert found["cal_tau"] == pytest.approx(6e-6, rel=1e-3)
    assert found["decision_gain"] == pytest.approx(gain[-1], rel=1e-3)
    with pytest.raises(measure.MeasureError):
        fit.fit_trim_settling(0 * gain, gain * step, step)
    with pytest.raises(measure.MeasureError):
        fit.fit_trim_settling(gain[:2], gain[:2], step)


def servo_inputs(offset, weights):
    """What the DC run prints: minus OTA1's offset at codes 0, 512, 512 with each lower bit, and 1023."""
    at = lambda code: -fit.residual(code, offset, weights)
    trim = {"zero": at(0), "base": at(512), "ones": at(1023)}
    trim |= {f"bit{bit}": at(512 | 1 << bit) for bit in range(9)}
    return trim


def test_trim_weights_and_offset_come_back():
    weights = [42.7e-6 * 1.86 ** bit for bit in range(10)]
    found = fit.trim_parameters(servo_inputs(-350e-6, weights))
    assert found["weights"] == pytest.approx(weights, rel=1e-9)
    assert found["ota_offset"] == pytest.approx(-350e-6, rel=1e-9)
    assert found["untrimmed"] == pytest.approx(-350e-6, rel=1e-9)
    assert abs(found["superposition"]) < 1e-12
    # a larger code raises the offset that the comparator reads
    assert fit.residual(1023, -350e-6, weights) > fit.residual(0, -350e-6, weights)


def test_trim_bit_of_the_wrong_sign_fails():
    weights = [42.7e-6 * 1.86 ** bit for bit in range(10)]
    trim = servo_inputs(0.0, weights)
    trim["bit3"], trim["base"] = trim["base"], trim["bit3"]
    with pytest.raises(measure.MeasureError):
        fit.trim_parameters(trim)


def test_trim_pair_straddles_zero():
    weights = [42.7e-6 * 1.86 ** bit for bit in range(10)]
    low = fit.trim_pair(120e-6, weights)
    assert not low >> fit.TRIM_BIT & 1
    assert fit.residual(low, 120e-6, weights) < 0 < fit.residual(low | 1 << fit.TRIM_BIT, 120e-6, weights)


# ----------------------------------------------------------------------------
# DC run, swing and noise
# ----------------------------------------------------------------------------
def test_dc_log_is_read():
    found = fit.parse_dc((CASES / "model_dc.log").read_text())
    assert found["gain"] == [3362.34, 3658.32]
    assert found["capacitors"] == pytest.approx({"cs1": 3.00579e-12, "cs2": 1.2584e-12, "ci2": 1.00672e-12})
    assert found["trim"]["bit8"] == pytest.approx(-0.00509933)


def test_broken_dc_log_fails():
    text = (CASES / "model_dc.log").read_text()
    with pytest.raises(measure.MeasureError, match="bit4"):
        fit.parse_dc(text.replace("trim bit4", "trim bit 4"))
    with pytest.raises(measure.MeasureError, match="gain"):
        fit.parse_dc(text.replace("gain 3362.34", "gain nan"))
    with pytest.raises(measure.MeasureError, match="capacitors"):
        fit.parse_dc(text.replace("capacitors 3.00579E-12 ", "capacitors "))
    with pytest.raises(measure.MeasureError, match="sweeps"):
        fit.parse_dc(text.replace("sweeps done", ""))


def test_swing_where_the_gain_falls_20_db():
    output = np.linspace(0, 0.45, 19)
    # incremental gain 3000 up to 0.3 V, 100 beyond
    drive = np.where(output <= 0.3, output / 3000, 0.3 / 3000 + (output - 0.3) / 100)
    assert fit.swing([(output, drive), (-output, -drive)], 3000) == pytest.approx(0.3)
    assert fit.swing([(output, output / 3000), (-output, -drive)], 3000) == pytest.approx(0.3)
    assert fit.swing([(output, output / 3000)], 3000) == pytest.approx(0.45)
    with pytest.raises(measure.MeasureError):
        fit.swing([(output + 0.1, drive)], 3000)


def test_gain_curve_comes_back_from_the_sweeps():
    curve = [1 / 3000, 1e-4, 2e-3, 0.0, 0.0]
    output = np.linspace(0, 0.45, 19)
    sweeps = [(output, 1e-3 + fit.inverse_gain(curve, output)), (-output, 1e-3 + fit.inverse_gain(curve, -output))]
    found = fit.fit_inverse(sweeps, 0.45, 3000)
    assert found == pytest.approx(curve, abs=1e-9)
    assert fit.gain_at(found, 0.0) == pytest.approx(3000, rel=1e-6)
    assert fit.gain_at(found, 0.3) == pytest.approx(1 / (1 / 3000 + 2e-4 * 0.3 + 6e-3 * 0.09), rel=1e-6)
    # points past the swing are left out
    bent = [(output, 1e-3 + fit.inverse_gain(curve, output) + np.where(output > 0.31, 1.0, 0.0)), sweeps[1]]
    assert fit.fit_inverse(bent, 0.3, 3000) == pytest.approx(curve, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        fit.fit_inverse([(output[:4], output[:4] / 3000)], 0.45, 3000)
    with pytest.raises(measure.MeasureError):
        fit.fit_inverse([(output + 0.1, output / 3000)], 0.45, 3000)
    with pytest.raises(measure.MeasureError):
        fit.fit_inverse(sweeps, 0.45, 0.0)


def test_band_power_of_white_noise():
    frequency = np.geomspace(1, 1e6, 121)
    density = np.full(121, 100e-9)
    assert fit.band_power(frequency, density) == pytest.approx(1e-14 * (1e3 - 256e3 / 2 ** 16), rel=1e-6)
    with pytest.raises(measure.MeasureError):
        fit.band_power(frequency[40:], density[40:])


def test_pole_bank_follows_flicker_and_white_noise():
    frequency = np.geomspace(1, 1e6, 121)
    # 100 nV/rtHz at 1 kHz with the flicker corner at 1 kHz
    density = 100e-9 / math.sqrt(2) * np.sqrt(1 + 1e3 / frequency)
    noise = fit.fit_noise(frequency, density)
    below = frequency <= 128e3
    assert np.max(np.abs(fit.fitted_density(frequency[below], noise) / density[below] - 1)) < 0.1
    assert fit.band_power(frequency, fit.fitted_density(frequency, noise)) == pytest.approx(
        fit.band_power(frequency, density), rel=0.05)


def test_pole_bank_in_the_time_domain():
    frequency = np.geomspace(1, 1e6, 121)
    density = 100e-9 / math.sqrt(2) * np.sqrt(1 + 1e3 / frequency)
    noise = fit.fit_noise(frequency, density)
    generator = np.random.default_rng(3)
    count = 2 ** 16
    series = noise["white_sigma"] * generator.normal(size=count)
    for pole, sigma in zip(noise["poles"], noise["sigmas"]):
        series = series + signal.lfilter([1.0], [1.0, -pole], sigma * generator.normal(size=count))
    window = np.hanning(count)
    psd = 2 * np.abs(np.fft.rfft(series * window)) ** 2 / (fit.RATE * np.sum(window ** 2))
    bins = np.arange(len(psd)) * fit.RATE / count
    band = (bins >= 20) & (bins <= 1e3)
    measured = np.sum(psd[band]) * fit.RATE / count
    assert measured == pytest.approx(fit.band_power(frequency, density, 20, 1e3), rel=0.15)


def test_noise_record_must_be_a_spectrum():
    with pytest.raises(measure.MeasureError):
        fit.read_noise(CASES / "garbled.txt")
    frequency, density = fit.read_noise(CASES / "model_noise.txt")
    assert density[0] > density[-1] > 0


def test_sampled_noise_of_cs1():
    # the noise budget's 77 pV^2 in the band at 85 C for 3 pF
    assert fit.ktc_sigma(3e-12, 85) ** 2 / 128 == pytest.approx(77e-12, rel=0.01)
    with pytest.raises(measure.MeasureError):
        fit.ktc_sigma(0.0, 27)


def test_sampled_noise_of_the_second_integrator():
    # charge noise of 1.25 pF on 1 pF: x2 moves by the input-referred figure times 1.25
    assert fit.ktc2_sigma(1.25e-12, 1e-12, 27) == pytest.approx(1.25 * fit.ktc_sigma(1.25e-12, 27), rel=1e-9)
    with pytest.raises(measure.MeasureError):
        fit.ktc2_sigma(1.25e-12, 0.0, 27)


# ----------------------------------------------------------------------------
# netlist, comparator and waveforms
# ----------------------------------------------------------------------------
def test_capacitor_units_are_read_from_the_netlist():
    netlist = (CASES / "sc_int1_netlist.spice").read_text()
    assert fit.capacitor_units(netlist, "sc_int1", [("rp", "lp")]) == [("31.6u", "31.6u"), ("31.6u", "31.6u")]
    assert fit.capacitor_units(netlist, "sc_int1", [("sp", "outp")]) == [("31.6u", "31.6u")]
    with pytest.raises(measure.MeasureError):
        fit.capacitor_units("* nokit\n.subckt sc_int2 a b\n.ends\n", "sc_int1", [("rp", "lp")])
    with pytest.raises(measure.MeasureError):
        fit.capacitor_units(netlist, "sc_int1", [("rp", "ap")])


def staircase_record(trip, flip=None):
    """A record of the comparator run whose output goes high above trip, with one decision flipped."""
    edges = np.array([fit.rising(edge) for edge in range(fit.STAIR_EDGES)])
    inputs = fit.STAIR_START + np.arange(fit.STAIR_EDGES) * fit.STAIR_STEP
    high = (inputs > trip).astype(float)
    if flip is not None:
        high[flip] = 1 - high[flip]
    time = np.sort(np.concatenate([edges - 1e-6, edges + 1e-9, edges + fit.PERIOD / 2]))
    index = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, None)
    before = time < edges[0]
    return {"time": time, "clk": np.full(len(time), 1.2),
            "q": np.where(before, 0.0, 1.2 * high[index] * (time >= edges[index] + 1e-9)),
            "diff": np.where(time < edges[index], inputs[np.maximum(index - 1, 0)], inputs[index])}


def test_comparator_trip_with_its_sign():
    assert fit.comparator_trip(staircase_record(1.1e-3)) == pytest.approx(1.125e-3, abs=1e-9)
    assert fit.comparator_trip(staircase_record(-2.3e-3)) == pytest.approx(-2.375e-3, abs=1e-9)
    # one decision flipped near the trip point moves the estimate by one step at most
    assert fit.comparator_trip(staircase_record(1.1e-3, flip=21)) == pytest.approx(1.125e-3, abs=1.01 * fit.STAIR_STEP)
    with pytest.raises(measure.MeasureError):
        fit.comparator_trip(staircase_record(5e-3))


def test_control_waveform_edges():
    assert fit.waveform([], 1, 1.2) == "pwl(0 0 1e-06 0 1.1e-05 1.2)"
    assert fit.waveform([(20e-6, 0)], 1, 1.2) == "pwl(0 0 1e-06 0 1.1e-05 1.2 2e-05 1.2 2.0005e-05 0)"
    assert fit.waveform([(20e-6, 1)], 0, 1.2) == "pwl(0 0 1e-06 0 1.1e-05 0 2e-05 0 2.0005e-05 1.2)"


def test_charge_run_follows_the_controller_timing():
    plan = fit.schedule()
    # a decision every 6 clocks, the release 5 clocks after the last equaliser release, 2 release clocks
    assert [clock - fit.POWER_UP for clock in plan["decisions"]] == [3, 9, 15]
    assert plan["release"] - fit.POWER_UP == 20 and plan["first_integration"] - fit.POWER_UP == 23
    # the sequence starts once the supplies have ramped
    assert fit.rising(fit.POWER_UP) > fit.RAMP_END + 65e-6
    with pytest.raises(measure.MeasureError):
        fit.charge_body(1.2, 2)
