import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import agree, logic  # noqa: E402

T_REF = 4e-9


def test_tau_of_an_exponential():
    t = np.arange(120) * T_REF
    assert agree.phase_error_tau(t, 0.5 * np.exp(-t / 30e-9)) == pytest.approx(30e-9, rel=0.02)
    assert agree.phase_error_tau(t, 0.5 * np.exp(-t / 60e-9)) == pytest.approx(60e-9, rel=0.02)


def test_tau_of_a_negative_step():
    t = np.arange(120) * T_REF
    assert agree.phase_error_tau(t, -0.5 * np.exp(-t / 30e-9)) == pytest.approx(30e-9, rel=0.02)


def test_tau_counts_from_the_first_edge():
    t = 1e-6 + np.arange(40) * T_REF
    assert agree.phase_error_tau(t, np.exp(-(t - t[0]) / 20e-9)) == pytest.approx(20e-9, rel=0.02)


@pytest.mark.parametrize("times, errors", [
    (np.arange(5) * T_REF, np.ones(5)),                 # never falls
    (np.arange(5) * T_REF, np.zeros(5)),                # no step
    (np.arange(5) * T_REF, np.ones(4)),                 # lengths differ
    (np.arange(5)[::-1] * T_REF, np.exp(-np.arange(5))),  # time runs back
    (np.arange(5) * T_REF, np.array([1, 0.5, np.nan, 0.1, 0])),
])
def test_garbled_input_fails(times, errors):
    with pytest.raises(ValueError):
        agree.phase_error_tau(times, errors)


def test_model_tau_follows_the_loop_gain():
    kdco = 1.44e6
    kp, ki = logic.normalised_gains(kdco / 1e3)
    tau = agree.model_tau(20, 0.125, kdco, kp, ki, 1.0, warm_up=300)
    slower = agree.model_tau(20, 0.125, kdco / 2, kp, ki, 1.0, warm_up=300)
    assert 25e-9 < tau < 70e-9
    assert 1.4 < slower / tau < 2.6


def test_from_lock_the_sign_of_the_step_does_not_matter():
    kdco = 1.44e6
    kp, ki = logic.normalised_gains(kdco / 1e3)
    late = agree.model_tau(20, 0.125, kdco, kp, ki, 1.0, step_ps=100, warm_up=300)
    early = agree.model_tau(20, 0.125, kdco, kp, ki, 1.0, step_ps=-100, warm_up=300)
    assert early == pytest.approx(late, rel=0.1)
    assert not math.isnan(late)


def test_preset_error_moves_tau_of_the_settling_run_start():
    # a fast preset (positive error) runs the phase up, against the late step
    kdco = 1.44e6
    kp, ki = logic.normalised_gains(kdco / 1e3)
    fast = agree.model_tau(20, 0.125, kdco, kp, ki, 1.0, preset_error_hz=7e6)
    slow = agree.model_tau(20, 0.125, kdco, kp, ki, 1.0, preset_error_hz=-7e6)
    assert fast > 2 * slow


def test_per_period_run_matches_the_linear_loop():
    # phase error after a reference step from lock: (1 - G) of T(z) = k/D KDCO Tref L z^-2 / (1 - z^-1)
    from scipy import signal

    from model import fdc

    kdco, kp, ki, k = 1.4429e6, 139, 43, 1.05
    gain = k * kdco * T_REF
    denominator = np.convolve(np.convolve([1, -1], [1, -1]), fdc.d_coefficients(k))
    numerator = np.zeros_like(denominator)
    numerator[2:4] = gain * np.array([kp / 8 + ki / 64, -kp / 8])
    errors = signal.lfilter(denominator, denominator + numerator, np.ones(200))
    linear_tau = agree.phase_error_tau(np.arange(200) * T_REF, errors)
    assert agree.model_tau(20, 0.125, kdco, kp, ki, k, warm_up=300) == pytest.approx(linear_tau, rel=0.05)


def test_phase_error_tau_measures_the_approach_to_the_settled_phase():
    t = np.arange(80) * T_REF
    settled = 0.2
    errors = settled + 0.3 * np.exp(-t / 30e-9)
    assert agree.phase_error_tau(t, errors) == pytest.approx(30e-9, rel=0.03)
    assert agree.phase_error_tau(t, -errors) == pytest.approx(30e-9, rel=0.03)


def test_phase_error_tau_needs_the_settled_edges():
    t = np.arange(agree.SETTLED_EDGES + 2) * T_REF
    with pytest.raises(ValueError):
        agree.phase_error_tau(t, np.exp(-t / 30e-9))


def test_first_trail_of_m_cycles_is_the_default_start():
    kdco = 1.82e6
    kp, ki = 110, 34
    default = agree.model_tau(20, 0.125, kdco, kp, ki, 0.955, div_delay=103e-12, after=81)
    same = agree.model_tau(20, 0.125, kdco, kp, ki, 0.955, div_delay=103e-12, after=81, first_trail=6.0)
    assert same == pytest.approx(default, rel=1e-9)


def test_a_late_first_divider_edge_reads_as_a_slow_oscillator():
    # one cycle more of UP in the first period lifts the first sample a level, so the
    # code at the step's edge speeds the oscillator and the phase error grows faster
    start = dict(div_delay=103e-12, after=81)
    _, on_time = agree.model_phase_error(20, 0.125, 1.82e6, 110, 34, 0.955, first_trail=6.0, **start)
    _, late = agree.model_phase_error(20, 0.125, 1.82e6, 110, 34, 0.955, first_trail=7.0, **start)
    assert on_time[0] == pytest.approx(late[0], abs=1e-3)
    assert (late[1] - late[0]) - (on_time[1] - on_time[0]) > 0.02


def test_the_model_settles_over_the_edges_it_is_given():
    kdco = 1.44e6
    kp, ki = logic.normalised_gains(kdco / 1e3)
    assert agree.model_tau(20, 0.125, kdco, kp, ki, 1.0, after=81) > 0
    with pytest.raises(ValueError):
        agree.model_tau(20, 0.125, kdco, kp, ki, 1.0, after=agree.SETTLED_EDGES)


@pytest.mark.parametrize("trail", [float("nan"), -1.0, 0.0, 25.0])
def test_a_garbled_first_trail_fails(trail):
    with pytest.raises(ValueError):
        agree.model_tau(20, 0.125, 1.44e6, 104, 19, 1.0, first_trail=trail)


def test_a_measured_first_trail_does_not_mix_with_a_warm_up():
    with pytest.raises(ValueError):
        agree.model_tau(20, 0.125, 1.44e6, 104, 19, 1.0, warm_up=100, first_trail=6.0)
