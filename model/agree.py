import math

import numpy as np
from scipy.optimize import curve_fit

from model import loop as loop_model

F_REF = 250e6
STEP_EDGE = 2  # first reference edge of the settling run that carries the step
# The settling run releases its divider at reference edge 0 and the first divider period
# lasts Nint + M cycles, so the FDC starts M cycles after edge 1. The model's edge 0 is the
# run's edge 1.
MODEL_STEP_EDGE = STEP_EDGE - 1
FIT_EDGES = 30  # reference edges from the step on that the time constant is fitted over


def decay_fit(times, values):
    """(tau, its standard error) in seconds of values = A exp(-(t - times[0]) / tau).

    Least squares over every point, with the settled value held at 0, since the values
    are half the difference of two runs stepped either way and whatever moves both
    alike has cancelled. The standard error comes from the fit's covariance scaled by
    its residual. A sequence that does not decay fails.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or len(times) < 4:
        raise ValueError("need matching times and values, four or more")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(values)) or np.any(np.diff(times) <= 0):
        raise ValueError("times must rise and every value must be finite")
    if values[0] == 0:
        raise ValueError("no error at the step")
    elapsed = times - times[0]
    span = elapsed[-1]

    def decay(t, amplitude, rate):
        return amplitude * np.exp(-rate * t)

    try:
        (amplitude, rate), covariance = curve_fit(decay, elapsed, values, p0=(values[0], 3 / span))
    except (RuntimeError, ValueError) as error:
        raise ValueError(f"the decay fit failed: {error}") from None
    if not rate > 0:
        raise ValueError("the error does not decay")
    sigma_rate = math.sqrt(covariance[1, 1]) if np.isfinite(covariance[1, 1]) else math.inf
    if not math.isfinite(sigma_rate):
        raise ValueError("the decay fit has no confidence")
    return 1 / rate, sigma_rate / rate ** 2


def model_phase_error(nint, alpha, kdco_hz, kp, ki, k, step_ps=100.0, preset_error_hz=0.0, warm_up=0,
                      f_ref=F_REF, taps=None, div_delay=100e-12, after=FIT_EDGES, first_trail=None, pump=None):
    """(times, phase errors in cycles) of the model from the step's edge on, for the settling run's start.

    The run starts as the settling run does: FDC on at its first divider edge, the filter
    from reset, the fine code at its preset and the oscillator preset_error_hz off the
    target. Every reference edge from the run's edge STEP_EDGE on is late by step_ps
    (early when negative). warm_up reference periods ahead of that start the step from
    lock instead. alpha is in cycles (rounded to the logic's 1/256) and kdco_hz is the
    fine step in Hz per LSB. The phase error is counted, as in the settling run, from
    the last reference edge before the step.

    first_trail puts the first divider edge that many oscillator cycles after its reference
    edge, as measured in the run, instead of M; after is the number of reference edges
    from the step on. pump is the measured pump (UP and DN over VC); without it the pump
    is ideal with FDC gain k.
    """
    if first_trail is not None and not (math.isfinite(first_trail) and 0 < first_trail < nint):
        raise ValueError(f"first trail {first_trail} cycles is not inside a divider period")
    if after < 4:
        raise ValueError(f"need four or more edges from the step, got {after}")
    alpha_code = int(round(alpha * 256))
    n = nint + alpha_code / 256
    f_out = n * f_ref
    point = loop_model.Point(nint, alpha_code, kp, ki, fine_preset=32)
    oscillator = loop_model.Oscillator(f_zero=f_out + preset_error_hz + 32 * kdco_hz, kdco_hz=kdco_hz)
    model = loop_model.Loop(f_ref, point, oscillator, pump or loop_model.Pump.ideal(k, f_out), taps=taps,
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


def model_pair(nint, alpha, kdco_hz, kp, ki, k, step_ps=100.0, **start):
    """(times, half the difference of the phase errors) of the model stepped by +step_ps and -step_ps.

    Both runs share every other input (see model_phase_error), as the settling run's pair does.
    """
    times, late = model_phase_error(nint, alpha, kdco_hz, kp, ki, k, step_ps=step_ps, **start)
    _times, early = model_phase_error(nint, alpha, kdco_hz, kp, ki, k, step_ps=-step_ps, **start)
    return times, (np.asarray(late) - np.asarray(early)) / 2


def measured_pump(vc, up, down, k, f_out, delta, v_low, c_int=328e-15):
    """The pump of the cp bench's table, scaled so that its sink at the window's centre gives FDC gain k.

    The shape over VC and the ratio of UP to DN stay as measured. C_int only sets the
    scale of both currents and cancels in the charge per Delta.
    """
    vc, up, down = (np.asarray(x, dtype=float) for x in (vc, up, down))
    centre = v_low + 2.5 * delta
    sink = float(np.interp(centre, vc, down))
    if not (k > 0 and sink > 0 and delta > 0):
        raise ValueError("k, Delta and the measured sink must be positive")
    scale = k * c_int * delta * f_out / sink
    return loop_model.Pump(vc, up * scale, down * scale, c_int, delta, v_low)


def pair_tau(nint, alpha, kdco_hz, kp, ki, k, **start):
    """(tau, its standard error) of the model's pair, in seconds (see model_pair and decay_fit)."""
    return decay_fit(*model_pair(nint, alpha, kdco_hz, kp, ki, k, **start))
