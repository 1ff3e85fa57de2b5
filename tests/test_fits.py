import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import fits  # noqa: E402
from bench.fits import _code_source, period_delays  # noqa: E402

PERIOD = 1 / (20.125 * 250e6)
VDD = 0.7


# SYNTHETIC EDGES

def divider_edges(moduli, delays, opening=20, extra=6, high=11, launch=60e-12):
    """Edges of an ideal divider: DIV rises delays[k] after the clock edge ending each period.

    delays[0] belongs to the release period, delays[k + 1] to period k.
    """
    release = 1.0e-9
    clock = 0.3e-9 + 7e-12 + PERIOD * np.arange(40 + opening + extra + sum(moduli))
    before = np.count_nonzero(clock <= release)
    causes = np.cumsum([before - 1 + extra + opening, *moduli])
    div = clock[causes] + np.asarray(delays)
    div_fall = div + high * PERIOD + 3e-12
    # prescaler edges on odd cycles, and one launching each DIV edge
    prescaler = clock[np.union1d(causes, np.arange(1, len(clock), 2))] + launch
    return clock, prescaler, div, div_fall, release


MODULI = [14, 26, 15, 25, 17, 20]
DELAYS = [95e-12, 80e-12, 131e-12, 102e-12, 77e-12, 118e-12, 90e-12]


# KNOWN ANSWERS

def test_known_delays_high_time_and_release_extra():
    clock, prescaler, div, div_fall, release = divider_edges(MODULI, DELAYS)
    delays, high, extra = period_delays(clock, prescaler, div, div_fall, release, 20, MODULI)
    assert delays == pytest.approx(DELAYS[1:], abs=1e-16)
    assert high == 11
    assert extra == 6


def test_delay_longer_than_a_clock_period_keeps_its_cause():
    slow = [d + 120e-12 for d in DELAYS]
    assert max(slow) > PERIOD
    clock, prescaler, div, div_fall, release = divider_edges(MODULI, slow, launch=150e-12)
    delays, _, _ = period_delays(clock, prescaler, div, div_fall, release, 20, MODULI)
    assert delays == pytest.approx(slow[1:], abs=1e-16)


def test_other_opening_and_extra():
    clock, prescaler, div, div_fall, release = divider_edges(MODULI, DELAYS, opening=14, extra=2, high=4)
    _, high, extra = period_delays(clock, prescaler, div, div_fall, release, 14, MODULI)
    assert (high, extra) == (4, 2)


# MISCOUNTS AND ORDER

def test_miscount_fails():
    clock, prescaler, div, div_fall, release = divider_edges(MODULI, DELAYS)
    wrong = MODULI[:3] + [MODULI[3] + 1] + MODULI[4:]
    with pytest.raises(SystemExit, match="period 3 counted 25 for 26"):
        period_delays(clock, prescaler, div, div_fall, release, 20, wrong)


def test_missing_clock_edge_is_a_miscount():
    clock, prescaler, div, div_fall, release = divider_edges(MODULI, DELAYS)
    inside = np.flatnonzero((clock > div[2]) & (clock < div[3] - PERIOD))[3]
    with pytest.raises(SystemExit, match="miscount"):
        period_delays(np.delete(clock, inside), prescaler, div, div_fall, release, 20, MODULI)


def test_swapped_div_edges_fail():
    clock, prescaler, div, div_fall, release = divider_edges(MODULI, DELAYS)
    div[[2, 3]] = div[[3, 2]]
    with pytest.raises(SystemExit, match="time order"):
        period_delays(clock, prescaler, div, div_fall, release, 20, MODULI)


def test_clock_and_div_swapped_fail():
    clock, prescaler, div, div_fall, release = divider_edges(MODULI, DELAYS)
    with pytest.raises(SystemExit):
        period_delays(div, prescaler, clock, div_fall, release, 20, MODULI)


def test_div_not_launched_by_the_prescaler_fails():
    clock, prescaler, div, div_fall, release = divider_edges(MODULI, DELAYS)
    launching = div - np.asarray(DELAYS) + 60e-12
    period_delays(clock, launching, div, div_fall, release, 20, MODULI)
    with pytest.raises(SystemExit, match="prescaler"):
        period_delays(clock, launching, div + 1.5 * PERIOD, div_fall, release, 20, MODULI)


def test_release_after_the_first_div_edge_fails():
    clock, prescaler, div, div_fall, release = divider_edges(MODULI, DELAYS)
    with pytest.raises(SystemExit):
        period_delays(clock, prescaler, div, div_fall, div[0] + 1e-12, 20, MODULI)


# MISSING INPUT

def test_missing_div_edge_fails():
    clock, prescaler, div, div_fall, release = divider_edges(MODULI, DELAYS)
    for gone in (0, 3, len(div) - 1):
        with pytest.raises(SystemExit, match="DIV edges"):
            period_delays(clock, prescaler, np.delete(div, gone), div_fall, release, 20, MODULI)


