import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from bench import dco as dco_bench  # noqa: E402
from model import corner as corner_model  # noqa: E402
from model import fdc  # noqa: E402
from model import loop as loop_model  # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
BANDS = 64
FINE_UNITS = 64
PV_SETTINGS = 4
LOW_BAND, HIGH_BAND = dco_bench.LOW_BAND, dco_bench.HIGH_BAND
SEARCH_FINE = 32
KDCO_CODES = (16, 48)
PN_OFFSET_HZ = 1e6  # where the model bench prints the ring's phase noise
SEED = 11           # the noise sources take SEED, SEED + 1 and SEED + 2


def load(path):
    """Plant parameters from a file written by tests/cases/make_plant.py."""
    params = json.loads(Path(path).read_text())
    for key in ("generated", "corner", "dco", "pump", "offsets_v", "div_delay_s", "model", "noise"):
        if key not in params:
            raise ValueError(f"plant file {path} has no {key}")
    return params


class Dco:
    """Oscillator frequency from PV, CB and the number of fine units on.

    The period is linear in the fine count between each band's two measured ends. The
    other PV settings follow the chosen one by the ratio of their band 4 and band 59
    probes, taken log-linear in the band. speed scales every frequency (drift, jumps)
    and a dead oscillator never toggles.
    """

    def __init__(self, params):
        dco = params["dco"]
        fast = np.asarray(dco["band_fine0_hz"], dtype=float)
        slow = np.asarray(dco["band_fine64_hz"], dtype=float)
        if fast.shape != (BANDS,) or slow.shape != (BANDS,) or not np.all(slow > 0):
            raise ValueError("plant: need both ends of 64 bands, all positive")
        if not np.all(fast > slow):
            raise ValueError("plant: fine code 64 must be slower than fine code 0 in every band")
        self.pv_chosen = int(dco["pv"])
        self.period_fast = 1 / fast
        self.period_slow = 1 / slow
        self.drift = dco["drift_pct"] / 100
        self.ratio = {}
        for pv in range(PV_SETTINGS):
            low = math.log(dco["pv_band4_hz"][pv] / self.frequency_chosen(LOW_BAND, SEARCH_FINE))
            high = math.log(dco["pv_band59_hz"][pv] / self.frequency_chosen(HIGH_BAND, SEARCH_FINE))
            self.ratio[pv] = (low, high)
        self.speed = 1.0
        self.dead = False

    def frequency_chosen(self, band, fine):
        return 1 / (self.period_fast[band] + (self.period_slow[band] - self.period_fast[band]) * fine / FINE_UNITS)

    def frequency(self, pv, band, fine):
        if self.dead:
            return 0.0
        if not (0 <= pv < PV_SETTINGS and 0 <= band < BANDS and 0 <= fine <= FINE_UNITS):
            raise ValueError(f"plant: code out of range: PV {pv}, band {band}, fine {fine}")
        f = self.frequency_chosen(band, fine)
        if pv != self.pv_chosen:
            low, high = self.ratio[pv]
            f *= math.exp(low + (high - low) * (band - LOW_BAND) / (HIGH_BAND - LOW_BAND))
        return f * self.speed

    # WHAT CALIBRATION SHOULD FIND
    def probes(self):
        return {pv: (self.frequency(pv, LOW_BAND, SEARCH_FINE), self.frequency(pv, HIGH_BAND, SEARCH_FINE))
                for pv in range(PV_SETTINGS)}

    def expected_pv(self):
        return dco_bench.pick_pv(self.probes())

    def expected_band(self, pv, target):
        return min(range(BANDS), key=lambda band: abs(self.frequency(pv, band, SEARCH_FINE) - target))

    def kdco(self, pv, band):
        """Hz per fine LSB as band search measures it, from codes 16 and 48."""
        low, high = KDCO_CODES
        return (self.frequency(pv, band, low) - self.frequency(pv, band, high)) / (high - low)

    def fine_for(self, pv, band, target):
        """Fine count, fractional, at which the band meets the target."""
        period = 1 / (target / self.speed)
        if pv != self.pv_chosen:
            low, high = self.ratio[pv]
            period *= math.exp(low + (high - low) * (band - LOW_BAND) / (HIGH_BAND - LOW_BAND))
        return (period - self.period_fast[band]) / (self.period_slow[band] - self.period_fast[band]) * FINE_UNITS

    def reachable(self, target):
        """True when some code reaches the target."""
        return any(self.frequency(pv, 0, 0) >= target >= self.frequency(pv, BANDS - 1, FINE_UNITS)
                   for pv in range(PV_SETTINGS))


# NOISE

def fm_rms_hz(pn_dbc, offset_hz, f_ref=F_REF):
    """Rms of white FM held over each reference period that gives L(offset_hz) = pn_dbc.

    L = S_f / (2 f^2) for white FM of one-sided PSD S_f, and a draw a period carries S_f over
    0..f_ref / 2.
    """
    if not (math.isfinite(pn_dbc) and offset_hz > 0 and f_ref > 0):
        raise ValueError("fm_rms_hz: need a finite level and positive frequencies")
    return offset_hz * math.sqrt(10 ** (pn_dbc / 10) * f_ref)


