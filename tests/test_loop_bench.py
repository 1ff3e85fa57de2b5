import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bench import loop

ROOT = Path(__file__).resolve().parents[1]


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


def test_standin_edges_read_in_seconds_and_checked_against_div(tmp_path):
    edges = np.arange(1, 200) * 200e-12
    div = edges[10:180:20] + 165e-12
    read = loop.standin_edges(_standin_file(tmp_path, edges), div)
    assert read == pytest.approx(edges, abs=1e-16)


def test_standin_edges_take_a_div_delay_across_the_period_end(tmp_path):
    # a delay of about one period puts some DIV edges just before an edge and some just after
    edges = np.arange(1, 200) * 200e-12
    div = edges[10:180:20] + 200e-12 + np.array([-1.2e-12, 0.8e-12, -0.5e-12, 1.0e-12, 0, 0.3e-12, -1.0e-12, 0.2e-12, 0])
    assert len(loop.standin_edges(_standin_file(tmp_path, edges), div)) == len(edges)


def test_standin_edges_fail_when_one_div_edge_lags_differently(tmp_path):
    edges = np.arange(1, 200) * 200e-12
    div = edges[10:180:20] + 165e-12
    div[4] += 10e-12
    with pytest.raises(SystemExit, match="not at one delay"):
        loop.standin_edges(_standin_file(tmp_path, edges), div)
    div[4] -= 20e-12
    with pytest.raises(SystemExit, match="not at one delay"):
        loop.standin_edges(_standin_file(tmp_path, edges), div)


def test_standin_edges_fail_on_a_div_edge_before_the_oscillator(tmp_path):
    edges = np.arange(1, 200) * 200e-12
    with pytest.raises(SystemExit, match="precedes"):
        loop.standin_edges(_standin_file(tmp_path, edges), np.array([100e-12, 4.165e-9]))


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


def _pair(tau, count=40):
    """Phase errors of a +100 ps and a -100 ps run that share a drift, from the edge before the step."""
    late, early = loop.reference_edges(count, 100.0), loop.reference_edges(count, -100.0)
    step = 0.503

    def phase(edges, sign):
        out = []
        for n, tn in enumerate(edges[loop.STEP_EDGE - 1:]):
            drift = 0.01 * n
            out.append((tn, drift + (sign * step * np.exp(-(n - 1) * loop.T_REF / tau) if n else 0.0)))
        return out

    return late, phase(late, 1), phase(early, -1)


def test_pair_difference_cancels_what_moves_both_runs():
    edges, late, early = _pair(30e-9)
    times, half = loop.pair_difference(late, early, edges[loop.STEP_EDGE] - loop.T_REF / 2)
    assert len(times) == loop.FIT_EDGES
    assert half[0] == pytest.approx(0.503)
    assert half == pytest.approx(0.503 * np.exp(-np.arange(loop.FIT_EDGES) * loop.T_REF / 30e-9), abs=1e-12)


def test_pair_difference_takes_the_late_run_first():
    edges, late, early = _pair(30e-9)
    _, half = loop.pair_difference(early, late, edges[loop.STEP_EDGE] - loop.T_REF / 2)
    assert half[0] == pytest.approx(-0.503)


def test_pair_difference_fails_on_a_short_partner():
    edges, late, early = _pair(30e-9)
    with pytest.raises(SystemExit):
        loop.pair_difference(late, early[:loop.FIT_EDGES - 2], edges[loop.STEP_EDGE] - loop.T_REF / 2)


def test_settling_agreement_fits_the_run_and_the_model():
    edges, late, early = _pair(30e-9)
    times, half = loop.pair_difference(late, early, edges[loop.STEP_EDGE] - loop.T_REF / 2)
    figures = loop.settling_agreement(times, half, 1.44e6, 104, 19, 0.95, -4e6, 100e-12, 6.0, None)
    assert figures["tau_ns"] == pytest.approx(30.0, rel=1e-3)
    assert figures["tau_sigma_ns"] < 0.01
    assert figures["tau_model_ns"] > 0 and figures["tau_model_sigma_ns"] > 0
    assert figures["tau_err_signed_pct"] == pytest.approx(100 * (figures["tau_ns"] / figures["tau_model_ns"] - 1))
    assert figures["tau_err_pct"] == pytest.approx(abs(figures["tau_err_signed_pct"]))
    assert figures["tau_err_sigma_pct"] > 0


