import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from portage_hold import model  # noqa: E402

W_T = 2 * math.pi * 40e6
BAND = 1e-3
FREQUENCIES = np.logspace(3, 10, 281)


def measured(loop, f_hz=FREQUENCIES):
    """dB and degrees of a loop gain, as loop_dm writes them."""
    gain = loop(2j * np.pi * f_hz)
    return tuple(20 * np.log10(np.abs(gain))), tuple(np.degrees(np.unwrap(np.angle(gain))))


def two_pole(w_t, p2):
    return lambda s: w_t / (s * (1 + s / p2))


def parameters(**changes):
    w_t, p2 = model.loop_poles(30e6, 75.0)
    loop_db, loop_deg = measured(two_pole(w_t, p2))
    values = dict(ugf_hz=30e6, pm_deg=75.0, loop_f_hz=tuple(FREQUENCIES), loop_db=loop_db, loop_deg=loop_deg,
                  slew_v_per_s=100e6, recovery_s=0.0, beta=0.7,
                  gain_levels_v=(-1.0, 0.0, 1.0), gain_values=(1e5, 1e5, 1e5), offset_sigma_v=1e-3,
                  noise_f_hz=(1e3, 1e9), noise_density=(1e-9, 1e-9),
                  switch_levels_v=(0.31, 1.31), switch_ohm=(100.0, 100.0), temp_c=27.0, vdd=1.8)
    values.update(changes)
    return model.Parameters(**values)


# STEP

def test_single_pole_settles_in_6908_over_w_t():
    ts = model.settling(1.0, model.Loop(W_T), slew=1e15, band=BAND)
    assert ts * W_T == pytest.approx(math.log(1000), rel=1e-4)
    assert ts * W_T == pytest.approx(6.908, rel=1e-3)


def test_slew_then_one_pole_gives_the_sum_by_hand():
    slew = 20e6
    step = 1.0

    # slewing ends where w_t times the error falls to the slew rate
    error_at_end = slew / W_T
    t_slew = (step - error_at_end) / slew
    t_linear = math.log(error_at_end / BAND) / W_T
    ts = model.settling(step, model.Loop(W_T), slew=slew, band=BAND)
    assert ts == pytest.approx(t_slew + t_linear, rel=1e-4)
    assert t_slew > t_linear


def test_slew_limits_both_polarities_alike():
    up = model.settling(1.0, model.Loop(W_T), slew=20e6, band=BAND, recovery=1e-9)
    down = model.settling(-1.0, model.Loop(W_T), slew=20e6, band=BAND, recovery=1e-9)
    assert up == pytest.approx(down, rel=1e-6)


def test_two_poles_without_slew_match_the_coefficient():
    from portage_hold.settling_model import coefficient
    w_t, p2 = model.loop_poles(30e6, 76.3)
    ts = model.settling(1.0, model.Loop(w_t, (p2,), (1.0,)), slew=1e15, band=BAND)
    assert ts * w_t == pytest.approx(coefficient(BAND, pm_deg=76.3), rel=1e-3)


def test_slew_recovery_delays_the_exit_by_hand():
    # With y = x the stage slews to the error slew / w_t, then drains the stored slew * recovery
    # by the shortfall w_t slew tau, which takes tau_d = sqrt(2 recovery / w_t), and decays from
    # what is left.
    slew, recovery = 20e6, 1e-9
    t_slew = (1.0 - slew / W_T) / slew
    drain = math.sqrt(2 * recovery / W_T)
    left = slew / W_T - slew * drain
    assert 0 < left < slew / W_T / 2
    ts = model.settling(1.0, model.Loop(W_T), slew=slew, band=BAND, recovery=recovery)
    assert ts == pytest.approx(t_slew + drain + math.log(left / BAND) / W_T, rel=2e-3)
    without = t_slew + math.log(slew / W_T / BAND) / W_T
    assert abs(ts - without) > 0.02 * ts


def test_two_lags_follow_the_ode():
    from scipy.integrate import solve_ivp
    loop = model.Loop(W_T, (2 * math.pi * 60e6, 2 * math.pi * 300e6), (0.3, 0.7))
    t, v = model.step_response(0.2, loop, slew=1e15, t_end=40e-9)

    def derivative(_, state):
        x, a, b = state
        y = 0.3 * a + 0.7 * b
        return [W_T * (0.2 - y), loop.poles[0] * (x - a), loop.poles[1] * (x - b)]
    exact = solve_ivp(derivative, (0, t[-1]), [0, 0, 0], t_eval=t, rtol=1e-10, atol=1e-13).y
    assert np.max(np.abs(v - (0.3 * exact[1] + 0.7 * exact[2]))) < 1e-8


