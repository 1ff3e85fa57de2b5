import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import linear, logic  # noqa: E402

F_REF = 250e6


def point(kp=150, ki=28, k=1.0, kdco=1e6):
    return linear.LoopPoint(F_REF, 20.0, kdco, kp, ki, k)


def test_proportional_loop_bandwidth_is_its_gain_over_two_pi():
    # Kp KDCO Tref = 0.01 cycle a cycle: a first-order loop of 0.01 fref / 2 pi
    kp = 20
    kdco = 0.01 / (kp / 2 ** logic.KP_FRAC) * F_REF
    bandwidth, peaking = linear.bandwidth_and_peaking(point(kp=kp, ki=0, kdco=kdco))
    assert bandwidth == pytest.approx(0.01 * F_REF / (2 * np.pi), rel=0.05)
    assert peaking < 0.05


def test_default_constants_give_about_four_megahertz():
    kp, ki = logic.normalised_gains(1000.0)
    bandwidth, peaking = linear.bandwidth_and_peaking(point(kp, ki, kdco=1e6))
    assert 3.8e6 < bandwidth < 5.0e6
    assert 1.0 < peaking < 2.0


def test_bandwidth_follows_the_oscillator_gain():
    slow, _ = linear.bandwidth_and_peaking(point(kdco=0.5e6))
    fast, _ = linear.bandwidth_and_peaking(point(kdco=1e6))
    assert 1.6 < fast / slow < 2.4


def test_fdc_gain_cancels_at_low_frequency():
    low = np.array([1e4])
    assert abs(linear.closed_loop(point(k=0.75), low)[0]) == pytest.approx(1.0, abs=1e-3)
    assert abs(linear.closed_loop(point(k=1.2), low)[0]) == pytest.approx(1.0, abs=1e-3)


def test_stability():
    assert linear.stable(point())
    assert not linear.stable(point(kp=255, ki=255, kdco=20e6))


def test_jitter_of_a_flat_psd():
    f = np.linspace(1e4, 125e6, 1001)
    psd = np.full_like(f, 1e-16)
    p = point()
    expected = np.sqrt(1e-16 * (125e6 - 1e4)) / p.f_out
    assert linear.jitter_seconds(p, psd, f) == pytest.approx(expected, rel=1e-6)


def test_sources_are_shaped_as_expected():
    f = np.logspace(4, np.log10(125e6), 400)
    sources = linear.NoiseSources(lambda x: 1e-8 / np.asarray(x) ** 2, 1 / 192, linear.white_pump(0.0, F_REF))
    parts = linear.psd_by_source(point(), sources, f)
    # the oscillator is high-passed, the reference low-passed, the FDC's residue band-passed
    assert parts["dco"][0] < 1e-3 * sources.dco_cycles2(f[0])
    assert parts["ref"][0] > 100 * parts["ref"][-1]
    assert parts["fdc"][0] < parts["fdc"][np.searchsorted(f, 4e6)]
    assert np.all(parts["cp"] == 0)


def test_leftover_quantisation_grows_as_k_leaves_one():
    f = np.logspace(5, 8, 50)
    sources = linear.NoiseSources(lambda x: 0 * x, 1 / 192, linear.white_pump(0.0, F_REF))
    centred = linear.psd_by_source(point(k=1.0), sources, f)["fdc"].sum()
    assert linear.psd_by_source(point(k=0.75), sources, f)["fdc"].sum() > 2 * centred
    assert linear.psd_by_source(point(k=1.2), sources, f)["fdc"].sum() > 1.5 * centred


def test_windowed_white_noise_gives_its_variance():
    # white current noise S over a window T: charge variance S T / 2 each period
    s, window = 1e-22, 1e-9
    psd = linear.windowed_pump([1e3, 1e12], [s, s], window, F_REF, 1.0, aliases=400)
    f = np.linspace(0, F_REF / 2, 2001)
    assert np.trapezoid(psd(f), f) == pytest.approx(s * window / 2, rel=0.03)
    assert psd(np.array([1e6]))[0] == pytest.approx(linear.white_pump(s * window / 2, F_REF)(1e6), rel=0.03)


def test_fine_code_delta_sigma_shapes_its_step_first_order():
    f = np.logspace(4, np.log10(125e6), 300)
    shaped = linear.NoiseSources(lambda x: 0 * x, 1 / 192, linear.white_pump(0.0, F_REF))
    rounded = linear.NoiseSources(lambda x: 0 * x, 1 / 192, linear.white_pump(0.0, F_REF), fine_delta_sigma=False)
    p = point(kdco=2.8e6)
    ratio = linear.psd_by_source(p, shaped, f)["fine"] / linear.psd_by_source(p, rounded, f)["fine"]
    assert ratio == pytest.approx(4 * np.sin(np.pi * f / F_REF) ** 2, rel=1e-9)
    # far above the bandwidth the shaped step is white phase of (KDCO Tref)^2 / 12 a period
    high = np.array([100e6])
    expected = 2 / F_REF * (2.8e6 / F_REF) ** 2 / 12 * np.sinc(100e6 / F_REF) ** 2
    assert linear.psd_by_source(p, shaped, high)["fine"][0] == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("kdco, k", [(1.1e6, 1.0), (2.5e6, 0.95), (3.0e6, 0.85), (2.0e6, 1.2)])
def test_control_package_and_the_equations_give_the_same_loop(kdco, k):
    kp, ki = logic.normalised_gains(kdco / 1e3)
    loop = linear.LoopPoint(F_REF, 24.0, kdco, kp, ki, k)
    bandwidth, peaking = linear.bandwidth_and_peaking(loop)
    by_hand, peaking_by_hand = linear.bandwidth_and_peaking_by_hand(loop)
    assert bandwidth == pytest.approx(by_hand, rel=3e-3)
    assert peaking == pytest.approx(peaking_by_hand, abs=0.01)
    f = linear.frequency_grid(F_REF, 1e4, 200)
    response = linear.closed_loop_tf(loop)(linear.z_of(f, F_REF))
    hold = np.sinc(f / F_REF) ** 2
    assert np.allclose(response * hold, linear.closed_loop(loop, f), rtol=1e-9)


def test_control_package_and_the_equations_agree_on_stability():
    for kdco in (1e6, 8e6, 30e6):
        loop = point(kdco=kdco)
        assert linear.stable(loop) == linear.stable_by_hand(loop)
    assert not linear.stable(point(kdco=30e6))
