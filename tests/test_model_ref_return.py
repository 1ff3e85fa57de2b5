import copy
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT))

import plant  # noqa: E402
from model import logic, ref_return  # noqa: E402


@pytest.fixture(scope="module")
def corner():
    return plant.corner_of(plant.load(ROOT / "tests" / "cases" / "plant_tt.json"))


@pytest.fixture(scope="module")
def locked(corner):
    return ref_return.locked_loop(corner, 20.1)


def test_the_return_keeps_the_codes_and_locks_again_without_a_rail(corner, locked):
    found = ref_return.restart(corner, locked, 0.5)
    assert found["band_steps"] == 0 and found["rail_periods"] == 0 and found["wraps"] == 0
    # lock needs at least its four windows, and the kept integrator brings it within two more
    assert logic.LOCK_CYCLES <= found["lock_periods"] <= logic.LOCK_CYCLES + 2 * logic.MEAN_CYCLES
    assert found["min_trail_s"] > 150e-12


def test_a_cleared_integrator_is_slower_than_the_kept_one(corner, locked):
    kept = ref_return.restart(corner, locked, 0.25)
    planted = copy.deepcopy(locked)
    planted.filter.integ, planted.filter.integ_mean = 0, 0
    cleared = ref_return.restart(corner, planted, 0.25)
    assert locked.filter.integ_code != 0
    assert cleared["lock_periods"] is None or cleared["lock_periods"] > kept["lock_periods"]


def test_study_takes_the_worst_over_phases_and_n(corner):
    found = ref_return.study(corner, n_values=(20.1,), phases=(0.0, 0.75))
    single = [ref_return.restart(corner, ref_return.locked_loop(corner, 20.1), phase) for phase in (0.75, 0.0)]
    assert found["runs"] == 2
    assert found["lock_periods"] == max(run["lock_periods"] for run in single)
    assert found["min_trail_s"] == min(run["min_trail_s"] for run in single)


@pytest.mark.parametrize("phase", [-0.1, 1.0, float("nan")])
def test_a_return_phase_outside_a_cycle_fails(corner, locked, phase):
    with pytest.raises(ValueError):
        ref_return.restart(corner, locked, phase)


def test_a_loop_that_never_locks_fails(corner):
    with pytest.raises(ValueError):
        ref_return.locked_loop(corner, 20.1, warm_up=10)
