import subprocess
import sys

import numpy as np
import pytest

from bench import loop


def test_first_fdc_edge_is_the_edge_before_fdc_on():
    div = np.array([19.156e-9, 23.133e-9, 27.51e-9])
    assert loop.first_fdc_edge(div, 19.169e-9) == pytest.approx(19.156e-9)


def test_first_fdc_edge_ignores_later_edges():
    div = np.array([15.0e-9, 19.156e-9, 23.133e-9])
    assert loop.first_fdc_edge(div, 19.2e-9) == pytest.approx(19.156e-9)


def test_first_fdc_edge_fails_without_an_edge_before():
    with pytest.raises(SystemExit):
        loop.first_fdc_edge(np.array([20e-9, 24e-9]), 19.2e-9)


def test_first_fdc_edge_fails_when_fdc_on_is_far_from_any_edge():
    with pytest.raises(SystemExit):
        loop.first_fdc_edge(np.array([10e-9, 14e-9]), 19.2e-9)


def test_first_fdc_edge_may_follow_fdc_on_by_a_few_picoseconds():
    div = np.array([4.9e-12, 6.2227e-9, 10.197e-9])
    assert loop.first_fdc_edge(div, 6.2097e-9) == pytest.approx(6.2227e-9)


# STAND-IN EDGES

def _standin_file(tmp_path, edges_s):
    path = tmp_path / "dco_edges.txt"
    path.write_text("".join(f"{t * 1e12:.4f}\n" for t in edges_s))
    return path


def test_standin_edges_read_in_seconds_and_checked_against_ckdco(tmp_path):
    edges = np.arange(1, 60) * 200e-12
    ckdco = edges[10:20] + 30e-12
    read = loop.standin_edges(_standin_file(tmp_path, edges), ckdco)
    assert read == pytest.approx(edges, abs=1e-16)


def test_standin_edges_fail_when_one_ckdco_edge_lags_differently(tmp_path):
    edges = np.arange(1, 60) * 200e-12
    ckdco = edges[10:20] + 30e-12
    ckdco[4] += 10e-12
    with pytest.raises(SystemExit):
        loop.standin_edges(_standin_file(tmp_path, edges), ckdco)


def test_standin_edges_fail_on_a_lag_past_half_a_period(tmp_path):
    edges = np.arange(1, 60) * 200e-12
    with pytest.raises(SystemExit):
        loop.standin_edges(_standin_file(tmp_path, edges), edges[10:20] + 150e-12)


def test_standin_edges_fail_on_missing_garbled_or_empty_input(tmp_path):
    edges = np.arange(1, 60) * 200e-12
    with pytest.raises(SystemExit):
        loop.standin_edges(tmp_path / "none.txt", edges[10:20])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("200.0\nedge\n400.0\n")
    with pytest.raises(SystemExit):
        loop.standin_edges(garbled, edges[10:20])
    with pytest.raises(SystemExit):
        loop.standin_edges(_standin_file(tmp_path, edges), np.array([]))
    with pytest.raises(SystemExit):
        loop.standin_edges(_standin_file(tmp_path, edges[::-1]), edges[10:20])


def test_simulated_seconds_reads_the_last_edge(tmp_path):
    edges = tmp_path / "dco_edges.txt"
    edges.write_text("1000.0000\n1200.5000\n125000.2500\n")
    assert loop.simulated_seconds(edges) == pytest.approx(125.00025e-9)


def test_simulated_seconds_is_zero_before_the_first_edge(tmp_path):
    edges = tmp_path / "dco_edges.txt"
    assert loop.simulated_seconds(edges) == 0.0
    edges.write_text("")
    assert loop.simulated_seconds(edges) == 0.0


def test_simulated_seconds_fails_on_a_garbled_line(tmp_path):
    edges = tmp_path / "dco_edges.txt"
    edges.write_text("1000.0\nx12\n")
    with pytest.raises(ValueError):
        loop.simulated_seconds(edges)


def test_minutes_left_scales_with_what_remains():
    # 10 minutes for 100 ns, 230 ns to go
    assert loop.minutes_left(600.0, 100e-9, 330e-9) == pytest.approx(23.0)
    assert loop.minutes_left(600.0, 300e-9, 330e-9) == pytest.approx(1.0)
    assert loop.minutes_left(600.0, 0.0, 330e-9) == float("inf")


