import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench.post import loopmeas  # noqa: E402
from bench.post.loopmeas import (  # noqa: E402
    SLIP_TRAIL_PS, adc_codes, thermometer_counts, correction_pct, count_err, counts, cycle_phase,
    freq_err_ppm, min_trail_ps, offset_stats, phase_lead, tau_ns, trails, vc_min_max)
from bench.post.waves import WaveError, crossings, load, read_raw, read_wrdata  # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
N = 20.25
VDD = 0.7


# SYNTHETIC SIGNALS

def clock_wave(t, rises, high, edge):
    """Trapezoid clock crossing VDD/2 exactly at each rise and at rise + high."""
    rises = np.asarray(rises)
    index = np.searchsorted(rises, t + edge / 2, side="right") - 1
    start = rises[np.maximum(index, 0)]
    up = np.clip(0.5 + (t - start) / edge, 0, 1)
    down = np.clip(0.5 - (t - start - high) / edge, 0, 1)
    return np.where(index >= 0, VDD * np.minimum(up, down), 0.0)


def edges_from_phase(phase, grid):
    """Times at which a monotonic phase (cycles, sampled on grid) passes each whole cycle."""
    whole = np.arange(np.ceil(phase[0]), np.floor(phase[-1]) + 1)
    return np.interp(whole, phase, grid)


def divider_from_dco(dco, first_index, moduli, delay=40e-12):
    index = [first_index]
    for modulus in moduli:
        if index[-1] + modulus >= len(dco):
            break
        index.append(index[-1] + modulus)
    return dco[np.array(index)] + delay


def y_pattern(count):
    return np.array([0, 0, 0, -1] * (count // 4 + 1))[:count]


def moduli_for(y, y_before, nint=20):
    previous = np.concatenate([[y_before], y[:-1]])
    return nint - (2 * y - previous)


def write_wrdata(path, time, columns, single=False, header=False):
    if single:
        data = np.column_stack([time] + columns)
        names = ["time"] + [f"v(s{i})" for i in range(len(columns))]
    else:
        data = np.column_stack([c for column in columns for c in (time, column)])
        names = [n for i in range(len(columns)) for n in ("time", f"v(s{i})")]
    with open(path, "w") as handle:
        if header:
            handle.write(" " + " ".join(f"{n:<15s}" for n in names) + " \n")
        np.savetxt(handle, data, fmt=" %.8e", delimiter=" ", newline=" \n")


def brute_min_trail(ref, div):
    worst = np.inf
    for start, stop in zip(ref[:-1], ref[1:]):
        inside = div[(div >= start) & (div < stop)]
        worst = min(worst, inside[0] - start)
    return worst * 1e12


# WAVEFORM FILES

def test_wrdata_pairs(tmp_path):
    path = tmp_path / "pairs.txt"
    path.write_text(" 0.00000000e+00  1.00000000e-01  0.00000000e+00  7.00000000e-01 \n"
                    " 1.00000000e-12  2.00000000e-01  1.00000000e-12  6.00000000e-01 \n"
                    " 2.00000000e-12  3.00000000e-01  2.00000000e-12  5.00000000e-01 \n")
    waves = read_wrdata(path, ["a", "b"])
    assert np.allclose(waves["time"], [0, 1e-12, 2e-12])
    assert np.allclose(waves["a"], [0.1, 0.2, 0.3])
    assert np.allclose(waves["b"], [0.7, 0.6, 0.5])


def test_wrdata_single_scale_with_names(tmp_path):
    path = tmp_path / "single.txt"
    path.write_text(" time            v(a)            v(b)            v(c)           \n"
                    " 0.00000000e+00  1.00000000e-01  7.00000000e-01  4.00000000e-01 \n"
                    " 1.00000000e-12  2.00000000e-01  6.00000000e-01  4.10000000e-01 \n")
    waves = load(path, ["a", "b", "c"])
    assert np.allclose(waves["b"], [0.7, 0.6])
    assert np.allclose(waves["c"], [0.4, 0.41])


def test_wrdata_one_vector_reads_in_either_layout(tmp_path):
    path = tmp_path / "one.txt"
    path.write_text(" 0.0 1.0\n 1.0 2.0\n")
    assert np.allclose(load(path, ["x"])["x"], [1.0, 2.0])


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        load(tmp_path / "absent.txt", ["a"])


@pytest.mark.parametrize("text", ["", "\n  \n", " time v(a) \n"])
def test_empty_file_fails(tmp_path, text):
    path = tmp_path / "empty.txt"
    path.write_text(text)
    with pytest.raises(WaveError):
        load(path, ["a"])


@pytest.mark.parametrize("text", [
    " 0.0 1.0 0.0 2.0\n 1.0 1.0 1.0\n",           # ragged row
    " 0.0 1.0 0.0 2.0 0.0\n 1.0 1.0 1.0 2.0 1.0\n",  # five columns for two signals
    " 0.0 1.0 0.0 2.0\n 1.0 1.0 1.0 abc\n",        # text in the data
    " 0.0 1.0 0.0 2.0\n 1.0 nan 1.0 2.0\n",        # nan from a failed run
    " 0.0 1.0 0.0 2.0\n 1.0 1.0 2.0 2.0\n",        # time columns differ
    " 1.0 1.0 1.0 2.0\n 0.0 1.0 0.0 2.0\n",        # time backwards
    " 0.0 1.0 0.0 2.0\n",                          # one sample
    " garbage here now ok\n 0.0 1.0 0.0 2.0\n 1.0 1.0 1.0 2.0\n",
])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(WaveError):
        load(path, ["a", "b"])


RAW = """Title: check
Date: Sun Dec 20 07:00:16  2026
Command: ngspice-45
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(b)\tvoltage
\t2\tv(a)\tvoltage
Values:
 0\t0.000000000000000e+00
\t2.500000000000000e-01
\t7.000000000000000e-01

 1\t6.000000000000000e-15
\t2.600000000000000e-01
\t6.900000000000000e-01

"""


def test_raw_ascii(tmp_path):
    path = tmp_path / "run.raw"
    path.write_text(RAW)
    waves = load(path, ["b", "a"])
    assert np.allclose(waves["time"], [0, 6e-15])
    assert np.allclose(waves["b"], [0.25, 0.26])
    assert np.allclose(waves["a"], [0.7, 0.69])


@pytest.mark.parametrize("change", [
    ("Flags: real", "Flags: complex"),
    ("No. Points: 2", "No. Points: 3"),
    ("\t6.900000000000000e-01", "\tbad"),
    ("Values:", "Binary:"),
])
def test_garbled_raw_fails(tmp_path, change):
    path = tmp_path / "bad.raw"
    path.write_text(RAW.replace(*change))
    with pytest.raises(WaveError):
        read_raw(path, ["b", "a"])


def test_raw_name_count_must_match(tmp_path):
    path = tmp_path / "run.raw"
    path.write_text(RAW)
    with pytest.raises(WaveError):
        read_raw(path, ["b"])


# CROSSINGS

def test_crossings_rise_and_fall():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.7, 0.7, 0.1, 0.0])
    assert crossings(t, v, 0.35, "rise") == pytest.approx([0.5])
    assert crossings(t, v, 0.35, "fall") == pytest.approx([2.0 + 0.35 / 0.6])


