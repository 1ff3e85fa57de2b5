import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import fdc, logic  # noqa: E402
from model import loop as loop_model  # noqa: E402

F_REF = 250e6
KDCO = 1.4e6


def locked_loop(n=20.125, error=0.0, k=1.0, taps=None):
    nint = int(round(n))
    alpha_code = int(round((n - nint) * 256))
    kp, ki = logic.normalised_gains(KDCO / 1e3)
    point = loop_model.Point(nint, alpha_code, kp, ki, 32)
    oscillator = loop_model.Oscillator(n * F_REF + error + 32 * KDCO, KDCO)
    return loop_model.Loop(F_REF, point, oscillator, loop_model.Pump.ideal(k, n * F_REF), taps=taps)


def test_loop_locks_to_n_plus_alpha():
    model = locked_loop(error=20e6)
    record = model.run(600)
    errors = loop_model.frequency_error_ppm(record, 20.125, F_REF)
    assert abs(errors[-256:].mean()) < 20
    assert record.wraps == 0 and record.clipped == 0
    # the trail stays near T_OC = 6 cycles
    trail = np.array(record.trail[-200:]) * 20.125 * F_REF
    assert 3 < trail.min() and trail.max() < 9


def test_y_averages_minus_alpha():
    model = locked_loop(n=20.25)
    record = model.run(800)
    assert np.mean(record.y[-512:]) == pytest.approx(-0.25, abs=0.02)


def test_frequency_error_sign():
    record = loop_model.Record(t=[0, 4e-9, 8e-9], phase=[0, 20.2, 40.4])
    assert loop_model.frequency_error_ppm(record, 20.0, F_REF) == pytest.approx([10000, 10000])


def test_settle_time_picks_the_last_excursion():
    errors = np.zeros(200)
    errors[10] = 10000
    errors[60] = -10000
    # the last window holding period 60 starts at 60 and ends 32 periods later
    assert loop_model.settle_time(errors, 4e-9) == pytest.approx((61 + 32) * 4e-9)
    errors[60], errors[10] = 10000, -10000
    assert loop_model.settle_time(errors, 4e-9) == pytest.approx((61 + 32) * 4e-9)
    assert loop_model.settle_time(np.full(200, 300.0), 4e-9) is None
    with pytest.raises(ValueError):
        loop_model.settle_time(np.zeros(10), 4e-9)


def test_hop_applies_nint_at_the_next_divider_edge():
    model = locked_loop(n=20.0)
    model.run(400)
    kp, ki = logic.normalised_gains(KDCO / 1e3)
    target = loop_model.Point(22, 0, kp, ki, 32)
    model.hop(target, loop_model.Oscillator(22 * F_REF + 32 * KDCO, KDCO))
    record = model.run(400)
    errors = loop_model.frequency_error_ppm(record, 22.0, F_REF, start=400)
    assert abs(errors[-128:].mean()) < 20
    assert model.nint == 22 and model.alpha_filter == 0


def test_comparator_offsets_reach_the_residue():
    offsets = np.random.default_rng(5).normal(0, 0.15, fdc.TAPS)
    clean = np.var(locked_loop().run(600).residue[200:])
    skewed = np.var(locked_loop(taps=fdc.tap_positions(offsets)).run(600).residue[200:])
    assert skewed > 1.5 * clean


def test_pump_table_must_be_ordered():
    with pytest.raises(ValueError):
        loop_model.Pump([0.3, 0.2], [1e-5, 1e-5], [1e-5, 1e-5], 3e-13, 0.032, 0.34)
    with pytest.raises(ValueError):
        loop_model.Pump([0.2, 0.3], [1e-5, -1e-5], [1e-5, 1e-5], 3e-13, 0.032, 0.34)


# TONES AND JITTER FROM A RUN

def tone_phase(amplitudes, bins, periods=16384, floor=1e-4, seed=3):
    """Output phase in cycles with tones of the given peak radians at fractional bins and a white floor."""
    n = np.arange(periods)
    theta = np.random.default_rng(seed).normal(0.0, floor, periods)
    for amplitude, where in zip(amplitudes, bins):
        theta += amplitude * np.sin(2 * np.pi * where / periods * n + 0.7)
    return theta / (2 * np.pi)


@pytest.mark.parametrize("where", [1000.0, 1000.5, 3000.25, 200.0])
def test_tone_of_known_level_reads_within_a_decibel(where):
    level, found = loop_model.strongest_tone(tone_phase([0.01], [where]), F_REF)
    assert level == pytest.approx(20 * np.log10(0.01 / 2), abs=1.0)
    assert found == pytest.approx(where / 16384 * F_REF, abs=F_REF / 16384)


