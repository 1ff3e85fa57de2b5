import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import fdc  # noqa: E402


def test_taps_and_decode_follow_rounding():
    taps = fdc.tap_positions()
    # y = floor(v + 1/2) for v inside the window
    for v in (-1.9, -0.6, -0.4, 0.1, 0.49, 0.51, 1.7):
        assert fdc.sample(v, taps)[0] == int(np.floor(v + 0.5))


def test_clipping_at_both_ends():
    taps = fdc.tap_positions()
    assert fdc.sample(-9.0, taps)[0] == -2
    assert fdc.sample(9.0, taps)[0] == 2


def test_d_of_z_at_unity_gain_is_one():
    assert fdc.d_coefficients(1.0).tolist() == [1.0, 0.0, 0.0]
    assert fdc.d_of_z(0.8, 1.0 + 0j) == pytest.approx(0.8)


def test_pole_at_minus_one_for_k_of_four_thirds():
    assert fdc.fdc_stable(1.3)
    assert not fdc.fdc_stable(1.34)
    assert fdc.fdc_stable(0.5)


def test_residue_of_ideal_taps_is_a_quarter_level_uniform():
    assert fdc.residue_variance(fdc.tap_positions()) == pytest.approx(1 / 192, rel=0.02)


def test_offsets_raise_the_residue():
    offsets = np.random.default_rng(3).normal(0, 0.12, fdc.TAPS)
    assert fdc.residue_variance(fdc.tap_positions(offsets)) > 1.5 / 192


@pytest.mark.parametrize("offsets", [np.zeros(18), np.full(19, np.nan)])
def test_garbled_offsets_fail(offsets):
    with pytest.raises(ValueError):
        fdc.tap_positions(offsets)
