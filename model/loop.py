import bisect
import math
from dataclasses import dataclass, field

import numpy as np

from model import fdc, logic

MODULUS_MIN, MODULUS_MAX = 8, 31
M_CYCLES = 6
# The model holds no band table, so the twin's band starts mid-range and only its steps count.
BAND_MIDDLE = 31


@dataclass
class Pump:
    """Icp of each path against VC, from the pump bench; C_int and the ladder."""
    vc: np.ndarray
    up: np.ndarray       # A
    down: np.ndarray     # A
    c_int: float         # F
    delta: float         # V
    v_low: float         # VRL, V

    def __post_init__(self):
        self.vc = np.asarray(self.vc, dtype=float)
        self.up = np.asarray(self.up, dtype=float)
        self.down = np.asarray(self.down, dtype=float)
        if len(self.vc) < 2 or np.any(np.diff(self.vc) <= 0):
            raise ValueError("pump table needs two or more rising VC levels")
        if np.any(self.up <= 0) or np.any(self.down <= 0) or self.c_int <= 0 or self.delta <= 0:
            raise ValueError("pump currents, C_int and Delta must be positive")
        self._levels, self._up, self._down = self.vc.tolist(), self.up.tolist(), self.down.tolist()

    @classmethod
    def ideal(cls, k, f_out, c_int=328e-15, delta=0.032, v_low=0.34):
        icp = k * c_int * delta * f_out
        return cls([0.0, 1.0], [icp, icp], [icp, icp], c_int, delta, v_low)

    def source(self, vc):
        return float(np.interp(vc, self.vc, self.up))

    def sink(self, vc):
        return float(np.interp(vc, self.vc, self.down))

    def ramp(self, vc, duration, rising):
        """VC after one path has run for duration from vc, with its current taken along the ramp.

        Between two table levels Icp is linear in VC, so dv/dt = +-(I0 + g (v - v0)) / C_int
        moves I exponentially and v by (I - I0) / g; beyond the table Icp is held flat.
        """
        if not duration >= 0:
            raise ValueError(f"ramp of {duration} s")
        # plain floats: the run calls this twice a period, and numpy's per-call cost dominated
        levels = self._levels
        table = self._up if rising else self._down
        sign = 1.0 if rising else -1.0
        v, left, c_int = float(vc), float(duration), self.c_int
        last = len(levels) - 1
        while left > 0:
            index = bisect.bisect_right(levels, v) if rising else bisect.bisect_left(levels, v) - 1
            if index > last or index < 0:
                current = table[last] if index > last else table[0]
                return v + sign * current * left / c_int
            bound = levels[index]
            if v <= levels[0]:
                current = table[0]
            elif v >= levels[last]:
                current = table[last]
            else:
                low = bisect.bisect_right(levels, v) - 1
                current = table[low] + (table[low + 1] - table[low]) * (v - levels[low]) / (levels[low + 1] - levels[low])
            slope = (table[index] - current) / (bound - v)
            if slope == 0.0:
                reach = (bound - v) * sign * c_int / current
            else:
                rate = sign * slope / c_int
                reach = math.log1p(slope * (bound - v) / current) / rate
            if reach >= left:
                if slope == 0.0:
                    return v + sign * current * left / c_int
                return v + current * math.expm1(rate * left) / slope
            v, left = bound, left - reach
        return v

    def levels(self, vc):
        """VC in Delta about the window's centre, VRL + 2.5 Delta."""
        return (vc - self.v_low) / self.delta - 2.5

    def centre(self):
        return self.v_low + 2.5 * self.delta


@dataclass
class Oscillator:
    """f = f_zero - kdco * code within the present band, plus white FM a period, or else
    fm_track, the frequency noise of each reference period in Hz."""
    f_zero: float
    kdco_hz: float
    fm_rms_hz: float = 0.0
    fm_track: np.ndarray = None

    def frequency(self, code):
        return self.f_zero - self.kdco_hz * code


@dataclass
class Point:
    nint: int
    alpha_code: int   # 1/256 cycle
    kp: int
    ki: int
    fine_preset: int

    @property
    def n(self):
        return self.nint + self.alpha_code / 256.0


@dataclass
class Record:
    t: list = field(default_factory=list)          # reference edges
    phase: list = field(default_factory=list)      # oscillator cycles at each reference edge
    code: list = field(default_factory=list)
    y: list = field(default_factory=list)
    trail: list = field(default_factory=list)      # divider edge after its reference edge, s
    vc: list = field(default_factory=list)         # at each sample
    residue: list = field(default_factory=list)    # e_q - e_hat at each sample, levels
    wraps: int = 0
    clipped: int = 0
    modulus_limited: int = 0
    clamped: int = 0
    band_steps: int = 0

    def arrays(self):
        return {name: np.asarray(getattr(self, name)) for name in
                ("t", "phase", "code", "y", "trail", "vc", "residue")}


