import argparse
import sys
from dataclasses import dataclass

import numpy as np

from .waves import WaveError, crossings, load

SLIP_TRAIL_PS = -1.0e6  # min trail printed when pairing fails
ADC_LEVELS = 19


# EDGES AND PHASE

def _edges(values, what, least=1):
    edges = np.asarray(values, dtype=float)
    if edges.ndim != 1:
        raise ValueError(f"{what}: expected a 1-D array of edge times")
    if len(edges) < least:
        raise ValueError(f"{what}: {len(edges)} edges, at least {least} needed")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{what}: non-finite edge time")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{what}: edge times not strictly increasing")
    return edges


def cycle_phase(dco_edges, times):
    """Oscillator phase in cycles at the given times, 0 at the first edge.

    Linear between edges; before the first or after the last edge the nearest
    period is extended.
    """
    edges = _edges(dco_edges, "DCO edges", least=2)
    times = np.asarray(times, dtype=float)
    phase = np.interp(times, edges, np.arange(len(edges), dtype=float))
    early = times < edges[0]
    late = times > edges[-1]
    phase[early] = (times[early] - edges[0]) / (edges[1] - edges[0])
    phase[late] = len(edges) - 1 + (times[late] - edges[-1]) / (edges[-1] - edges[-2])
    return phase


def phase_lead(ref_edges, dco_edges, n_target):
    """Oscillator phase ahead of N times the reference, in seconds, at each reference edge.

    p[n] = (phase(t_n) - phase(t_0) - N n) / (N f_ref), zero at the first edge.
    Counting reference edges by index keeps a reference phase step in p, as a
    step of p by the amount the reference moved later.
    """
    ref = _edges(ref_edges, "reference edges", least=2)
    f_ref = 1.0 / np.median(np.diff(ref))
    phase = cycle_phase(dco_edges, ref)
    cycles = phase - phase[0] - n_target * np.arange(len(ref))
    return cycles / (n_target * f_ref)


# FIGURES

def freq_err_ppm(ref_edges, dco_edges, n_target, last=64):
    """Mean output frequency error over the last `last` reference cycles, in ppm.

    The window runs from reference edge t[-last-1] to t[-1]. f_ref is the mean
    reference frequency over it, last / (t[-1] - t[-last-1]), and the output
    frequency is the DCO cycles elapsed in it (whole edges between the ends
    plus the fraction at each end, interpolated between edge times) over the
    same span. The error is f_out / (n_target f_ref) - 1, signed.
    """
    ref = _edges(ref_edges, "reference edges")
    if len(ref) < last + 1:
        raise ValueError(f"{len(ref)} reference edges, {last + 1} needed for {last} cycles")
    start, end = ref[-last - 1], ref[-1]
    dco = _edges(dco_edges, "DCO edges")
    if not np.any((dco >= start) & (dco <= end)):
        raise ValueError("no DCO edge in the measurement window")
    phase = cycle_phase(dco, [start, end])
    return float((phase[1] - phase[0]) / (n_target * last) - 1.0) * 1e6


def window_errors_ppm(ref_edges, dco_edges, n_target, last=64, window=16):
    """Mean output frequency error of each consecutive window over the last `last` cycles, in ppm.

    The windows tile the span of freq_err_ppm, oldest first, and each is measured as
    freq_err_ppm measures the whole, so their mean is that figure.
    """
    if window <= 0 or last % window:
        raise ValueError(f"{last} cycles do not split into windows of {window}")
    ref = _edges(ref_edges, "reference edges")
    if len(ref) < last + 1:
        raise ValueError(f"{len(ref)} reference edges, {last + 1} needed for {last} cycles")
    bounds = ref[len(ref) - last - 1::window]
    dco = _edges(dco_edges, "DCO edges", least=2)
    if dco[0] > bounds[0] or dco[-1] < bounds[-1]:
        raise ValueError("the DCO edges do not cover the measurement window")
    phase = cycle_phase(dco, bounds)
    return [float(cycles / (n_target * window) - 1.0) * 1e6 for cycles in np.diff(phase)]


