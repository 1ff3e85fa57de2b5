#!/usr/bin/env python3
"""One-shot bench: atc_div drives DIV and EARLYB and atc_adc loads CKADC, from 4 to 6 GHz."""

import argparse
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import loop as settling  # noqa: E402
from bench import signoff_env  # noqa: E402
from bench.post import waves  # noqa: E402

# The sign-off netlist holds the leaf cells only, so the parents are included.
PARENTS = [f'.include "{ROOT / "ip" / name}"' for name in ("atc_div.sp", "atc_adc.sp")]
OPTIONS = ".option method=trap chgtol=1e-16"
MAX_STEP = 2e-12
# At ff the 2 ps step stops on the clock driver's input with "timestep too small", as in
# the divider fit (doc/notes/div-fit-timestep.md), so that corner runs at 1.5 ps.
MAX_STEP_AT = {"ff": 1.5e-12}
EDGE = 10e-12
SOURCE_OHMS = 200
RUN_MINUTES = 19
M_CYCLES = 6

# SCHEDULE
# Each divider period is (base B, tail T, clock frequency). B is read at the divider
# edge that starts a period and T when its base ends, so both are set in the middle of
# a base, B for the next period. The clock moves to the next frequency at E11 of a
# period, after the down pulse, which leaves three cycles or more before the next edge.
FULL_PERIODS = [
    (7, 3, 4.0e9),    # release period
    (7, 3, 4.0e9),    # D = 10
    (7, 15, 4.0e9),   # D = 22, then 5 GHz
    (11, 3, 5.0e9),   # D = 14, then 6 GHz
    (15, 3, 6.0e9),   # D = 18
    (15, 15, 6.0e9),  # D = 30
]
RELEASE_CYCLES = 3      # clock cycles before RSTN rises
RELEASE_EXTRA = 6       # cycles from release to the first base count (div bench)
SWITCH_AT = 11
AFTER_CYCLES = 11       # after the last divider edge, for its down pulse
VMID = 0.42
# VIN about the middle tap, a level for each sample: two wide steps make comparator 9
# flip whatever its offset, so its latch delay is seen, then 1 mV either side
FULL_OVERDRIVES = [10e-3, -10e-3, 1e-3, -1e-3, 1e-3, -1e-3]

# The sign-off run keeps the cases that set the rows in the full sweep (make
# oneshot-sweep). Every row takes its worst at 6.0 GHz, but the slowest 1 mV decision
# and the longest latch delay depend on the samples before, on the modulus and on the
# clock they came at: the same -1 mV sample decided 0.8 ps sooner (tt) when the +1 mV
# sample before it was taken at 6.0 instead of 5.0 GHz. So the full sweep's last five
# samples are kept as they were, and only its first period is left out.
PERIODS = [FULL_PERIODS[0]] + FULL_PERIODS[2:]
OVERDRIVES = FULL_OVERDRIVES[1:]
SWEEPS = {"ci": (PERIODS, OVERDRIVES), "full": (FULL_PERIODS, FULL_OVERDRIVES)}
COMPARATOR = "xadc.xcomparator9"

# CKDCO WINDOW
# The settling run's own window (bench/loop.py): it opens in the low phase before the
# edge that ends a divider period (E0) and passes edges up to settling.window_after(H)
# after it, where H is DIV's high time. atc_div holds DIV high for the base count of the
# period that the edge starts, so H is that base here.
# The one-shot has no reset of its own. In the product CKDCO runs from the oscillator's
# start, while the divider is held, and that clears the one-shot within eight cycles, so
# the windowed run also passes the first START_CYCLES cycles.
START_CYCLES = 10


class MeasureError(ValueError):
    """A waveform in which an edge the bench needs is missing or out of order."""


# CLOCK AND CODES

