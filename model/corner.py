from dataclasses import dataclass, field

import numpy as np

from model import fdc, linear, logic
from model import loop as loop_model

F_REF = 250e6
N_GRID = np.arange(16.0, 24.0 + 1e-9, 0.25)
HOP_RATIO = 1.10
PRESET_ERROR_HZ = 62e6
HOP_WARM_UP = 300
HOP_PERIODS = 500   # 2 us after the hop
TABLE_CODES = np.arange(4, 61, 4)   # settled codes a table entry can hold, 4..60
SPUR_ALPHAS = (1 / 256, 3 / 256, 1 / 16, 0.25, 0.4921875)
SPUR_PERIODS = 16384
JITTER_BAND = (1e4, 125e6)
JITTER_FRACTIONS = np.arange(8) / 8   # settled fine code less 32, in codes
SPUR_FRACTIONS = (0.0, 0.25, 0.5)
JITTER_WARM_UP = 1024
JITTER_PERIODS = 32768


@dataclass
class CornerModel:
    frequencies: np.ndarray     # Hz, where the oscillator was measured
    kdco_local: np.ndarray      # Hz per LSB about the mid code
    kdco_calibration: np.ndarray  # Hz per LSB as band search measures it (codes 16 and 48)
    band_step_codes: np.ndarray  # one band's step in fine codes at each frequency
    k_of_nint: dict             # FDC gain at each Nint
    pump: loop_model.Pump
    offsets_v: np.ndarray       # the 19 comparators' input offsets
    div_delay: float = 100e-12
    sources: linear.NoiseSources = None
    kp_num: int = logic.KP_NUM
    ki_num: int = logic.KI_NUM
    f_ref: float = F_REF
    n_grid: np.ndarray = field(default_factory=lambda: N_GRID.copy())

    # PARAMETERS AT ANY FREQUENCY
    def _interp(self, values, f):
        # fine step grows about as f^2, so interpolate on logarithms
        return float(np.exp(np.interp(np.log(f), np.log(self.frequencies), np.log(values))))

    def kdco(self, f):
        return self._interp(self.kdco_local, f)

    def kdco_cal(self, f):
        return self._interp(self.kdco_calibration, f)

    def band_step(self, f):
        return self._interp(self.band_step_codes, f)

    def k(self, nint):
        keys = sorted(self.k_of_nint)
        return float(np.interp(nint, keys, [self.k_of_nint[key] for key in keys]))

    def taps(self):
        return fdc.tap_positions(np.asarray(self.offsets_v) / self.pump.delta)

    def gains(self, f):
        return logic.normalised_gains(self.kdco_cal(f) / 1e3, self.kp_num, self.ki_num)

    def linear_point(self, n):
        f = n * self.f_ref
        kp, ki = self.gains(f)
        return linear.LoopPoint(self.f_ref, n, self.kdco(f), kp, ki, self.k(round(n)))

    # BANDWIDTH AND PEAKING
    def bandwidths(self):
        rows = []
        for n in self.n_grid:
            point = self.linear_point(n)
            bandwidth, peaking = linear.bandwidth_and_peaking(point)
            rows.append((n * self.f_ref, bandwidth, peaking, point.kp, point.ki, linear.stable(point)))
        return rows

    # NON-LINEAR RUNS
    def split(self, n):
        nint = int(np.floor(n + 0.5))
        alpha_code = int(round((n - nint) * 256))
        if alpha_code == 128:
            nint, alpha_code = nint + 1, -128
        return nint, alpha_code

    def point(self, n, preset=32):
        nint, alpha_code = self.split(n)
        kp, ki = self.gains(n * self.f_ref)
        return loop_model.Point(nint, alpha_code, kp, ki, fine_preset=preset)

    def oscillator(self, n, preset_error=0.0, fm_rms_hz=0.0, fm_track=None, preset=32):
        """The band that holds n, running preset_error off n f_ref at fine code preset."""
        f = self.point(n).n * self.f_ref
        kdco = self.kdco(f)
        return loop_model.Oscillator(f + preset_error + preset * kdco, kdco, fm_rms_hz, fm_track)

    def loop(self, n, fm_rms_hz=0.0, seed=1, charge_noise_v=0.0, comparator_noise_v=0.0, fraction=0.0,
             fm_track=None):
        """The per-period loop at n, settling on fine code 32 + fraction."""
        pump = self.pump_at(n)
        kdco = self.kdco(self.point(n).n * self.f_ref)
        oscillator = self.oscillator(n, fraction * kdco, fm_rms_hz, fm_track)
        return loop_model.Loop(self.f_ref, self.point(n), oscillator, pump,
                               taps=self.taps(), div_delay=self.div_delay, seed=seed,
                               charge_noise_v=charge_noise_v, comparator_noise_v=comparator_noise_v)

    def pump_at(self, n):
        """The measured pump scaled to the ICP code of Nint; the table holds code 20's currents."""
        k_ratio = self.k(round(n)) / self.k(20) * round(n) / 20
        p = self.pump
        return loop_model.Pump(p.vc, p.up * k_ratio, p.down * k_ratio, p.c_int, p.delta, p.v_low)

    def hop(self, n_from, n_to, preset_error, preset=32):
        """Settling time after a hop to fine code preset, s, to the 200 ppm row, with a 32-period
        and a 16-period window; None if it never settles."""
        model = self.loop(n_from)
        model.run(HOP_WARM_UP)
        destination = self.point(n_to, preset)
        model.hop(destination, self.oscillator(n_to, preset_error, preset=preset))
        model.pump = self.pump_at(n_to)

        # band steps with BANDSTEP as software writes it, the oscillator moving by the measured
        # step; as in the logic, out of lock only from a rail, in lock by re-centring
        step = self.band_step(destination.n * self.f_ref)
        model.filter.band_step = logic.clamp(int(round(step)), 1, 127)
        model.band_step_hz = step * model.oscillator.kdco_hz
        model.run(HOP_PERIODS)
        steps = model.record.band_steps
        errors = loop_model.frequency_error_ppm(model.record, destination.n, self.f_ref, start=HOP_WARM_UP)
        short = loop_model.settle_time(errors, 1 / self.f_ref, window=16)
        return loop_model.settle_time(errors, 1 / self.f_ref), short, model.record, steps

    def hop_table_study(self, starts, codes=TABLE_CODES, error=PRESET_ERROR_HZ):
        """10 % hops up and down from each start, preset to each settled table code with the
        preset error that drives the code towards its nearer rail (both signs at code 32).

        Rows are (from Hz, to Hz, preset error Hz, code, 32-period settling s, 16-period
        settling s, wraps, end codes, least trail s, band steps), a settling time None where
        the run ends unsettled.
        """
        rows = []
        for n_low in starts:
            n_high = n_low * HOP_RATIO
            for n_from, n_to in ((n_low, n_high), (n_high, n_low)):
                for code in codes:
                    # a higher code is slower, so a fast preset drives the code up
                    signs = (-1, 1) if code == 32 else (1,) if code > 32 else (-1,)
                    for sign in signs:
                        settle, short, record, steps = self.hop(n_from, n_to, sign * error, int(code))
                        rows.append((n_from * self.f_ref, n_to * self.f_ref, sign * error, int(code), settle,
                                     short, record.wraps, record.clipped, min(record.trail[HOP_WARM_UP:]),
                                     steps))
        return rows

    # FRACTIONAL SPURS
    def frac_spurs(self, nint=24, alphas=SPUR_ALPHAS, fractions=(0.0,)):
        """Strongest tone above the local floor of the output phase at N = nint - alpha, from
        noise-free runs, at each alpha and settled fraction of the fine code.

        N lies below nint because the logic takes alpha in -128..127 / 256 and N up to 24.0.
        Rows are (N, fraction, dBc, Hz, least trail), the level None where no tone stands out.
        """
        rows = []
        for alpha in alphas:
            for fraction in fractions:
                model = self.loop(nint - alpha, fraction=fraction)
                record = model.run(HOP_WARM_UP + SPUR_PERIODS)
                phase = loop_model.phase_error_cycles(record, model.point.n, HOP_WARM_UP)
                tone = loop_model.strongest_tone(phase, self.f_ref)
                level, where = tone if tone else (None, None)
                rows.append((model.point.n, fraction, level, where, min(record.trail[HOP_WARM_UP:])))
        return rows

    # JITTER
    def jitter_runs(self, n=24.0, fractions=JITTER_FRACTIONS, seed=1, fm_track=None, charge_noise_v=0.0,
                    comparator_noise_v=0.0, reference_jitter_s=0.0):
        """rms jitter over 10 kHz-125 MHz in seconds from per-period runs with noise, one a
        settled fraction of the fine code, as rows (fraction, jitter, least trail, codes used).

        Every run takes the same noise: fm_track, the oscillator's frequency noise of each
        period in Hz, and the seeded pump, comparator and reference draws.
        """
        rows = []
        periods = JITTER_WARM_UP + JITTER_PERIODS
        for fraction in fractions:
            model = self.loop(n, seed=seed, charge_noise_v=charge_noise_v, comparator_noise_v=comparator_noise_v,
                              fraction=fraction, fm_track=fm_track)
            if reference_jitter_s:
                draws = np.random.default_rng(seed + 1000).normal(0.0, reference_jitter_s, periods + 1)
                model.reference_offsets = dict(enumerate(draws))
            record = model.run(periods)
            jitter = loop_model.record_jitter(record, model.point.n, self.f_ref, JITTER_WARM_UP, JITTER_BAND)
            codes = np.unique(record.code[JITTER_WARM_UP:])
            rows.append((fraction, jitter, min(record.trail[JITTER_WARM_UP:]), codes))
        return rows

    def jitter(self, n=24.0, f=None):
        """rms jitter in seconds by source and in total over 10 kHz-125 MHz, and the PSDs."""
        f = np.logspace(np.log10(JITTER_BAND[0]), np.log10(JITTER_BAND[1]), 3000) if f is None else f
        point = self.linear_point(n)
        parts = linear.psd_by_source(point, self.sources, f)
        total = sum(parts.values())
        jitter = {name: linear.jitter_seconds(point, psd, f) for name, psd in parts.items()}
        jitter["total"] = linear.jitter_seconds(point, total, f)
        return jitter, f, parts
