import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

from bench import loop
from bench.post import loopmeas

TARGET = 5.03125e9
STEP_HZ = 1.693e6
N = 20.125


def dco_edges(frequency, start=0.3e-9, stop=9e-9):
    return np.arange(start, stop, 1 / frequency)


# PRESET ERROR

def test_window_frequency_known_answer():
    edges = dco_edges(5.0e9)
    assert loopmeas.window_frequency(edges, 1e-9, 8.9e-9) == pytest.approx(5.0e9, rel=1e-9)


def test_window_frequency_reads_only_the_window():
    edges = np.concatenate([dco_edges(4.0e9, 0.3e-9, 0.9e-9), dco_edges(5.0e9, 1.0e-9, 9e-9)])
    assert loopmeas.window_frequency(edges, 1e-9, 8.9e-9) == pytest.approx(5.0e9, rel=1e-9)


def test_preset_error_sign_and_scale():
    fast = TARGET + 2 * STEP_HZ
    codes, ppm = loopmeas.preset_error(fast, TARGET, STEP_HZ)
    assert codes == pytest.approx(2.0)
    assert ppm == pytest.approx(1e6 * 2 * STEP_HZ / TARGET)
    codes, ppm = loopmeas.preset_error(TARGET - 0.5 * STEP_HZ, TARGET, STEP_HZ)
    assert codes == pytest.approx(-0.5)
    assert ppm < 0


def test_preset_error_from_edges():
    frequency = loopmeas.window_frequency(dco_edges(TARGET * (1 - 300e-6)), 1e-9, 8.9e-9)
    codes, ppm = loopmeas.preset_error(frequency, TARGET, STEP_HZ)
    assert ppm == pytest.approx(-300.0, abs=0.01)
    assert codes == pytest.approx(-300e-6 * TARGET / STEP_HZ, rel=1e-4)


@pytest.mark.parametrize("edges, start, stop", [
    (dco_edges(5e9, 1e-9, 1.5e-9), 1e-9, 8.9e-9),  # too few periods
    (np.array([]), 1e-9, 8.9e-9),
    (np.array([1e-9, 1.2e-9, 1.1e-9, 1.3e-9]), 0, 2e-9),  # not increasing
    (np.array([1e-9, np.nan, 1.4e-9]), 0, 2e-9),
    (dco_edges(5e9), 8.9e-9, 1e-9),  # window backwards
])
def test_window_frequency_rejects_bad_input(edges, start, stop):
    with pytest.raises(ValueError):
        loopmeas.window_frequency(edges, start, stop)


@pytest.mark.parametrize("frequency, target, step", [
    (np.nan, TARGET, STEP_HZ), (TARGET, TARGET, 0.0), (TARGET, TARGET, -STEP_HZ), (TARGET, 0.0, STEP_HZ)])
def test_preset_error_rejects_bad_input(frequency, target, step):
    with pytest.raises(ValueError):
        loopmeas.preset_error(frequency, target, step)


# START KICK

def pair(preset_ppm, kick, step=0.5, cycles=10):
    """Phase errors of a stepped pair: the preset's ramp, a common kick reached after two cycles, the step decaying."""
    n = np.arange(cycles + 1)
    common = preset_ppm * 1e-6 * N * n + kick * np.minimum(n, 2) / 2
    left = step * 0.9 ** n
    return common + left, common - left


def test_start_kick_known_answer():
    late, early = pair(preset_ppm=300.0, kick=-0.4)
    assert loopmeas.start_kick_cycles(late, early, 300.0, N, 10) == pytest.approx(-0.4)
    assert loopmeas.paired_drift(late[0], late[10], early[0], early[10]) == pytest.approx(-0.4 + 300e-6 * N * 10)


def test_start_kick_per_cycle():
    late, early = pair(preset_ppm=0.0, kick=0.04)
    assert loopmeas.start_kick_ppm(late, early, 0.0, N, 2) == pytest.approx(1e6 * 0.04 / (2 * N))


def test_start_kick_catches_a_swapped_preset_sign():
    late, early = pair(preset_ppm=-500.0, kick=0.1)
    assert loopmeas.start_kick_cycles(late, early, -500.0, N, 10) == pytest.approx(0.1)
    assert loopmeas.start_kick_cycles(late, early, 500.0, N, 10) == pytest.approx(0.1 - 2 * 500e-6 * N * 10)