def cycle_plan(periods=PERIODS, release_cycles=RELEASE_CYCLES, extra=RELEASE_EXTRA, after=AFTER_CYCLES):
    """Clock period of every cycle, the launching edge of each DIV edge and the code edges.

    The code edge of period n is in the middle of its base, where T for period n and B
    for period n + 1 are set.
    """
    launch = [release_cycles + extra + periods[0][0] + periods[0][1] - 1]
    for base, tail, _ in periods[1:]:
        launch.append(launch[-1] + base + tail)
    frequency = np.full(launch[-1] + after + 1, periods[0][2])
    code_edges = []
    for n, (base, tail, f) in enumerate(periods):
        start = launch[n - 1] if n else release_cycles + extra - 1
        code_edges.append(start + base // 2)
        if n + 1 < len(periods) and periods[n + 1][2] != f:
            if base + tail < SWITCH_AT + 3:
                raise ValueError(f"period {n} of {base + tail} cycles is too short to change the clock")
            frequency[start + SWITCH_AT:] = periods[n + 1][2]
    return 1 / frequency, launch, code_edges


def rising_edges(cycle_periods, start):
    return start + np.concatenate([[0.0], np.cumsum(cycle_periods)])


def clock_pwl(rises, cycle_periods, vdd, keep=None):
    """PWL points of a clock with the given rising edges; keep(k) False holds cycle k low."""
    points = [(0.0, 0.0)]
    for k, (t, period) in enumerate(zip(rises, cycle_periods)):
        if keep is not None and not keep(k):
            continue
        fall = t + period / 2
        points += [(t, 0.0), (t + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return points


def pwl_text(points):
    return " ".join(f"{t:.5e} {v:.6g}" for t, v in points)


def level_pwl(changes, vdd, invert=True):
    """PWL of a logic level that changes at given times; inverted for a gate driver."""
    points = []
    for t, value in changes:
        level = (0 if value else vdd) if invert else (vdd if value else 0)
        if points:
            points.append((t, points[-1][1]))
        points.append((t + (EDGE if points else 0.0), level))
    return points


# DECK

GATE = [".subckt oneshot_gate VDD VSS A Y pfins=3 nfins=3",
        "NP Y A VDD VDD pmos_rvt l=20n nfin={pfins}",
        "NN Y A VSS VSS nmos_rvt l=20n nfin={nfins}",
        "CY Y VSS {0.15f*wfac}",
        ".ends oneshot_gate"]

PROBES = ["CKDCO", "CKOS", "DIV", "EARLYB", "UP", "CKADC", "DN", "RSTN", "Q9",
          f"{COMPARATOR}.set", f"{COMPARATOR}.reset"]


def window_indices(rises, edges):
    """Index of the source edge that makes each given CKDCO edge (it lags by the drivers)."""
    indices = np.searchsorted(rises, np.asarray(edges, dtype=float)) - 1
    if np.any(indices < 0):
        raise ValueError("a window edge comes before the clock starts")
    return [int(k) for k in indices]


def window_cycles(rises, windows, start=START_CYCLES):
    """Source cycles that reach the one-shot in the windowed run.

    windows holds (E0 time, DIV high cycles) for each divider edge.
    """
    opened = set(range(start))
    launches = window_indices(rises, [launch for launch, _ in windows])
    for k, (_, high) in zip(launches, windows):
        opened.update(range(k, k + settling.window_after(high) + 1))
    return opened


def div_high_cycles(count, periods=PERIODS):
    """DIV's high time after each of the first count divider edges: the base of the period it starts."""
    bases = [base for base, _, _ in periods[1:]]
    return [bases[min(n, len(bases) - 1)] for n in range(count)]


def clock_driver(name, points, net):
    return [f"V{name} {name}_s 0 pwl({pwl_text(points)})", f"R{name} {name}_s {name}_a {{{SOURCE_OHMS}*rfac}}",
            f"X{name}1 vdd 0 {name}_a {name}_b oneshot_gate pfins=3 nfins=3",
            f"X{name}2 vdd 0 {name}_b {net} oneshot_gate pfins=12 nfins=12",
            f"C{name}a {name}_a 0 {{1f*wfac}}", f"C{name}w {name}_b 0 {{0.15f*wfac}}", f"C{name}n {net} 0 {{1f*wfac}}"]


def code_driver(name, changes, vdd, net):
    return [f"V{name} {name}_s 0 pwl({pwl_text(level_pwl(changes, vdd))})",
            f"R{name} {name}_s {name}_a {{{SOURCE_OHMS}*rfac}}", f"C{name}a {name}_a 0 {{0.15f*wfac}}",
            f"X{name} vdd 0 {name}_a {net} oneshot_gate pfins=2 nfins=2"]


def write_deck(path, header, netlist, vdd, window_edges=None, sweep="ci"):
    """Write the deck; window_edges, if given, are (E0 time at the one-shot, DIV high cycles)."""
    periods, overdrives = SWEEPS[sweep]
    cycle_periods, launch, changes = cycle_plan(periods)
    start = 0.3e-9
    rises = rising_edges(cycle_periods, start)
    release = rises[RELEASE_CYCLES - 1] + cycle_periods[RELEASE_CYCLES - 1] / 2 + 0.25 * cycle_periods[0]
    stop = rises[-1] + 0.1e-9

    # codes, REF and VIN change in the middle of every base
    samples = [rises[k] + cycle_periods[k] / 2 for k in changes]
    t_steps = [(0.0, periods[0][1])] + [(when, periods[n][1]) for n, when in enumerate(samples) if n]
    b_steps = [(0.0, periods[0][0])] + [(when, periods[n + 1][0]) for n, when in enumerate(samples[:-1])]

    def bit(steps, i):
        return [(t, (value >> i) & 1) for t, value in steps]

    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    step = MAX_STEP_AT.get(corner, MAX_STEP)
    lines = [f"* oneshot {sweep} sweep at {corner}", f'.include "{header}"',
             f'.include "{netlist}"', *PARENTS, *GATE, OPTIONS,
             f"Vdd vdd 0 pwl(0 0 100p {vdd})",
             "* CLOCK"]
    # The divider (CKDCO) and the one-shot (CKOS) have a driver each in both runs, as the
    # stand-in's bridges have, so that gating CKOS leaves every load unchanged.
    lines += clock_driver("ck", clock_pwl(rises, cycle_periods, vdd), "CKDCO")
    keep = None
    if window_edges is not None:
        opened = window_cycles(rises, window_edges)
        keep = opened.__contains__
    lines += clock_driver("cko", clock_pwl(rises, cycle_periods, vdd, keep), "CKOS")

    lines += ["* RESET AND CODES",
              f"Vrst rst_s 0 pwl(0 {vdd} {release:.5e} {vdd} {release + EDGE:.5e} 0)",
              f"Rrst rst_s rst_a {{{SOURCE_OHMS}*rfac}}", "Crst rst_a 0 {0.15f*wfac}",
              "Xrst vdd 0 rst_a RSTN oneshot_gate pfins=2 nfins=2"]
    for i in range(5):
        lines += code_driver(f"b{i}", bit(b_steps, i), vdd, f"B{i}")
    for i in range(4):
        lines += code_driver(f"t{i}", bit(t_steps, i), vdd, f"T{i}")

    # REF rises in the middle of every base, so UP is high when the next DIV edge comes
    ref_points = [(0.0, vdd)]
    for when in samples:
        ref_points += [(when, vdd), (when + EDGE, 0.0), (when + 0.8e-9, 0.0), (when + 0.8e-9 + EDGE, vdd)]
    lines += ["* REFERENCE AND PHASE DETECTOR", f"Vref ref_s 0 pwl({pwl_text(ref_points)})",
              f"Rref ref_s ref_a {{{SOURCE_OHMS}*rfac}}", "Cref ref_a 0 {0.15f*wfac}",
              "Xrefdrv vdd 0 ref_a REFIN oneshot_gate pfins=3 nfins=3",
              "Crefin REFIN 0 {1f*wfac}", "Xrefbuf vdd 0 REFIN REF atc_refbuf", "Xpd vdd 0 REF DIV UP atc_pd",
              "* the pump's UP input", "Xupload vdd 0 UP upload oneshot_gate pfins=2 nfins=6"]

    if len(overdrives) < len(samples):
        raise ValueError("fewer VIN levels than samples")
    vin_points = [(0.0, VMID)]
    for when, overdrive in zip(samples, overdrives):
        vin_points += [(when, vin_points[-1][1]), (when + EDGE, VMID + overdrive)]
    therm = " ".join(f"Q{j}" for j in range(19))  # Q9 on the middle tap
    lines += ["* ADC", f"Vvin vin_s 0 pwl({pwl_text(vin_points)})", f"Rvin vin_s VIN {{{SOURCE_OHMS}*rfac}}",
              "Cvin VIN 0 {300f*cfac}",
              f"Vvrh vrh_s 0 {VMID + 0.08}", "Rvrh vrh_s VRH {100*rfac}",
              f"Vvrl vrl_s 0 {VMID - 0.08}", "Rvrl vrl_s VRL {100*rfac}",
              f"Xadc vdd 0 CKADC VIN VRH VRL {therm} atc_adc"]
    lines += [f"Xl{j} vdd 0 Q{j} Q{j}_load oneshot_gate" for j in range(19)]

    lines += ["* DIVIDER AND ONE-SHOT",
              "Xdiv vdd 0 CKDCO RSTN B0 B1 B2 B3 B4 T0 T1 T2 T3 DIV LD EARLYB atc_div",
              "Xldload vdd 0 LD ldload oneshot_gate pfins=2 nfins=2", "Xdivload vdd 0 DIV divload oneshot_gate pfins=2 nfins=2",
              "Xoneshot vdd 0 EARLYB CKOS CKADC DN atc_oneshot",
              "* the pump's DN input", "Xdnload vdd 0 DN dnload oneshot_gate pfins=2 nfins=3"]

    probes = PROBES
    lines += [".save " + " ".join(f"v({p})" for p in probes),
              f".tran 1p {stop:.6e} 0 {step:.1e}",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "run",
              f"wrdata {path.with_suffix('.txt').name} " + " ".join(f"v({p})" for p in probes),
              f'echo "oneshot: finished at {stop:.6e}"', ".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")
    return stop


def run_ngspice(deck, workdir):
    log = deck.with_suffix(".log")
    try:
        with open(log, "w") as out:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=out,
                                  stderr=subprocess.STDOUT, timeout=RUN_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise SystemExit(f"oneshot bench: ngspice did not finish {deck.name} in {RUN_MINUTES} minutes") from None
    text = log.read_text(errors="replace")
    if done.returncode != 0 or "Timestep too small" in text or "oneshot: finished" not in text:
        raise SystemExit(f"oneshot bench: ngspice failed on {deck.name} (exit {done.returncode}); see {log}")


# MEASUREMENT

@dataclass
class Event:
    """Timing of the one-shot's response to one divider edge, in s unless named."""
    div: float
    launch: float            # the CKDCO edge that ends the divider period (E0)
    period: float
    modulus_after: int       # CKDCO cycles to the next DIV edge, 0 for the last
    toc: float               # DN width in CKDCO periods
    d1: float                # DIV rising to CKADC rising
    ckadc_after_up: float    # UP falling to CKADC rising
    width: float             # CKADC high time
    decision: float          # CKADC rising to comparator 9's SET or RESET rising
    latch: float             # SET or RESET to Q9 where Q9 flips, else nan
    early_slack: float       # EARLYB falling to the CKDCO edge that catches it
    early_delay: float       # E0 to EARLYB falling
    early_rise: float        # EARLYB rising after the edge, nan past the end of the run
    div_delay: float         # E0 to DIV rising
    dn_rise: float           # DN rising after CKADC rising
    dn_end_margin: float     # DN falling to the next CKADC rising, nan for the last edge


def _first_after(times, t, what):
    later = times[times > t]
    if len(later) == 0:
        raise MeasureError(f"no {what} after {t * 1e9:.3f} ns")
    return later[0]


def _last_before(times, t, what):
    earlier = times[times <= t]
    if len(earlier) == 0:
        raise MeasureError(f"no {what} before {t * 1e9:.3f} ns")
    return earlier[-1]


def measure_events(data, vdd, release):
    """One Event for each DIV rising edge after the release that has a complete DN pulse.

    The one-shot's clock is CKOS where the data hold it, else CKDCO.
    """
    t = data["time"]
    half = vdd / 2

    def edges(name, edge="rise"):
        if name not in data:
            raise MeasureError(f"no signal {name}")
        return waves.crossings(t, data[name], half, edge)

    cycles = edges("CKDCO")
    clock = edges("CKOS") if "CKOS" in data else cycles
    div = edges("DIV")
    div = div[div > release]
    if len(div) == 0:
        raise MeasureError("no DIV edge after the release")
    early, early_up = edges("EARLYB", "fall"), edges("EARLYB")
    up_fall = edges("UP", "fall")
    ck_rise, ck_fall = edges("CKADC"), edges("CKADC", "fall")
    dn_rise, dn_fall = edges("DN"), edges("DN", "fall")
    decided = np.sort(np.concatenate([edges(f"{COMPARATOR}.set"), edges(f"{COMPARATOR}.reset")]))
    q9 = np.sort(np.concatenate([edges("Q9"), edges("Q9", "fall")]))

    events = []
    for k, t_div in enumerate(div):
        t_dnr = dn_rise[dn_rise > t_div]
        if len(t_dnr) == 0 or len(dn_fall[dn_fall > t_dnr[0]]) == 0:
            break
        t_dnr = t_dnr[0]
        t_early = _last_before(early, t_div, "EARLYB fall")
        later_rises = early_up[early_up > t_div]
        early_rise = later_rises[0] if len(later_rises) else np.nan
        e0 = _last_before(clock, t_early, "CKDCO edge")
        e1 = _first_after(clock, t_early, "CKDCO edge")
        t_ckr = _first_after(ck_rise, t_div, "CKADC rise")
        t_ckf = _first_after(ck_fall, t_ckr, "CKADC fall")
        t_upf = _first_after(up_fall, t_div, "UP fall")
        t_dnf = _first_after(dn_fall, t_dnr, "DN fall")
        if not t_div < t_ckr < t_dnr < t_dnf:
            raise MeasureError(f"edges out of order after DIV at {t_div * 1e9:.3f} ns")

        # the period from E2 to E8, where a down pulse of six periods belongs
        first = int(np.searchsorted(clock, e0))
        if first + M_CYCLES + 2 >= len(clock):
            raise MeasureError(f"fewer than {M_CYCLES + 2} CKDCO edges after {e0 * 1e9:.3f} ns")
        period = (clock[first + M_CYCLES + 2] - clock[first + 2]) / M_CYCLES

        t_set = _first_after(decided, t_ckr, "comparator decision")
        if t_set > t_ckf:
            raise MeasureError(f"comparator 9 decided after CKADC fell at {t_ckf * 1e9:.3f} ns")
        flips = q9[(q9 > t_set) & (q9 < t_ckf + period)]
        latch = flips[0] - t_set if len(flips) else np.nan

        if k + 1 < len(div):
            modulus = int(np.count_nonzero((cycles > t_div) & (cycles <= div[k + 1])))
            later = ck_rise[ck_rise > t_dnf]
            margin = later[0] - t_dnf if len(later) else np.nan
        else:
            modulus, margin = 0, np.nan
        events.append(Event(div=t_div, launch=e0, period=period, modulus_after=modulus,
                            toc=(t_dnf - t_dnr) / period, d1=t_ckr - t_div, ckadc_after_up=t_ckr - t_upf,
                            width=t_ckf - t_ckr, decision=t_set - t_ckr, latch=latch,
                            early_slack=e1 - t_early, early_delay=t_early - e0,
                            early_rise=early_rise, div_delay=t_div - e0,
                            dn_rise=t_dnr - t_ckr, dn_end_margin=margin))
    if not events:
        raise MeasureError("no divider edge with a complete DN pulse")
    return events


def _finite(values, what):
    values = [value for value in values if np.isfinite(value)]
    if not values:
        raise MeasureError(f"no {what} measured")
    return values


def worst(events):
    """Worst figure of each kind over the events, in the units printed.

    Comparator 9 flips only where VIN crosses its own threshold, so the latch delay is
    the longest seen and is added to every sample's decision.
    """
    if not events:
        raise MeasureError("no events to judge")
    toc = max((e.toc for e in events), key=lambda value: abs(value - M_CYCLES))
    latch = max(_finite([e.latch for e in events], "flip of comparator 9"))
    decision = max(e.decision for e in events) + latch
    return {
        "toc_cycles": toc,
        "d1_ps": min(e.d1 for e in events) * 1e12,
        "d1_max_ps": max(e.d1 for e in events) * 1e12,
        "ckadc_after_up_ps": min(e.ckadc_after_up for e in events) * 1e12,
        "ckadc_width_ps": min(e.width for e in events) * 1e12,
        "ckadc_width_periods": min(e.width / e.period for e in events),
        "decision_latch_ps": decision * 1e12,
        "latch_ps": latch * 1e12,
        "ckadc_width_margin_ps": min(e.width - e.decision - latch for e in events) * 1e12,
        "dn_after_decision_ps": min(e.dn_rise - e.decision - latch for e in events) * 1e12,
        "early_slack_ps": min(e.early_slack for e in events) * 1e12,
        "early_delay_ps": max(e.early_delay for e in events) * 1e12,
        "div_delay_ps": max(e.div_delay for e in events) * 1e12,
        "early_lead_ps": min(e.div_delay - e.early_delay for e in events) * 1e12,
        "dn_end_margin_ps": min(_finite([e.dn_end_margin for e in events], "next sample")) * 1e12,
    }


def setting_events(events):
    """Index of the event that sets each row's figure, and of the flip that sets the latch time."""
    if not events:
        raise MeasureError("no events to judge")
    latch = max(_finite([e.latch for e in events], "flip of comparator 9"))
    indices = range(len(events))

    def least(value):
        return min(indices, key=lambda k: value(events[k]))

    return {
        "toc": max(indices, key=lambda k: abs(events[k].toc - M_CYCLES)),
        "d1": least(lambda e: e.d1),
        "ckadc_after_up": least(lambda e: e.ckadc_after_up),
        "ckadc_width": least(lambda e: e.width - e.decision - latch),
        "dn_after_decision": least(lambda e: e.dn_rise - e.decision - latch),
        "latch": max((k for k in indices if np.isfinite(events[k].latch)), key=lambda k: events[k].latch),
    }


def report_cases(events, periods, overdrives, prefix=""):
    """Name the divider edge that sets each row: its clock, the modulus before it and its VIN step."""
    for row, k in setting_events(events).items():
        base, tail, _ = periods[k]
        print(f"{prefix}{row} set by edge {k} at {1e-9 / events[k].period:.3f} GHz after D {base + tail} "
              f"(B {base}, T {tail}), VIN {overdrives[k] * 1e3:+g} mV")


def check_moduli(events, periods=PERIODS):
    """The measured moduli must be the planned ones, or the code schedule missed a base."""
    planned = [base + tail for base, tail, _ in periods[1:]]
    measured = [e.modulus_after for e in events[:len(planned)]]
    if len(events) != len(periods) or measured != planned:
        raise MeasureError(f"moduli {measured} over {len(events)} divider edges, planned {planned}")


def report(events, prefix=""):
    for e in events:
        print(f"{prefix}DIV at {e.div * 1e9:8.3f} ns, {1e-9 / e.period:.3f} GHz, next D {e.modulus_after:2d}: "
              f"toc {e.toc:.4f}, d1 {e.d1 * 1e12:6.1f} ps, after UP {e.ckadc_after_up * 1e12:6.1f} ps, "
              f"CKADC {e.width * 1e12:6.1f} ps, decision {e.decision * 1e12:5.1f} ps, latch {e.latch * 1e12:5.1f} ps, "
              f"DN {e.dn_rise * 1e12:6.1f} ps after CKADC, EARLYB slack {e.early_slack * 1e12:6.1f} ps, "
              f"DN end to next sample {e.dn_end_margin * 1e12:7.1f} ps")


def window_change(plain, windowed):
    """Largest change of a one-shot timing between the two runs, paired edge by edge, in s."""
    if len(plain) != len(windowed):
        raise MeasureError(f"{len(plain)} divider edges without the window, {len(windowed)} with it")
    change = 0.0
    for a, b in zip(plain, windowed):
        if abs(a.div - b.div) > a.period / 2:
            raise MeasureError(f"DIV at {a.div * 1e9:.3f} ns has no partner in the windowed run")
        for name in ("d1", "ckadc_after_up", "width", "decision", "dn_rise"):
            change = max(change, abs(getattr(a, name) - getattr(b, name)))
        change = max(change, abs(a.toc * a.period - b.toc * b.period))
    return change


def run(workdir, header, netlist, vdd, window_edges=None, sweep="ci"):
    name = "oneshot" if window_edges is None else "oneshot_window"
    periods, overdrives = SWEEPS[sweep]
    deck = workdir / f"{name}.sp"
    stop = write_deck(deck, header, netlist, vdd, window_edges, sweep)
    run_ngspice(deck, workdir)
    data = waves.load(deck.with_suffix(".txt"), PROBES)
    if data["time"][-1] < stop - MAX_STEP:
        raise SystemExit(f"oneshot bench: the waves of {name} end at {data['time'][-1] * 1e9:.3f} ns")
    release = waves.crossings(data["time"], data["RSTN"], vdd / 2, "rise")
    if len(release) != 1:
        raise SystemExit(f"oneshot bench: RSTN rose {len(release)} times, not once")
    try:
        events = measure_events(data, vdd, release[0])
        check_moduli(events, periods)
        figures = worst(events)
        report(events, f"{name}: ")
        report_cases(events, periods, overdrives, f"{name}: ")
    except MeasureError as error:
        raise SystemExit(f"oneshot bench: {name}: {error}") from None
    return figures, events


def sweep_name(full):
    """The sweep that SIGNOFF_FULL selects: 1 (signoff sim ... --at full=1) for every case, else 0."""
    try:
        value = float(full)
    except ValueError:
        raise SystemExit(f"oneshot bench: SIGNOFF_FULL is {full!r}, not 0 or 1") from None
    if value not in (0.0, 1.0):
        raise SystemExit(f"oneshot bench: SIGNOFF_FULL is {full!r}, not 0 or 1")
    return "full" if value else "ci"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--window-at", default="", help="corner at which to run again with CKDCO windowed")
    arguments = parser.parse_args(argv)
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SystemExit("oneshot bench: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set; run it through signoff")
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "0.7"))
    sweep = sweep_name(os.environ.get("SIGNOFF_FULL", "0"))
    print(f"oneshot: {sweep} sweep, {len(SWEEPS[sweep][0])} divider periods", flush=True)

    figures, events = run(workdir, header, netlist, vdd, sweep=sweep)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    if os.environ.get("SIGNOFF_CORNER", "tt") == arguments.window_at:
        windows = list(zip([e.launch for e in events], div_high_cycles(len(events), SWEEPS[sweep][0])))
        windowed, windowed_events = run(workdir, header, netlist, vdd, windows, sweep)
        for key, value in windowed.items():
            print(f"window_{key} = {value:.6g}")
        try:
            change = window_change(events, windowed_events)
        except MeasureError as error:
            raise SystemExit(f"oneshot bench: {error}") from None
        print(f"window_change_ps = {change * 1e12:.6g}")
    signoff_env.print_cpu_minutes()


if __name__ == "__main__":
    main()
