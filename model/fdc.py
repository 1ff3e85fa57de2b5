import numpy as np

from model import logic

LEVELS = 20
TAPS = LEVELS - 1
B = 2  # fine bits below each level of y


def tap_positions(offsets=None):
    """Comparator thresholds in levels of Delta about the window's centre, VRL + 2.5 Delta.

    Tap i sits at VRL + (i + 1) Delta / 4; offsets (in Delta) add to it.
    """
    taps = (np.arange(TAPS) - 9) / 4.0
    if offsets is None:
        return taps
    offsets = np.asarray(offsets, dtype=float)
    if offsets.shape != (TAPS,) or not np.all(np.isfinite(offsets)):
        raise ValueError(f"need {TAPS} finite comparator offsets, got {offsets.shape}")
    return taps + offsets


def count(v, taps):
    """Comparators that read VC above their tap; v in Delta about the centre."""
    return int(np.count_nonzero(v > taps))


def sample(v, taps):
    """(y, e_hat in quarters) that the logic decodes from VC."""
    return logic.decode(count(v, taps))


# LINEAR TRANSFERS

def d_coefficients(k):
    """D(z) = 1 + 2(k - 1) z^-1 + (1 - k) z^-2, the FDC's denominator for gain k."""
    return np.array([1.0, 2.0 * (k - 1.0), 1.0 - k])


def d_of_z(k, z):
    a = d_coefficients(k)
    return a[0] + a[1] / z + a[2] / z ** 2


def fdc_stable(k):
    """True when both roots of D(z) lie inside the unit circle (0 < k < 4/3)."""
    return bool(np.all(np.abs(np.roots(d_coefficients(k))) < 1.0))


def residue_variance(taps, samples=20001):
    """Variance of e_Rq = e_q - e_hat over VC spread evenly across the inner three levels.

    With ideal taps it is 2^-2B / 12; comparator offsets raise it.
    """
    v = np.linspace(-1.5, 1.5, samples, endpoint=False)
    counts = np.count_nonzero(v[:, None] > np.asarray(taps)[None, :], axis=1)
    y = (counts >> 2) - 2
    e_hat = 2 - (counts & 3)
    residue = (y - v) - e_hat / 4.0
    return float(np.var(residue))
