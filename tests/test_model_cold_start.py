import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import cold_start  # noqa: E402
from model import corner  # noqa: E402
from model import loop as loop_model  # noqa: E402

FREQUENCIES = np.array([4e9, 5e9, 6e9])


def model(k=1.0):
    kdco = 2.0e6 * (FREQUENCIES / 6e9) ** 2
    return corner.CornerModel(FREQUENCIES, kdco, kdco, np.full(3, 53.0), {16: k, 20: k, 24: k},
                              loop_model.Pump.ideal(k, 4.1e9), np.zeros(19))


def test_first_edge_follows_release_by_nint_plus_m_cycles():
    m = model()
    for phase, cycles in ((0.0, 22.0), (0.25, 22.75), (0.75, 22.25)):
        _record, run = cold_start.run_one(m, 16.45, phase, 0, periods=4)
        f = run.point.n * m.f_ref
        expected = cycles / f + m.div_delay - 1 / m.f_ref
        assert run.first_trail == pytest.approx(expected, rel=1e-9)


def test_first_sample_sees_vmid():
    m = model()
    record, run = cold_start.run_one(m, 16.45, 0.5, 0, periods=4)
    assert record.vc[0] == pytest.approx(run.pump.centre(), abs=1e-12)
    assert record.y[0] == 0


def test_cold_starts_lock_without_a_wrap():
    result = cold_start.study(model(), phases=np.arange(4) / 4)
    assert result["runs"] == 2 * 4 * 3
    assert result["wraps"] == 0
    assert result["min_trail_s"] > 150e-12
    assert result["settle_s"] is not None and result["settle_s"] < 1e-6


def test_least_trail_is_the_worst_over_the_phases_in_either_order():
    m = model()
    each = [cold_start.study(m, n_values=(16.45,), phases=(p,), presets=(0,))["min_trail_s"] for p in (0.0, 0.25)]
    both = cold_start.study(m, n_values=(16.45,), phases=(0.0, 0.25), presets=(0,))["min_trail_s"]
    reverse = cold_start.study(m, n_values=(16.45,), phases=(0.25, 0.0), presets=(0,))["min_trail_s"]
    assert abs(each[0] - each[1]) > 10e-12
    assert both == pytest.approx(min(each)) and reverse == pytest.approx(min(each))


def test_start_phase_outside_a_cycle_fails():
    for phase in (-0.1, 1.0):
        with pytest.raises(ValueError):
            cold_start.run_one(model(), 16.45, phase, 0, periods=4)
