import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT))

import plant  # noqa: E402
from model import lock_bound, logic  # noqa: E402


@pytest.fixture(scope="module")
def corner():
    return plant.corner_of(plant.load(ROOT / "tests" / "cases" / "plant_tt.json"))


def test_window_mean_rms_of_a_constant_and_of_an_alternation():
    assert lock_bound.window_mean_rms([8.0] * 64) == pytest.approx(8.0)
    # +a, -a alternating: every 16-period mean is zero
    assert lock_bound.window_mean_rms([40.0, -40.0] * 32) == pytest.approx(0.0)
    # a step of 32 half way: the means ramp from 0 to 32 over one window
    phases = [0.0] * 32 + [32.0] * 32
    means = np.convolve(phases, np.ones(16) / 16, mode="valid")
    assert lock_bound.window_mean_rms(phases) == pytest.approx(np.sqrt(np.mean(means ** 2)))


@pytest.mark.parametrize("phases", [[1.0] * 31, [1.0] * 40 + [float("nan")], []])
def test_window_mean_rms_rejects_short_or_garbled_input(phases):
    with pytest.raises(ValueError):
        lock_bound.window_mean_rms(phases)


def test_percentile_draw_takes_a_real_draw_at_or_above_the_percentile():
    values = np.arange(200, dtype=float)
    assert lock_bound.percentile_draw(values) == 197       # rank ceil(0.99 * 200) = 198th
    assert lock_bound.percentile_draw(values[::-1]) == 2    # same value, the other order
    assert lock_bound.percentile_draw([3.0, 1.0], 50) == 1
    with pytest.raises(ValueError):
        lock_bound.percentile_draw([1.0, float("nan")])


def test_at_gain_sets_k_everywhere_and_scales_the_pump(corner):
    scaled = lock_bound.at_gain(corner, 0.881)
    assert all(k == 0.881 for k in scaled.k_of_nint.values())
    assert scaled.pump.up[0] / corner.pump.up[0] == pytest.approx(0.881 / corner.k(20))
    with pytest.raises(ValueError):
        lock_bound.at_gain(corner, 0.0)


def test_offsets_widen_the_mean_and_the_draws_are_seeded(corner):
    draws = lock_bound.offset_draws(3)
    assert np.array_equal(draws, lock_bound.offset_draws(3)) and draws.shape == (3, 19)
    clean = lock_bound.with_offsets(corner, np.zeros(19))
    worse = lock_bound.with_offsets(corner, np.where(np.arange(19) % 2, 6e-3, -6e-3))
    quiet = lock_bound.mean_sigma_study(clean, [np.zeros(19)], n_values=(20.25,), periods=512, warm_up=256)
    loud = lock_bound.mean_sigma_study(worse, [np.where(np.arange(19) % 2, 6e-3, -6e-3)], n_values=(20.25,),
                                       periods=512, warm_up=256)
    assert loud[0] > quiet[0]
    with pytest.raises(ValueError):
        lock_bound.with_offsets(corner, np.zeros(18))


def test_slowest_lock_is_the_worst_cold_start(corner):
    runs = [lock_bound.first_lock_periods(corner, 16.45, phase, 0, logic.LOCK_BOUND, 600) for phase in (0.0, 0.5)]
    assert all(run is not None and run >= logic.LOCK_CYCLES for run in runs)
    assert lock_bound.slowest_lock(corner, logic.LOCK_BOUND, n_values=(16.45,), phases=(0.5, 0.0), presets=(0,),
                                   periods=600) == max(runs)