def test_missing_div_fall_fails():
    clock, prescaler, div, div_fall, release = divider_edges(MODULI, DELAYS)
    with pytest.raises(SystemExit, match="fall"):
        period_delays(clock, prescaler, div, div_fall[div_fall > div[1]], release, 20, MODULI)


@pytest.mark.parametrize("empty", ["clock", "prescaler", "div", "div_fall", "moduli"])
def test_empty_input_fails(empty):
    clock, prescaler, div, div_fall, release = divider_edges(MODULI, DELAYS)
    given = {"clock": clock, "prescaler": prescaler, "div": div, "div_fall": div_fall, "moduli": MODULI}
    given[empty] = []
    with pytest.raises(SystemExit):
        period_delays(given["clock"], given["prescaler"], given["div"], given["div_fall"], release, 20,
                      given["moduli"])


def test_nan_edge_fails():
    clock, prescaler, div, div_fall, release = divider_edges(MODULI, DELAYS)
    div[2] = np.nan
    with pytest.raises(SystemExit):
        period_delays(clock, prescaler, div, div_fall, release, 20, MODULI)


# CODE SOURCES

def test_code_source_drives_the_inverted_bit_and_steps_after_the_edge():
    line = _code_source("T0", [("0", 3), ("tdiv1+1.0e-09", 12), ("tdiv1+4.0e-09", 9)], 0, VDD)
    assert line == ("VT0 T0_s 0 pwl(0 0 {tdiv1+1.0e-09} 0 {tdiv1+1.0e-09+1.000e-11} 0.7 "
                    "{tdiv1+4.0e-09} 0.7 {tdiv1+4.0e-09+1.000e-11} 0)")
    line = _code_source("T2", [("0", 3), ("tdiv1+1.0e-09", 12)], 2, VDD)
    assert line == "VT2 T2_s 0 pwl(0 0.7 {tdiv1+1.0e-09} 0.7 {tdiv1+1.0e-09+1.000e-11} 0)"


def test_early_offset_is_the_mean_lead_of_earlyb():
    div = np.array([1.0e-9, 5.0e-9, 9.0e-9])
    assert fits.early_offset(div, div - 6e-12) == pytest.approx(-6e-12)
    assert fits.early_offset(div, div + np.array([4e-12, 6e-12, 8e-12])) == pytest.approx(6e-12)


def test_early_offset_pairs_each_div_edge_with_its_own_fall():
    div = np.array([1.0e-9, 5.0e-9, 9.0e-9])
    falls = np.array([0.2e-9, 0.994e-9, 3.0e-9, 4.994e-9, 8.994e-9])
    assert fits.early_offset(div, falls) == pytest.approx(-6e-12)


def test_early_offset_fails_without_a_fall_near_a_div_edge():
    div = np.array([1.0e-9, 5.0e-9, 9.0e-9])
    with pytest.raises(SystemExit):
        fits.early_offset(div, np.array([0.994e-9, 4.994e-9]))
    with pytest.raises(SystemExit):
        fits.early_offset(div, np.array([]))


# RUNS

def test_one_modulus_takes_a_single_run_a_period_past_the_first_edge():
    lines = fits.runs([20], 7e-9, 4.2e-9, PERIOD, VDD / 2)
    assert sum(line.startswith("tran ") for line in lines) == 1
    assert lines[0] == f"tran 2.0e-12 {7e-9 + 20 * PERIOD:.6e} 0 2.0e-12"
    assert lines[-1] == f'echo "divider fit: tstop2 = {7e-9 + 20 * PERIOD:.6e}"'
    assert not any("alterparam" in line for line in lines)


def test_more_moduli_take_a_second_run_timed_from_the_first_edge():
    lines = fits.runs([14, 20, 26], 7e-9, 12e-9, PERIOD, VDD / 2)
    assert sum(line.startswith("tran ") for line in lines) == 2
    assert "alterparam tdiv1 = $&t1" in lines
    assert f"let tstop2 = t1 + {12e-9:.6e}" in lines
    assert lines.index("reset") < [k for k, line in enumerate(lines) if line.startswith("tran ")][1]


# ONE-SHOT COUNTER FIT

COUNTER_CLOCK = 0.3e-9 + PERIOD * np.arange(20)
COUNTER_LAUNCH = COUNTER_CLOCK[10]
WHOLE = {"fire_rise": 80e-12, "fire_fall": 87e-12, "dnq_rise": 53e-12, "dnq_fall": 41e-12}
STAGES = {"fire_rise": 46e-12, "fire_fall": 50e-12, "dnq_rise": 27e-12, "dnq_fall": 24e-12}


def counter_case(whole=WHOLE, stages=STAGES, edges=None):
    """Crossings of a one-shot that moves each output at its counter edge plus a delay, and of the stages alone."""
    edges = edges or fits.COUNTER_EDGES
    # a power-up edge before E0 must not count
    crossings = {name: np.array([COUNTER_CLOCK[3] + 50e-12, COUNTER_CLOCK[10 + edges[name]] + whole[name]])
                 for name in fits.COUNTER_OUTPUTS}
    events = {name: COUNTER_CLOCK[10 + edges[name]] + fits.DRIVE_LEAD for name in fits.COUNTER_OUTPUTS}
    drive = {name: np.array([events[name] + stages[name]]) for name in fits.COUNTER_OUTPUTS}
    return crossings, events, drive


