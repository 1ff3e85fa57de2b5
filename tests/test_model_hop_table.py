import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import corner  # noqa: E402
from model import loop as loop_model  # noqa: E402

FREQUENCIES = np.array([4e9, 5e9, 6e9])


def model():
    kdco = 2.0e6 * (FREQUENCIES / 6e9) ** 2
    return corner.CornerModel(FREQUENCIES, kdco, kdco, np.full(3, 53.0), {16: 1.0, 20: 1.0, 24: 1.0},
                              loop_model.Pump.ideal(1.0, 5e9), np.zeros(19))


def test_table_hops_take_the_error_towards_the_nearer_rail(monkeypatch):
    calls = []
    m = model()

    class Record:
        wraps, clipped, trail = 0, 0, [1e-9] * 1000

    monkeypatch.setattr(m, "hop", lambda n_from, n_to, error, preset:
                        calls.append((n_from, n_to, error, preset)) or (5e-7, 6e-7, Record, 1))
    rows = m.hop_table_study([20.0])
    assert [row[3] for row in rows[:16]] == [4, 8, 12, 16, 20, 24, 28, 32, 32, 36, 40, 44, 48, 52, 56, 60]
    for n_from, n_to, error, preset in calls:
        if preset < 32:
            assert error == -corner.PRESET_ERROR_HZ
        elif preset > 32:
            assert error == corner.PRESET_ERROR_HZ
    assert sorted(error for _, _, error, preset in calls[:16] if preset == 32) == [-62e6, 62e6]
    assert {(n_from, n_to) for n_from, n_to, _, _ in calls} == {(20.0, 22.0), (22.0, 20.0)}


@pytest.mark.parametrize("preset", [4, 60])
def test_preset_error_is_taken_at_the_table_code(preset):
    # at the preset code the oscillator runs exactly the preset error off its target
    m = model()
    oscillator = m.oscillator(22.0, 30e6, preset=preset)
    assert oscillator.frequency(preset) == pytest.approx(22.0 * corner.F_REF + 30e6, rel=1e-12)
    assert m.point(22.0, preset).fine_preset == preset


def test_a_fast_preset_at_a_high_code_steps_the_band():
    m = model()
    settle, short, record, steps = m.hop(20.0, 22.0, corner.PRESET_ERROR_HZ, 60)
    assert steps >= 1
    assert settle is not None and short is not None


# BENCH FIGURES

class StubStudy:
    """Two hops whose 16- and 32-period times differ in opposite orders."""

    def __init__(self, rows):
        self.rows = rows

    def hop_table_study(self, starts):
        return self.rows


def hop_row(short, long):
    return (4.4e9, 4.0e9, -62e6, 4, long, short, 0, 0, 8e-10, 2)


def figures_printed(capsys, rows):
    from bench import model as model_bench
    model_bench.hop_figures(StubStudy(rows), 16.0, 24.0)
    found = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line and not line.startswith("#"):
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


@pytest.mark.parametrize("order", [1, -1])
def test_hop_row_takes_the_16_period_mean(capsys, order):
    rows = [hop_row(0.9e-6, 0.7e-6), hop_row(0.6e-6, 0.95e-6)][::order]
    found = figures_printed(capsys, rows)
    assert found["hop_settle_us"] == pytest.approx(0.9)
    assert found["hop_settle_32_us"] == pytest.approx(0.95)


def test_unsettled_hop_counts_as_the_run_length(capsys):
    found = figures_printed(capsys, [hop_row(None, 0.7e-6), hop_row(0.6e-6, 0.8e-6)])
    assert found["hop_settle_us"] == pytest.approx(corner.HOP_PERIODS / corner.F_REF * 1e6)
    assert found["hop_unsettled"] == 1
    assert found["hop_unsettled_32"] == 0
