import math
from dataclasses import replace

import numpy as np

from model import fdc

DRAWS = 200
SEED = 31
PERCENTILE = 99.0


def draws(sigma_v, count=DRAWS, seed=SEED):
    """Seeded offset draws, one row a draw and one offset a comparator, volts."""
    if not sigma_v > 0 or count < 1:
        raise ValueError(f"need a positive sigma and one or more draws, got {sigma_v} and {count}")
    return np.random.default_rng(seed).normal(0.0, sigma_v, (count, fdc.TAPS))


def nearest_rank(values, percentile):
    """Index of the value at the percentile by nearest rank, so the figure is one draw's own."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0 or not np.all(np.isfinite(values)):
        raise ValueError("need one or more finite values")
    if not 0 < percentile <= 100:
        raise ValueError(f"percentile {percentile} outside 0..100")
    rank = max(math.ceil(percentile / 100 * len(values)), 1)
    return int(np.argsort(values, kind="stable")[rank - 1])


def residues(offset_rows, delta_v):
    """QNC residue variance, levels^2, of each row of comparator offsets."""
    return np.array([fdc.residue_variance(fdc.tap_positions(np.asarray(row) / delta_v)) for row in offset_rows])


def linear_jitter(model, n, residue_variance):
    """Linear sum of the corner model at n, seconds, with another QNC residue."""
    sources = replace(model.sources, residue_variance=residue_variance)
    jitter, _, _ = replace(model, sources=sources).jitter(n)
    return jitter["total"]


def study(model, n, sigma_v, count=DRAWS, seed=SEED, percentile=PERCENTILE):
    """The draws, their residues and linear sums, and the draws at the percentile and the median."""
    rows = draws(sigma_v, count, seed)
    variance = residues(rows, model.pump.delta)
    linear = np.array([linear_jitter(model, n, value) for value in variance])
    return {"offsets": rows, "residue": variance, "linear": linear,
            "high": nearest_rank(linear, percentile), "median": nearest_rank(linear, 50.0)}
