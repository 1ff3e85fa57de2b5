import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT))

import logic_bench  # noqa: E402
import logic_run  # noqa: E402
from model import logic  # noqa: E402


def rows_from_twin(periods=400, seed=3):
    """Filter ports as the bench logs them, made by the twin itself: the loop is open for two
    periods, then runs in lock with its preset two codes from the rail, so the gate opens
    and the band steps."""
    rng = np.random.default_rng(seed)
    twin = logic.Filter(80, 15, 2, band_preset=20)
    gate = logic.RecentreGate()
    detector = logic.LockDetector()
    rows, enable = [], (False, False)
    for index in range(periods):
        run = index >= 2
        y, e_hat = 0, int(rng.integers(-1, 2))
        lock = detector.step(run, twin.phase_qnc)
        (twin.recentre_enable, twin.reload_enable), twin.band_step = enable, 54
        twin.step(y, e_hat, 0, run)
        if not run:
            gate.preset()
        enable = gate.step(lock, twin.recentred, twin.clamped)
        rows.append({"y": y, "e_hat": e_hat, "alpha": 0, "run": int(run), "released": 1, "load": 0, "enable": int(enable[0]), "reload": int(enable[1]),
                     "kp": 80, "ki": 15, "fine_preset": 2, "band_preset": 20, "band_step": 54,
                     "code": twin.code, "band": twin.band, "lock": int(lock), "recentred": int(twin.recentred),
                     "clamp": int(twin.clamped), "settled": 0, "pending": 0, "end_code": 0, "end_code_last": 0,
                     "hold": 0})
    return rows


def test_replay_of_the_twins_own_run_agrees():
    rows = rows_from_twin()
    assert sum(row["recentred"] for row in rows) >= 1 and sum(row["enable"] for row in rows) > 100
    assert logic_bench.twin_replay(rows) == (0, 0)


def test_replay_counts_a_wrong_code_and_a_wrong_gate():
    rows = rows_from_twin()
    rows[300]["code"] += 1
    rows[150]["enable"] ^= 1
    assert logic_bench.twin_replay(rows) == (1, 1)


def test_gate_is_not_compared_while_a_hop_is_pending():
    rows = rows_from_twin()
    rows[149]["pending"] = 1
    rows[150]["enable"] ^= 1
    assert logic_bench.twin_replay(rows) == (0, 0)


def test_replay_needs_two_periods():
    with pytest.raises(ValueError):
        logic_bench.twin_replay(rows_from_twin()[:1])


def test_summary_counts_failures_and_cases_that_never_reported():
    rows = [{"name": logic_run.CASES[0], "checks": 5, "failures": 2, "figures": ["a 1"], "missed": ["x", "y"]},
            {"name": logic_run.CASES[1], "checks": 3, "failures": 0, "figures": [], "missed": []}]
    lines, cases, failures, listed = logic_run.summary(rows, "ss", listed={})
    assert cases == len(logic_run.CASES)
    assert failures == 2 + len(logic_run.CASES) - 2 and listed == 0
    assert f"# case {logic_run.CASES[0]} on ss: MISS, 3 of 5 checks; a 1" in lines
    assert any(line.startswith(f"# case {logic_run.CASES[1]} on ss: PASS") for line in lines)
    assert all(" on ss: " in line for line in lines if line.startswith("# case"))


def test_a_listed_miss_is_summed_apart_on_its_own_plant_only():
    rows = [{"name": name, "checks": 4, "failures": 0, "figures": [], "missed": []} for name in logic_run.CASES]
    rows[3] = {"name": logic_run.CASES[3], "checks": 4, "failures": 3, "figures": [], "missed": ["a", "b", "c"]}
    listed = {("ff", logic_run.CASES[3]), ("ff", logic_run.CASES[5])}
    lines, _, failures, listed_failures = logic_run.summary(rows, "ff", listed=listed)
    assert (failures, listed_failures) == (0, 3)
    assert f"# case {logic_run.CASES[3]} on ff: MISS (listed miss), 1 of 4 checks; " in lines
    # a listed case that passes says so
    assert any("passes: take it off the list" in line for line in lines)
    # the same failure on another plant is not listed there
    _, _, failures, listed_failures = logic_run.summary(rows, "ss", listed=listed)
    assert (failures, listed_failures) == (3, 0)


def test_runner_refuses_an_unknown_plant(tmp_path):
    for name in ("nokit", "xx"):
        with pytest.raises(SystemExit):
            logic_run.main([str(tmp_path), name])


def test_n_word_rounds_to_the_register_format():
    assert logic_bench.n_word(20.125)[0] == 0x1420
    assert logic_bench.n_word(16.5) == ((17 << 8) | 0x80, 17, -128)
    assert logic_bench.signed(0xFF, 8) == -1 and logic_bench.signed(0x7F, 8) == 127


def test_phase_tone_finds_a_known_tone():
    # 0.01 cycle peak at 31.25 MHz (bin 32 of 256) on a 24.0 run with a 3 ppm error
    n, periods = 24.0, 256
    k = np.arange(periods)
    phases = n * (1 + 3e-6) * k + 0.01 * np.sin(2 * np.pi * 32 * k / periods)
    level, where = logic_bench.phase_tone(phases, n)
    assert level == pytest.approx(20 * np.log10(2 * np.pi * 0.01 / 2), abs=0.1)
    assert where == pytest.approx(31.25e6)
    # twice the amplitude is 6 dB up, at a lower frequency found as such
    phases = n * k + 0.02 * np.sin(2 * np.pi * 10 * k / periods)
    level_twice, where_low = logic_bench.phase_tone(phases, n)
    assert level_twice - level == pytest.approx(6.02, abs=0.1)
    assert where_low == pytest.approx(9.765625e6)


def test_phase_wander_takes_out_the_frequency_error_only():
    n, k = 20.0, np.arange(256)
    phases = n * (1 - 5e-6) * k + 7.0 + 0.01 * np.sin(2 * np.pi * 16 * k / 256)
    wander = logic_bench.phase_wander(phases, n)
    assert np.std(wander) == pytest.approx(0.01 / np.sqrt(2), rel=0.02)
    assert abs(np.mean(wander)) < 1e-9


@pytest.mark.parametrize("phases", [[], [0.0, 24.0], [0.0, float("nan")] * 8])
def test_phase_tone_rejects_a_short_or_garbled_record(phases):
    with pytest.raises(ValueError):
        logic_bench.phase_tone(phases, 24.0)
    with pytest.raises(ValueError):
        logic_bench.phase_wander(phases, 24.0)


def test_one_count_of_the_count_on_run_in_ppm():
    assert logic_bench.count_ppm(24.0) == pytest.approx(2604.17, abs=0.01)
    assert logic_bench.count_ppm(16.0) == pytest.approx(3906.25)
    with pytest.raises(ValueError):
        logic_bench.count_ppm(0.0)


def test_reference_edge_cases_are_all_in_the_run_list():
    names = [name for n in logic_bench.EDGE_POINTS for name in logic_bench.edge_case_names(n)]
    assert len(names) == len(set(names)) == 2 * (len(logic_bench.EDGE_GAPS) + len(logic_bench.RUNTS_NS))
    assert "ref_gap_3_6.0ghz" in names and "ref_runt_1.05ns_4.0ghz" in names
    assert all(name in logic_run.CASES for name in names)