def test_settling_agreement_reads_a_fast_and_a_slow_run_as_errors():
    signs = []
    for tau in (15e-9, 60e-9):
        edges, late, early = _pair(tau)
        times, half = loop.pair_difference(late, early, edges[loop.STEP_EDGE] - loop.T_REF / 2)
        figures = loop.settling_agreement(times, half, 1.44e6, 104, 19, 0.95, -4e6, 100e-12, 6.0, None)
        assert figures["tau_err_pct"] == pytest.approx(abs(figures["tau_err_signed_pct"]))
        assert figures["tau_err_pct"] > 20
        signs.append(np.sign(figures["tau_err_signed_pct"]))
    assert signs == [-1, 1]


def test_settling_agreement_leaves_the_figure_out_when_the_error_never_settles():
    times = np.arange(loop.FIT_EDGES) * loop.T_REF
    assert loop.settling_agreement(times, 0.5 + 0.01 * np.arange(loop.FIT_EDGES), 1.44e6, 104, 19, 0.95, 0.0,
                                   100e-12, 6.0, None) == {}


# PRODUCT'S GAINS

def _gains_file(tmp_path, text):
    (tmp_path / "logic_gains.txt").write_text(text)
    return tmp_path


def test_held_gains_read_the_logic_s_line(tmp_path):
    folder = _gains_file(tmp_path, "settle_top: gains held kp 104 ki 19, entry word 0x6813, KDCO 1442 kHz\n")
    assert loop.held_gains(folder) == (104, 19)


@pytest.mark.parametrize("text", [
    "",                                                                           # no line
    "settle_top: gains held kp 104 ki 19, entry word 0x1368, KDCO 1442 kHz\n",    # entry disagrees (swapped)
    "loop_top: gains held kp 0 ki 0, entry word 0x0000, KDCO 1442 kHz\n",        # loop open
    "loop_top: gains held kp 104 ki 19, entry word 0x6813, KDCO 1442 kHz\n" * 2,  # twice
    "loop_top: gains held kp x ki 19, entry word 0x6813\n",                      # garbled
])
def test_held_gains_refuse_a_missing_garbled_or_open_loop_line(tmp_path, text):
    with pytest.raises(SystemExit):
        loop.held_gains(_gains_file(tmp_path, text))


def test_held_gains_fail_without_the_file(tmp_path):
    with pytest.raises(SystemExit):
        loop.held_gains(tmp_path)


def test_pair_gains_must_agree(tmp_path):
    late, early = tmp_path / "late", tmp_path / "early"
    late.mkdir()
    early.mkdir()
    _gains_file(late, "loop_top: gains held kp 104 ki 19, entry word 0x6813, KDCO 1442 kHz\n")
    _gains_file(early, "loop_top: gains held kp 104 ki 19, entry word 0x6813, KDCO 1442 kHz\n")
    assert loop.held_pair_gains([late, early]) == (104, 19)
    _gains_file(early, "loop_top: gains held kp 105 ki 19, entry word 0x6913, KDCO 1430 kHz\n")
    with pytest.raises(SystemExit):
        loop.held_pair_gains([late, early])


def test_kdco_word_is_the_fine_step_in_khz():
    assert loop.kdco_khz(1.4424e6) == 1442
    assert loop.kdco_khz(2.8e6) == 2800
    with pytest.raises(SystemExit):
        loop.kdco_khz(0.0)
    with pytest.raises(SystemExit):
        loop.kdco_khz(70e6)


def test_no_bench_constant_sets_a_gain():
    for name in ("PROPORTIONAL_GAIN", "DAMPING", "loop_gains"):
        assert not hasattr(loop, name)


# START AND WINDOW

def test_fine_start_is_three_codes_off_towards_the_middle():
    assert loop.fine_offset(20) == 3
    assert loop.fine_offset(44) == -3
    assert loop.fine_offset(32) == 3


def test_window_outlasts_div_high_by_two_edges():
    assert loop.window_after(11) == 13
    assert loop.window_after(4) == 6


SETTLE_FIT = (32, [0, 16, 32, 48, 64], [5.08e9, 5.06e9, 5.03e9, 5.0e9, 4.98e9])
SETTLE_DIVIDER = ({d: 100e-12 for d in loop.STANDIN_MODULI}, {20: 100e-12}, 11, 6, -6e-12)
SETTLE_COUNTER = ({"fire_rise": 33.6e-12, "fire_fall": 36.3e-12, "dnq_rise": 26.8e-12, "dnq_fall": 29.2e-12}, {})
SETTLE_PARAMETERS = {"NINT": 20, "ALPHA": 32, "KDCO": 1442, "BAND": 32, "FINE": 33, "QNC": 1, "START_CYCLES": 0}