class Noise:
    """The plant's device noise, each source from its own fixed seed.

    The ring's phase noise at 1 MHz is taken as white FM, a frequency draw held over each
    reference period and scaled with the frequency from the point where it was measured.
    The pump's charge noise lands on C_int at each sample, and each comparator draws its
    own input noise at each decision.
    """

    def __init__(self, params, seed=SEED):
        noise = params["noise"]
        self.fm_relative = fm_rms_hz(noise["dco_pn_1mhz_dbc"], PN_OFFSET_HZ) / noise["dco_pn_at_hz"]
        self.comparator_v = float(noise["comparator_rms_v"])
        self.charge_v = float(noise["charge_rms_v"])
        if not all(math.isfinite(v) and v >= 0 for v in (self.fm_relative, self.comparator_v, self.charge_v)):
            raise ValueError("plant: noise figures must be finite and not negative")
        self.fm_rng = np.random.default_rng(seed)
        self.charge_rng = np.random.default_rng(seed + 1)
        self.comparator_rng = np.random.default_rng(seed + 2)

    def fm_factor(self):
        """The oscillator's frequency over the next reference period, relative to its mean."""
        return 1.0 + self.fm_relative * self.fm_rng.standard_normal()

    def charge_v_draw(self):
        return self.charge_v * self.charge_rng.standard_normal()

    def comparators_v(self):
        return self.comparator_v * self.comparator_rng.standard_normal(fdc.TAPS)


def corner_of(params):
    """The loop model's corner, for its pump at each ICP code and its comparator taps."""
    pump = params["pump"]
    model = params["model"]
    frequencies = sorted(float(f) for f in model["kdco_hz"])
    kdco = np.array([model["kdco_hz"][key] for key in sorted(model["kdco_hz"], key=float)])
    steps = np.array([model["band_step_codes"][key] for key in sorted(model["band_step_codes"], key=float)])
    table = loop_model.Pump(pump["vc_v"], pump["up_a"], pump["down_a"], pump["c_int_f"], pump["delta_v"],
                            pump["v_low_v"])
    delays = params["div_delay_s"]
    return corner_model.CornerModel(
        frequencies=np.array(frequencies), kdco_local=kdco, kdco_calibration=kdco, band_step_codes=steps,
        k_of_nint={int(n): k for n, k in pump["k_of_nint"].items()}, pump=table,
        offsets_v=np.asarray(params["offsets_v"], dtype=float),
        div_delay=float(np.mean(list(delays.values()))))


class Frontend:
    """Phase detector, pump on C_int and the 19 comparators, one divider edge at a time."""

    def __init__(self, params, seed=SEED):
        self.corner = corner_of(params)
        self.noise = Noise(params, seed)
        self.taps = self.corner.taps()
        delays = params["div_delay_s"]
        moduli = sorted(delays, key=int)
        self.delay_moduli = np.array([int(d) for d in moduli], dtype=float)
        self.delays = np.array([delays[d] for d in moduli])
        self.pumps = {}
        self.vc = self.corner.pump.centre()
        self.up_since = None
        self.trails = []
        self.wraps = 0
        self.end_codes = 0

    def divider_delay(self, modulus):
        return float(np.interp(modulus, self.delay_moduli, self.delays))

    def pump(self, icp):
        if icp not in self.pumps:
            self.pumps[icp] = self.corner.pump_at(max(icp, 1))
        return self.pumps[icp]

    def hold(self):
        """PRE holds VC at VMID and the PD's pulse goes nowhere."""
        self.vc = self.corner.pump.centre()
        self.up_since = None

    def reference_edge(self, t):
        if self.up_since is None:
            self.up_since = t

    def sample(self, tau, icp, held):
        """UP ends at the divider edge, the comparators sample VC: the thermometer word."""
        pump = self.pump(icp)
        charge = self.noise.charge_v_draw()
        if held:
            self.hold()
        elif self.up_since is not None:
            self.vc += pump.source(self.vc) * (tau - self.up_since) / pump.c_int + charge
            self.trails.append(tau - self.up_since)
            self.up_since = None
        else:
            self.vc += charge
            self.wraps += 1
        level = pump.levels(self.vc) + self.noise.comparators_v() / pump.delta
        bits = level > self.taps
        count = int(np.count_nonzero(bits))
        self.end_codes += count in (0, fdc.TAPS) and not held
        return sum(1 << tap for tap in range(fdc.TAPS) if bits[tap])

    def discharge(self, f, icp):
        """DN for M oscillator periods after the sample."""
        pump = self.pump(icp)
        self.vc -= pump.sink(self.vc) * loop_model.M_CYCLES / (f * pump.c_int)


# MEASUREMENTS

def mean_error_ppm(phases, n, periods=64):
    """Mean frequency error over the last `periods` reference periods against n f_ref, ppm.

    phases holds the oscillator's phase in cycles at successive reference edges.
    """
    phases = np.asarray(phases, dtype=float)
    if n <= 0 or periods < 1 or len(phases) < periods + 1 or not np.all(np.isfinite(phases)):
        raise ValueError("mean_error_ppm: need a positive N and more phases than periods")
    cycles = phases[-1] - phases[-1 - periods]
    return (cycles / (periods * n) - 1) * 1e6


def period_errors_ppm(phases, n):
    """Each reference period's frequency error against n f_ref, ppm."""
    phases = np.asarray(phases, dtype=float)
    if n <= 0 or len(phases) < 2:
        raise ValueError("period_errors_ppm: need a positive N and two phases")
    return (np.diff(phases) / n - 1) * 1e6


def settle_time(phases, n):
    """The loop model's hop settling, s, to 200 ppm with its window; None if unsettled."""
    return loop_model.settle_time(period_errors_ppm(phases, n), T_REF)


def preset_error_hz(f_preset, n):
    """Oscillator frequency at the preset codes less the target."""
    if not (f_preset > 0 and n > 0):
        raise ValueError("preset_error_hz: frequency and N must be positive")
    return f_preset - n * F_REF


def worst_by_magnitude(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise ValueError("worst_by_magnitude: no values")
    return max(values, key=abs)
