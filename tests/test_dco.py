import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import dco  # noqa: E402
from bench.post.waves import WaveError  # noqa: E402

VDD = 0.7


def clock(frequencies, starts, stop, step=0.5e-12):
    """Sine clock whose frequency switches at each start, phase continuous."""
    t = np.arange(0, stop, step)
    rate = np.full_like(t, frequencies[0])
    for frequency, start in zip(frequencies[1:], starts[1:]):
        rate[t >= start] = frequency
    phase = np.concatenate([[0.0], np.cumsum(rate[:-1] * np.diff(t))])
    return t, VDD / 2 * (1 - np.cos(2 * np.pi * phase))


# WINDOW MEASUREMENT

def test_window_frequency_and_current_of_a_known_clock():
    t, v = clock([5e9], [0], 3e-9)
    current = np.full_like(t, -300e-6)
    frequency, mean = dco.window_figures(t, v, current, VDD / 2, 0.5e-9, 3e-9)
    assert frequency == pytest.approx(5e9, rel=1e-5)
    assert mean == pytest.approx(-300e-6, rel=1e-9)


def test_window_drops_the_edges_before_the_code_settles():
    starts = [0, 2.5e-9]
    t, v = clock([4e9, 6e9], starts, 4.5e-9)
    current = np.where(t < 2.5e-9, -200e-6, -400e-6)
    frequency, mean = dco.window_figures(t, v, current, VDD / 2, 2.5e-9, 4.5e-9)
    assert frequency == pytest.approx(6e9, rel=1e-5)
    assert mean == pytest.approx(-400e-6, rel=1e-6)
    frequency, mean = dco.window_figures(t, v, current, VDD / 2, 0, 2.5e-9)
    assert frequency == pytest.approx(4e9, rel=1e-5)
    assert mean == pytest.approx(-200e-6, rel=1e-6)


def test_window_with_too_few_periods_gives_none():
    t, v = clock([2e9], [0], 8e-9)
    # rising edges at 0.125 ns + k * 0.5 ns; the first one lies inside the code settling time
    last = 0.125e-9 + 0.5e-9 * (dco.SETTLE_PERIODS + dco.MEASURE_PERIODS + 1)
    assert dco.window_figures(t, v, np.zeros_like(t), VDD / 2, 0, last + 10e-12) is not None
    assert dco.window_figures(t, v, np.zeros_like(t), VDD / 2, 0, last - 10e-12) is None


def test_window_rejects_a_garbled_signal():
    t, v = clock([5e9], [0], 3e-9)
    v[100] = np.nan
    with pytest.raises(WaveError):
        dco.window_figures(t, v, np.zeros_like(t), VDD / 2, 0, 3e-9)


# CODES AND DRIVERS

def test_code_levels_follow_pv_band_and_fine():
    levels = dict(zip(dco.CODE_INPUTS, dco.code_levels(2, 37, 5)))
    assert [levels["PV0"], levels["PV1"]] == [0, 1]
    assert [levels[f"CB{b}"] for b in range(6)] == [1, 0, 1, 0, 0, 1]
    assert sum(levels[f"FT{k}"] for k in range(64)) == 5
    assert levels["FT4"] == 1 and levels["FT5"] == 0


def test_driver_groups_share_a_driver_only_for_equal_sequences():
    groups = dco.driver_groups([(1, 0, 0), (1, 1, 64), (1, 1, 0)])
    by_name = {name: levels for levels, names in groups.items() for name in names}
    assert by_name["PV0"] == (1, 1, 1)
    assert by_name["CB0"] == (0, 1, 1)
    assert by_name["FT0"] == (0, 1, 0)
    assert by_name["FT0"] == by_name["FT63"]
    assert by_name["PV1"] == by_name["CB5"] == (0, 0, 0)
    assert sum(len(names) for names in groups.values()) == len(dco.CODE_INPUTS)


def test_source_is_inverted_and_steps_at_each_start():
    text = dco.pwl([0, 1, 1, 0], np.array([0, 1e-9, 2e-9, 3e-9]), VDD)
    values = [float(x) for x in text[4:-1].split()]
    pairs = list(zip(values[::2], values[1::2]))
    assert pairs[0] == (0, VDD)
    assert pairs[1:3] == [(pytest.approx(1e-9 - dco.SOURCE_EDGE), VDD), (1e-9, 0)]
    assert pairs[-1] == (3e-9, VDD)
    assert len(pairs) == 5


def test_no_such_code_fails():
    for point in [(4, 0, 0), (0, 64, 0), (0, 0, 65), (-1, 0, 0)]:
        with pytest.raises(ValueError):
            dco.check_point(point)


# CALIBRATION

