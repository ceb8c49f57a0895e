import math

import numpy as np
import pytest

from thoquen import model

CURVE = model.Threshold(detector=0.25, code_zero=3.5, inversion=0.3, slope=1.4, temp=27)


# STATIC THRESHOLD

def test_threshold_known_answer():
    # one code above n_0 gives IC = 0.3: V_ov,F = 2 m U_T ln(exp(sqrt(0.3)) - 1)
    expected = 0.25 - 2 * 1.4 * 0.025865 * math.log(math.expm1(math.sqrt(0.3)))
    assert float(CURVE.volts(4.5)) == pytest.approx(expected, abs=1e-5)
    assert float(CURVE.volts(4.5)) == pytest.approx(0.2729, abs=1e-3)


def test_threshold_falls_with_code_and_never_trips_below_code_zero():
    volts = CURVE.volts(np.arange(32))
    assert np.all(np.isinf(volts[:4]))
    assert np.all(np.diff(volts[4:]) < 0)
    assert float(CURVE.step(10)) == pytest.approx(float(CURVE.volts(10) - CURVE.volts(11)))


def test_search_ends_on_highest_code_at_or_above_target():
    code = model.search(CURVE.volts, 0.15)
    assert CURVE.volts(code) >= 0.15 > CURVE.volts(code + 1)
    # a straight line from 300 mV, 7 mV a code: the answer is 21
    assert model.search(lambda n: 0.3 - 0.007 * n, 0.15) == 21
    assert model.search(lambda n: 0.3 + 0.0 * n, 0.15) == 31
    assert model.search(lambda n: 0.1 + 0.0 * n, 0.15) == 0


def test_fit_threshold_recovers_the_curve():
    codes = np.array([6, 8, 10, 12, 16, 20, 24, 31])
    fitted, rms = model.fit_threshold(codes, CURVE.volts(codes), 27)
    assert rms < 0.5e-3
    assert float(fitted.volts(10)) == pytest.approx(float(CURVE.volts(10)), abs=1e-3)
    assert fitted.code_zero == pytest.approx(3.5, abs=0.5)


def test_fit_threshold_needs_four_codes():
    with pytest.raises(ValueError):
        model.fit_threshold([8, 10, 12], [0.2, 0.15, 0.13], 27)


# DETECTION DELAY

def test_ramp_response_without_current_is_charge_over_transfer_slope():
    delay = model.Delay(100e-12, 1e-15, 2e-15, model.Excess(1e-12, 1e-12))
    # Q_s / (C_x S) = 1 fC / (2 fF * 1 V/ns) = 0.5 ns
    assert delay.response(model.ramp(1e9, 1.0)) == pytest.approx(0.6e-9, abs=2e-12)
    assert delay.response(model.ramp(2e9, 1.0)) == pytest.approx(0.35e-9, abs=2e-12)


def test_step_response_with_current_is_charge_over_current():
    excess = model.Excess(1e-6, 1e-3)     # saturated at 1 uA for any overdrive above a few mV
    delay = model.Delay(0.0, 2e-15, 0.0, excess)
    assert delay.response(lambda t: np.full_like(t, 0.2)) == pytest.approx(2e-9, rel=0.01)


def test_response_that_never_arrives_is_infinite():
    delay = model.Delay(0.0, 1e-12, 1e-15, model.Excess(1e-12, 1e-12))
    assert math.isinf(delay.response(model.ramp(1e9, 0.1), span=5e-9))


def test_fit_delay_recovers_parameters():
    excess = model.Excess(0.7e-6, 6e-6)
    truth = model.Delay(300e-12, 1.1e-15, 2.5e-15, excess)
    ramps = [model.ramp(slope, 0.6) for slope in (0.25e9, 0.5e9, 1e9, 2e9, 4e9, 8e9)]
    measured = [truth.response(ramp) for ramp in ramps]
    fitted, error = model.fit_delay(ramps, measured, excess)
    assert error < 5e-12
    assert fitted.fixed == pytest.approx(300e-12, abs=15e-12)
    assert fitted.charge == pytest.approx(1.1e-15, rel=0.1)


def test_anode_crossing_and_detection_delay():
    anode = model.Anode(0.6, 150e-15)
    # tau = 0.3 ns, so 0.3 V is crossed at 0.3 ns ln 2
    assert anode.crossing(0.3) == pytest.approx(0.3e-9 * math.log(2), rel=1e-6)
    loaded = model.Anode(0.6, 150e-15, conductance=250e-6)
    assert loaded.final == pytest.approx(0.4)
    assert loaded.tau == pytest.approx(0.2e-9)
    assert math.isinf(loaded.crossing(0.45))
    # without a load the avalanche stops 0.1 V below the excess, at the latching current
    assert anode.top == pytest.approx(0.5)
    assert math.isinf(anode.crossing(0.55))
    assert anode.overdrive(0.15)(5e-9) == pytest.approx(0.35, abs=1e-6)
    assert loaded.top == pytest.approx(0.4)
    delay = model.Delay(100e-12, 1e-15, 2e-15, model.Excess(1e-12, 1e-12))
    total = model.detection_delay(anode, 0.15, delay)
    # Q_s / C_x = 0.5 V past the threshold, so the anode must reach 0.65 V: never at 0.6 V excess
    assert math.isinf(total)
    delay = model.Delay(100e-12, 0.2e-15, 2e-15, model.Excess(1e-12, 1e-12))
    # 0.1 V past 0.15 V: the anode reaches 0.25 V at -tau ln(1 - 0.25/0.6)
    expected = -0.3e-9 * math.log(1 - 0.25 / 0.6) + 100e-12
    assert model.detection_delay(anode, 0.15, delay) == pytest.approx(expected, abs=2e-12)


