import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import corner  # noqa: E402
from model import loop as loop_model  # noqa: E402

FREQUENCIES = np.array([4e9, 5e9, 6e9])


def model(kdco=None, k=1.0):
    kdco = 2.0e6 * (FREQUENCIES / 6e9) ** 2 if kdco is None else kdco
    return corner.CornerModel(FREQUENCIES, kdco, kdco, np.full(3, 53.0), {16: k, 20: k, 24: k},
                              loop_model.Pump.ideal(k, 5e9), np.zeros(19))


def test_oscillator_gain_follows_a_power_law_between_points():
    m = model()
    assert m.kdco(4.5e9) == pytest.approx(2.0e6 * 0.75 ** 2, rel=1e-9)
    assert m.kdco(5.5e9) == pytest.approx(2.0e6 * (5.5 / 6) ** 2, rel=1e-9)


def test_normalised_bandwidth_holds_over_the_range():
    rows = model().bandwidths()
    bandwidths = [row[1] for row in rows]
    assert len(rows) == 33
    assert 4.0e6 < min(bandwidths) and max(bandwidths) < 4.8e6
    assert max(row[2] for row in rows) < 2.0


def test_split_of_n():
    m = model()
    assert m.split(20.125) == (20, 32)
    assert m.split(17.6) == (18, -102)
    assert m.split(16.5) == (17, -128)


def test_hop_settles_either_way_within_the_fine_bank():
    # 1.68 MHz a code at 5.5 GHz leaves +-54 MHz about the middle code
    m = model()
    for n_from, n_to in ((20.0, 22.0), (22.0, 20.0)):
        for error in (-30e6, 30e6):
            settle, _, record, _ = m.hop(n_from, n_to, error)
            assert settle is not None and settle < 1e-6
            assert record.wraps == 0


def test_preset_error_beyond_the_fine_bank_steps_the_band_from_the_rail():
    # 0.9 MHz a code leaves +-29 MHz about the middle code, less than 62 MHz. Out of lock
    # the fine code sits at its rail for RAIL_CYCLES, the band steps, and the hop settles.
    m = model()
    settle, _, record, steps = m.hop(17.6, 16.0, corner.PRESET_ERROR_HZ)
    assert steps >= 1
    assert settle is not None and settle < 1e-6
    assert 0 < min(record.code[-64:]) and max(record.code[-64:]) < 64


def test_jitter_runs_settle_on_each_fraction_of_a_code():
    m = model()
    rows = m.jitter_runs(24.0, fractions=(0.0, 0.25, 0.5))
    assert [row[0] for row in rows] == [0.0, 0.25, 0.5]
    for fraction, jitter, trail, codes in rows:
        assert 0 < jitter < 20e-12 and trail > 0
        assert codes.min() >= 32 - 3 and codes.max() <= 33 + 3


def test_fine_code_averages_its_settled_fraction():
    m = model()
    for fraction in (0.0, 0.25, 0.75):
        record = m.loop(24.0, fraction=fraction).run(3000)
        assert np.mean(record.code[-2048:]) == pytest.approx(32 + fraction, abs=0.03)


def test_fractional_tones_come_from_n_below_the_integer():
    m = model()
    rows = m.frac_spurs(24, alphas=(1 / 256, 0.25), fractions=(0.0, 0.5))
    assert [row[0] for row in rows] == [24 - 1 / 256] * 2 + [23.75] * 2
    assert [row[1] for row in rows] == [0.0, 0.5, 0.0, 0.5]
    assert all(row[2] is None or row[2] < 0 for row in rows)