def test_pick_pv_takes_the_best_centred_not_the_first_that_fits():
    probes = {0: (4.0e9, 1.8e9), 1: (6.3e9, 2.9e9), 2: (7.6e9, 3.3e9), 3: (9.5e9, 4.4e9)}
    # PV 1 fits with 5 % spare, PV 2 with 21 %
    assert dco.pick_pv(probes) == 2


def test_pick_pv_in_both_orders_of_the_spare():
    low_side = {0: (5e9, 2e9), 1: (7.0e9, 3.6e9), 2: (8.0e9, 3.5e9), 3: (12e9, 6e9)}
    high_side = {0: (5e9, 2e9), 1: (8.0e9, 3.5e9), 2: (7.0e9, 3.6e9), 3: (12e9, 6e9)}
    assert dco.pick_pv(low_side) == 2
    assert dco.pick_pv(high_side) == 1


def test_centring_is_the_smaller_ratio():
    assert dco.centring(7.2e9, 3.0e9) == pytest.approx(1.2)
    assert dco.centring(9.0e9, 3.6e9) == pytest.approx(4 / 3.6)


def test_pick_pv_fails_without_every_setting():
    with pytest.raises(ValueError):
        dco.pick_pv({0: (7e9, 3e9), 1: (8e9, 3.5e9), 3: (9e9, 4e9)})
    with pytest.raises(ValueError):
        dco.pick_pv({0: (7e9, 3e9), 1: (8e9, 0.0), 2: (8e9, 3.5e9), 3: (9e9, 4e9)})


def test_fastest_probe_is_pv_3_at_band_4_or_band_0_of_the_chosen_pv():
    probes = {0: (8.1e9, 3.1e9), 1: (11.1e9, 4.7e9), 2: (14.3e9, 6.6e9), 3: (15.7e9, 7.6e9)}
    assert dco.fastest_probe(probes, (0, 9.0e9)) == (15.7e9, 3, 4)
    slow = {0: (3.3e9, 1.1e9), 1: (4.8e9, 1.7e9), 2: (6.6e9, 2.6e9), 3: (7.4e9, 3.0e9)}
    assert dco.fastest_probe(slow, (3, 8.0e9)) == (8.0e9, 3, 0)


def test_fastest_probe_in_either_order_of_the_settings():
    probes = {3: (7.0e9, 3e9), 2: (9.5e9, 4e9), 1: (6.0e9, 2e9), 0: (5.0e9, 1.5e9)}
    assert dco.fastest_probe(probes, (1, 6.5e9)) == (9.5e9, 2, 4)
    assert dco.fastest_probe(dict(reversed(list(probes.items()))), (1, 6.5e9)) == (9.5e9, 2, 4)


def test_fastest_probe_fails_on_a_missing_or_garbled_probe():
    probes = {0: (8e9, 3e9), 1: (11e9, 4e9), 2: (14e9, 6e9), 3: (15e9, 7e9)}
    with pytest.raises(ValueError):
        dco.fastest_probe({pv: probes[pv] for pv in (0, 1, 3)}, (0, 9e9))
    with pytest.raises(ValueError):
        dco.fastest_probe(probes, (0, float("nan")))
    with pytest.raises(ValueError):
        dco.fastest_probe(probes | {2: (None, 6e9)}, (0, 9e9))
    with pytest.raises(ValueError):
        dco.fastest_probe(probes, (4, 9e9))


# BAND FIGURES

def plan(top=9.0e9, band_step=0.030, fine_span=0.034):
    """Band ends of a ring whose period is linear in the switched capacitance."""
    period = 1 / top
    high = [1 / (period * (1 + band_step * b)) for b in range(64)]
    low = [1 / (period * (1 + band_step * b + fine_span)) for b in range(64)]
    return low, high


def test_band_figures_of_a_known_plan():
    low, high = plan()
    fmin, fmax, overlap, overlaps = dco.band_figures(low, high)
    assert fmax == pytest.approx(high[4])
    assert fmin == pytest.approx(low[59])
    # common span over the wider span: (fine_span - band_step) / fine_span at first order
    assert overlap == pytest.approx(100 * 0.004 / 0.034, rel=0.1)
    assert len(overlaps) == 63


def test_band_figures_pick_the_least_overlap_in_either_place():
    low, high = plan()
    for band in (10, 50):
        narrow = list(low)
        narrow[band] = low[band] + 0.3 * (high[band] - low[band])
        _, _, overlap, overlaps = dco.band_figures(narrow, high)
        assert overlaps.index(overlap) == band
        assert overlap < 0


def test_band_figures_of_the_calibration_window_alone():
    low, high = plan()
    fmin, fmax, overlap, overlaps = dco.band_figures(low[4:60], high[4:60], 4)
    assert (fmin, fmax) == (pytest.approx(low[59]), pytest.approx(high[4]))
    assert len(overlaps) == 55
    narrow = list(low)
    narrow[30] = low[30] + 0.3 * (high[30] - low[30])
    _, _, overlap, overlaps = dco.band_figures(narrow[4:60], high[4:60], 4)
    assert 4 + overlaps.index(overlap) == 30


