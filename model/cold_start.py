import numpy as np

from model import loop as loop_model

# DR-5's case: ff near 4.1 GHz with alpha at either end of its range
COLD_N = (16.45, 16.55)
START_PHASES = np.arange(16) / 16
PRESET_CODES = (-2, 0, 2)   # fine codes between the preset and the settled code
COLD_PERIODS = 300          # 1.2 us
SETTLE_WINDOW = 32


class ColdStart(loop_model.Loop):
    """The loop from FDC-on as the sequencer starts it.

    PRE holds VC at VMID until the first divider edge, which the divider makes
    Nint + M oscillator cycles after its release on reference edge 0. The release
    waits for the oscillator's next edge, so the start phase (0..1 cycle) moves that
    first edge and with it every later one.
    """

    def __init__(self, *args, start_phase=0.0, **kwargs):
        super().__init__(*args, **kwargs)
        if not 0.0 <= start_phase < 1.0:
            raise ValueError(f"start phase {start_phase} outside one oscillator cycle")
        self.vc = self.pump.centre()
        self.div_phase = (1.0 - start_phase) % 1.0 + self.point.nint + loop_model.M_CYCLES
        self.first_trail = None

    def divider_edge(self, tau):
        if self.n_edge == 0:
            # PRE releases VC at this edge: no UP charge reaches the first sample
            self.first_trail = tau - self.last_ref
            self.vc = self.pump.centre()
            self.up_since = tau
        super().divider_edge(tau)


def run_one(corner_model, n, start_phase, preset_codes, periods=COLD_PERIODS):
    """One cold start; (record, point) with the preset preset_codes fine codes off."""
    point = corner_model.point(n)
    f = point.n * corner_model.f_ref
    oscillator = corner_model.oscillator(n, preset_codes * corner_model.kdco(f))
    model = ColdStart(corner_model.f_ref, point, oscillator, corner_model.pump_at(n), taps=corner_model.taps(),
                      div_delay=corner_model.div_delay, start_phase=start_phase)
    record = model.run(periods)
    return record, model


def study(corner_model, n_values=COLD_N, phases=START_PHASES, presets=PRESET_CODES, periods=COLD_PERIODS):
    """Worst case over start phases, alpha and preset: PD wraps, least trail after the
    first edge (s), end codes, and the slowest settling to 200 ppm (s, None if any run
    never settles)."""
    wraps, clipped, least_trail, slowest, runs = 0, 0, np.inf, 0.0, 0
    for n in n_values:
        for phase in phases:
            for preset in presets:
                record, model = run_one(corner_model, n, phase, preset, periods)
                runs += 1
                wraps += record.wraps
                clipped = max(clipped, record.clipped)
                if len(record.trail) < 2:
                    raise ValueError(f"cold start at N = {n}, phase {phase} made fewer than two divider edges")
                least_trail = min(least_trail, min(record.trail[1:]))
                errors = loop_model.frequency_error_ppm(record, model.point.n, corner_model.f_ref)
                settle = loop_model.settle_time(errors, 1 / corner_model.f_ref, window=SETTLE_WINDOW)
                slowest = None if settle is None or slowest is None else max(slowest, settle)
    return {"runs": runs, "wraps": wraps, "clipped_max": clipped, "min_trail_s": float(least_trail),
            "settle_s": slowest}