class Loop:
    """The loop per period: eq. (1) with the PD's wrap, the pump's Icp(VC), ADC clipping,
    the modulus limits and the logic's twin, in time order of REF and DIV edges.

    Time is in seconds, VC in volts and the oscillator's phase in its own cycles.
    """

    def __init__(self, f_ref, point, oscillator, pump, taps=None, div_delay=100e-12, seed=1,
                 charge_noise_v=0.0, comparator_noise_v=0.0):
        self.f_ref = f_ref
        self.t_ref = 1.0 / f_ref
        self.point = point
        self.oscillator = oscillator
        self.pump = pump
        self.taps = fdc.tap_positions() if taps is None else np.asarray(taps)
        self.div_delay = div_delay
        self.charge_noise_v = charge_noise_v          # e_p / C_int, rms a period
        self.comparator_noise_v = comparator_noise_v  # at the sample, rms
        self.rng = np.random.default_rng(seed)
        self.filter = logic.Filter(point.kp, point.ki, point.fine_preset, band_preset=BAND_MIDDLE)
        self.record = Record()
        self.band = BAND_MIDDLE
        self.band_step_hz = 0.0  # oscillator step of one band, for re-centring
        self.load = False
        # band steps when the sequencer lets them: re-centring in lock, a restart from a rail out of it
        self.lock_detector = logic.LockDetector()
        self.gate = logic.RecentreGate()
        self.end_code = False
        self.restarting = False  # FDC restart after a watchdog: the filter holds until the FDC is on
        self.end_last = False    # the last sample the filter took was an end code

        # STATE
        self.t = 0.0
        self.phase = 0.0
        self.f = oscillator.frequency(self.filter.code)
        # VC as after a DN pulse in lock, so that the first UP brings it back to the centre
        self.vc = pump.centre() - pump.sink(pump.centre()) * M_CYCLES / (self.f * pump.c_int)
        # the latches and y[n-1] as after reset; the filter runs from the first sample on
        self.y, self.e_hat = 0, 0
        self.y_previous = 0
        self.up_since = None
        self.nint = point.nint
        self.alpha_filter = point.alpha_code
        self.pending = None     # (nint, alpha) waiting for the next divider edge
        self.alpha_after = None  # (divider edges to go, alpha) for the filter
        self.n_edge = 0
        # first divider edge one T_OC after the first reference edge, as in lock
        self.div_phase = M_CYCLES - self.f * div_delay
        self.reference_offsets = {}
        self.last_ref = 0.0
        self.dn_until = -1.0

    # OSCILLATOR PHASE
    def advance(self, t):
        self.phase += self.f * (t - self.t)
        self.t = t

    def divider_edge_time(self):
        return self.t + (self.div_phase - self.phase) / self.f + self.div_delay

    # EVENTS
    def reference_edge(self, t, run=True):
        self.advance(t)
        running = run and self.n_edge > 0
        previous = self.filter
        rail = previous.rail
        band_left = previous.band != 63 if previous.code >= 32 else previous.band != 0
        hold = self.restarting and not running
        self.restarting = hold
        lock = self.lock_detector.step(running and not self.load, previous.phase_qnc, self.end_code, rail, band_left)
        # the filter holds on end codes twice running
        end_run = running and self.end_code and self.end_last
        self.end_last = running and not hold and self.end_code
        code = self.filter.step(self.y, self.e_hat, self.alpha_filter, running, load=self.load,
                                end_code=end_run, hold=hold)
        if self.load:
            self.gate.preset(settled=True)
        self.filter.recentre_enable, self.filter.reload_enable = self.gate.step(
            lock, self.filter.recentred, self.filter.clamped, running and self.end_code)
        self.load = False
        self.record.clamped += self.filter.clamped

        # a higher band is slower
        if self.filter.band != self.band:
            self.oscillator.f_zero -= (self.filter.band - self.band) * self.band_step_hz
            self.record.band_steps += 1
            self.band = self.filter.band
        track = self.oscillator.fm_track
        if track is not None:
            fm = float(track[len(self.record.t) % len(track)])
        else:
            fm = self.rng.normal(0.0, self.oscillator.fm_rms_hz) if self.oscillator.fm_rms_hz else 0.0
        self.f = self.oscillator.frequency(code) + fm
        if self.up_since is None:
            self.up_since = t
        self.last_ref = t
        self.record.t.append(t)
        self.record.phase.append(self.phase)
        self.record.code.append(code)

    def divider_edge(self, tau):
        self.advance(tau)
        pump = self.pump

        # UP, RESET BY DIV, ITS CURRENT ALONG THE RAMP
        if self.up_since is not None:
            self.vc = pump.ramp(self.vc, tau - self.up_since, rising=True)
            self.record.trail.append(tau - self.up_since)
            self.up_since = None
        else:
            self.record.wraps += 1

        if self.charge_noise_v:
            self.vc += self.rng.normal(0.0, self.charge_noise_v)

        # SAMPLE
        v = pump.levels(self.vc)
        noise = self.rng.normal(0.0, self.comparator_noise_v / pump.delta) if self.comparator_noise_v else 0.0
        count = fdc.count(v + noise, self.taps)
        self.end_code = count in (0, fdc.TAPS)
        self.record.clipped += self.end_code
        self.y, self.e_hat = logic.decode(count)
        self.record.y.append(self.y)
        self.record.vc.append(self.vc)
        self.record.residue.append((self.y - v) - self.e_hat / 4.0)

        # DN FOR M OSCILLATOR PERIODS, ITS CURRENT ALONG THE RAMP
        self.vc = pump.ramp(self.vc, M_CYCLES / self.f, rising=False)

        # ALPHA OF THE FILTER FOLLOWS THE FIRST SAMPLE OF THE NEW MODULUS
        if self.alpha_after is not None:
            left, alpha = self.alpha_after
            self.alpha_after = (left - 1, alpha) if left > 1 else None
            if left == 1:
                self.alpha_filter = alpha

        # NEXT MODULUS, WITH NINT AND ALPHA LOADED ON THIS EDGE AFTER A HOP
        if self.pending is not None:
            self.nint, alpha = self.pending
            self.pending = None
            self.alpha_after = (1, alpha)
        modulus = self.nint - (2 * self.y - self.y_previous)
        limited = min(max(modulus, MODULUS_MIN), MODULUS_MAX)
        self.record.modulus_limited += limited != modulus
        self.y_previous = self.y
        self.div_phase += limited
        self.n_edge += 1

    def run(self, periods, events=None):
        """Run whole reference periods; events maps a period index to a callable run before its edge."""
        events = events or {}
        start = len(self.record.t)
        for index in range(start, start + periods):
            if index in events:
                events[index](self)
            t_next = self.reference_time(index)
            self.reference_edge(t_next)
            t_following = self.reference_time(index + 1)
            while True:
                tau = self.divider_edge_time()
                if tau >= t_following:
                    break
                self.divider_edge(tau)
        return self.record

    def reference_time(self, index):
        return index * self.t_ref + self.reference_offsets.get(index, 0.0)

    def hop(self, point, oscillator):
        """The filter loads the presets and gains at the next reference edge, clearing its
        integrator, and Nint and alpha load at the divider edge after it."""
        self.filter.kp, self.filter.ki, self.filter.fine_preset = point.kp, point.ki, point.fine_preset
        self.load = True
        self.band = self.filter.band_preset
        self.oscillator = oscillator
        self.pending = (point.nint, point.alpha_code)
        self.point = point