# LOOP FIT

def test_fit_of_a_two_pole_loop_keeps_its_settling():
    from portage_hold.settling_model import coefficient
    w_t, p2 = model.loop_poles(30e6, 72.0)
    loop = model.fit_loop(FREQUENCIES, *measured(two_pole(w_t, p2)))
    assert loop.w_t == pytest.approx(w_t, rel=1e-3)
    assert sum(loop.weights) == pytest.approx(1.0, abs=1e-12)
    assert loop.fit_error < 0.03
    ts = model.settling(1.0, loop, slew=1e15, band=BAND)
    assert ts * w_t == pytest.approx(coefficient(BAND, pm_deg=72.0), rel=1e-2)


def test_fit_keeps_a_doublet_below_the_crossover():
    # a pole at 20 MHz and a zero at 22 MHz under a 40 MHz crossover leave a slow closed-loop
    # tail near the zero that the two-pole loop of the same crossover and margin has not got
    w_t, p2, pole, zero = 2 * math.pi * 44e6, 2 * math.pi * 150e6, 2 * math.pi * 20e6, 2 * math.pi * 22e6

    def doublet(s):
        return w_t * (1 + s / zero) / (s * (1 + s / p2) * (1 + s / pole))
    loop = model.fit_loop(FREQUENCIES, *measured(doublet))
    assert loop.w_t == pytest.approx(w_t, rel=2e-3)
    band = (FREQUENCIES > 1e6) & (FREQUENCIES < 4e8)
    assert np.max(np.abs(loop.gain(FREQUENCIES[band]) / doublet(2j * np.pi * FREQUENCIES[band]) - 1)) < 0.02

    t, v = model.step_response(0.1, loop, slew=1e15, t_end=60e-9)
    crossing = model.loop_crossover(FREQUENCIES, doublet(2j * np.pi * FREQUENCIES))
    gain = doublet(2j * np.pi * crossing)
    plain_w_t, plain_p2 = model.loop_poles(crossing, 180 + math.degrees(np.angle(gain)))
    u, w = model.step_response(0.1, model.Loop(plain_w_t, (plain_p2,), (1.0,)), slew=1e15, t_end=60e-9)
    assert np.max(np.abs(v[t > 25e-9] - 0.1)) > 3 * np.max(np.abs(w[u > 25e-9] - 0.1))


def test_unfittable_loop_fails():
    w_t, p2 = model.loop_poles(30e6, 72.0)
    loop_db, loop_deg = measured(two_pole(w_t, p2))
    bent = np.array(loop_deg) + 30 * np.sin(np.log(FREQUENCIES) * 3)
    with pytest.raises(model.ModelError, match="off the measured one"):
        model.fit_loop(FREQUENCIES, loop_db, tuple(bent))
    with pytest.raises(model.ModelError, match="never falls through one"):
        model.fit_loop(FREQUENCIES, tuple(np.array(loop_db) + 200), loop_deg)


def test_loop_poles_put_the_crossover_at_ugf():
    w_t, p2 = model.loop_poles(30e6, 70.0)
    w_c = 2 * math.pi * 30e6
    loop = w_t / (1j * w_c * (1 + 1j * w_c / p2))
    assert abs(loop) == pytest.approx(1.0, rel=1e-9)
    assert 180 + math.degrees(np.angle(loop)) == pytest.approx(70.0, abs=1e-6)


# STATIC ERROR

def test_finite_gain_gives_one_over_one_plus_beta_a():
    gain, beta = 2000.0, 0.6
    v_id = model.input_error((-1.0, 0.0, 1.0), (gain, gain, gain))
    held = model.held_value(0.8, beta, v_id)
    assert 1 - held / 0.8 == pytest.approx(model.static_error(beta, gain), rel=1e-6)
    assert model.static_error(beta, gain) == pytest.approx(1 / (1 + 1200), rel=1e-12)


def test_gain_curve_outside_its_range_fails():
    v_id = model.input_error((-0.5, 0.0, 0.5), (1e4, 1e4, 1e4))
    with pytest.raises(model.ModelError, match="outside the gain curve"):
        model.held_value(0.9, 0.7, v_id)


