import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import logic  # noqa: E402


def test_decode_ends_and_middle():
    assert logic.decode(0) == (-2, 2)
    assert logic.decode(10) == (0, 0)
    assert logic.decode(11) == (0, -1)
    assert logic.decode(19) == (2, -1)


@pytest.mark.parametrize("count", [-1, 20])
def test_decode_rejects_counts_outside_the_adc(count):
    with pytest.raises(ValueError):
        logic.decode(count)


def test_one_cycle_of_phase_through_kp_lowers_the_code():
    # kp = 8 is one fine LSB per cycle; a positive phase must speed up, which lowers the code
    twin = logic.Filter(kp=8, ki=0, fine_preset=32)
    assert twin.step(1, 0, 0) == 31
    assert twin.step(1, 0, 0) == 30
    assert twin.phase == 2 * 256


def test_integrator_and_alpha():
    twin = logic.Filter(kp=0, ki=64, fine_preset=32)
    # alpha of a quarter cycle each edge: phase 0.25, 0.5, 0.75; integral 0.25, 0.75, 1.5;
    # the ΔΣ carries the 0.25 left from 31.75 into 31.25 and the half of 30.5 onwards
    codes, errors = [], []
    for _ in range(3):
        codes.append(twin.step(0, 0, 64))
        errors.append(twin.shape_error)
    assert codes == [32, 31, 31]
    assert errors == [-64, 0, -128]
    assert twin.level == 61 << (logic.FINE_FRAC - 1)


def test_qnc_subtracts_the_difference_of_the_estimates():
    twin = logic.Filter(kp=64, ki=0, fine_preset=32)
    # e_hat from 0 to 2 quarters: p = -(2 - 0)/4 cycle, 8 LSB a cycle gives +4
    assert twin.step(0, 2, 0) == 36
    assert twin.step(0, 2, 0) == 32


def test_code_clamps_at_both_rails():
    twin = logic.Filter(kp=255, ki=255, fine_preset=32)
    for _ in range(4):
        twin.step(2, 0, 0)
    assert twin.code == 0 and twin.clamped
    twin = logic.Filter(kp=255, ki=255, fine_preset=32)
    for _ in range(4):
        twin.step(-2, 0, 0)
    assert twin.code == 64 and twin.clamped


def test_filter_rejects_inputs_outside_its_ports():
    twin = logic.Filter(kp=8, ki=8, fine_preset=32)
    with pytest.raises(ValueError):
        twin.step(3, 0, 0)
    with pytest.raises(ValueError):
        twin.step(0, 0, 200)


def test_gain_normalisation():
    assert logic.normalised_gains(1000.0) == (142, 23)
    assert logic.normalised_gains(2000.0) == (71, 12)
    # eight-bit ports saturate
    assert logic.normalised_gains(100.0)[0] == 255


@pytest.mark.parametrize("kdco", [0.0, -5.0, float("nan")])
def test_gain_normalisation_rejects_a_garbled_gain(kdco):
    with pytest.raises(ValueError):
        logic.normalised_gains(kdco)


# LOCK DETECTION AND THE RE-CENTRING GATE

def test_lock_after_64_periods_with_each_window_mean_inside_the_bound():
    detector = logic.LockDetector()
    # every period three bounds out, each 16-period mean zero
    for index in range(logic.LOCK_CYCLES - 1):
        assert not detector.step(True, 3 * logic.LOCK_BOUND if index % 2 else -3 * logic.LOCK_BOUND)
    assert detector.step(True, 3 * logic.LOCK_BOUND)


def test_a_window_mean_beyond_the_bound_restarts_the_count_either_sign():
    for sign in (1, -1):
        detector = logic.LockDetector()
        for _ in range(logic.LOCK_CYCLES - logic.MEAN_CYCLES):
            detector.step(True, sign * logic.LOCK_BOUND)
        for _ in range(logic.MEAN_CYCLES - 1):
            detector.step(True, sign * logic.LOCK_BOUND)
        detector.step(True, sign * (logic.LOCK_BOUND + 1))
        assert not detector.lock and detector.windows == 0
        # a mean exactly at the bound counts
        for _ in range(logic.LOCK_CYCLES):
            detector.step(True, sign * logic.LOCK_BOUND)
        assert detector.lock