def test_a_tone_twice_as_large_reads_six_decibels_higher():
    small, _ = loop_model.strongest_tone(tone_phase([0.005], [1500.5]), F_REF)
    large, _ = loop_model.strongest_tone(tone_phase([0.010], [1500.5]), F_REF)
    assert large - small == pytest.approx(6.02, abs=0.3)
    assert small == pytest.approx(-52.04, abs=1.0)


def test_the_stronger_of_two_tones_wins_in_either_order():
    for first, second, stronger in ((0.01, 0.003, 900.0), (0.003, 0.01, 2500.0)):
        level, found = loop_model.strongest_tone(tone_phase([first, second], [900.0, 2500.0]), F_REF)
        assert found == pytest.approx(stronger / 16384 * F_REF, abs=F_REF / 16384)
        assert level == pytest.approx(20 * np.log10(0.005), abs=1.0)


def test_tone_is_read_above_its_floor():
    # white noise alone holds no tone; a tone well above its bins is read
    assert loop_model.strongest_tone(tone_phase([], [], floor=1e-3), F_REF) is None
    level, _ = loop_model.strongest_tone(tone_phase([0.004], [1200.0], floor=1e-3), F_REF)
    assert level == pytest.approx(20 * np.log10(0.002), abs=1.0)


@pytest.mark.parametrize("garbled", [np.full(16384, np.nan), np.zeros((2, 8192)), np.zeros(100), []])
def test_tone_of_garbled_phase_fails(garbled):
    phase = np.asarray(garbled, dtype=float)
    if phase.ndim == 1 and len(phase) == 16384:
        phase = tone_phase([0.01], [1000.0])
        phase[77] = np.nan
    with pytest.raises(ValueError):
        loop_model.strongest_tone(phase, F_REF)


def white_record(sigma_cycles, n=24, periods=32768, seed=1):
    rng = np.random.default_rng(seed)
    t = np.arange(periods) / F_REF
    return loop_model.Record(t=list(t), phase=list(n * np.arange(periods) + rng.normal(0, sigma_cycles, periods)))


def test_jitter_of_a_run_with_white_phase():
    sigma = 0.002
    expected = sigma / (24 * F_REF)
    found = loop_model.record_jitter(white_record(sigma), 24, F_REF, 0, (1e4, 125e6))
    assert found == pytest.approx(expected, rel=0.03)
    double = loop_model.record_jitter(white_record(2 * sigma), 24, F_REF, 0, (1e4, 125e6))
    assert double / found == pytest.approx(2.0, rel=0.02)
    # half the band holds half the variance
    lower = loop_model.record_jitter(white_record(sigma), 24, F_REF, 0, (1e4, 62.5e6))
    assert lower == pytest.approx(expected / np.sqrt(2), rel=0.03)


def test_jitter_counts_a_late_reference_edge():
    # edges moved in time with the phase kept: the error is the time shift in output cycles
    record = white_record(0.0)
    shifts = np.random.default_rng(2).normal(0, 1e-12, len(record.t))
    record.t = list(np.asarray(record.t) + shifts)
    found = loop_model.record_jitter(record, 24, F_REF, 0, (1e4, 125e6))
    assert found == pytest.approx(1e-12, rel=0.03)


def test_jitter_of_a_short_or_garbled_run_fails():
    with pytest.raises(ValueError):
        loop_model.record_jitter(white_record(0.001, periods=32), 24, F_REF, 0, (1e4, 125e6))
    record = white_record(0.001)
    record.phase[100] = float("nan")
    with pytest.raises(ValueError):
        loop_model.record_jitter(record, 24, F_REF, 0, (1e4, 125e6))


def test_frequency_track_of_white_fm():
    # white FM c / f^2 gains 2 pi^2 c T cycles^2 a period
    c = 1e-6
    track = loop_model.frequency_track(lambda f: c / np.asarray(f) ** 2, 6e9, F_REF, 65536, aliases=200)
    assert np.var(track / F_REF) == pytest.approx(2 * np.pi ** 2 * c / F_REF, rel=0.05)
    doubled = loop_model.frequency_track(lambda f: 4 * c / np.asarray(f) ** 2, 6e9, F_REF, 65536, aliases=200)
    assert np.std(doubled) / np.std(track) == pytest.approx(2.0, rel=1e-6)
    with pytest.raises(ValueError):
        loop_model.frequency_track(lambda f: np.full_like(np.asarray(f), np.nan), 6e9, F_REF, 1024)


def test_loop_runs_on_its_frequency_track():
    # a constant track is a frequency error that the loop takes out with the code
    model = locked_loop(n=20.0)
    model.oscillator.fm_track = np.full(1200, 3 * KDCO)
    record = model.run(1200)
    assert np.mean(record.code[-256:]) == pytest.approx(35.0, abs=0.2)