def test_band_figures_fail_on_a_missing_or_reversed_band():
    low, high = plan()
    with pytest.raises(ValueError):
        dco.band_figures(low[:59], high[:59])
    with pytest.raises(ValueError):
        dco.band_figures(low[5:], high[5:], 5)
    with pytest.raises(ValueError):
        dco.band_figures(low[4:60], high[4:60])
    with pytest.raises(ValueError):
        dco.band_figures(low[:-1], high)
    with pytest.raises(ValueError):
        dco.band_figures(low[:5] + [float("nan")] + low[6:], high)
    swapped = list(low)
    swapped[20] = high[20] * 1.01
    with pytest.raises(ValueError):
        dco.band_figures(swapped, high)


# SPARE, DRIFT AND POWER

def test_spare_on_both_sides():
    below, above = dco.spare(3.2e9, 7.2e9)
    assert below == pytest.approx(25.0)
    assert above == pytest.approx(20.0)
    with pytest.raises(ValueError):
        dco.spare(0.0, 7e9)


def test_drift_takes_the_largest_change_in_either_direction():
    assert dco.drift([6.0e9, 3.0e9], [5.0e9, 3.3e9]) == pytest.approx(20.0)
    assert dco.drift([5.0e9, 3.3e9], [6.0e9, 3.0e9]) == pytest.approx(20.0)
    assert dco.drift([3.0e9, 5.0e9], [3.3e9, 5.05e9]) == pytest.approx(10.0)


def test_drift_fails_on_unpaired_or_missing_codes():
    with pytest.raises(ValueError):
        dco.drift([6e9], [5e9, 3e9])
    with pytest.raises(ValueError):
        dco.drift([], [])
    with pytest.raises(ValueError):
        dco.drift([6e9, None], [5e9, 3e9])


def test_power_interpolates_inside_the_band_only():
    assert dco.interpolate_power(6.2e9, 0.5e-3, 5.8e9, 0.3e-3, 6.0e9) == pytest.approx(0.4e-3)
    with pytest.raises(ValueError):
        dco.interpolate_power(6.2e9, 0.5e-3, 5.8e9, 0.3e-3, 6.3e9)
    with pytest.raises(ValueError):
        dco.interpolate_power(5.8e9, 0.3e-3, 6.2e9, 0.5e-3, 6.0e9)


# STEPPED RUN

def test_stepped_run_fails_on_a_garbled_or_missing_waveform(tmp_path, monkeypatch):
    header = tmp_path / "header.sp"
    header.write_text(".param vdd=0.7\n")
    deck = tmp_path / "deck.sp"
    monkeypatch.setattr(dco, "run", lambda deck, workdir: "")
    with pytest.raises(FileNotFoundError):
        dco.stepped_run(deck, [(0, 4, 0)], [6e9], header, header, None, VDD, tmp_path)
    deck.with_suffix(".txt").write_text("time CKOUT IRING\n1e-12 0.1\n")
    with pytest.raises(WaveError):
        dco.stepped_run(deck, [(0, 4, 0)], [6e9], header, header, None, VDD, tmp_path)


def test_stepped_run_reads_each_window(tmp_path, monkeypatch):
    header = tmp_path / "header.sp"
    header.write_text(".param vdd=0.7\n")
    deck = tmp_path / "deck.sp"
    guesses = [7e9, 4e9]
    starts, stop = dco.schedule(np.array([dco.dwell(f) for f in guesses]))
    t, v = clock([7e9, 4e9], list(starts), stop)

    def fake_run(deck, workdir):
        np.savetxt(deck.with_suffix(".txt"), np.column_stack([t, v, np.full_like(t, -1e-4)]))
        return ""
    monkeypatch.setattr(dco, "run", fake_run)
    found = dco.stepped_run(deck, [(0, 4, 0), (0, 59, 64)], guesses, header, header, None, VDD, tmp_path)
    assert [f for f, _ in found] == [pytest.approx(7e9, rel=1e-5), pytest.approx(4e9, rel=1e-5)]
    assert "PWL(" in deck.read_text()