def test_loss_keeps_lost_and_cause_and_lock_returns_by_itself():
    for phase, end_codes, cause in ((logic.LOSS_BOUND + 1, False, 2), (-logic.LOSS_BOUND - 1, False, 2), (0, True, 1)):
        detector = logic.LockDetector()
        for _ in range(logic.LOCK_CYCLES):
            detector.step(True, 0)
        assert detector.lock
        detector.step(True, phase, end_codes)
        if end_codes:
            detector.step(True, phase, end_codes)
        assert detector.lost and not detector.lock and detector.cause == cause
        for _ in range(logic.LOCK_CYCLES - 1):
            detector.step(True, 0)
        assert not detector.lock
        detector.step(True, 0)
        assert detector.lock and detector.lost and detector.cause == cause
        detector.step(False, 0)
        assert not detector.lock and detector.lost
        detector.clear()
        assert not detector.lost and detector.cause == 0


def test_watchdogs_clear_lock_at_once_with_their_own_cause():
    for reference, divider, cause in ((True, False, 4), (False, True, 5), (True, True, 4)):
        detector = logic.LockDetector()
        for _ in range(logic.LOCK_CYCLES):
            detector.step(True, 0)
        assert not detector.step(True, 0, ref_lost=reference, div_stopped=divider)
        assert detector.lost and detector.cause == cause and detector.windows == 0


def test_end_code_holds_phase_and_integrator():
    twin = logic.Filter(kp=64, ki=32, fine_preset=32)
    twin.step(1, 1, 16)
    phase, integ = twin.phase, twin.integ
    twin.step(-2, 2, 16, end_code=True)
    assert (twin.phase, twin.integ) == (phase, integ)
    # the proportional path reads the held phase without the QNC term
    wanted = 32 - (64 / 8 * phase / 256 + integ / 2 ** logic.SUM_FRAC)
    assert twin.phase_qnc == phase and abs(twin.level / 2 ** logic.FINE_FRAC - wanted) < 0.01
    twin.step(0, 0, 16)
    assert twin.phase == phase + 16


def test_hold_clears_the_phase_and_keeps_integrator_band_and_preset():
    twin = logic.Filter(kp=64, ki=32, fine_preset=32, band_preset=20)
    for _ in range(3):
        twin.step(1, 0, 0)
    integ, band, base = twin.integ, twin.band, twin.fine_base
    assert integ != 0
    for run in (True, False, False):
        twin.step(2, 1, 100, run=run, hold=True)
        assert twin.phase == 0 and twin.phase_qnc == 0
        assert (twin.integ, twin.band, twin.fine_base) == (integ, band, base)
    # the code follows the integrator alone: preset less the integrator's LSBs
    wanted = base - integ / 2 ** logic.SUM_FRAC
    assert abs(twin.code - wanted) <= 1
    # run low without hold is a stop
    twin.step(0, 0, 0, run=False)
    assert twin.integ == 0 and twin.code == 32


def test_gate_opens_after_lock_and_the_write_back_and_closes_after_a_step():
    gate = logic.RecentreGate()
    opened = [gate.step(True, False)[0] for _ in range(logic.LOCK_CYCLES + logic.CONVERSION_CYCLES + 2)]
    first = opened.index(True)
    assert first == logic.LOCK_CYCLES + logic.CONVERSION_CYCLES
    assert gate.step(True, True) == (False, False)
    assert not any(gate.step(True, False)[0] for _ in range(logic.CONVERSION_CYCLES - 1))
    assert gate.step(True, False) == (True, False)
    gate.preset()
    assert gate.step(True, False) == (False, False)
    assert not any(any(gate.step(False, False)) for _ in range(3 * logic.LOCK_CYCLES))


def test_gate_restarts_out_of_lock_after_the_code_sits_at_a_rail():
    gate = logic.RecentreGate()
    gate.preset(settled=False)
    opened = [gate.step(False, False, True) for _ in range(logic.RAIL_CYCLES + 3)]
    assert [pair[0] for pair in opened] == [False] * len(opened)
    assert [pair[1] for pair in opened].index(True) == logic.RAIL_CYCLES
    # a step before the first lock of an unsettled entry needs no conversion
    assert gate.step(False, True, False) == (False, False)
    assert not any(gate.step(False, False, True)[1] for _ in range(logic.RAIL_CYCLES))
    # a code off the rail restarts the count
    gate.preset(settled=True)
    for _ in range(logic.RAIL_CYCLES - 1):
        gate.step(False, False, True)
    assert gate.step(False, False, False) == (False, False)
    assert not any(gate.step(False, False, True)[1] for _ in range(logic.RAIL_CYCLES))
    # after a step into a settled entry the sequencer converts, so the gate stays shut
    assert gate.step(False, False, True) == (False, True)
    assert gate.step(False, True, False) == (False, False)
    assert not any(any(gate.step(False, False, True)) for _ in range(logic.CONVERSION_CYCLES - 1))