# FIGURES FROM A RECORD

def frequency_error_ppm(record, n, f_ref, start=0):
    """Mean oscillator frequency over each reference period against n f_ref."""
    t = np.asarray(record.t[start:])
    phase = np.asarray(record.phase[start:])
    return (np.diff(phase) / np.diff(t) / (n * f_ref) - 1) * 1e6


def settle_time(errors_ppm, t_ref, limit_ppm=200.0, window=32):
    """Time from the first period to the end of the first window of `window` periods after
    which every window's mean stays within the limit; None if the run ends unsettled."""
    errors = np.asarray(errors_ppm, dtype=float)
    if len(errors) < 2 * window:
        raise ValueError("run too short for the settling window")
    means = np.convolve(errors, np.ones(window) / window, mode="valid")
    outside = np.flatnonzero(np.abs(means) > limit_ppm)
    if len(outside) and outside[-1] >= len(means) - window:
        return None
    last = outside[-1] + 1 if len(outside) else 0
    return (last + window) * t_ref


def phase_error_cycles(record, n, start=0):
    phase = np.asarray(record.phase[start:])
    return phase - phase[0] - n * np.arange(len(phase))


def record_jitter(record, n, f_ref, start, band):
    """rms output jitter in seconds over band = (low, high) Hz, from the phase at each reference edge.

    The phase error is the oscillator's phase less n f_ref times the edge's time, so a late
    reference edge counts as its own share. It is detrended and read on a Hann-windowed
    periodogram.
    """
    t = np.asarray(record.t[start:], dtype=float)
    phase = np.asarray(record.phase[start:], dtype=float)
    if len(t) < 64 or len(t) != len(phase) or not np.all(np.isfinite(phase)):
        raise ValueError("need 64 or more finite phases from the run")
    error = phase - phase[0] - n * f_ref * (t - t[0])
    index = np.arange(len(error))
    error = error - np.polyval(np.polyfit(index, error, 1), index)
    window = np.hanning(len(error))
    spectrum = np.abs(np.fft.rfft(error * window)) ** 2 * 2 / (f_ref * np.sum(window ** 2))
    freqs = np.fft.rfftfreq(len(error), 1 / f_ref)
    keep = (freqs >= band[0]) & (freqs <= band[1])
    variance = np.sum(spectrum[keep]) * f_ref / len(error)
    return float(np.sqrt(variance) / (n * f_ref))