def test_crossings_of_sampled_clock():
    t = np.arange(0, 20e-9, 4e-12)
    rises = np.array([1e-9, 5.0123e-9, 9.0077e-9])
    v = clock_wave(t, rises, 2e-9, 30e-12)
    assert crossings(t, v, VDD / 2, "rise") == pytest.approx(rises, abs=1e-16)
    assert crossings(t, v, VDD / 2, "fall") == pytest.approx(rises + 2e-9, abs=1e-16)


def test_crossings_sample_at_level_counts_high():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 0.35, 0.0])
    assert list(crossings(t, v, 0.35, "rise")) == [1.0]
    assert list(crossings(t, v, 0.35, "fall")) == [1.0]


def test_crossings_none():
    t = np.linspace(0, 1, 11)
    assert len(crossings(t, np.full(11, 0.1), 0.35)) == 0


def test_crossings_nan_fails():
    t = np.linspace(0, 1, 5)
    with pytest.raises(WaveError):
        crossings(t, np.array([0, 0.7, np.nan, 0.7, 0]), 0.35)


def test_crossings_bad_edge_name():
    with pytest.raises(ValueError):
        crossings([0, 1], [0, 1], 0.5, "up")


# FREQUENCY

def dco_train(ppm, stop=300e-9, start=0.1234e-9):
    period = 1 / (N * F_REF * (1 + ppm * 1e-6))
    return start + period * np.arange(int((stop - start) / period))


@pytest.mark.parametrize("ppm", [100.0, -100.0])
def test_freq_err_sign_and_size(ppm):
    ref = 1e-9 + T_REF * np.arange(70)
    assert freq_err_ppm(ref, dco_train(ppm), N) == pytest.approx(ppm, abs=1.0)


def test_freq_err_uses_last_cycles_only():
    ref = 1e-9 + T_REF * np.arange(70)
    fast = dco_train(1000.0)
    slow = dco_train(100.0, start=fast[fast < 20e-9][-1] + 1 / (N * F_REF))
    dco = np.concatenate([fast[fast < 20e-9], slow])
    assert freq_err_ppm(ref, dco, N) == pytest.approx(100.0, abs=1.0)
    assert freq_err_ppm(ref, dco, N, last=69) > 150