def test_start_kick_does_not_see_the_step():
    late, early = pair(preset_ppm=0.0, kick=0.0, step=0.5)
    assert loopmeas.start_kick_cycles(late, early, 0.0, N, 10) == pytest.approx(0.0, abs=1e-12)
    assert loopmeas.start_kick_cycles(early, late, 0.0, N, 10) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("late, early, preset, cycles", [
    (np.zeros(5), np.zeros(11), 0.0, 10),  # too short
    (np.zeros(11), np.zeros(11), np.nan, 10),
    (np.full(11, np.nan), np.zeros(11), 0.0, 10),
    (np.zeros(11), np.zeros(11), 0.0, 0),
])
def test_start_kick_rejects_bad_input(late, early, preset, cycles):
    with pytest.raises(ValueError):
        loopmeas.start_kick_cycles(late, early, preset, N, cycles)


# START COST

SPIN = """
import sys, time
def spin(seconds):
    end = time.process_time() + seconds
    while time.process_time() < end:
        pass
spin(0.6)
with open("ref_edges.txt", "w") as out:
    for edge in sys.argv[1:]:
        print(edge, file=out, flush=True)
spin(0.9)
"""


def test_start_cost_splits_a_run_at_its_step(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "WATCH_SECONDS", 0.05)
    program = Path(sys.executable).name
    with loop.StartCost([tmp_path], [9e-9], program=program) as cost:
        subprocess.run([sys.executable, "-c", SPIN, "1000.000", "5000.000", "9000.000"], cwd=tmp_path, check=True)
    figures = cost.figures(9.0, 49.0)
    assert figures["start_cpu_seconds"] == pytest.approx(0.6, abs=0.25)
    assert figures["after_step_cpu_seconds"] == pytest.approx(0.9, abs=0.25)
    assert figures["start_cpu_seconds_per_ns"] == pytest.approx(figures["start_cpu_seconds"] / 9.0)


def test_start_cost_fails_without_the_step(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "WATCH_SECONDS", 0.05)
    program = Path(sys.executable).name
    with loop.StartCost([tmp_path], [9e-9], program=program) as cost:
        subprocess.run([sys.executable, "-c", SPIN, "1000.000", "5000.000"], cwd=tmp_path, check=True)
    with pytest.raises(SystemExit):
        cost.figures(9.0, 49.0)


def test_start_cost_fails_without_a_process(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "WATCH_SECONDS", 0.05)
    with loop.StartCost([tmp_path], [9e-9]) as cost:
        (tmp_path / "ref_edges.txt").write_text("9000.000\n")
        time.sleep(0.2)
    with pytest.raises(SystemExit):
        cost.figures(9.0, 49.0)


# BENCH FIGURES

def stepped_results(preset_ppm, kick, fdc_on=5.9e-9):
    """Two runs' (figures, data, ref, div, dco, phase, t_on) with the preset's frequency up to the step."""
    results = []
    step_cut = loop.reference_edges(loop.STEP_EDGE + 1)[loop.STEP_EDGE] - loop.T_REF / 2
    late, early = pair(preset_ppm, kick)
    for sign, after in ((1, late), (-1, early)):
        ref = np.array(loop.reference_edges(14, sign * loop.STEP_PS)) + 30e-12
        dco = dco_edges(TARGET * (1 + preset_ppm * 1e-6), 0.3e-9, 10e-9)
        phase = [(tn, 0.0) for tn in ref if tn < step_cut] + list(zip(ref[ref >= step_cut], after))
        results.append(({}, {}, ref, None, dco, phase, fdc_on))
    return results, step_cut


def test_bench_start_figures_known_answer():
    results, step_cut = stepped_results(preset_ppm=-250.0, kick=-0.3)
    figures = loop.lock10_start_figures(results, step_cut, TARGET, STEP_HZ, N)
    assert figures["preset_err_ppm"] == pytest.approx(-250.0, abs=0.5)
    assert figures["preset_err_codes"] == pytest.approx(-250e-6 * TARGET / STEP_HZ, abs=0.01)
    assert figures["start_kick_cycles"] == pytest.approx(-0.3, abs=1e-3)


def test_bench_start_figures_fail_without_an_edge_after_fdc_on():
    results, step_cut = stepped_results(preset_ppm=0.0, kick=0.0, fdc_on=80e-9)
    with pytest.raises(SystemExit):
        loop.lock10_start_figures(results, step_cut, TARGET, STEP_HZ, N)