def worst_window_ppm(ref_edges, dco_edges, n_target, last=64, window=16):
    """Largest magnitude of the windows' mean frequency errors, in ppm (see window_errors_ppm)."""
    return max(abs(error) for error in window_errors_ppm(ref_edges, dco_edges, n_target, last, window))


def lock_figures(t, lock, vdd, ref_edges, first_edge):
    """(reference cycle at which LOCK first rises, 1 if it then holds to the end else 0).

    Cycles count the reference edges from first_edge, which is cycle 0; the rise is given
    the cycle of the last reference edge at or before it, since LOCK leaves a flip-flop
    on that edge. A LOCK that never rises gives (-1, 0).
    """
    ref = _edges(ref_edges, "reference edges")
    t = np.asarray(t, dtype=float)
    lock = np.asarray(lock, dtype=float)
    if t.shape != lock.shape or len(t) < 2 or not np.all(np.isfinite(lock)):
        raise ValueError("time and LOCK must be equal finite arrays of at least two samples")
    rises = crossings(t, lock, vdd / 2, "rise")
    falls = crossings(t, lock, vdd / 2, "fall")
    rises = rises[rises >= first_edge]
    if len(rises) == 0:
        if lock[-1] > vdd / 2:
            raise ValueError("LOCK is high before the first counted edge")
        return -1, 0
    counted = ref[(ref >= first_edge) & (ref <= rises[0])]
    if len(counted) == 0:
        raise ValueError("LOCK rose before the first counted reference edge")
    held = int(not np.any(falls > rises[0]) and lock[-1] > vdd / 2)
    return len(counted) - 1, held


@dataclass
class Trails:
    reference: np.ndarray  # reference edge of each paired period
    trail: np.ndarray      # its divider edge minus it, s
    slips: int             # periods with no divider edge
    extra: int             # divider edges after the first in a period

    @property
    def min_trail_ps(self):
        """Least trail in ps, or SLIP_TRAIL_PS when any period failed to pair."""
        if self.slips or self.extra:
            return SLIP_TRAIL_PS
        if len(self.trail) == 0:
            raise ValueError("no reference period in the window")
        return float(self.trail.min() * 1e12)


def trails(ref_edges, div_edges, start=-np.inf, stop=np.inf):
    """Pair each reference period with its divider edge.

    Period n is [t_n, t_n+1) for reference edges t_n with start <= t_n <= stop
    that have a following reference edge. Its divider edge is the first
    divider edge in it, and its trail that edge minus t_n. A period with no
    divider edge is a slip: the divider edge came before its reference edge,
    or the divider lost a cycle. Further divider edges in one period are
    counted as extra; an early divider edge usually shows as one extra edge and
    one slip. Divider edges before the first reference edge are not judged.
    """
    ref = _edges(ref_edges, "reference edges", least=2)
    div = _edges(div_edges, "divider edges")
    index = np.flatnonzero((ref[:-1] >= start) & (ref[:-1] <= stop))
    first = np.searchsorted(div, ref[index], side="left")
    after = np.searchsorted(div, ref[index + 1], side="left")
    found = after - first
    paired = found > 0
    return Trails(
        reference=ref[index][paired],
        trail=div[first[paired]] - ref[index][paired],
        slips=int(np.sum(~paired)),
        extra=int(np.sum(found[paired] - 1)),
    )


def min_trail_ps(ref_edges, div_edges, start=-np.inf, stop=np.inf):
    return trails(ref_edges, div_edges, start, stop).min_trail_ps


def counts(dco_edges, div_edges, delay, guard=1e-12):
    """DCO rising edges in each divider period, one count per pair of divider edges.

    A divider edge follows the DCO edge that causes it by the divider's delay,
    about 20 to 60 ps. Period k counts the DCO edges in
    (div[k] - delay, div[k+1] - delay], so the causing edge closes the period
    it ends. Any delay between (actual delay - one DCO period) and the actual
    delay gives the same counts; a value somewhat below the least actual delay
    keeps the boundaries clear of the edges. A DCO edge within `guard` of a
    boundary fails, as its period would then be decided by rounding.
    """
    dco = _edges(dco_edges, "DCO edges")
    div = _edges(div_edges, "divider edges", least=2)
    bounds = div - delay
    nearest = np.clip(np.searchsorted(dco, bounds), 1, len(dco) - 1) if len(dco) > 1 else None
    if nearest is not None:
        distance = np.minimum(np.abs(dco[nearest] - bounds), np.abs(dco[nearest - 1] - bounds))
    else:
        distance = np.abs(dco[0] - bounds)
    if np.any(distance < guard):
        raise ValueError("DCO edge within the guard of a period boundary: choose another delay")
    return np.diff(np.searchsorted(dco, bounds, side="right"))


