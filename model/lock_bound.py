import dataclasses

import numpy as np

from model import cold_start, logic
from model import loop as loop_model

OFFSET_SIGMA_V = 3.47e-3      # comparator offset, one sigma (third review, DR-31)
DRAWS = 200
DRAW_SEED = 2026
N_VALUES = (16.45, 20.25, 23.55)
WARM_UP = 512                 # periods before the phase is read
PERIODS = 2048
PERCENTILE = 99


def window_mean_rms(phases, window=logic.MEAN_CYCLES):
    """rms about zero of the mean over every run of `window` periods (1/256 cycle), since
    the lock detector bounds the mean itself, not its spread about a constant."""
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or len(phases) < 2 * window or not np.all(np.isfinite(phases)):
        raise ValueError(f"window_mean_rms: need {2 * window} or more finite phases")
    means = np.convolve(phases, np.ones(window) / window, mode="valid")
    return float(np.sqrt(np.mean(means ** 2)))


def at_gain(corner_model, k):
    """The corner with FDC gain k at every Nint: the pump table scaled to give k at Nint 20."""
    if not 0.5 < k < 1.5:
        raise ValueError(f"FDC gain {k} is not near one")
    pump = corner_model.pump
    scale = k / corner_model.k(20)
    scaled = loop_model.Pump(pump.vc, pump.up * scale, pump.down * scale, pump.c_int, pump.delta, pump.v_low)
    return dataclasses.replace(corner_model, pump=scaled, k_of_nint={nint: k for nint in corner_model.k_of_nint})


def with_offsets(corner_model, offsets_v):
    offsets_v = np.asarray(offsets_v, dtype=float)
    if offsets_v.shape != np.shape(corner_model.offsets_v):
        raise ValueError("with_offsets: one offset a comparator")
    return dataclasses.replace(corner_model, offsets_v=offsets_v)


def offset_draws(count=DRAWS, sigma_v=OFFSET_SIGMA_V, seed=DRAW_SEED, comparators=19):
    if count < 1 or not sigma_v > 0:
        raise ValueError("offset_draws: need a draw and a positive sigma")
    return np.random.default_rng(seed).normal(0.0, sigma_v, (count, comparators))


def phase_after_qnc(corner_model, n, periods=PERIODS, warm_up=WARM_UP):
    """The filter's phase after QNC (1/256 cycle) each period of a noise-free run at n, after warm_up."""
    model = corner_model.loop(n)
    phases = []
    for index in range(warm_up + periods):
        model.run(1)
        if index >= warm_up:
            phases.append(model.filter.phase_qnc)
    return phases


def mean_sigma_study(corner_model, draws, n_values=N_VALUES, periods=PERIODS, warm_up=WARM_UP):
    """For each offset draw, the worst over n of the 16-period mean's rms (1/256 cycle)."""
    worst = []
    for offsets in draws:
        drawn = with_offsets(corner_model, offsets)
        worst.append(max(window_mean_rms(phase_after_qnc(drawn, n, periods, warm_up)) for n in n_values))
    return np.asarray(worst)


def percentile_draw(values, percentile=PERCENTILE):
    """Index of the draw at the percentile, taken as the next draw above it, never between two."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0 or not np.all(np.isfinite(values)):
        raise ValueError("percentile_draw: need finite values")
    order = np.argsort(values, kind="stable")
    rank = min(int(np.ceil(percentile / 100 * len(values))) - 1, len(values) - 1)
    return int(order[max(rank, 0)])


def first_lock_periods(corner_model, n, start_phase, preset_codes, bound, periods=cold_start.COLD_PERIODS):
    """Reference periods from FDC-on to the first lock of a cold start, None if none."""
    record, model = cold_start.run_one(corner_model, n, start_phase, preset_codes, periods=0)
    model.lock_detector.bound = bound
    for index in range(periods):
        model.run(1)
        if model.lock_detector.lock:
            return index + 1
    return None


def slowest_lock(corner_model, bound, n_values=cold_start.COLD_N, phases=cold_start.START_PHASES,
                 presets=cold_start.PRESET_CODES, periods=4 * cold_start.COLD_PERIODS):
    """The slowest first lock over the cold-start set, in periods; None if any run never locks."""
    slowest = 0
    for n in n_values:
        for phase in phases:
            for preset in presets:
                found = first_lock_periods(corner_model, n, phase, preset, bound, periods)
                if found is None:
                    return None
                slowest = max(slowest, found)
    return slowest
