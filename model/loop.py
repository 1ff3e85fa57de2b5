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

    @classmethod
    def ideal(cls, k, f_out, c_int=328e-15, delta=0.032, v_low=0.34):
        icp = k * c_int * delta * f_out
        return cls([0.0, 1.0], [icp, icp], [icp, icp], c_int, delta, v_low)

    def source(self, vc):
        return float(np.interp(vc, self.vc, self.up))

    def sink(self, vc):
        return float(np.interp(vc, self.vc, self.down))

    def levels(self, vc):
        """VC in Delta about the window's centre, VRL + 2.5 Delta."""
        return (vc - self.v_low) / self.delta - 2.5

    def centre(self):
        return self.v_low + 2.5 * self.delta


@dataclass
class Oscillator:
    """f = f_zero - kdco * code within the present band, plus white FM a period."""
    f_zero: float
    kdco_hz: float
    fm_rms_hz: float = 0.0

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
        rail = previous.code in (0, logic.FINE_MAX)
        band_left = previous.band != 63 if previous.code >= 32 else previous.band != 0
        lock = self.lock_detector.step(running and not self.load, previous.phase_qnc, self.end_code, rail, band_left)
        code = self.filter.step(self.y, self.e_hat, self.alpha_filter, running, load=self.load)
        if self.load:
            self.gate.preset(settled=True)
        self.filter.recentre_enable, self.filter.reload_enable = self.gate.step(
            lock, self.filter.recentred, self.filter.clamped)
        self.load = False
        self.record.clamped += self.filter.clamped

        # a higher band is slower
        if self.filter.band != self.band:
            self.oscillator.f_zero -= (self.filter.band - self.band) * self.band_step_hz
            self.record.band_steps += 1
            self.band = self.filter.band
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

        # UP, RESET BY DIV
        if self.up_since is not None:
            self.vc += pump.source(self.vc) * (tau - self.up_since) / pump.c_int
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

        # DN FOR M OSCILLATOR PERIODS
        self.vc -= pump.sink(self.vc) * M_CYCLES / (self.f * pump.c_int)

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


def spur_dbc(phase_cycles, f_ref, exclude_hz=0.0):
    """Largest tone of the output phase, dBc, from a Hann-windowed spectrum.

    A tone of peak phase deviation A radians gives sidebands of (A / 2)^2. Bins below
    exclude_hz are skipped.
    """
    theta = 2 * np.pi * (np.asarray(phase_cycles) - np.mean(phase_cycles))
    theta = theta - np.polyval(np.polyfit(np.arange(len(theta)), theta, 1), np.arange(len(theta)))
    window = np.hanning(len(theta))
    spectrum = np.abs(np.fft.rfft(theta * window)) * 2 / window.sum()
    freqs = np.fft.rfftfreq(len(theta), 1 / f_ref)
    keep = freqs > max(exclude_hz, 2 * f_ref / len(theta))
    index = np.flatnonzero(keep)[np.argmax(spectrum[keep])]
    return float(20 * np.log10(spectrum[index] / 2)), float(freqs[index])
