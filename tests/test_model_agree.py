import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import agree, logic  # noqa: E402
from model import loop as loop_model  # noqa: E402

T_REF = 4e-9
KDCO = 1.44e6


def gains(kdco=KDCO):
    return logic.normalised_gains(kdco / 1e3)


# DECAY FIT

def test_fit_of_an_exponential():
    t = np.arange(30) * T_REF
    tau, sigma = agree.decay_fit(t, 0.5 * np.exp(-t / 30e-9))
    assert tau == pytest.approx(30e-9, rel=1e-4)
    assert sigma < 1e-3 * tau
    assert agree.decay_fit(t, 0.5 * np.exp(-t / 60e-9))[0] == pytest.approx(60e-9, rel=1e-4)


def test_fit_of_a_negative_step_counts_from_the_first_edge():
    t = 1e-6 + np.arange(30) * T_REF
    assert agree.decay_fit(t, -0.5 * np.exp(-(t - t[0]) / 20e-9))[0] == pytest.approx(20e-9, rel=1e-4)


def test_fit_holds_the_settled_value_at_zero():
    # an offset that the fit may not take out lengthens the time constant
    t = np.arange(30) * T_REF
    clean = agree.decay_fit(t, 0.5 * np.exp(-t / 30e-9))[0]
    offset = agree.decay_fit(t, 0.05 + 0.5 * np.exp(-t / 30e-9))[0]
    assert offset > 1.1 * clean


def test_fit_confidence_grows_with_noise():
    t = np.arange(30) * T_REF
    noise = 0.02 * np.random.default_rng(1).standard_normal(30)
    tau, sigma = agree.decay_fit(t, 0.5 * np.exp(-t / 30e-9) + noise)
    assert tau == pytest.approx(30e-9, rel=0.15)
    assert 0.005 * tau < sigma < 0.2 * tau


@pytest.mark.parametrize("times, values", [
    (np.arange(6) * T_REF, np.ones(6) * np.arange(1, 7)),    # grows
    (np.arange(6) * T_REF, np.zeros(6)),                     # no step
    (np.arange(6) * T_REF, np.ones(5)),                      # lengths differ
    (np.arange(3) * T_REF, np.exp(-np.arange(3))),           # too few
    (np.arange(6)[::-1] * T_REF, np.exp(-np.arange(6))),     # time runs back
    (np.arange(6) * T_REF, np.array([1, 0.5, np.nan, 0.1, 0, 0])),
])
def test_garbled_input_fails(times, values):
    with pytest.raises(ValueError):
        agree.decay_fit(times, values)


# MODEL PAIR

def test_pair_tau_follows_the_loop_gain():
    kp, ki = gains()
    tau = agree.pair_tau(20, 0.125, KDCO, kp, ki, 1.0)[0]
    slower = agree.pair_tau(20, 0.125, KDCO / 2, kp, ki, 1.0)[0]
    assert 20e-9 < tau < 80e-9
    assert 1.4 < slower / tau < 2.6


def test_pair_cancels_the_preset_error():
    # the single run's phase moves with the preset; half the pair's difference does not
    kp, ki = gains()
    _, fast = agree.model_pair(20, 0.125, KDCO, kp, ki, 1.0, preset_error_hz=4e6)
    _, slow = agree.model_pair(20, 0.125, KDCO, kp, ki, 1.0, preset_error_hz=-4e6)
    _, single_fast = agree.model_phase_error(20, 0.125, KDCO, kp, ki, 1.0, preset_error_hz=4e6)
    _, single_slow = agree.model_phase_error(20, 0.125, KDCO, kp, ki, 1.0, preset_error_hz=-4e6)
    assert np.max(np.abs(fast - slow)) < 0.05
    assert np.max(np.abs(single_fast - single_slow)) > 0.3


def test_pair_starts_at_the_step_with_the_right_sign():
    kp, ki = gains()
    _, half = agree.model_pair(20, 0.125, KDCO, kp, ki, 1.0)
    step_cycles = 100e-12 * 20.125 * agree.F_REF
    assert half[0] == pytest.approx(step_cycles, rel=0.05)
    assert abs(half[-1]) < 0.2 * half[0]


def test_per_period_pair_matches_the_linear_loop():
    # phase error after a reference step from lock: (1 - G) of T(z) = k/D KDCO Tref L z^-2 / (1 - z^-1)
    from scipy import signal

    from model import fdc

    kdco, kp, ki, k = 1.4429e6, 104, 19, 1.0
    gain = k * kdco * T_REF
    denominator = np.convolve(np.convolve([1, -1], [1, -1]), fdc.d_coefficients(k))
    numerator = np.zeros_like(denominator)
    numerator[2:4] = gain * np.array([kp / 8 + ki / 64, -kp / 8])
    errors = signal.lfilter(denominator, denominator + numerator, np.ones(agree.FIT_EDGES))
    linear_tau = agree.decay_fit(np.arange(agree.FIT_EDGES) * T_REF, errors)[0]
    model_tau = agree.decay_fit(*agree.model_pair(20, 0.125, kdco, kp, ki, k, warm_up=300))[0]
    assert model_tau == pytest.approx(linear_tau, rel=0.1)