def test_cubic_gain_curve_gives_its_third_harmonic():
    # v_id = v / a0 + c v^3, so A(v) = 1 / (1 / a0 + 3 c v^2)
    a0, c, beta = 1e4, 2e-3, 0.7
    levels = np.linspace(-1.0, 1.0, 401)
    v_id = model.input_error(levels, 1.0 / (1.0 / a0 + 3 * c * levels ** 2))
    record, tone_bin, amplitude = 256, 37, 0.9
    sampled = amplitude * np.sin(2 * np.pi * tone_bin * np.arange(record) / record)
    held = np.array([model.held_value(value, beta, v_id) for value in sampled])

    # to first order in c: held = k s - (c / beta) k^4 s^3, k = 1 / (1 + 1 / (beta a0))
    k = 1 / (1 + 1 / (beta * a0))
    cubic = c / beta * k ** 4
    third = cubic * amplitude ** 3 / 4
    first = k * amplitude - 3 * cubic * amplitude ** 3 / 4
    spectrum = np.abs(np.fft.rfft(held)) * 2 / record
    assert spectrum[tone_bin] == pytest.approx(first, rel=1e-4)
    assert spectrum[3 * tone_bin] == pytest.approx(third, rel=2e-2)
    assert model.sfdr_db(held, tone_bin) == pytest.approx(20 * math.log10(first / third), abs=0.2)


# NOISE

def test_white_density_through_one_pole():
    density, pole, top = 10e-9, 20e6, 1e12
    f = np.logspace(3, 12, 2001)
    shaped = density / np.sqrt(1 + (f / pole) ** 2)
    expected = density * math.sqrt(pole * (math.atan(top / pole) - math.atan(1e3 / pole)))
    assert model.integrated_noise(f, shaped) == pytest.approx(expected, rel=1e-3)
    assert expected == pytest.approx(density * math.sqrt(math.pi / 2 * pole), rel=1e-3)


def test_sampled_noise_is_2kt_over_beta_cs():
    assert model.sampled_noise(27.0, 1.0, 1e-12) == pytest.approx(91.0e-6, rel=2e-3)
    assert model.sampled_noise(27.0, 0.5, 1e-12) == pytest.approx(91.0e-6 * math.sqrt(2), rel=2e-3)


# TRACK AND SPECTRUM

def test_constant_switch_tracks_with_the_rc_lag():
    fs, record, tone_bin = 10e6, 64, 31
    tone = tone_bin * fs / record
    instants = np.arange(record) / fs

    def source(t):
        return 0.9 + 0.4 * np.sin(2 * np.pi * tone * t)

    plate = model.tracked_samples(source, instants, (0.31, 1.31), (200.0, 200.0), 100.0, 1e-12)
    tau = 300e-12
    gain = 1 / math.sqrt(1 + (2 * math.pi * tone * tau) ** 2)
    lag = math.atan(2 * math.pi * tone * tau)
    expected = 0.9 + 0.4 * gain * np.sin(2 * np.pi * tone * instants - lag)
    assert np.max(np.abs(plate - expected)) < 1e-9
    assert model.sfdr_db(plate - 0.9, tone_bin) > 150


def test_coherent_bin_is_odd_and_prime_to_the_record():
    assert model.coherent_bin(1024, 0.4995) == 511
    assert model.coherent_bin(64, 0.4995) == 31
    assert math.gcd(model.coherent_bin(1000, 0.5), 1000) == 1


# PARAMETERS

@pytest.mark.parametrize("change, message", [
    (dict(ugf_hz=float("nan")), "ugf_hz is missing"),
    (dict(slew_v_per_s=None), "slew_v_per_s is missing"),
    (dict(beta="0.7x"), "beta is missing"),
    (dict(gain_values=()), "gain_values is missing"),
    (dict(pm_deg=95.0), "outside"),
    (dict(beta=1.5), "above 1"),
    (dict(gain_levels_v=(0.0, -1.0, 1.0)), "rise strictly"),
    (dict(switch_ohm=(100.0,)), "at least two points"),
    (dict(loop_db=(1.0, 2.0)), "loop gain needs"),
    (dict(recovery_s=-1e-9), "negative"),
])
def test_missing_or_garbled_parameter_fails(change, message):
    with pytest.raises(model.ModelError, match=message):
        parameters(**change)


def test_prediction_runs_on_plain_parameters():
    prediction = model.predict(parameters())
    assert prediction.sampled_noise_v == pytest.approx(model.sampled_noise(27.0, 0.7, 1e-12))
    assert prediction.hold_error_pct == pytest.approx(100 * model.static_error(0.7, 1e5), rel=1e-4)
    assert prediction.sfdr_db > 120
    assert 4e6 < prediction.tone_hz < 5e6