def test_settling_logic_compiles_with_the_window_and_refuses_a_short_one(tmp_path, monkeypatch):
    name = loop.compile_settle(tmp_path, SETTLE_PARAMETERS, SETTLE_FIT, SETTLE_DIVIDER, SETTLE_COUNTER)
    assert (tmp_path / name).exists()
    monkeypatch.setattr(loop, "window_after", lambda high: high + 1)
    with pytest.raises(SystemExit):
        loop.compile_settle(tmp_path, SETTLE_PARAMETERS, SETTLE_FIT, SETTLE_DIVIDER, SETTLE_COUNTER)


def test_settling_window_must_outlast_the_count_of_six(tmp_path):
    # DIV high for 4 cycles gives a window of 6 edges, short of DN's end at the eighth
    short = SETTLE_DIVIDER[:2] + (4,) + SETTLE_DIVIDER[3:]
    with pytest.raises(SystemExit, match="count"):
        loop.compile_settle(tmp_path, SETTLE_PARAMETERS, SETTLE_FIT, short, SETTLE_COUNTER)


def test_settling_deck_has_the_output_stages_and_no_analog_ckdco(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 25\n")
    bias = {"vmid": 0.35}
    deck, probes, _edges = loop.write_settle_deck(tmp_path, 0.7, header, tmp_path / "cells.spice", "settle_top.vvp",
                                                  40e-9, bias, loop.STEP_PS)
    text = deck.read_text()
    assert "Xoneshot vdd 0 FIREB DNQ CKADC DN atc_oneshot_drive" in text
    assert "Xi_FIREB vdd 0 a_FIREB FIREB loop_gate" in text and "Xi_DNQ vdd 0 a_DNQ DNQ loop_gate" in text
    assert "CKDCO" not in text and "atc_oneshot " not in text and "CKDCO" not in probes
    assert text.splitlines()[1] == f"* {loop.NETLIST}"
    # the logic's 15 outputs, most significant first, as settle_top packs them
    outputs = re.search(r"^alogic \[[^]]*\] \[([^]]*)\]", text, re.M).group(1).split()
    assert outputs == ["o_DNQ", "o_LOCK", "o_PRE", "o_ICP5", "o_ICP4", "o_ICP3", "o_ICP2", "o_ICP1", "o_ICP0",
                       "o_DIV", "o_FIREB", "o_EARLY", "o_FDC_ON", "o_CLAMP", "o_RSTN"]
    sv = (ROOT / "bench/cosim/settle_top.sv").read_text()
    assert "assign dout = {~dnq, lock, ~pre, ~icp, ~div, fire, ~earlyb, fdc_on, clamp, div_rst_n};" in sv


def test_lock10_deck_keeps_the_whole_one_shot(tmp_path):
    assert loop.fdc_blocks(["Q0"])[3] == "Xoneshot vdd 0 EARLYB CKDCO CKADC DN atc_oneshot"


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
    assert loop.deck_trtol(warm) == 14
    assert loop.deck_trtol(cold) == loop.deck_trtol(warm, settle=True) == loop.deck_trtol(cold, settle=True) == 7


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


def test_ten_cycle_logic_compiles_with_kdco_and_no_gains(tmp_path):
    parameters = {"NINT": 20, "ALPHA": 32, "KDCO": 1821, "BAND": 20, "FINE": 19, "QNC": 1, "START_CYCLES": 0}
    assert (tmp_path / loop.compile_logic(tmp_path, parameters)).exists()
    with pytest.raises(Exception):
        loop.compile_logic(tmp_path, parameters | {"KP": 110})


def test_cpu_minutes_counts_finished_children():
    before = loop.signoff_env.cpu_minutes()
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.6\nwhile time.process_time() < end: pass"],
                   check=True)
    after = loop.signoff_env.cpu_minutes()
    assert 0.5 / 60 < after - before < 5 / 60


@pytest.mark.parametrize("ppm", [150.0, -150.0])
def test_lock_error_reads_the_magnitude_and_keeps_the_sign(ppm):
    f_ref = 1 / loop.T_REF
    ref = 1e-9 + loop.T_REF * np.arange(70)
    period = 1 / (loop.N_TARGET * f_ref * (1 + ppm * 1e-6))
    dco = 0.1234e-9 + period * np.arange(int(299e-9 / period))
    figures = loop.lock_error_figures(ref, dco)
    assert figures["freq_err_ppm"] == pytest.approx(150.0, abs=1.0)
    assert figures["freq_err_signed_ppm"] == pytest.approx(ppm, abs=1.0)
    assert figures["freq_err_16_ppm"] == pytest.approx(150.0, abs=2.0)
    assert all(figures[f"freq_err_16_{k}_ppm"] == pytest.approx(ppm, abs=2.0) for k in range(4))