def test_first_trail_of_m_cycles_is_the_default_start():
    kp, ki = 110, 34
    start = dict(div_delay=103e-12)
    default = agree.pair_tau(20, 0.125, 1.82e6, kp, ki, 0.955, **start)[0]
    same = agree.pair_tau(20, 0.125, 1.82e6, kp, ki, 0.955, first_trail=6.0, **start)[0]
    assert same == pytest.approx(default, rel=1e-9)


def test_a_late_first_divider_edge_reads_as_a_slow_oscillator():
    # one cycle more of UP in the first period lifts the first sample a level, so the
    # code at the step's edge speeds the oscillator and the phase error grows faster
    start = dict(div_delay=103e-12, after=81)
    _, on_time = agree.model_phase_error(20, 0.125, 1.82e6, 110, 34, 0.955, first_trail=6.0, **start)
    _, late = agree.model_phase_error(20, 0.125, 1.82e6, 110, 34, 0.955, first_trail=7.0, **start)
    assert on_time[0] == pytest.approx(late[0], abs=1e-3)
    assert (late[1] - late[0]) - (on_time[1] - on_time[0]) > 0.02


def test_the_model_runs_the_edges_it_is_given():
    kp, ki = gains()
    times, half = agree.model_pair(20, 0.125, KDCO, kp, ki, 1.0, after=30)
    assert len(times) == len(half) == 30
    with pytest.raises(ValueError):
        agree.model_pair(20, 0.125, KDCO, kp, ki, 1.0, after=3)


@pytest.mark.parametrize("trail", [float("nan"), -1.0, 0.0, 25.0])
def test_a_garbled_first_trail_fails(trail):
    with pytest.raises(ValueError):
        agree.pair_tau(20, 0.125, KDCO, 104, 19, 1.0, first_trail=trail)


def test_a_measured_first_trail_does_not_mix_with_a_warm_up():
    with pytest.raises(ValueError):
        agree.pair_tau(20, 0.125, KDCO, 104, 19, 1.0, warm_up=100, first_trail=6.0)


# MEASURED PUMP

def test_measured_pump_keeps_the_shape_and_takes_k_at_the_centre():
    vc = [0.14, 0.26, 0.38, 0.50]
    up, down = np.array([50e-6, 48e-6, 46e-6, 40e-6]), np.array([44e-6, 45e-6, 46e-6, 47e-6])
    pump = agree.measured_pump(vc, up, down, 0.95, 5.03e9, 0.032, 0.34)
    centre = 0.34 + 2.5 * 0.032
    ideal = loop_model.Pump.ideal(0.95, 5.03e9, delta=0.032, v_low=0.34)
    assert pump.sink(centre) == pytest.approx(ideal.sink(centre), rel=1e-9)
    assert pump.source(centre) / pump.sink(centre) == pytest.approx(
        np.interp(centre, vc, up) / np.interp(centre, vc, down), rel=1e-9)
    # twice k, twice the current
    double = agree.measured_pump(vc, up, down, 1.9, 5.03e9, 0.032, 0.34)
    assert double.sink(0.2) == pytest.approx(2 * pump.sink(0.2), rel=1e-9)


def test_pump_mismatch_moves_the_settled_phase():
    vc = [0.14, 0.50]
    matched = agree.measured_pump(vc, [46e-6, 46e-6], [46e-6, 46e-6], 1.0, 5.03e9, 0.032, 0.34)
    strong_up = agree.measured_pump(vc, [55e-6, 55e-6], [46e-6, 46e-6], 1.0, 5.03e9, 0.032, 0.34)
    kp, ki = gains()
    _, one = agree.model_phase_error(20, 0.125, KDCO, kp, ki, 1.0, pump=matched, after=60)
    _, other = agree.model_phase_error(20, 0.125, KDCO, kp, ki, 1.0, pump=strong_up, after=60)
    assert abs(np.mean(one[-16:]) - np.mean(other[-16:])) > 0.01


@pytest.mark.parametrize("k, down", [(0.0, 46e-6), (1.0, 0.0), (float("nan"), 46e-6)])
def test_measured_pump_refuses_a_zero_gain_or_sink(k, down):
    with pytest.raises(ValueError):
        agree.measured_pump([0.14, 0.50], [46e-6, 46e-6], [down, down], k, 5.03e9, 0.032, 0.34)


def test_every_figure_is_finite():
    kp, ki = gains()
    tau, sigma = agree.pair_tau(20, 0.125, KDCO, kp, ki, 1.0)
    assert math.isfinite(tau) and math.isfinite(sigma)