def thermometer_counts(t, therm_waves, sample_times, vdd):
    """Count c of the 19 latch outputs above vdd / 2 just before each sample time.

    Each output is read at the last stored sample strictly before the sample
    time. c is the count of high outputs, so a bubble does not stop it.
    """
    t = np.asarray(t, dtype=float)
    waves = np.asarray(therm_waves, dtype=float)
    if waves.shape != (ADC_LEVELS, len(t)):
        raise ValueError(f"expected {ADC_LEVELS} waves of {len(t)} samples, got {waves.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(waves))):
        raise ValueError("non-finite value in the latch outputs")
    samples = np.asarray(sample_times, dtype=float)
    if np.any(samples <= t[0]) or np.any(samples > t[-1]):
        raise ValueError("sample time outside the stored waveform")
    index = np.searchsorted(t, samples, side="left") - 1
    return np.sum(waves[:, index] > vdd / 2, axis=0)


def adc_codes(t, therm_waves, sample_times, vdd):
    """Code y = floor((c - 8) / 4), -2..2, from the thermometer count c at each sample time."""
    return np.floor_divide(thermometer_counts(t, therm_waves, sample_times, vdd) - 8, 4)


def expected_counts(codes_y, nint):
    """Nint - (2 y[n] - y[n-1]) for n = 1 .. len(codes_y) - 1."""
    y = np.asarray(codes_y, dtype=int)
    return nint - (2 * y[1:] - y[:-1])


def count_err(period_counts, codes_y, nint):
    """Number of divider periods whose DCO count differs from Nint - (2 y[n] - y[n-1]).

    The arrays are aligned index by index: period_counts[n] is the count of
    the divider period that begins at divider edge n, and codes_y[n] is the
    code that the ADC sampled after that same edge (CKADC fires from it), which
    sets the modulus of that period. Period 0 has no y[-1] and only supplies
    it, so periods 1 .. len - 1 are checked.
    """
    period_counts = np.asarray(period_counts, dtype=int)
    codes_y = np.asarray(codes_y, dtype=int)
    if period_counts.shape != codes_y.shape or len(codes_y) < 2:
        raise ValueError("counts and codes must be equal 1-D arrays of at least two periods")
    return int(np.sum(period_counts[1:] != expected_counts(codes_y, nint)))


def correction_pct(phase_before, phase_after):
    """Share of a planted phase offset removed, in percent.

    100 (before - after) / before: positive when the phase moved toward zero,
    100 when it was removed, over 100 on overshoot, negative when it grew.
    """
    if phase_before == 0 or not np.isfinite(phase_before) or not np.isfinite(phase_after):
        raise ValueError("planted phase must be finite and non-zero")
    return float(100.0 * (phase_before - phase_after) / phase_before)


def paired_correction_pct(late_before, late_after, early_before, early_after):
    """Share of a planted phase step removed, in percent, from two runs stepped either way.

    The step is half the difference of the two phase errors at the stepped edge, and
    what is left of it is half their difference later. Whatever moves both runs
    alike, such as a preset's frequency error, cancels.
    """
    return correction_pct((late_before - early_before) / 2, (late_after - early_after) / 2)


def paired_drift(late_before, late_after, early_before, early_after):
    """Mean phase movement of the two stepped runs, which the loop's answer to the step leaves out."""
    values = [late_before, late_after, early_before, early_after]
    if not all(np.isfinite(values)):
        raise ValueError("phase errors must be finite")
    return float((late_after + early_after) / 2 - (late_before + early_before) / 2)


# START OF A STEPPED PAIR

def window_frequency(dco_edges, start, stop, least=8):
    """Mean oscillator frequency over the whole periods between start and stop, in Hz."""
    edges = _edges(dco_edges, "DCO edges", least=2)
    if not (np.isfinite(start) and np.isfinite(stop) and stop > start):
        raise ValueError(f"no window from {start} to {stop}")
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < least + 1:
        raise ValueError(f"{max(len(inside) - 1, 0)} whole periods in the window, {least} needed")
    return float((len(inside) - 1) / (inside[-1] - inside[0]))


def preset_error(frequency, target, step_hz):
    """(fine codes, ppm) by which the oscillator at its preset runs fast of the target.

    Positive when it is fast, so that a preset that many codes higher (more capacitance)
    would meet the target; step_hz is the fine step at the preset.
    """
    values = [frequency, target, step_hz]
    if not all(np.isfinite(values)) or target <= 0 or step_hz <= 0 or frequency <= 0:
        raise ValueError(f"frequency {frequency}, target {target} and fine step {step_hz} must be positive")
    error = frequency - target
    return float(error / step_hz), float(1e6 * error / target)


def start_kick_cycles(late, early, preset_ppm, n_target, cycles):
    """Common phase movement of a stepped pair over cycles reference cycles, less the preset's share.

    late and early are the two runs' phase errors in cycles at the reference edges from
    the step on. Their mean holds what moves both runs: the preset's frequency error,
    which alone would add preset_ppm of N cycles a reference cycle, and what the FDC's
    first periods and the loop's answer to them add, which is returned.
    """
    late, early = np.asarray(late, dtype=float), np.asarray(early, dtype=float)
    if late.ndim != 1 or early.ndim != 1 or cycles < 1 or min(len(late), len(early)) < cycles + 1:
        raise ValueError(f"phase errors at {cycles + 1} reference edges needed from each run")
    if not np.isfinite(preset_ppm) or not n_target > 0:
        raise ValueError(f"preset error {preset_ppm} ppm and N {n_target} must be finite, N positive")
    drift = paired_drift(late[0], late[cycles], early[0], early[cycles])
    return float(drift - preset_ppm * 1e-6 * n_target * cycles)


def start_kick_ppm(late, early, preset_ppm, n_target, cycles=2):
    """The pair's common frequency over its first cycles reference cycles from the step, less the preset's, in ppm."""
    return 1e6 * start_kick_cycles(late, early, preset_ppm, n_target, cycles) / (n_target * cycles)


@dataclass
class OffsetStats:
    mean: float
    sigma: float    # sample, ddof = 1
    max_abs: float


def offset_stats(offsets):
    values = np.asarray(offsets, dtype=float).ravel()
    if len(values) < 2:
        raise ValueError(f"{len(values)} offsets, at least two needed")
    if not np.all(np.isfinite(values)):
        raise ValueError("non-finite offset")
    return OffsetStats(float(values.mean()), float(values.std(ddof=1)),
                       float(np.abs(values).max()))


def vc_min_max(t, vc, t0, t1):
    """Least and greatest of vc over [t0, t1], the ends interpolated."""
    t = np.asarray(t, dtype=float)
    vc = np.asarray(vc, dtype=float)
    if t.shape != vc.shape or len(t) < 2:
        raise ValueError("time and vc must be equal arrays of at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(vc))):
        raise ValueError("non-finite value in vc")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"window [{t0}, {t1}] not inside the data [{t[0]}, {t[-1]}]")
    inside = vc[(t > t0) & (t < t1)]
    values = np.concatenate([inside, np.interp([t0, t1], t, vc)])
    return float(values.min()), float(values.max())


def pulse_cycles(t, wave, vdd, dco_edges, start):
    """Width of each complete pulse of a waveform that rises after `start`, in DCO cycles.

    Edges are taken at vdd/2. A pulse still high at the end of the waveform is left
    out; no complete pulse at all fails.
    """
    rises = crossings(t, wave, vdd / 2, "rise")
    falls = crossings(t, wave, vdd / 2, "fall")
    widths = []
    for rise in rises[rises > start]:
        after = falls[falls > rise]
        if len(after) == 0:
            break
        widths.append(after[0] - rise)
    if not widths:
        raise ValueError("no complete pulse after the start")
    rises = rises[rises > start][: len(widths)]
    phase = cycle_phase(dco_edges, np.concatenate([rises, rises + np.asarray(widths)]))
    return phase[len(widths):] - phase[: len(widths)]


def dn_drop_gain(t, vc, ckadc, dn, delta, vdd, start, m_cycles=6, settle=150e-12, lead=10e-12):
    """FDC gain k of each period from the VC drop across its DN pulse: drop / (M delta).

    VC is read lead before the comparator clock rises (UP is over by then) and settle after
    DN falls, and nothing else moves VC in between, so the drop is the sink's charge over
    M oscillator periods. delta is the ladder's coarse step at each time point.
    """
    t = np.asarray(t, dtype=float)
    vc, ckadc, dn, delta = (np.asarray(x, dtype=float) for x in (vc, ckadc, dn, delta))
    if not (t.shape == vc.shape == ckadc.shape == dn.shape == delta.shape) or t.ndim != 1:
        raise ValueError("t, VC, CKADC, DN and delta must be equal 1-D arrays")
    clock = crossings(t, ckadc, vdd / 2, "rise")
    rises = crossings(t, dn, vdd / 2, "rise")
    falls = crossings(t, dn, vdd / 2, "fall")
    gains = []
    for rise in rises[rises > start]:
        before = clock[clock < rise]
        after = falls[falls > rise]
        if len(before) == 0 or len(after) == 0 or after[0] + settle > t[-1]:
            continue
        read_before, read_after = before[-1] - lead, after[0] + settle
        if read_before < start:
            continue
        drop = np.interp(read_before, t, vc) - np.interp(read_after, t, vc)
        step = np.interp(rise, t, delta)
        if not step > 0:
            raise ValueError(f"no ladder step at {rise * 1e9:.3f} ns")
        gains.append(drop / (m_cycles * step))
    if not gains:
        raise ValueError("no complete DN pulse after the start")
    return np.asarray(gains)


def tau_ns(times, values, floor):
    """Time constant in ns of a decaying error sequence.

    A least-squares line through log|error| against time, over the leading
    points down to the first one at or below the noise floor (same unit as
    the values). Fewer than four such points, or no decay, fails.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.ndim != 1:
        raise ValueError("times and values must be equal 1-D arrays")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ValueError("non-finite value in the error sequence")
    if floor <= 0:
        raise ValueError("noise floor must be positive")
    magnitude = np.abs(values)
    below = np.flatnonzero(magnitude <= floor)
    end = below[0] if len(below) else len(values)
    if end < 4:
        raise ValueError(f"{end} points above the noise floor, at least four needed")
    slope = np.polyfit(times[:end], np.log(magnitude[:end]), 1)[0]
    if slope >= 0:
        raise ValueError("error sequence does not decay")
    return float(-1e9 / slope)


# COMMAND LINE

LOOP_SIGNALS = ["ref", "div", "dco", "vc"]
LOCK10_SIGNALS = LOOP_SIGNALS + [f"q{j}" for j in range(ADC_LEVELS)]


def _print(name, value):
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def _rising(waves, name, vdd):
    edges = crossings(waves["time"], waves[name], vdd / 2, "rise")
    if len(edges) == 0:
        raise WaveError(f"no rising edge on {name}")
    return edges


def run_loop(arguments):
    waves = load(arguments.file, LOOP_SIGNALS)
    time = waves["time"]
    ref, div, dco = (_rising(waves, name, arguments.vdd) for name in ("ref", "div", "dco"))
    start = ref[0] if arguments.start is None else arguments.start

    _print("freq_err_ppm", freq_err_ppm(ref, dco, arguments.n, arguments.last))
    pairing = trails(ref, div, start=start)
    _print("min_trail_ps", pairing.min_trail_ps)
    _print("slips", pairing.slips)
    _print("extra_divider_edges", pairing.extra)
    low, high = vc_min_max(time, waves["vc"], max(start, time[0]), time[-1])
    _print("vc_min_v", low)
    _print("vc_max_v", high)

    if arguments.step_at is not None:
        lead = phase_lead(ref, dco, arguments.n)
        if len(ref) < arguments.last + 1:
            raise ValueError("too few reference edges for the settled phase")
        settled = lead[-arguments.last:].mean()
        after = ref > arguments.step_at
        _print("tau_ns", tau_ns(ref[after], lead[after] - settled, arguments.floor_ps * 1e-12))


def run_lock10(arguments):
    waves = load(arguments.file, LOCK10_SIGNALS)
    time = waves["time"]
    ref, div, dco = (_rising(waves, name, arguments.vdd) for name in ("ref", "div", "dco"))
    cycles = arguments.cycles
    if len(ref) < cycles + 1:
        raise ValueError(f"{len(ref)} reference edges, {cycles + 1} needed")
    ref = ref[:cycles + 1]

    pairing = trails(ref, div)
    _print("min_trail_ps", pairing.min_trail_ps)
    _print("slips", pairing.slips)
    _print("extra_divider_edges", pairing.extra)

    # periods from divider edges in the window, closed by the next edge
    inside = np.flatnonzero((div >= ref[0]) & (div < ref[-1]))
    if len(inside) < 2:
        raise ValueError("fewer than two divider edges in the window")
    edges = div[inside[0]:min(inside[-1] + 2, len(div))]
    period_counts = counts(dco, edges, arguments.delay_ps * 1e-12)
    therm = np.array([waves[f"q{j}"] for j in range(ADC_LEVELS)])
    codes_y = adc_codes(time, therm, edges[1:], arguments.vdd)
    _print("count_err", count_err(period_counts, codes_y, arguments.nint))
    _print("count_periods", len(period_counts) - 1)

    planted = arguments.planted_ps * 1e-12
    lead = phase_lead(ref, dco, arguments.nint + arguments.alpha)
    _print("correction_pct", correction_pct(planted, planted + lead[-1]))
    low, high = vc_min_max(time, waves["vc"], ref[0], ref[-1])
    _print("vc_min_v", low)
    _print("vc_max_v", high)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m bench.post.loopmeas",
        description="Loop figures from an ngspice wrdata or ascii raw file, "
                    "printed as 'name = number'. Times in seconds unless named.")
    modes = parser.add_subparsers(dest="mode", required=True)

    loop = modes.add_parser("loop", help="closed-loop run; vectors in order: "
                            + " ".join(LOOP_SIGNALS))
    loop.add_argument("file")
    loop.add_argument("--vdd", type=float, required=True, help="supply, V; edges at vdd/2")
    loop.add_argument("--n", type=float, required=True, help="target ratio N, e.g. 20.25")
    loop.add_argument("--last", type=int, default=64, help="reference cycles for the frequency")
    loop.add_argument("--from", dest="start", type=float,
                      help="start of the trail and VC window (default: first reference edge)")
    loop.add_argument("--step-at", type=float,
                      help="time of a reference phase step; prints tau_ns of the phase error")
    loop.add_argument("--floor-ps", type=float, default=1.0,
                      help="noise floor of the phase error for tau_ns")
    loop.set_defaults(run=run_loop)

    lock10 = modes.add_parser("lock10", help="short run started in lock; vectors in order: "
                              + " ".join(LOCK10_SIGNALS))
    lock10.add_argument("file")
    lock10.add_argument("--vdd", type=float, required=True, help="supply, V; edges at vdd/2")
    lock10.add_argument("--nint", type=int, required=True)
    lock10.add_argument("--alpha", type=float, required=True)
    lock10.add_argument("--delay-ps", type=float, required=True,
                        help="shift of the count boundaries before each divider edge, "
                             "a little below the divider's least delay from its DCO edge")
    lock10.add_argument("--planted-ps", type=float, required=True,
                        help="planted offset; positive when the reference edges come later "
                             "than in lock, so that the DCO leads")
    lock10.add_argument("--cycles", type=int, default=10,
                        help="reference cycles judged; the first divider period in them "
                             "only supplies y[n-1] to the count check")
    lock10.set_defaults(run=run_lock10)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (OSError, ValueError) as error:
        print(f"loopmeas: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
