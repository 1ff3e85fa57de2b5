import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import cp as cp_bench  # noqa: E402
from bench import model as model_bench  # noqa: E402
from model import loop as loop_model  # noqa: E402

C_INT = 340e-15
LEVELS = np.array([0.14, 0.20, 0.26, 0.32, 0.38, 0.44, 0.50])


def linear_pump(i0, slope, v0=0.32):
    """UP and DN both I0 + slope (VC - v0), A, on the cp bench's levels."""
    current = i0 + slope * (LEVELS - v0)
    return loop_model.Pump(LEVELS, current, current, C_INT, 0.032, 0.34)


# RAMP OF A LINEAR ICP(VC) AGAINST THE CLOSED FORM

@pytest.mark.parametrize("slope", [-60e-6, 45e-6])
@pytest.mark.parametrize("rising", [True, False])
def test_ramp_gives_the_closed_form_charge(slope, rising):
    # dV/dt = +-I(V)/C with I linear: V(t) = V0 +- (I0/g')(exp(g' t / C) - 1), g' = +-g
    pump, v0, duration = linear_pump(50e-6, slope), 0.30, 1.3e-9
    sign = 1 if rising else -1
    i0 = 50e-6 + slope * (v0 - 0.32)
    expected = v0 + i0 / slope * math.expm1(sign * slope * duration / C_INT)
    found = pump.ramp(v0, duration, rising)
    assert abs(found - v0) > 0.1
    assert (found - v0) * C_INT == pytest.approx((expected - v0) * C_INT, rel=1e-9)
    # the current at the ramp's start alone is off by more than a percent
    assert abs(i0 * duration / C_INT - abs(expected - v0)) > 0.01 * abs(expected - v0)


def test_ramp_of_a_flat_pump_is_its_current_times_time():
    pump = linear_pump(40e-6, 0.0)
    assert pump.ramp(0.3, 1e-9, True) == pytest.approx(0.3 + 40e-6 * 1e-9 / C_INT, rel=1e-12)
    assert pump.ramp(0.3, 1e-9, False) == pytest.approx(0.3 - 40e-6 * 1e-9 / C_INT, rel=1e-12)


def test_ramp_holds_the_current_beyond_the_table():
    pump = linear_pump(50e-6, -60e-6)
    edge = 50e-6 - 60e-6 * (0.50 - 0.32)
    start = 0.52
    assert pump.ramp(start, 1e-9, True) == pytest.approx(start + edge * 1e-9 / C_INT, rel=1e-12)


def test_ramp_runs_only_its_own_path():
    up = 50e-6 + 0 * LEVELS
    pump = loop_model.Pump(LEVELS, up, 2 * up, C_INT, 0.032, 0.34)
    assert 0.3 - pump.ramp(0.3, 1e-9, False) == pytest.approx(2 * (pump.ramp(0.3, 1e-9, True) - 0.3), rel=1e-12)


def test_negative_ramp_fails():
    with pytest.raises(ValueError):
        linear_pump(50e-6, 0.0).ramp(0.3, -1e-12, True)


# MISSING TABLE

def test_pump_without_a_table_fails():
    with pytest.raises(ValueError):
        loop_model.Pump([], [], [], C_INT, 0.032, 0.34)


def test_missing_icp_table_fails():
    with pytest.raises(SystemExit):
        model_bench.pump_levels({})


@pytest.mark.parametrize("bad", [None, float("nan"), 0.0])
def test_icp_table_with_a_bad_level_fails(bad):
    found = {}
    for level in cp_bench.LEVELS:
        found[f"icp_up_ua_{round(level * 100):03d}"] = 50.0
        found[f"icp_dn_ua_{round(level * 100):03d}"] = 48.0
    vc, up, down = model_bench.pump_levels(found)
    assert up[0] == pytest.approx(50e-6) and down[-1] == pytest.approx(48e-6)
    name = f"icp_up_ua_{round(cp_bench.LEVELS[3] * 100):03d}"
    if bad is None:
        del found[name]
    else:
        found[name] = bad
    with pytest.raises(SystemExit):
        model_bench.pump_levels(found)
