import math

import numpy as np

from model import loop as loop_model

F_REF = 250e6
STEP_EDGE = 2  # first reference edge of the settling run that carries the step
# The settling run releases its divider at reference edge 0 and the first divider period
# lasts Nint + M cycles, so the FDC starts M cycles after edge 1. The model's edge 0 is the
# run's edge 1.
MODEL_STEP_EDGE = STEP_EDGE - 1
AFTER = 150    # reference edges from the step on
SETTLED_EDGES = 16  # last edges whose mean is the settled phase


def phase_error_tau(times, errors):
    """tau in seconds from reference-edge times and phase errors, the step at times[0].

    The phase error is in oscillator cycles at each reference edge from the first edge
    that carries the step. It settles to the phase at which the loop locks, which need
    not be the phase of the edge before the step, so tau is taken on the error less its
    settled value (the mean of the last SETTLED_EDGES edges): the time from the step's
    edge until that difference first falls to 1/e of its value there, interpolated
    linearly between edges. The same function serves the model and the transistor run,
    whose errors bench/loop.py's phase_error() gives in this form.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape or len(times) < SETTLED_EDGES + 3:
        raise ValueError(f"need matching times and phase errors, {SETTLED_EDGES + 3} or more edges")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(errors)) or np.any(np.diff(times) <= 0):
        raise ValueError("times must rise and every value must be finite")
    moving = errors - np.mean(errors[-SETTLED_EDGES:])
    if moving[0] == 0:
        raise ValueError("no phase error at the step")
    ratio = moving / moving[0]
    target = 1 / math.e
    below = np.flatnonzero(ratio <= target)
    if len(below) == 0:
        raise ValueError("the phase error never falls to 1/e of its step")
    i = below[0]
    share = (ratio[i - 1] - target) / (ratio[i - 1] - ratio[i])
    return float(times[i - 1] + share * (times[i] - times[i - 1]) - times[0])


def model_tau(nint, alpha, kdco_hz, kp, ki, k, **start):
    """tau of the model for the settling run's start and step, in seconds (see model_phase_error)."""
    return phase_error_tau(*model_phase_error(nint, alpha, kdco_hz, kp, ki, k, **start))


def model_phase_error(nint, alpha, kdco_hz, kp, ki, k, step_ps=100.0, preset_error_hz=0.0, warm_up=0,
                      f_ref=F_REF, taps=None, div_delay=100e-12, after=AFTER, first_trail=None):
    """(times, phase errors in cycles) of the model from the step's edge on, for the settling run's start.

    The run starts as the settling run does: FDC on at its first divider edge, the filter
    from reset, the fine code at its preset and the oscillator preset_error_hz off the
    target. Every reference edge from the run's edge STEP_EDGE on is late by step_ps. warm_up
    reference periods ahead of that start the step from lock instead. alpha is in cycles
    (rounded to the logic's 1/256) and kdco_hz is the fine step in Hz per LSB. The phase
    error is counted, as in the settling run, from the last reference edge before the step.

    first_trail puts the first divider edge that many oscillator cycles after its reference
    edge, as measured in the run, instead of M; after is the number of reference edges
    from the step on, which must be the run's so that both settle over the same edges.
    """
    if first_trail is not None and not (math.isfinite(first_trail) and 0 < first_trail < nint):
        raise ValueError(f"first trail {first_trail} cycles is not inside a divider period")
    if after < SETTLED_EDGES + 3:
        raise ValueError(f"need {SETTLED_EDGES + 3} or more edges from the step, got {after}")
    alpha_code = int(round(alpha * 256))
    n = nint + alpha_code / 256
    f_out = n * f_ref
    point = loop_model.Point(nint, alpha_code, kp, ki, fine_preset=32)
    oscillator = loop_model.Oscillator(f_zero=f_out + preset_error_hz + 32 * kdco_hz, kdco_hz=kdco_hz)
    model = loop_model.Loop(f_ref, point, oscillator, loop_model.Pump.ideal(k, f_out), taps=taps,
                            div_delay=div_delay)
    if first_trail is not None:
        if warm_up:
            raise ValueError("a measured first trail belongs to the run's own start, not to a warm-up")
        model.div_phase = first_trail - model.f * div_delay
    first = warm_up + MODEL_STEP_EDGE
    model.reference_offsets = {index: step_ps * 1e-12 for index in range(first, first + after)}
    record = model.run(first + after)
    errors = loop_model.phase_error_cycles(record, n, first - 1)
    times = np.asarray(record.t[first - 1:])
    return times[1:], errors[1:]
