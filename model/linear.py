from dataclasses import dataclass

import control
import numpy as np
import scipy.optimize

from model import fdc, logic

REFERENCE_FLOOR_DBC = -150.0  # assumed, dBc/Hz at the output of the reference buffer


@dataclass
class LoopPoint:
    f_ref: float
    n: float            # Nint + alpha
    kdco_hz: float      # local fine step, Hz per LSB
    kp: int             # 3 fraction bits
    ki: int             # 6 fraction bits
    k: float            # FDC gain Icp / (C_int Delta f)

    @property
    def t_ref(self):
        return 1.0 / self.f_ref

    @property
    def f_out(self):
        return self.n * self.f_ref


def z_of(f, f_ref):
    return np.exp(2j * np.pi * np.asarray(f, dtype=float) / f_ref)


def loop_filter(point, z):
    """L(z) = Kp + Ki / (1 - z^-1), in fine LSB per cycle of phase."""
    kp = point.kp / 2 ** logic.KP_FRAC
    ki = point.ki / 2 ** logic.KI_FRAC
    return kp + ki / (1 - 1 / z)


def loop_gain(point, f):
    """T(z) = k / D(z) KDCO Tref L(z) z^-2 / (1 - z^-1) on the unit circle, eq. (34) with the FDC's gain.

    The two periods of delay are the sample at the divider edge and the code update at
    the next reference edge.
    """
    z = z_of(f, point.f_ref)
    oscillator = point.kdco_hz * point.t_ref * loop_filter(point, z) * z ** -2 / (1 - 1 / z)
    return point.k / fdc.d_of_z(point.k, z) * oscillator


def closed_loop(point, f):
    """G(f) of eq. (33): T / (1 + T) times the hold's sinc^2."""
    t = loop_gain(point, f)
    hold = np.sinc(np.asarray(f) / point.f_ref) ** 2
    return t / (1 + t) * hold


def frequency_grid(f_ref, low=1e4, points=2000):
    return np.logspace(np.log10(low), np.log10(f_ref / 2), points)


# TRANSFER FUNCTIONS
# The same loop as loop_gain and closed_loop, as discrete transfer functions in z (dt = Tref)
# for the control package, each factor in positive powers of z.

def filter_tf(point):
    """L(z) = ((Kp + Ki) z - Kp) / (z - 1)."""
    kp = point.kp / 2 ** logic.KP_FRAC
    ki = point.ki / 2 ** logic.KI_FRAC
    return control.tf([kp + ki, -kp], [1, -1], point.t_ref)


def oscillator_tf(point):
    """KDCO Tref z^-2 / (1 - z^-1) = KDCO Tref / (z (z - 1))."""
    return control.tf([point.kdco_hz * point.t_ref], [1, -1, 0], point.t_ref)


def fdc_tf(point):
    """k / D(z) = k z^2 / (z^2 + 2(k - 1) z + (1 - k))."""
    return control.tf([point.k, 0, 0], list(fdc.d_coefficients(point.k)), point.t_ref)


def loop_tf(point):
    return fdc_tf(point) * oscillator_tf(point) * filter_tf(point)


def closed_loop_tf(point):
    return control.feedback(loop_tf(point), 1)


def bandwidth_and_peaking(point, f=None):
    """(-3 dB bandwidth in Hz, peaking in dB) of the discrete closed loop T / (1 + T).

    The hold's sinc^2 of closed_loop is left out: below f_ref / 50 it costs under 0.01 dB.
    Peaking is read on a logarithmic grid from 10 kHz to f_ref / 2. control.bandwidth takes
    a discrete system at z = j omega (control 0.10), so the first crossing of 1/sqrt(2) on
    the grid is refined here on the response at z = exp(j omega Tref).
    """
    f = frequency_grid(point.f_ref, 1e4, 6000) if f is None else np.asarray(f, dtype=float)
    system = closed_loop_tf(point)
    response = control.frequency_response(system, 2 * np.pi * f)
    magnitude = np.abs(np.squeeze(response.complex))
    below = np.flatnonzero(magnitude < 1 / np.sqrt(2))
    if len(below) == 0 or below[0] == 0:
        raise ValueError("closed loop never falls 3 dB below its low-frequency gain")
    index = below[0]

    def excess(frequency):
        return abs(system(np.exp(2j * np.pi * frequency * point.t_ref))) - 1 / np.sqrt(2)

    bandwidth = scipy.optimize.brentq(excess, f[index - 1], f[index], xtol=1.0)
    return float(bandwidth), float(20 * np.log10(max(magnitude.max(), 1.0)))


def stable(point):
    """Closed-loop poles of 1 + T(z) = 0 inside the unit circle."""
    return bool(np.all(np.abs(control.poles(closed_loop_tf(point))) < 1.0))


# THE SAME BY HAND
# Kept beside the control package's figures, so that a test holds the two together.

