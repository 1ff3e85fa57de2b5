import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import fdc, offsets  # noqa: E402

DELTA = 0.032


# RESIDUE OF A KNOWN OFFSET SET

def test_no_offsets_leave_the_ideal_residue():
    assert offsets.residues(np.zeros((1, fdc.TAPS)), DELTA)[0] == pytest.approx(1 / 192, rel=1e-3)


def test_a_common_shift_leaves_the_ideal_residue():
    assert offsets.residues(np.full((1, fdc.TAPS), 0.3 * DELTA), DELTA)[0] == pytest.approx(1 / 192, rel=2e-3)


@pytest.mark.parametrize("shift", [0.2, -0.2, 0.1])
def test_one_moved_tap_adds_its_strip(shift):
    # the middle tap moved by d levels misreads a strip of width d over the 3 levels swept:
    # the residue there is one quarter off, adding d^2/12 less the square of its mean d/12
    row = np.zeros(fdc.TAPS)
    row[fdc.TAPS // 2] = shift * DELTA
    expected = 1 / 192 + shift ** 2 / 12 - (shift / 12) ** 2
    assert offsets.residues([row], DELTA)[0] == pytest.approx(expected, rel=2e-3)


# DRAWS

def test_draws_repeat_for_a_seed_and_have_the_sigma():
    first = offsets.draws(3.5e-3)
    assert first.shape == (offsets.DRAWS, fdc.TAPS)
    assert np.array_equal(first, offsets.draws(3.5e-3))
    assert not np.array_equal(first, offsets.draws(3.5e-3, seed=offsets.SEED + 1))
    assert first.std() == pytest.approx(3.5e-3, rel=0.05)


@pytest.mark.parametrize("sigma, count", [(0.0, 200), (-1e-3, 200), (float("nan"), 200), (1e-3, 0)])
def test_draws_need_a_sigma_and_a_count(sigma, count):
    with pytest.raises(ValueError):
        offsets.draws(sigma, count)


# PERCENTILE

@pytest.mark.parametrize("order", [1, -1])
def test_nearest_rank_picks_the_same_draw_in_both_orders(order):
    values = np.arange(1.0, 201.0) ** 1.5
    shuffled = values[::order]
    high = offsets.nearest_rank(shuffled, 99)
    middle = offsets.nearest_rank(shuffled, 50)
    # 198th and 100th of 200, never the largest
    assert shuffled[high] == pytest.approx(198.0 ** 1.5)
    assert shuffled[middle] == pytest.approx(100.0 ** 1.5)


def test_nearest_rank_of_a_few_unequal_values():
    assert offsets.nearest_rank([5.0, 1.0, 4.0, 2.0, 3.0], 50) == 4
    assert offsets.nearest_rank([5.0, 1.0, 4.0, 2.0, 3.0], 99) == 0
    assert offsets.nearest_rank([5.0, 1.0, 4.0, 2.0, 3.0], 1) == 1


@pytest.mark.parametrize("values, percentile", [([], 99), ([1.0, float("nan")], 99), ([1.0, 2.0], 0),
                                                ([1.0, 2.0], 101)])
def test_nearest_rank_refuses_bad_input(values, percentile):
    with pytest.raises(ValueError):
        offsets.nearest_rank(values, percentile)