def frequency_track(psd_cycles2, f_out, f_ref, periods, seed=1, aliases=20):
    """A seeded draw of an oscillator's frequency noise, Hz, held over each reference period.

    psd_cycles2 is the free-running phase PSD, cycles^2/Hz one-sided, at the output. The
    phase gained over a period has the PSD times 4 sin^2(pi f T), folded about f_ref.
    """
    if periods < 2 or not f_out > 0:
        raise ValueError("need two or more periods and a positive frequency")
    freqs = np.fft.rfftfreq(periods, 1 / f_ref)[1:]
    folded = np.zeros_like(freqs)
    for k in range(-aliases, aliases + 1):
        shifted = np.abs(freqs + k * f_ref)
        folded += np.asarray(psd_cycles2(np.maximum(shifted, freqs[0])), dtype=float)
    folded *= 4 * np.sin(np.pi * freqs / f_ref) ** 2
    if not np.all(np.isfinite(folded)) or np.any(folded < 0):
        raise ValueError("the oscillator's phase PSD is not finite and positive")
    rng = np.random.default_rng(seed)
    coefficients = np.zeros(len(freqs) + 1, complex)
    coefficients[1:] = (np.sqrt(periods * f_ref * folded / 2)
                        * (rng.normal(size=len(freqs)) + 1j * rng.normal(size=len(freqs))) / np.sqrt(2))
    if periods % 2 == 0:
        coefficients[-1] = np.sqrt(periods * f_ref * folded[-1]) * rng.normal()
    gained = np.fft.irfft(coefficients, n=periods)
    return gained * f_ref


def strongest_tone(phase_cycles, f_ref, lobe=3, floor_bins=(8, 48), least_bin=4, above_db=13.0,
                   least_dbc=-160.0):
    """(dBc, Hz) of the strongest tone of the output phase that stands above its local floor, or None.

    The phase is detrended and Hann-windowed. A tone is a local peak more than above_db over
    the floor of its own bins, the mean of the bins floor_bins away on either side taken
    from their median; its power is the sum over the peak's lobe (lobe bins either side)
    less the floor's share. A tone of peak deviation A radians gives sidebands of (A / 2)^2.
    Bins below least_bin are skipped, and so are tones under least_dbc, which a run with a
    fixed fine code leaves as rounding residue.
    """
    phase = np.asarray(phase_cycles, dtype=float)
    if phase.ndim != 1 or len(phase) < 8 * floor_bins[1] or not np.all(np.isfinite(phase)):
        raise ValueError(f"need a finite phase sequence of {8 * floor_bins[1]} or more edges")
    theta = 2 * np.pi * phase
    index = np.arange(len(theta))
    theta = theta - np.polyval(np.polyfit(index, theta, 1), index)
    window = np.hanning(len(theta))
    power = np.abs(np.fft.rfft(theta * window)) ** 2 / (len(theta) * np.sum(window ** 2))
    freqs = np.fft.rfftfreq(len(theta), 1 / f_ref)

    best = None
    top = len(power) - lobe - 1
    for k in range(max(least_bin, lobe), top):
        if power[k] < power[k - lobe:k + lobe + 1].max() or power[k] <= 0:
            continue
        near, far = floor_bins
        sides = np.concatenate([power[max(k - far, 1):max(k - near, 1)], power[k + near:k + far]])
        if len(sides) < far - near:
            continue
        floor = np.median(sides) / np.log(2)
        if power[k] < floor * 10 ** (above_db / 10):
            continue
        level = power[k - lobe:k + lobe + 1].sum() - (2 * lobe + 1) * floor
        if level > 10 ** (least_dbc / 10) and (best is None or level > best[0]):
            best = (level, freqs[k])
    if best is None:
        return None
    return float(10 * np.log10(best[0])), float(best[1])