def _decaying_phase(tau):
    edges = loop.reference_edges(100)
    start = edges[loop.STEP_EDGE - 1]
    return edges, [(tn, 0.0 if tn < edges[loop.STEP_EDGE] - 1e-12 else 0.5 * np.exp(-(tn - edges[loop.STEP_EDGE]) / tau))
                   for tn in edges if tn >= start]


def test_settling_agreement_measures_the_run_and_the_model():
    edges, phase = _decaying_phase(30e-9)
    figures = loop.settling_agreement(phase, edges, 1.64e6, 122, 38, 0.95, 0.0, 100e-12)
    assert figures["tau_ns"] == pytest.approx(30.0, rel=0.02)
    assert figures["tau_model_ns"] > 0
    assert figures["tau_err_pct"] == pytest.approx(100 * (figures["tau_ns"] / figures["tau_model_ns"] - 1))


def test_settling_agreement_leaves_the_figure_out_when_the_error_never_settles():
    edges, phase = _decaying_phase(30e-9)
    phase = [(tn, 0.5 if tn >= edges[loop.STEP_EDGE] - 1e-12 else 0.0) for tn, _ in phase]
    assert loop.settling_agreement(phase, edges, 1.64e6, 122, 38, 0.95, 0.0, 100e-12) == {}


def test_cold_decks_take_the_shunt(tmp_path):
    cold, warm = tmp_path / "cold.spice", tmp_path / "warm.spice"
    cold.write_text("* ff\n.temp -40\n.param vdd=0.735\n")
    warm.write_text("* ss\n.TEMP 125\n.param vdd=0.665\n")
    assert loop.header_temperature(cold) == -40.0
    assert loop.header_temperature(warm) == 125.0
    assert "rshunt" in loop.deck_options(cold)
    assert "rshunt" not in loop.deck_options(warm)


def test_only_the_cold_settling_run_takes_gear(tmp_path):
    cold, warm = tmp_path / "cold.spice", tmp_path / "warm.spice"
    cold.write_text("* ff\n.temp -40\n")
    warm.write_text("* tt\n.temp 25\n")
    assert "method=gear" in loop.deck_options(cold, settle=True)
    assert "rshunt" in loop.deck_options(cold, settle=True)
    assert "method=trap" in loop.deck_options(cold)
    assert "method=trap" in loop.deck_options(warm, settle=True)
    assert "method=trap" in loop.deck_options(warm)


def test_header_without_temperature_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=0.7\n")
    with pytest.raises(SystemExit):
        loop.header_temperature(header)


def test_first_trail_counts_oscillator_cycles_from_the_reference_edge():
    dco = np.arange(200) * 200e-12  # 5 GHz
    ref = np.array([1.0e-9, 5.0e-9])
    assert loop.first_trail_cycles(ref, dco, 6.2e-9) == pytest.approx(6.0)
    assert loop.first_trail_cycles(ref, dco, 5.6e-9) == pytest.approx(3.0)
    # only the reference edge before the divider edge counts
    assert loop.first_trail_cycles(ref, dco, 2.3e-9) == pytest.approx(6.5)


def test_first_trail_fails_without_edges_around_it():
    dco = np.arange(200) * 200e-12
    with pytest.raises(SystemExit):
        loop.first_trail_cycles(np.array([5.0e-9]), dco, 4.0e-9)   # divider edge before every reference edge
    with pytest.raises(SystemExit):
        loop.first_trail_cycles(np.array([1.0e-9]), dco, 50e-9)   # past the last oscillator edge
    with pytest.raises(SystemExit):
        loop.first_trail_cycles(np.array([1.0e-9]), np.array([]), 2e-9)


def test_settling_agreement_runs_the_model_over_the_run_s_edges():
    edges, phase = _decaying_phase(30e-9)
    whole = loop.settling_agreement(phase, edges, 1.64e6, 122, 38, 0.95, 0.0, 100e-12)
    shorter = loop.settling_agreement(phase[:60], edges, 1.64e6, 122, 38, 0.95, 0.0, 100e-12)
    assert whole["tau_ns"] == pytest.approx(30.0, rel=0.02)
    assert shorter["tau_ns"] == pytest.approx(30.0, rel=0.05)
    assert whole["tau_model_ns"] > 0 and shorter["tau_model_ns"] > 0


def test_cpu_minutes_counts_finished_children():
    before = loop.signoff_env.cpu_minutes()
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.6\nwhile time.process_time() < end: pass"],
                   check=True)
    after = loop.signoff_env.cpu_minutes()
    assert 0.5 / 60 < after - before < 5 / 60