def bandwidth_and_peaking_by_hand(point, f=None):
    """(-3 dB bandwidth in Hz, peaking in dB) of |G| with the hold.

    The bandwidth is the first frequency, after the peak, where |G| falls below
    1/sqrt(2); it is interpolated on a logarithmic grid.
    """
    f = frequency_grid(point.f_ref, 1e4, 6000) if f is None else f
    magnitude = np.abs(closed_loop(point, f))
    peak = int(np.argmax(magnitude))
    below = np.flatnonzero(magnitude[peak:] < 1 / np.sqrt(2))
    if len(below) == 0:
        raise ValueError("closed loop never falls 3 dB below its low-frequency gain")
    index = peak + below[0]
    low, high = magnitude[index - 1], magnitude[index]
    share = (low - 1 / np.sqrt(2)) / (low - high)
    bandwidth = np.exp(np.log(f[index - 1]) + share * (np.log(f[index]) - np.log(f[index - 1])))
    return float(bandwidth), float(20 * np.log10(max(magnitude.max(), 1.0)))


def stable_by_hand(point):
    """Roots of (1 - z^-1)^2 D(z) + k KDCO Tref ((Kp + Ki) z^-2 - Kp z^-3) inside the unit circle."""
    kp = point.kp / 2 ** logic.KP_FRAC
    ki = point.ki / 2 ** logic.KI_FRAC
    gain = point.k * point.kdco_hz * point.t_ref
    # coefficients of z^0, z^-1, ... of the denominator and the numerator
    denominator = np.convolve(np.convolve([1, -1], [1, -1]), fdc.d_coefficients(point.k))
    numerator = np.zeros_like(denominator)
    numerator[2:4] = gain * np.array([kp + ki, -kp])
    return bool(np.all(np.abs(np.roots(denominator + numerator)) < 1.0))


# NOISE, EQS. (28)-(32)
# Phase is in output cycles and every PSD one-sided, in cycles^2/Hz, unless a name says otherwise.

@dataclass
class NoiseSources:
    dco_cycles2: object        # callable: free-running DCO phase PSD at offset f, cycles^2/Hz
    residue_variance: float    # e_Rq with the measured taps, levels^2
    pump: object               # callable: e_p as a sequence, Delta^2/Hz one-sided
    comparator_variance: float = 0.0  # input noise at the sample, Delta^2
    reference_dbc: float = REFERENCE_FLOOR_DBC
    fine_delta_sigma: bool = True     # False for a rounded fine code


def psd_by_source(point, sources, f):
    """One-sided output phase PSD of each source, cycles^2/Hz, at offsets f."""
    f = np.asarray(f, dtype=float)
    z = z_of(f, point.f_ref)
    g = closed_loop(point, f)
    sine2 = np.sin(np.pi * f * point.t_ref) ** 2
    d = fdc.d_of_z(point.k, z)
    t = point.t_ref

    # e_Rq and the share of e_q that QNC leaves when k is not 1
    # Comparator noise moves y and e_hat alike, so QNC leaves it whole.
    quantisation = (np.abs(d) ** 2 * sources.residue_variance + np.abs(1 - d) ** 2 / 12.0
                    + sources.comparator_variance)
    fdc_term = 2 * t * 4 * sine2 * np.abs(g / point.k) ** 2 * quantisation

    pump_term = np.abs(g / point.k) ** 2 * sources.pump(f)

    reference_cycles2 = 2 * 10 ** (sources.reference_dbc / 10) / (2 * np.pi) ** 2
    reference_term = point.n ** 2 * np.abs(g) ** 2 * reference_cycles2

    # Fine-step quantisation, KDCO^2 / 12 held for each reference period. The first-order
    # delta-sigma differences it, so its phase is white; a rounded code leaves white FM.
    fine_term = np.abs(1 - g) ** 2 * 2 * t * (point.kdco_hz * t) ** 2 / 12.0 * np.sinc(f * t) ** 2
    if not sources.fine_delta_sigma:
        fine_term = fine_term / (4 * sine2)

    dco_term = np.abs(1 - g) ** 2 * sources.dco_cycles2(f)
    return {"dco": dco_term, "fine": fine_term, "fdc": fdc_term, "cp": pump_term, "ref": reference_term}


def white_pump(variance, f_ref):
    """e_p white from period to period, variance in Delta^2."""
    return lambda f: np.full_like(np.asarray(f, dtype=float), 2 * variance / f_ref)


def windowed_pump(f_noise, s_noise, window, f_ref, scale, aliases=40):
    """e_p of a current noise integrated over a window each period, Delta^2/Hz one-sided.

    P(f) = sum over k of S(|f + k f_ref|) |window sinc((f + k f_ref) window)|^2, the
    noise's one-sided PSD S (A^2/Hz, held flat beyond its ends) folded by the sampling,
    times scale = 1 / (C_int Delta)^2.
    """
    log_f, log_s = np.log(np.asarray(f_noise, float)), np.log(np.asarray(s_noise, float))

    def psd(f):
        f = np.asarray(f, dtype=float)
        total = np.zeros_like(f)
        for k in range(-aliases, aliases + 1):
            shifted = np.abs(f + k * f_ref)
            s = np.exp(np.interp(np.log(np.maximum(shifted, 1.0)), log_f, log_s))
            total += s * (window * np.sinc(shifted * window)) ** 2
        return total * scale
    return psd


def jitter_seconds(point, psd, f):
    """rms jitter from a one-sided PSD in cycles^2/Hz, trapezoid on the given offsets."""
    return float(np.sqrt(np.trapezoid(psd, f)) / point.f_out)