def test_gate_counts_only_rail_periods_inside_the_adc_window():
    gate = logic.RecentreGate()
    gate.preset(settled=False)
    opened = [gate.step(False, False, True, end_code=5 <= index < 11)[1]
              for index in range(logic.RAIL_CYCLES + 10)]
    assert opened.index(True) == logic.RAIL_CYCLES + 6


def test_filter_restarts_one_band_over_from_a_rail():
    twin = logic.Filter(40, 10, 30, band_preset=20, band_step=54)
    twin.step(0, 0, 0, run=True)
    twin.integ, twin.phase, twin.rail_high = 5 << logic.SUM_FRAC, 3 << logic.PHASE_FRAC, True
    twin.reload_enable = True
    assert twin.step(2, 0, 0) == 30
    assert (twin.band, twin.integ, twin.phase, twin.recentred) == (21, 0, 0, True)
    twin.rail_low = True
    twin.step(0, 0, 0)
    assert twin.band == 21   # not in the edge after a step
    twin.rail_low = True
    twin.step(-2, 0, 0)
    assert twin.band == 20 and twin.code == 30


# FINE CODE ΔΣ

@pytest.mark.parametrize("preset, y, alpha, wanted", [
    (32, 0, -64, 32.25), (32, 0, -128, 32.5), (32, -1, 64, 32.75), (32, 0, -1, 32 + 1 / 256),
    (60, -2, 0, 62.0), (4, 2, -64, 2.25)])
def test_fixed_output_mean_and_two_codes(preset, y, alpha, wanted):
    # kp = 8 is one code a cycle: one edge sets the output at preset - y - alpha/256
    twin = logic.Filter(kp=8, ki=0, fine_preset=preset, qnc_enable=False)
    twin.step(y, 0, alpha)
    codes = [twin.step(0, 0, 0) for _ in range(1024)]
    assert twin.level == wanted * 256
    assert abs(sum(codes) / len(codes) - wanted) <= 1 / 256
    assert set(codes) <= {int(wanted), -int(-wanted // 1)}
    assert not twin.clamped and not twin.rail


def test_shaped_code_touches_the_rail_with_the_rail_flag_low():
    twin = logic.Filter(kp=8, ki=0, fine_preset=60, qnc_enable=False, band_step=54, band_preset=20)
    for y, alpha in ((-2, 0), (-2, 0), (0, 64)):   # output 63.75
        twin.step(y, 0, alpha)
    twin.reload_enable = True
    codes = [twin.step(0, 0, 0) for _ in range(64)]
    assert set(codes) == {63, 64} and codes.count(64) == 48
    assert not twin.rail and not twin.clamped and twin.band == 20 and not twin.recentred


def test_stop_and_load_clear_the_error():
    twin = logic.Filter(kp=8, ki=0, fine_preset=32, qnc_enable=False)
    twin.step(0, 0, -64)
    twin.step(0, 0, 0)
    assert twin.shape_error != 0
    twin.step(0, 0, 0, load=True)
    assert twin.shape_error == 0 and twin.code == 32
    twin.step(0, 0, -64)
    twin.step(0, 0, 0)
    twin.step(0, 0, 0, run=False)
    assert twin.shape_error == 0 and twin.code == 32


def test_end_codes_twice_running_while_acquiring_empty_the_window_count():
    detector = logic.LockDetector()
    for _ in range(logic.LOCK_CYCLES - 2):
        detector.step(True, 0)
    detector.step(True, 0, end_code=True)
    assert not detector.step(True, 0, end_code=True)
    for _ in range(logic.LOCK_CYCLES - 1):
        assert not detector.step(True, 0)
    assert detector.step(True, 0)


def test_a_lone_end_code_while_acquiring_counts():
    detector = logic.LockDetector()
    for index in range(logic.LOCK_CYCLES - 1):
        detector.step(True, 0, end_code=index == 10)
    assert detector.step(True, 0)


def test_gains_round_half_up_as_the_rtl():
    # 23000 / 1840 = 12.5 exactly: atc_gainnorm gives 13
    assert logic.normalised_gains(1840.0)[1] == 13
    assert logic.normalised_gains(1840.0 * 1.001)[1] == 12