def test_counter_emission_is_the_whole_delay_less_the_stages():
    crossings, events, drive = counter_case()
    emission, parts = fits.counter_emission(COUNTER_CLOCK, COUNTER_LAUNCH, crossings, events, drive, PERIOD / 2)
    for name in fits.COUNTER_OUTPUTS:
        assert emission[name] == pytest.approx(WHOLE[name] - STAGES[name], abs=1e-16)
        assert parts[name][0] == fits.COUNTER_EDGES[name]
        assert parts[name][1] == pytest.approx(WHOLE[name], abs=1e-16)
        assert parts[name][2] == pytest.approx(STAGES[name], abs=1e-16)


def test_counter_edges_are_counted_from_e0():
    assert fits.COUNTER_EDGES == {"fire_rise": 1, "fire_fall": 2, "dnq_rise": 2, "dnq_fall": 8}
    # DN falling a period late is a miscount, not a long delay
    crossings, events, drive = counter_case(edges=fits.COUNTER_EDGES | {"dnq_fall": 9})
    with pytest.raises(SystemExit, match="DN fall 9 CKDCO edges"):
        fits.counter_emission(COUNTER_CLOCK, COUNTER_LAUNCH, crossings, events, drive, PERIOD / 2)


def test_counter_swapped_outputs_fail():
    crossings, events, drive = counter_case()
    crossings["fire_rise"], crossings["dnq_rise"] = crossings["dnq_rise"], crossings["fire_rise"]
    with pytest.raises(SystemExit, match="CKDCO edges after E0"):
        fits.counter_emission(COUNTER_CLOCK, COUNTER_LAUNCH, crossings, events, drive, PERIOD / 2)


def test_counter_stages_slower_than_the_whole_fail():
    crossings, events, drive = counter_case(stages=STAGES | {"dnq_rise": 60e-12})
    with pytest.raises(SystemExit, match="drive stages alone take 60.0 ps"):
        fits.counter_emission(COUNTER_CLOCK, COUNTER_LAUNCH, crossings, events, drive, PERIOD / 2)


def test_counter_output_twice_or_never_after_e0_fails():
    crossings, events, drive = counter_case()
    crossings["fire_rise"] = np.append(crossings["fire_rise"], crossings["fire_rise"][-1] + 3 * PERIOD)
    with pytest.raises(SystemExit, match="CKADC rise 2 times after E0"):
        fits.counter_emission(COUNTER_CLOCK, COUNTER_LAUNCH, crossings, events, drive, PERIOD / 2)
    crossings, events, drive = counter_case()
    crossings["dnq_fall"] = crossings["dnq_fall"][:1]
    with pytest.raises(SystemExit, match="DN fall 0 times after E0"):
        fits.counter_emission(COUNTER_CLOCK, COUNTER_LAUNCH, crossings, events, drive, PERIOD / 2)


def test_counter_missing_or_late_stage_output_fails():
    crossings, events, drive = counter_case()
    drive["fire_fall"] = np.array([])
    with pytest.raises(SystemExit, match="CKADC did not fall"):
        fits.counter_emission(COUNTER_CLOCK, COUNTER_LAUNCH, crossings, events, drive, PERIOD / 2)
    crossings, events, drive = counter_case(stages=STAGES | {"dnq_fall": PERIOD})
    with pytest.raises(SystemExit, match="DN did not fall"):
        fits.counter_emission(COUNTER_CLOCK, COUNTER_LAUNCH, crossings, events, drive, PERIOD / 2)


def test_counter_missing_signal_or_garbled_clock_fails():
    crossings, events, drive = counter_case()
    del crossings["dnq_rise"]
    with pytest.raises(SystemExit, match="no DN rise crossings"):
        fits.counter_emission(COUNTER_CLOCK, COUNTER_LAUNCH, crossings, events, drive, PERIOD / 2)
    crossings, events, drive = counter_case()
    with pytest.raises(SystemExit, match="not in time order"):
        fits.counter_emission(COUNTER_CLOCK[::-1], COUNTER_LAUNCH, crossings, events, drive, PERIOD / 2)
    with pytest.raises(SystemExit, match="E0 is not a CKDCO edge"):
        fits.counter_emission(COUNTER_CLOCK, COUNTER_LAUNCH + 5e-12, crossings, events, drive, PERIOD / 2)


def test_digital_source_rows_share_a_time_and_keep_order(tmp_path):
    rows = fits.source_rows([1, 0], [(2e-9, 1, 1), (1e-9, 0, 0), (2e-9, 0, 1)])
    assert rows == [(0.0, [1, 0]), (1e-9, [0, 0]), (2e-9, [1, 1])]
    path = tmp_path / "source.txt"
    fits._digital_source(path, rows)
    assert path.read_text() == "0.000000e+00 1s 0s\n1.000000e-09 0s 0s\n2.000000e-09 1s 1s\n"