def test_jitter_is_noise_over_slope():
    assert model.jitter(5e-3, 2e9) == pytest.approx(2.5e-12)


# COUNT LOSS

def test_counted_photons_of_a_train_in_any_order():
    dead = 10e-9
    train = np.array([0, 5, 11, 12, 25, 40]) * 1e-9
    assert model.counted(train, dead) == 4       # 0, 11, 25, 40
    assert model.counted(train[::-1], dead) == 4


def test_photon_in_the_reset_window_is_detected_when_rst_falls():
    dead, window = 10e-9, 5e-9
    # 12 ns lands in the window, so its onset moves to 15 ns and the one at 24 ns is blind
    assert model.counted(np.array([0, 12, 24, 31]) * 1e-9, dead, window) == 3
    assert model.counted(np.array([31, 24, 12, 0]) * 1e-9, dead, window) == 3
    assert model.counted(np.array([0, 12, 24, 31]) * 1e-9, dead) == 3
    # with the window, 22.5 ns falls inside the dead time that starts at 15 ns
    assert model.counted(np.array([0, 12, 22.5]) * 1e-9, dead, window) == 2
    assert model.counted(np.array([0, 12, 22.5]) * 1e-9, dead) == 3


def test_counted_rate_with_a_window_matches_a_long_train():
    train = model.poisson_train(50e6, 1e-3, seed=3)
    simulated = model.counted(train, 9e-9, 5e-9) / 1e-3
    assert simulated == pytest.approx(float(model.counted_rate(50e6, 9e-9, 5e-9)), rel=0.01)
    assert float(model.counted_rate(50e6, 9e-9, 5e-9)) < float(model.counted_rate(50e6, 9e-9))


def test_count_loss_of_a_dead_time():
    assert float(model.count_loss(1e6, 10e-9)) == pytest.approx(0.0099, rel=1e-2)
    assert float(model.count_loss(100e6, 10e-9)) == pytest.approx(0.5)
    assert float(model.counted_rate(100e6, 10e-9)) == pytest.approx(50e6)


def test_seeded_train_matches_the_model_on_average():
    train = model.poisson_train(50e6, 200e-6, seed=7)
    assert train.size == pytest.approx(10000, rel=0.03)
    assert np.array_equal(train, model.poisson_train(50e6, 200e-6, seed=7))
    fraction = model.counted(train, 10e-9) / train.size
    assert fraction == pytest.approx(1 / 1.5, rel=0.03)


# THRESHOLD SPREAD

def test_spread_without_mismatch_is_the_nominal_threshold():
    none = model.Mismatch(offset_current=0.0, pair=0.0, unit=0.0, unit_current=111e-9)
    nominal, before, after, codes = model.spread(CURVE, none, 0.15, 20, seed=1)
    assert nominal == model.search(CURVE.volts, 0.15)
    assert np.allclose(before, float(CURVE.volts(nominal)))
    assert np.allclose(after, before) and np.all(codes == nominal)


def test_spread_after_trim_is_narrower_than_before():
    mismatch = model.Mismatch(offset_current=0.22e-6, pair=13.8e-3, unit=0.13, unit_current=111e-9)
    _, before, after, _ = model.spread(CURVE, mismatch, 0.15, 2000, seed=1)
    finite = before[np.isfinite(before)]
    assert np.std(after) < np.std(finite) / 3
    assert np.all(after >= 0.15)


def test_spread_before_trim_is_taken_at_the_given_code():
    none = model.Mismatch(offset_current=0.0, pair=0.0, unit=0.0, unit_current=111e-9)
    nominal, before, _, _ = model.spread(CURVE, none, 0.15, 5, seed=1, untrimmed=20)
    assert nominal != 20
    assert np.allclose(before, float(CURVE.volts(20)))


def test_sigma_error_is_signed_relative_to_the_transistors():
    narrow = np.array([-1.0, 1.0, -1.0, 1.0])
    wide = 2 * narrow
    assert model.sigma_error(wide, narrow) == pytest.approx(1.0)
    assert model.sigma_error(narrow, wide) == pytest.approx(-0.5)
    assert model.sigma_error(np.append(wide, np.inf), narrow) == pytest.approx(1.0)


def test_sigma_error_fails_without_spread_or_values():
    with pytest.raises(ValueError):
        model.sigma_error([0.1, 0.2], [0.15, 0.15])
    with pytest.raises(ValueError):
        model.sigma_error([0.1, np.inf], [0.1, 0.2])
    with pytest.raises(ValueError):
        model.sigma_error([], [0.1, 0.2])


def test_code_margin_at_four_sigma():
    codes = np.array([9, 11, 9, 11])     # mean 10, sample sigma 2/sqrt(3)
    sigma = 2 / np.sqrt(3)
    assert model.code_margin(codes) == pytest.approx(10 - 4 * sigma)
    high = codes + 12                  # mean 22, nearer to code 31
    assert model.code_margin(high) == pytest.approx(31 - 22 - 4 * sigma)
    assert model.code_margin(high[::-1]) == pytest.approx(model.code_margin(high))


def test_code_margin_fails_on_garbled_codes():
    with pytest.raises(ValueError):
        model.code_margin([10])
    with pytest.raises(ValueError):
        model.code_margin([10, np.nan, 11])