def test_freq_err_target_ratio():
    ref = 1e-9 + T_REF * np.arange(70)
    assert freq_err_ppm(ref, dco_train(0.0), N / 2) == pytest.approx(1e6, rel=1e-4)


def test_freq_err_too_few_reference_edges():
    with pytest.raises(ValueError):
        freq_err_ppm(1e-9 + T_REF * np.arange(64), dco_train(0.0), N)


def test_freq_err_no_dco_edge_in_window():
    ref = 1e-9 + T_REF * np.arange(70)
    with pytest.raises(ValueError):
        freq_err_ppm(ref, np.array([0.1e-9, 0.2e-9, 0.3e-9]), N)


def _swinging_train(errors_ppm, ref):
    """Oscillator edges whose frequency error is errors_ppm[k] over reference cycles 16 k .. 16 k + 15 of ref."""
    errors = [errors_ppm[min(n // 16, len(errors_ppm) - 1)] for n in range(len(ref) - 1)]
    phase = np.concatenate([[0.0], np.cumsum(N * (1 + np.array(errors) * 1e-6))])
    # one more period past the last reference edge, as the bench's runs have
    phase = np.append(phase, phase[-1] + N)
    return np.interp(np.arange(np.floor(phase[-1])), phase, np.append(ref, ref[-1] + T_REF))


def test_window_errors_show_a_swing_that_the_mean_hides():
    ref = 1e-9 + T_REF * np.arange(65)
    dco = _swinging_train([280.0, -158.0, -114.0, -89.0], ref)
    windows = loopmeas.window_errors_ppm(ref, dco, N)
    assert windows == pytest.approx([280.0, -158.0, -114.0, -89.0], abs=2.0)
    assert freq_err_ppm(ref, dco, N) == pytest.approx(np.mean(windows), abs=0.5)
    assert loopmeas.worst_window_ppm(ref, dco, N) == pytest.approx(280.0, abs=2.0)


def test_worst_window_takes_the_largest_magnitude_in_either_order():
    ref = 1e-9 + T_REF * np.arange(65)
    one = loopmeas.worst_window_ppm(ref, _swinging_train([-300.0, 100.0, 100.0, 100.0], ref), N)
    other = loopmeas.worst_window_ppm(ref, _swinging_train([100.0, 100.0, 100.0, -300.0], ref), N)
    assert one == pytest.approx(300.0, abs=2.0)
    assert other == pytest.approx(300.0, abs=2.0)


def test_window_errors_take_the_last_cycles_only():
    ref = 1e-9 + T_REF * np.arange(81)
    dco = _swinging_train([600.0, 10.0, 20.0, 30.0, 40.0], ref)
    assert loopmeas.window_errors_ppm(ref, dco, N) == pytest.approx([10.0, 20.0, 30.0, 40.0], abs=2.0)


@pytest.mark.parametrize("count, last, window", [(64, 64, 16), (65, 64, 15), (65, 64, 0)])
def test_window_errors_refuse_short_or_uneven_windows(count, last, window):
    ref = 1e-9 + T_REF * np.arange(count)
    with pytest.raises(ValueError):
        loopmeas.window_errors_ppm(ref, dco_train(0.0), N, last=last, window=window)


def test_window_errors_fail_when_the_oscillator_stops_early():
    ref = 1e-9 + T_REF * np.arange(65)
    dco = dco_train(0.0)
    with pytest.raises(ValueError):
        loopmeas.window_errors_ppm(ref, dco[dco < ref[40]], N)


# LOCK

def _lock_wave(rise=None, fall=None):
    t = np.linspace(0, 400e-9, 40001)
    wave = np.zeros_like(t)
    if rise is not None:
        wave[t >= rise] = VDD
    if fall is not None:
        wave[t >= fall] = 0.0
    return t, wave


def test_lock_rise_counts_reference_cycles_from_the_first_edge():
    ref = 9e-9 + T_REF * np.arange(97)
    t, wave = _lock_wave(rise=ref[70] + 60e-12)
    assert loopmeas.lock_figures(t, wave, VDD, ref, ref[0]) == (70, 1)
    assert loopmeas.lock_figures(t, wave, VDD, ref, ref[5]) == (65, 1)


def test_lock_that_falls_again_is_not_held():
    ref = 9e-9 + T_REF * np.arange(97)
    t, wave = _lock_wave(rise=ref[70] + 60e-12, fall=ref[80] + 60e-12)
    assert loopmeas.lock_figures(t, wave, VDD, ref, ref[0]) == (70, 0)


def test_lock_that_never_rises():
    ref = 9e-9 + T_REF * np.arange(97)
    t, wave = _lock_wave()
    assert loopmeas.lock_figures(t, wave, VDD, ref, ref[0]) == (-1, 0)


def test_lock_high_before_the_first_counted_edge_fails():
    ref = 9e-9 + T_REF * np.arange(97)
    t, wave = _lock_wave(rise=5e-9)
    with pytest.raises(ValueError):
        loopmeas.lock_figures(t, wave, VDD, ref, ref[0])


def test_lock_garbled_wave_fails():
    ref = 9e-9 + T_REF * np.arange(97)
    t, wave = _lock_wave(rise=ref[70])
    with pytest.raises(ValueError):
        loopmeas.lock_figures(t, wave[:-1], VDD, ref, ref[0])
    wave[100] = np.nan
    with pytest.raises(ValueError):
        loopmeas.lock_figures(t, wave, VDD, ref, ref[0])


def test_cycle_phase_interpolates():
    edges = np.array([0.0, 1.0, 3.0])
    assert np.allclose(cycle_phase(edges, [-0.5, 0.5, 2.0, 4.0]), [-0.5, 0.5, 1.5, 2.5])


# TRAILS

REF_EDGES = 1e-9 + T_REF * np.arange(9)
TRAIL_PS = np.array([300.0, 280.0, 310.0, 290.0, 305.0, 295.0, 320.0, 300.0])


@pytest.mark.parametrize("where", [0, 7])
def test_min_trail_first_or_last(where):
    planted = TRAIL_PS.copy()
    planted[where] = 170.0
    div = REF_EDGES[:-1] + planted * 1e-12
    assert min_trail_ps(REF_EDGES, div) == pytest.approx(170.0, abs=1e-6)
    result = trails(REF_EDGES, div)
    assert result.slips == 0 and result.extra == 0 and len(result.trail) == 8


def test_min_trail_window():
    planted = TRAIL_PS.copy()
    planted[1] = 90.0
    div = REF_EDGES[:-1] + planted * 1e-12
    assert min_trail_ps(REF_EDGES, div) == pytest.approx(90.0, abs=1e-6)
    assert min_trail_ps(REF_EDGES, div, start=REF_EDGES[2]) == pytest.approx(290.0, abs=1e-6)


def test_divider_edge_before_first_reference_is_skipped():
    div = np.concatenate([[0.5e-9], REF_EDGES[:-1] + TRAIL_PS * 1e-12])
    result = trails(REF_EDGES, div)
    assert result.slips == 0 and result.extra == 0
    assert result.min_trail_ps == pytest.approx(280.0, abs=1e-6)


def test_lost_divider_edge_is_a_slip():
    div = np.delete(REF_EDGES[:-1] + TRAIL_PS * 1e-12, 4)
    result = trails(REF_EDGES, div)
    assert result.slips == 1
    assert result.min_trail_ps == SLIP_TRAIL_PS


def test_extra_divider_edge_fails_the_figure():
    div = np.sort(np.append(REF_EDGES[:-1] + TRAIL_PS * 1e-12, REF_EDGES[3] + 2e-9))
    result = trails(REF_EDGES, div)
    assert result.slips == 0 and result.extra == 1
    assert result.trail[3] * 1e12 == pytest.approx(TRAIL_PS[3], abs=1e-6)
    assert result.min_trail_ps == SLIP_TRAIL_PS


def test_early_divider_edge_is_caught():
    div = REF_EDGES[:-1] + TRAIL_PS * 1e-12
    div[5] = REF_EDGES[5] - 20e-12
    result = trails(REF_EDGES, div)
    assert result.slips == 1 and result.extra == 1
    assert result.min_trail_ps == SLIP_TRAIL_PS


# COUNTS AND CODES

def test_counts_follow_moduli():
    dco = 0.05e-9 + np.arange(400) / (N * F_REF)
    moduli = [20, 22, 18, 21, 19, 26, 14]
    div = divider_from_dco(dco, 7, moduli, delay=40e-12)
    assert list(counts(dco, div, 20e-12)) == moduli
    assert list(counts(dco, div, -100e-12)) == moduli
    with pytest.raises(ValueError):
        counts(dco, div, 40e-12)


def test_counts_with_spread_divider_delay():
    dco = 0.05e-9 + np.arange(400) / (N * F_REF)
    moduli = [20, 22, 18, 21, 19, 26, 14]
    spread = np.array([40, 25, 55, 30, 60, 20, 45, 35]) * 1e-12
    div = divider_from_dco(dco, 7, moduli, delay=spread)
    assert list(counts(dco, div, 10e-12)) == moduli
    assert list(counts(dco, div, 42e-12)) != moduli


def test_counts_boundary_edge_closes_period():
    dco = np.arange(1.0, 40.0)
    # boundaries at 5, 15 and 25.3: an edge on a boundary closes the period before it
    assert list(counts(dco, np.array([5.0, 15.0, 25.3]), 0.0, guard=0)) == [10, 10]
    assert list(counts(dco, np.array([5.5, 15.5, 25.8]), 0.5, guard=0)) == [10, 10]


def therm(count_sequence, change_times, t):
    """Latch outputs holding count_sequence[k] from change_times[k] on."""
    index = np.searchsorted(change_times, t, side="right") - 1
    level = np.asarray(count_sequence)[np.maximum(index, 0)]
    level = np.where(index >= 0, level, 0)
    return np.array([np.where(j < level, VDD, 0.0) for j in range(19)])


def test_adc_codes_map_counts_to_levels():
    sequence = np.arange(20)
    change = 1.0 + np.arange(20)
    t = np.linspace(0, 25, 2501)
    waves = therm(sequence, change, t)
    assert list(thermometer_counts(t, waves, change + 0.5, VDD)) == list(sequence)
    y = adc_codes(t, waves, change + 0.5, VDD)
    expected = [-2] * 4 + [-1] * 4 + [0] * 4 + [1] * 4 + [2] * 4
    assert list(y) == expected


def test_adc_codes_read_just_before_the_sample():
    t = np.linspace(0, 10, 1001)
    waves = therm([4, 16], [1.0, 5.0], t)
    assert list(thermometer_counts(t, waves, [5.0, 5.02], VDD)) == [4, 16]
    assert list(adc_codes(t, waves, [5.0, 5.02], VDD)) == [-1, 2]


def test_adc_codes_bubble_and_shape():
    t = np.linspace(0, 1, 11)
    waves = np.zeros((19, 11))
    waves[[0, 1, 2, 3, 4, 5, 6, 7, 9], :] = VDD  # bubble at 8
    assert list(thermometer_counts(t, waves, [0.5], VDD)) == [9]
    assert list(adc_codes(t, waves, [0.5], VDD)) == [0]
    with pytest.raises(ValueError):
        adc_codes(t, waves[:18], [0.5], VDD)
    with pytest.raises(ValueError):
        adc_codes(t, waves, [2.0], VDD)


def test_count_err_zero_then_one():
    y = np.array([0, 1, -1, 2, -2, 0, 1, 1, -1, 0, 2])
    good = np.concatenate([[20], 20 - (2 * y[1:] - y[:-1])])
    assert count_err(good, y, 20) == 0
    bad = good.copy()
    bad[6] += 1
    assert count_err(bad, y, 20) == 1


def test_count_err_catches_swapped_terms():
    y = np.array([0, 1, -1, 2, -2, 0, 1, 1, -1, 0, 2])
    swapped = np.concatenate([[20], 20 - (2 * y[:-1] - y[1:])])
    assert count_err(swapped, y, 20) >= 5
    shifted = np.concatenate([[20], 20 - (2 * y[1:] - y[:-1])])
    assert count_err(np.roll(shifted, 1), y, 20) >= 5


def test_count_err_needs_aligned_arrays():
    with pytest.raises(ValueError):
        count_err([20, 20, 20], [0, 0], 20)


# PHASE, OFFSETS, VC, SETTLING

@pytest.mark.parametrize("before, after, expected", [
    (100.0, 40.0, 60.0), (-100.0, -40.0, 60.0),
    (100.0, 130.0, -30.0), (-100.0, -130.0, -30.0), (100.0, -20.0, 120.0)])
def test_correction_pct(before, after, expected):
    assert correction_pct(before, after) == pytest.approx(expected)


def test_correction_pct_zero_plant_fails():
    with pytest.raises(ValueError):
        correction_pct(0.0, 1.0)


def test_phase_lead_of_slow_dco():
    ref = 1e-9 + T_REF * np.arange(11)
    dco = dco_train(-1500.0, stop=60e-9)
    lead = phase_lead(ref, dco, N)
    assert lead[0] == 0
    assert lead[-1] * 1e12 == pytest.approx(-60.0, abs=0.2)


@pytest.mark.parametrize("values", [[1.0, -3.0, 2.0], [-3.0, 1.0, 2.0], [1.0, 2.0, -3.0]])
def test_offset_stats(values):
    stats = offset_stats(values)
    assert stats.mean == pytest.approx(0.0, abs=1e-12)
    assert stats.sigma == pytest.approx(np.sqrt(7.0))
    assert stats.max_abs == pytest.approx(3.0)


def test_offset_stats_too_few():
    with pytest.raises(ValueError):
        offset_stats([1.0])


@pytest.mark.parametrize("low_first", [True, False])
def test_vc_min_max(low_first):
    t = np.linspace(0, 10, 101)
    vc = np.full(101, 0.42)
    vc[5] = 0.05                      # outside the window
    vc[30 if low_first else 70] = 0.30
    vc[70 if low_first else 30] = 0.55
    assert vc_min_max(t, vc, 1.0, 9.0) == pytest.approx((0.30, 0.55))


def test_vc_min_max_interpolates_ends():
    t = np.array([0.0, 1.0, 2.0])
    vc = np.array([0.0, 1.0, 0.0])
    assert vc_min_max(t, vc, 0.25, 0.75) == pytest.approx((0.25, 0.75))
    with pytest.raises(ValueError):
        vc_min_max(t, vc, 0.5, 3.0)


def test_tau_ns():
    times = np.arange(60) * T_REF
    error = 100e-12 * np.exp(-times / 40e-9)
    noise = np.where(error < 2e-12, 1.5e-12 * np.cos(np.arange(60)), 0.0)
    values = np.where(error < 2e-12, noise, error)
    assert tau_ns(times, values, 2e-12) == pytest.approx(40.0, rel=1e-3)
    assert tau_ns(times, -values, 2e-12) == pytest.approx(40.0, rel=1e-3)


def test_tau_ns_fails_on_short_or_growing():
    times = np.arange(10) * T_REF
    with pytest.raises(ValueError):
        tau_ns(times, 1e-12 * np.array([50, 30, 20, 0.5] + [0.1] * 6), 1e-12)
    with pytest.raises(ValueError):
        tau_ns(times, 1e-12 * np.exp(times / 40e-9), 1e-13)


# COMMAND LINE

def loop_file(path, ppm=100.0, step=None, tau=30e-9, single=False):
    step_time, planted = step if step else (np.inf, 0.0)
    cycles = 70
    ref = 1e-9 + T_REF * np.arange(cycles)
    ref = np.where(ref > step_time, ref + planted, ref)
    stop = ref[-1] + 2e-9
    grid = np.arange(0, stop, 1e-12)
    f_out = N * F_REF * (1 + ppm * 1e-6)
    phase = f_out * (grid - 0.2e-9)
    settling = np.where(grid > step_time, 1 - np.exp(-(grid - step_time) / tau), 0.0)
    phase -= N * F_REF * planted * settling
    dco = edges_from_phase(phase, grid)
    y = y_pattern(cycles + 2)
    div = divider_from_dco(dco, int(np.searchsorted(dco, 1.46e-9)), moduli_for(y, -1))

    t = np.arange(0, stop, 4e-12)
    vc = 0.42 + 0.03 * np.sin(2 * np.pi * t / 37e-9)
    vc[t < 0.5e-9] = 0.1              # before the window
    vc[np.searchsorted(t, 100e-9)] = 0.30
    vc[np.searchsorted(t, 200e-9)] = 0.55
    write_wrdata(path, t, [clock_wave(t, ref, 2e-9, 30e-12),
                           clock_wave(t, div, 1e-9, 30e-12),
                           clock_wave(t, dco, 0.5 / (N * F_REF), 20e-12), vc],
                 single=single)
    return ref, div, dco


def figures(output):
    values = {}
    for line in output.strip().splitlines():
        name, _, number = line.partition(" = ")
        values[name] = float(number)
    return values


@pytest.mark.parametrize("ppm, single", [(100.0, False), (-100.0, True)])
def test_command_loop(tmp_path, capsys, ppm, single):
    path = tmp_path / "loop.txt"
    ref, div, _ = loop_file(path, ppm=ppm, single=single)
    assert loopmeas.main(["loop", str(path), "--vdd", "0.7", "--n", "20.25"]) == 0
    result = figures(capsys.readouterr().out)
    assert result["freq_err_ppm"] == pytest.approx(ppm, abs=1.0)
    assert result["min_trail_ps"] == pytest.approx(brute_min_trail(ref, div), abs=0.01)
    assert result["slips"] == 0 and result["extra_divider_edges"] == 0
    assert result["vc_min_v"] == pytest.approx(0.30)
    assert result["vc_max_v"] == pytest.approx(0.55)


def test_command_loop_tau(tmp_path, capsys):
    path = tmp_path / "step.txt"
    loop_file(path, ppm=0.0, step=(20e-9, 100e-12), tau=30e-9)
    assert loopmeas.main(["loop", str(path), "--vdd", "0.7", "--n", "20.25", "--last", "8",
                          "--step-at", "20e-9", "--floor-ps", "1"]) == 0
    result = figures(capsys.readouterr().out)
    assert result["tau_ns"] == pytest.approx(30.0, rel=0.03)
    assert result["slips"] == 0


def lock10_file(path, drift, extra_at=None):
    cycles = 12
    ref = 1e-9 + T_REF * np.arange(cycles)
    stop = ref[-1] + 2e-9
    grid = np.arange(0, stop, 1e-12)
    dco = edges_from_phase(N * F_REF * (1 + drift) * (grid - 0.2e-9), grid)
    y = y_pattern(cycles + 2)
    moduli = moduli_for(y, -1)
    if extra_at is not None:
        moduli[extra_at] += 1
    div = divider_from_dco(dco, int(np.searchsorted(dco, 1.46e-9)), moduli)

    # codes held from 150 ps after each divider edge; counts spread within each level
    spread = np.where(np.arange(len(y)) % 2, 3, 0)
    level = np.concatenate([[5], 8 + 4 * y[:len(div)] + spread[:len(div)]])
    change = np.concatenate([[0.0], div + 150e-12])
    t = np.arange(0, stop, 4e-12)
    columns = [clock_wave(t, ref, 2e-9, 30e-12), clock_wave(t, div, 1e-9, 30e-12),
               clock_wave(t, dco, 0.5 / (N * F_REF), 20e-12), np.full(len(t), 0.42)]
    columns += list(therm(level, change, t))
    write_wrdata(path, t, columns, single=True, header=True)
    return ref, div


@pytest.mark.parametrize("drift, extra_at, planted, errors, correction", [
    (-1.5e-3, None, 100.0, 0, 60.0),
    (+1.5e-3, None, 100.0, 0, -60.0),
    (+1.5e-3, None, -100.0, 0, 60.0),
    (-1.5e-3, 5, 100.0, 1, 60.0),
])
def test_command_lock10(tmp_path, capsys, drift, extra_at, planted, errors, correction):
    path = tmp_path / "lock10.txt"
    ref, div = lock10_file(path, drift, extra_at)
    assert loopmeas.main(["lock10", str(path), "--vdd", "0.7", "--nint", "20", "--alpha",
                          "0.25", "--delay-ps", "20", "--planted-ps", str(planted)]) == 0
    result = figures(capsys.readouterr().out)
    assert result["count_err"] == errors
    assert result["count_periods"] == 9
    assert result["correction_pct"] == pytest.approx(correction, abs=0.5)
    assert result["min_trail_ps"] == pytest.approx(brute_min_trail(ref[:11], div), abs=0.01)
    assert result["slips"] == 0


def test_command_fails_on_missing_or_garbled(tmp_path, capsys):
    assert loopmeas.main(["loop", str(tmp_path / "absent.txt"), "--vdd", "0.7",
                          "--n", "20.25"]) != 0
    path = tmp_path / "bad.txt"
    path.write_text(" 0.0 0.0 0.0 0.0 0.0\n 1.0 x 1.0 1.0 1.0\n")
    assert loopmeas.main(["loop", str(path), "--vdd", "0.7", "--n", "20.25"]) != 0
    assert "loopmeas:" in capsys.readouterr().err


# PULSE WIDTH IN DCO CYCLES

def _pulse_wave(rises, width, step=1e-12, stop=None):
    stop = stop or rises[-1] + 4 * width
    t = np.arange(0.0, stop, step)
    v = np.zeros_like(t)
    for rise in rises:
        v[(t >= rise) & (t < rise + width)] = 0.7
    return t, v


def test_pulse_cycles_six_periods():
    period = 1 / 6e9
    dco = np.arange(0, 200) * period
    t, v = _pulse_wave([1.0e-9, 5.0e-9], 6 * period)
    widths = loopmeas.pulse_cycles(t, v, 0.7, dco, 0.5e-9)
    assert widths == pytest.approx([6.0, 6.0], abs=0.01)


def test_pulse_cycles_follow_the_clock_not_the_time():
    slow = 1 / 3e9
    dco = np.arange(0, 200) * slow
    t, v = _pulse_wave([1.0e-9], 6 / 6e9)
    assert loopmeas.pulse_cycles(t, v, 0.7, dco, 0.0) == pytest.approx([3.0], abs=0.01)


def test_pulse_cycles_skip_pulses_before_start_and_unfinished():
    period = 1 / 6e9
    dco = np.arange(0, 200) * period
    t, v = _pulse_wave([1.0e-9, 4.0e-9, 7.0e-9], 6 * period, stop=7.5e-9)
    assert len(loopmeas.pulse_cycles(t, v, 0.7, dco, 2.0e-9)) == 1


def test_pulse_cycles_without_pulse_fail():
    period = 1 / 6e9
    dco = np.arange(0, 200) * period
    t = np.arange(0.0, 10e-9, 1e-12)
    with pytest.raises(ValueError):
        loopmeas.pulse_cycles(t, np.zeros_like(t), 0.7, dco, 0.0)
    with pytest.raises(ValueError):
        loopmeas.pulse_cycles(t, np.where(t > 5e-9, 0.7, 0.0), 0.7, dco, 0.0)


# PAIRED CORRECTION

def test_paired_correction_cancels_common_drift():
    # step of 0.5 cycles either way, a common drift of -0.3 cycles, 40 % of the step removed
    late = (0.5, 0.5 * 0.6 - 0.3)
    early = (-0.5, -0.5 * 0.6 - 0.3)
    assert loopmeas.paired_correction_pct(late[0], late[1], early[0], early[1]) == pytest.approx(40.0)
    assert loopmeas.paired_drift(late[0], late[1], early[0], early[1]) == pytest.approx(-0.3)


def test_paired_correction_sign_follows_the_runs():
    # the runs swapped read as a step that grew: wrong sign
    assert loopmeas.paired_correction_pct(0.5, 0.3, -0.5, -0.3) == pytest.approx(40.0)
    assert loopmeas.paired_correction_pct(0.5, 0.7, -0.5, -0.7) == pytest.approx(-40.0)


def test_paired_correction_without_step_fails():
    with pytest.raises(ValueError):
        loopmeas.paired_correction_pct(0.2, 0.1, 0.2, 0.1)
    with pytest.raises(ValueError):
        loopmeas.paired_drift(0.2, float("nan"), 0.1, 0.1)


# FDC GAIN FROM THE DN DROP

def _fdc_periods(k, delta=0.032, drops_at=(1.0e-9, 5.0e-9, 9.0e-9), width=1.2e-9):
    t = np.linspace(0, 12e-9, 120001)
    vc = np.full_like(t, 0.40)
    ckadc = np.zeros_like(t)
    dn = np.zeros_like(t)
    for start in drops_at:
        ckadc[(t >= start) & (t < start + 0.2e-9)] = VDD
        on = (t >= start + 0.3e-9) & (t < start + 0.3e-9 + width)
        dn[on] = VDD
        ramp = np.clip((t - start - 0.3e-9) / width, 0, 1)
        vc = vc - 6 * k * delta * ramp
        # the pump's UP restores VC before the next period
        vc = vc + 6 * k * delta * np.clip((t - start - 3.0e-9) / 0.5e-9, 0, 1)
    return t, vc, ckadc, dn, np.full_like(t, delta)


def test_dn_drop_gain_known_answer():
    t, vc, ckadc, dn, delta = _fdc_periods(0.95)
    gains = loopmeas.dn_drop_gain(t, vc, ckadc, dn, delta, VDD, 0.5e-9)
    assert len(gains) == 3
    assert gains == pytest.approx([0.95, 0.95, 0.95], abs=1e-3)


def test_dn_drop_gain_scales_with_the_ladder_step():
    t, vc, ckadc, dn, delta = _fdc_periods(0.95)
    gains = loopmeas.dn_drop_gain(t, vc, ckadc, dn, 2 * delta, VDD, 0.5e-9)
    assert gains == pytest.approx([0.475] * 3, abs=1e-3)


def test_dn_drop_gain_sign_follows_the_drop():
    t, vc, ckadc, dn, delta = _fdc_periods(0.95)
    gains = loopmeas.dn_drop_gain(t, 0.8 - vc, ckadc, dn, delta, VDD, 0.5e-9)
    assert np.all(gains < 0)


def test_dn_drop_gain_skips_pulses_before_the_start():
    t, vc, ckadc, dn, delta = _fdc_periods(0.95)
    assert len(loopmeas.dn_drop_gain(t, vc, ckadc, dn, delta, VDD, 4.5e-9)) == 2


def test_dn_drop_gain_fails_without_pulses_or_on_bad_input():
    t, vc, ckadc, dn, delta = _fdc_periods(0.95)
    with pytest.raises(ValueError):
        loopmeas.dn_drop_gain(t, vc, ckadc, np.zeros_like(t), delta, VDD, 0.5e-9)
    with pytest.raises(ValueError):
        loopmeas.dn_drop_gain(t, vc[:-1], ckadc, dn, delta, VDD, 0.5e-9)
    with pytest.raises(ValueError):
        loopmeas.dn_drop_gain(t, vc, ckadc, dn, np.zeros_like(t), VDD, 0.5e-9)
