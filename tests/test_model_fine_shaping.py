import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import corner, logic  # noqa: E402
from model import loop as loop_model  # noqa: E402

FREQUENCIES = np.array([4e9, 5e9, 6e9])
SHAPED = logic.Filter


class RoundedFilter(SHAPED):
    """The filter with the ΔΣ's error dropped at every edge, which is a rounded code."""

    def step(self, *args, **kwargs):
        code = super().step(*args, **kwargs)
        self.shape_error = 0
        return code


def synthetic_corner():
    # fine step 2.8 MHz at 6.0 GHz as at ss, growing as f^2; ideal pump, no offsets
    kdco = 2.8e6 * (FREQUENCIES / 6e9) ** 2
    return corner.CornerModel(FREQUENCIES, kdco, kdco, np.full(3, 53.0), {16: 1.0, 20: 1.0, 24: 1.0},
                              loop_model.Pump.ideal(1.0, 5e9), np.zeros(19))


def worst_tone(monkeypatch, filter_class):
    monkeypatch.setattr(loop_model.logic, "Filter", filter_class)
    rows = synthetic_corner().frac_spurs(nint=24)
    assert len(rows) == len(corner.SPUR_ALPHAS)
    return max(row[2] for row in rows if row[2] is not None)


def test_delta_sigma_lowers_the_worst_fractional_tone(monkeypatch):
    # per-period model, noise-free at N = 24 - alpha: -27.1 dBc rounded, -35.8 dBc through the ΔΣ
    rounded = worst_tone(monkeypatch, RoundedFilter)
    shaped = worst_tone(monkeypatch, SHAPED)
    assert rounded > -32.0
    assert shaped < rounded - 5.0


def test_rounded_filter_is_the_rounded_code():
    twin = RoundedFilter(kp=8, ki=0, fine_preset=32, qnc_enable=False)
    twin.step(0, 0, -64)
    assert {twin.step(0, 0, 0) for _ in range(16)} == {32}
    with pytest.raises(ValueError):
        twin.step(3, 0, 0)