def test_missing_vdd_in_header_fails(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text(".param rfac=1\n")
    with pytest.raises(SystemExit):
        dco.header_vdd(header)


def test_split_balances_the_dwell_of_parallel_runs():
    assert [list(part) for part in dco.split([1, 1, 1, 5], 2)] == [[0, 1, 2], [3]]
    assert [list(part) for part in dco.split([5, 1, 1, 1], 2)] == [[0], [1, 2, 3]]
    assert [list(part) for part in dco.split([1] * 6, 3)] == [[0, 1], [2, 3], [4, 5]]
    assert [list(part) for part in dco.split([3], 2)] == [[0]]


# SIGN-OFF CUT

def test_row_cases_name_the_band_and_code_of_each_row():
    low, high = plan()
    bands = list(range(4, 60))
    narrow = list(low)
    narrow[30] = low[30] + 0.3 * (high[30] - low[30])
    _, _, overlap, overlaps = dco.band_figures(narrow[4:60], high[4:60], 4)
    ends = [(1, 4, 0), (1, 59, 64)]
    cases = dco.row_cases(bands, narrow[4:60], high[4:60], overlaps, 12, 40.0, 20.0, ends, [15.0, 16.7])
    assert cases["range_low"] == "band 59, FT=64"
    assert cases["range_high"] == "band 4, FT=0"
    assert cases["band_overlap"] == "bands 30 and 31"
    assert cases["fine_step"].startswith("band 12,")
    assert "above 6.0 GHz at band 4" in cases["spare_margin"] and "band 59, FT=64" in cases["spare_margin"]
    swapped = dco.row_cases(bands, narrow[4:60], high[4:60], overlaps, 12, 20.0, 40.0, ends, [16.7, 15.0])
    assert "below 4.0 GHz at band 59" in swapped["spare_margin"] and "band 4, FT=0" in swapped["spare_margin"]


def test_window_without_a_settling_period_starts_at_the_first_edge():
    t, v = clock([4e9, 5e9], [0, 1.0e-9], 3e-9)
    current = np.zeros_like(t)
    assert dco.window_figures(t, v, current, VDD / 2, 1.0e-9, 3e-9, settle_periods=0)[0] == \
        pytest.approx(5e9, rel=1e-4)
    short = 1.0e-9 + dco.CODE_SETTLE + 0.2e-9 * (dco.MEASURE_PERIODS + 1)
    assert dco.window_figures(t, v, current, VDD / 2, 1.0e-9, short, settle_periods=0) is not None
    assert dco.window_figures(t, v, current, VDD / 2, 1.0e-9, short, settle_periods=1) is None


def test_dwell_shortens_by_one_period_without_the_settling_period():
    assert dco.dwell(5e9, 1) - dco.dwell(5e9, 0) == pytest.approx(1 / (dco.GUESS_MARGIN * 5e9))


def test_sweep_runs_as_many_decks_as_asked(tmp_path, monkeypatch):
    header = tmp_path / "header.sp"
    header.write_text(".param vdd=0.7\n")
    monkeypatch.setattr(dco, "kit_cells", lambda workdir, netlist, cells: None)
    decks = []

    def fake_stepped_run(deck, points, guesses, *args):
        decks.append((deck.name, len(points), args[-1]))
        return [(6e9, -1e-4)] * len(points)
    monkeypatch.setattr(dco, "stepped_run", fake_stepped_run)
    found = dco.sweep([(1, 4, 0), (1, 4, 64), (1, 5, 64)], header, header, tmp_path, parallel=1, settle_periods=0)
    assert len(found) == 3 and len(decks) == 1 and decks[0][1:] == (3, [1, 0, 1])
    decks.clear()
    monkeypatch.setattr(dco, "PARALLEL", 2)
    dco.sweep([(1, 4, 0), (1, 59, 64)], header, header, tmp_path)
    assert len(decks) == 2 and all(settle == [dco.SETTLE_PERIODS] for _name, _count, settle in decks)


def test_point_settles_keep_the_period_after_a_band_or_pv_change_and_at_the_start():
    points = [(1, 4, 0), (1, 4, 64), (1, 5, 64), (1, 5, 0), (2, 5, 0), (2, 5, 64)]
    assert dco.point_settles(points, 0) == [1, 0, 1, 0, 1, 0]
    assert dco.point_settles(points, 1) == [1] * 6


def test_stepped_run_drops_a_period_only_where_asked(tmp_path, monkeypatch):
    header = tmp_path / "header.sp"
    header.write_text(".param vdd=0.7\n")
    deck = tmp_path / "deck.sp"
    guesses = [5e9, 5e9]
    settles = [1, 0]
    starts, stop = dco.schedule(np.array([dco.dwell(f, k) for f, k in zip(guesses, settles)]))
    t, v = clock([5e9, 5e9], list(starts), stop)

    def fake_run(deck, workdir):
        np.savetxt(deck.with_suffix(".txt"), np.column_stack([t, v, np.full_like(t, -1e-4)]))
        return ""
    monkeypatch.setattr(dco, "run", fake_run)
    found = dco.stepped_run(deck, [(0, 4, 0), (0, 4, 64)], guesses, header, header, None, VDD, tmp_path,
                            settle_periods=settles)
    assert [f for f, _ in found] == [pytest.approx(5e9, rel=1e-5)] * 2
    assert stop < dco.schedule(np.array([dco.dwell(f) for f in guesses]))[1]
