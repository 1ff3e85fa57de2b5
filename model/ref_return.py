import copy

import numpy as np

from model import cold_start, logic
from model import loop as loop_model

RETURN_N = (16.1, 23.9)
RETURN_PHASES = np.arange(16) / 16
LOCK_WARM_UP = 600     # periods to lock before the reference stops
AFTER = 400            # periods after the reference returns
SETTLED_OFF = 4.0      # fine codes between the preset and the settled code, held by the integrator
SETTLE_WINDOW = 32


def locked_loop(corner_model, n, warm_up=LOCK_WARM_UP, settled_off=SETTLED_OFF):
    """The per-period loop at n run until it has held lock, settled settled_off fine codes from
    its preset; ValueError if it never locks."""
    model = corner_model.loop(n, fraction=settled_off)
    model.run(warm_up)
    if not model.lock_detector.lock:
        raise ValueError(f"the loop at N = {n} did not lock in {warm_up} periods")
    return model


def restart(corner_model, locked, return_phase, after=AFTER):
    """The loop after the reference has stopped and returned, as the logic restarts it.

    The oscillator keeps the codes it had: band, fine code and integrator stay, the phase
    accumulator is cleared, and the filter holds for the reference edges of the report and
    RERUN_CYCLES. The divider is then released on a reference edge, return_phase of an
    oscillator cycle before the oscillator's next edge, with VC released from VMID at the
    first divider edge, as at a cold start.
    """
    if not 0.0 <= return_phase < 1.0:
        raise ValueError(f"return phase {return_phase} outside one oscillator cycle")
    model = cold_start.ColdStart(corner_model.f_ref, locked.point, copy.deepcopy(locked.oscillator),
                                 corner_model.pump_at(locked.point.n), taps=corner_model.taps(),
                                 div_delay=corner_model.div_delay, start_phase=return_phase)
    model.filter = copy.deepcopy(locked.filter)
    for _ in range(1 + logic.RERUN_CYCLES):
        model.filter.step(0, 0, 0, run=False, hold=True)
    model.band = model.filter.band
    model.restarting = True
    model.gate.settle, model.gate.written = logic.LOCK_CYCLES, True
    model.f = model.oscillator.frequency(model.filter.code)
    codes = []
    first_lock = None
    for index in range(after):
        model.run(1)
        codes.append(model.filter.level)
        if first_lock is None and model.lock_detector.lock:
            first_lock = index + 1
    errors = loop_model.frequency_error_ppm(model.record, locked.point.n, corner_model.f_ref)
    return {"lock_periods": first_lock, "band_steps": model.record.band_steps,
            "rail_periods": sum(1 for level in codes if level <= 0 or level >= logic.FINE_MAX << logic.FINE_FRAC),
            "wraps": model.record.wraps, "min_trail_s": float(min(model.record.trail[1:])),
            "settle_s": loop_model.settle_time(errors, 1 / corner_model.f_ref, window=SETTLE_WINDOW)}


def study(corner_model, n_values=RETURN_N, phases=RETURN_PHASES, after=AFTER):
    """Worst case of the reference's return over N and the return phase: slowest lock
    (periods, None if any run never locks again), band steps, periods with the PI output
    at a rail, PD wraps, least trail (s) and slowest settling to 200 ppm (s, None if any
    run never settles)."""
    worst = {"runs": 0, "lock_periods": 0, "band_steps": 0, "rail_periods": 0, "wraps": 0,
             "min_trail_s": np.inf, "settle_s": 0.0}
    for n in n_values:
        locked = locked_loop(corner_model, n)
        for phase in phases:
            found = restart(corner_model, locked, phase, after)
            worst["runs"] += 1
            for key in ("band_steps", "rail_periods", "wraps"):
                worst[key] += found[key]
            worst["min_trail_s"] = min(worst["min_trail_s"], found["min_trail_s"])
            for key in ("lock_periods", "settle_s"):
                worst[key] = None if found[key] is None or worst[key] is None else max(worst[key], found[key])
    return worst
