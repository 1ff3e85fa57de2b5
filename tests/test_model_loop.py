import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import fdc, logic  # noqa: E402
from model import loop as loop_model  # noqa: E402

F_REF = 250e6
KDCO = 1.4e6


def locked_loop(n=20.125, error=0.0, k=1.0, taps=None):
    nint = int(round(n))
    alpha_code = int(round((n - nint) * 256))
    kp, ki = logic.normalised_gains(KDCO / 1e3)
    point = loop_model.Point(nint, alpha_code, kp, ki, 32)
    oscillator = loop_model.Oscillator(n * F_REF + error + 32 * KDCO, KDCO)
    return loop_model.Loop(F_REF, point, oscillator, loop_model.Pump.ideal(k, n * F_REF), taps=taps)


def test_loop_locks_to_n_plus_alpha():
    model = locked_loop(error=20e6)
    record = model.run(600)
    errors = loop_model.frequency_error_ppm(record, 20.125, F_REF)
    assert abs(errors[-256:].mean()) < 20
    assert record.wraps == 0 and record.clipped == 0
    # the trail stays near T_OC = 6 cycles
    trail = np.array(record.trail[-200:]) * 20.125 * F_REF
    assert 3 < trail.min() and trail.max() < 9


def test_y_averages_minus_alpha():
    model = locked_loop(n=20.25)
    record = model.run(800)
    assert np.mean(record.y[-512:]) == pytest.approx(-0.25, abs=0.02)


def test_frequency_error_sign():
    record = loop_model.Record(t=[0, 4e-9, 8e-9], phase=[0, 20.2, 40.4])
    assert loop_model.frequency_error_ppm(record, 20.0, F_REF) == pytest.approx([10000, 10000])


def test_settle_time_picks_the_last_excursion():
    errors = np.zeros(200)
    errors[10] = 10000
    errors[60] = -10000
    # the last window holding period 60 starts at 60 and ends 32 periods later
    assert loop_model.settle_time(errors, 4e-9) == pytest.approx((61 + 32) * 4e-9)
    errors[60], errors[10] = 10000, -10000
    assert loop_model.settle_time(errors, 4e-9) == pytest.approx((61 + 32) * 4e-9)
    assert loop_model.settle_time(np.full(200, 300.0), 4e-9) is None
    with pytest.raises(ValueError):
        loop_model.settle_time(np.zeros(10), 4e-9)


def test_spur_of_a_known_tone():
    n = np.arange(8192)
    theta = 0.01 * np.sin(2 * np.pi * 1000.5 / 8192 * n)  # radians, between bins
    level, where = loop_model.spur_dbc(theta / (2 * np.pi), F_REF)
    assert level == pytest.approx(20 * np.log10(0.005), abs=1.6)
    assert where == pytest.approx(1000.5 / 8192 * F_REF, rel=2e-3)


def test_hop_applies_nint_at_the_next_divider_edge():
    model = locked_loop(n=20.0)
    model.run(400)
    kp, ki = logic.normalised_gains(KDCO / 1e3)
    target = loop_model.Point(22, 0, kp, ki, 32)
    model.hop(target, loop_model.Oscillator(22 * F_REF + 32 * KDCO, KDCO))
    record = model.run(400)
    errors = loop_model.frequency_error_ppm(record, 22.0, F_REF, start=400)
    assert abs(errors[-128:].mean()) < 20
    assert model.nint == 22 and model.alpha_filter == 0


def test_comparator_offsets_reach_the_residue():
    offsets = np.random.default_rng(5).normal(0, 0.15, fdc.TAPS)
    clean = np.var(locked_loop().run(600).residue[200:])
    skewed = np.var(locked_loop(taps=fdc.tap_positions(offsets)).run(600).residue[200:])
    assert skewed > 1.5 * clean


def test_pump_table_must_be_ordered():
    with pytest.raises(ValueError):
        loop_model.Pump([0.3, 0.2], [1e-5, 1e-5], [1e-5, 1e-5], 3e-13, 0.032, 0.34)
    with pytest.raises(ValueError):
        loop_model.Pump([0.2, 0.3], [1e-5, -1e-5], [1e-5, 1e-5], 3e-13, 0.032, 0.34)
