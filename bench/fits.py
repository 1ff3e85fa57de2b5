from pathlib import Path

import numpy as np

from bench import dco as dco_bench
from bench.post import waves

ROOT = Path(__file__).resolve().parents[1]
# The sign-off netlist holds the leaf cells only, so the divider itself is included.
DIVIDER = f'.include "{ROOT / "ip" / "atc_div.sp"}"'
KIT_INV = "INVx1_ASAP7_75t_R"
BASE = 11  # Nint - 9 at Nint = 20
TAIL_RANGE = range(3, 16)
SOURCE_OHMS = 200
RELEASE = 1.0e-9
T_SET = 0.2e-9  # code change after a DIV edge, well before the base count ends
EDGE = 10e-12
MAX_STEP = 2e-12
RUN_MINUTES = 20
# The loop deck's options: with the default charge tolerance, a 2 ps step stops at ff
# with "timestep too small" on the clock input.
OPTIONS = ".option method=trap chgtol=1e-16"


# MEASUREMENT

def _edges(name, times):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or len(times) == 0:
        raise SystemExit(f"divider fit: no {name} edges")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise SystemExit(f"divider fit: {name} edges are not in time order")
    return times


def period_delays(clock, prescaler, div, div_fall, release, opening, moduli):
    """Per-period delays, DIV high time and release extra from rising-edge times.

    The release period counts opening cycles plus the release extra and ends at div[0];
    period k runs from div[k] to div[k + 1] and must count moduli[k] clock cycles. A DIV
    edge is caused by the last prescaler edge ahead of it, and that by the last clock edge
    ahead of the prescaler edge, so a delay longer than a clock period is still paired
    with the edge that caused it.
    """
    clock = _edges("CKIN", clock)
    prescaler = _edges("prescaler", prescaler)
    div = _edges("DIV rising", div)
    div_fall = _edges("DIV falling", div_fall)
    moduli = [int(d) for d in moduli]
    if not moduli:
        raise SystemExit("divider fit: no moduli")
    if len(div) != len(moduli) + 1:
        raise SystemExit(f"divider fit: {len(div)} DIV edges where {len(moduli)} periods need {len(moduli) + 1}")

    period = np.median(np.diff(clock)) if len(clock) > 1 else np.inf
    causes = []
    for k, edge in enumerate(div):
        opened = div[k - 1] if k else release
        launch = prescaler[prescaler < edge]
        # DIV is one flop and two gates behind the prescaler, far less than a clock period
        if len(launch) == 0 or launch[-1] <= opened or edge - launch[-1] >= period:
            raise SystemExit(f"divider fit: no prescaler edge just ahead of DIV edge {k} at {edge * 1e9:.4f} ns")
        cause = np.flatnonzero(clock < launch[-1])
        if len(cause) == 0 or clock[cause[-1]] <= opened:
            raise SystemExit(f"divider fit: no CKIN edge ahead of DIV edge {k} at {edge * 1e9:.4f} ns")
        causes.append(cause[-1])

    counts = np.diff(causes)
    wrong = [(k, int(c), d) for k, (c, d) in enumerate(zip(counts, moduli)) if c != d]
    if wrong:
        listed = ", ".join(f"period {k} counted {c} for {d}" for k, c, d in wrong)
        raise SystemExit(f"divider fit: miscount, {listed}")
    delays = div[1:] - clock[causes[1:]]

    falls = div_fall[div_fall > div[0]]
    if len(falls) == 0 or falls[0] >= div[1]:
        raise SystemExit("divider fit: DIV does not fall within its first period")
    high = max(1, int(round((falls[0] - div[0]) / period)))

    first = np.count_nonzero((clock > release) & (clock <= clock[causes[0]]))
    extra = int(first) - opening
    if extra < 0:
        raise SystemExit(f"divider fit: the release period counted {first}, under its modulus {opening}")
    return delays, high, extra


def early_offset(div, early_fall):
    """Mean time from each DIV rising edge to the EARLYB fall nearest it (negative: EARLYB first).

    EARLYB is the complement of DIV from a gate of its own, so each DIV edge must have
    one EARLYB fall within a quarter of the shortest DIV period.
    """
    div = _edges("DIV rising", div)
    early_fall = _edges("EARLYB falling", early_fall)
    reach = np.min(np.diff(div)) / 4 if len(div) > 1 else 50e-12
    offsets = []
    for edge in div:
        nearest = early_fall[np.argmin(np.abs(early_fall - edge))]
        if abs(nearest - edge) > reach:
            raise SystemExit(f"divider fit: no EARLYB fall near the DIV edge at {edge * 1e9:.4f} ns")
        offsets.append(nearest - edge)
    return float(np.mean(offsets))


# TRANSISTOR RUN

def _level(code, bit, vdd):
    # every code reaches its pin through an inverter
    return 0 if (code >> bit) & 1 else vdd


def _code_source(name, steps, bit, vdd):
    """PWL of one code bit: steps are (time parameter expression, code), the first at time 0."""
    points = [f"0 {_level(steps[0][1], bit, vdd)}"]
    for (when, code), (_, last) in zip(steps[1:], steps):
        points.append(f"{{{when}}} {_level(last, bit, vdd)} {{{when}+{EDGE:.3e}}} {_level(code, bit, vdd)}")
    return f"V{name} {name}_s 0 pwl({' '.join(points)})"


def runs(moduli, first_stop, stop, period, half):
    """The control block's analyses; the last writes the waves and echoes its stop time.

    With one modulus T never changes, so a single run from the release serves: it ends a
    whole period after the latest the first DIV edge may come, and the first two DIV
    edges bound the period. More moduli take a second run that sets T after each edge.
    """
    write = ["wrdata divfits.txt v(CKIN) v(DIV) v(RSTN) v(xdiv.ck1) v(EARLYB)"]
    if len(moduli) == 1:
        single = first_stop + moduli[0] * period
        return [f"tran {MAX_STEP:.1e} {single:.6e} 0 {MAX_STEP:.1e}", *write,
                f"echo \"divider fit: tstop2 = {single:.6e}\""]
    return [f"tran {MAX_STEP:.1e} {first_stop:.6e} 0 {MAX_STEP:.1e}",
            "let t1 = -1", f"meas tran t1 when v(div)={half} rise=1 td={RELEASE:.4e}",
            "if t1 < 0", "  echo \"divider fit: no DIV edge in the first pass\"", "  quit 1", "end",
            "alterparam tdiv1 = $&t1", "reset",
            f"let tstop2 = t1 + {stop:.6e}",
            # vectors stay in their run's plot, so the stop time crosses as a variable
            "set tstopv = $&tstop2",
            f"tran {MAX_STEP:.1e} $tstopv 0 {MAX_STEP:.1e}", *write,
            "echo \"divider fit: tstop2 = $tstopv\""]


def divider_delays(header, netlist, workdir, vdd, f_clock, moduli, run_ngspice, base=BASE):
    """CKIN rising edge to DIV rising edge of the transistor divider, one period for each modulus.

    Returns ({D: seconds}, DIV high time in whole CKIN cycles, release extra cycles, and
    the time from DIV rising to EARLYB falling, the mean over the periods).
    """
    moduli = [int(d) for d in moduli]
    if not moduli or len(set(moduli)) != len(moduli):
        raise SystemExit(f"divider fit: moduli must be distinct and at least one: {moduli}")
    tails = [d - base for d in moduli]
    if not 0 < base < 32 or any(t not in TAIL_RANGE for t in tails):
        raise SystemExit(f"divider fit: B = {base} with moduli {moduli} needs T outside 3..15")

    period = 1 / f_clock
    # pass 1 finds the first DIV edge; pass 2 sets T after each DIV edge from it
    first_stop = RELEASE + (moduli[0] + 12) * period
    ends = np.concatenate([[0], np.cumsum(moduli)]) * period
    stop = ends[-1] + 0.2e-9
    steps = [("0", tails[0])] + [(f"tdiv1+{ends[k] + T_SET:.6e}", t) for k, t in enumerate(tails) if k]

    deck = workdir / "divfits.sp"
    # the drivers are kit inverters, which the sign-off netlist holds only when a block uses one
    kit = dco_bench.kit_inverter(workdir, netlist)
    lines = ["* divider delay over the modulus", f'.include "{header}"', f'.include "{netlist}"',
             *([f'.include "{kit}"'] if kit else []), DIVIDER,
             ".param tdiv1=1u", OPTIONS,
             f"Vdd vdd 0 pwl(0 0 100p {vdd})",
             f"Vck cksrc 0 pulse(0 {vdd} 0.3n 15p 15p {period / 2 - 15e-12:.6e} {period:.6e})",
             f"Rck cksrc ckin_a {SOURCE_OHMS}", f"Xck 0 vdd ckin_a ckin_b {KIT_INV}",
             f"Xck2 0 vdd ckin_b CKIN {KIT_INV}",
             f"Vrst rstsrc 0 pwl(0 {vdd} {RELEASE:.4e} {vdd} {RELEASE + 20e-12:.4e} 0)",
             f"Rrst rstsrc rst_a {SOURCE_OHMS}", f"Xrst 0 vdd rst_a RSTN {KIT_INV}"]

    # CODES
    # B is fixed, so its ones share one inverter and its zeros another. Each kit inverter
    # costs about 4 % of the run in extracted RC.
    for name, one in (("BHI", 1), ("BLO", 0)):
        lines += [f"V{name} {name}_s 0 {0 if one else vdd}"]
    for i in range(4):
        lines += [_code_source(f"T{i}", steps, i, vdd)]
    for name in ["BHI", "BLO"] + [f"T{i}" for i in range(4)]:
        lines += [f"R{name} {name}_s {name}_a {SOURCE_OHMS}", f"X{name} 0 vdd {name}_a {name} {KIT_INV}"]
    b_pins = " ".join("BHI" if (base >> i) & 1 else "BLO" for i in range(5))

    # DIVIDER AND LOADS, as in the single-delay fit
    lines += [f"Xdiv vdd 0 CKIN RSTN {b_pins} T0 T1 T2 T3 DIV LD EARLYB atc_div",
              f"Xl1 0 vdd DIV divl {KIT_INV}", f"Xl2 0 vdd LD ldl {KIT_INV}", "Cdiv DIV 0 2f",
              f"Xl3 0 vdd DIV divl2 {KIT_INV}", f"Xl4 0 vdd EARLYB earlyl {KIT_INV}",
              ".save v(CKIN) v(DIV) v(RSTN) v(xdiv.ck1) v(EARLYB)"]

    # RUNS
    half = vdd / 2
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              *runs(moduli, first_stop, stop, period, half), ".endc", ".end"]
    deck.write_text("\n".join(lines) + "\n")
    log = run_ngspice(deck, workdir, RUN_MINUTES)

    finished = [line.split("=")[1] for line in log.splitlines() if line.startswith("divider fit: tstop2 =")]
    try:
        stop_time = float(finished[0]) if len(finished) == 1 else None
    except ValueError:
        stop_time = None
    if stop_time is None:
        raise SystemExit(f"divider fit: the run did not finish; see {deck.with_suffix('.log')}")
    data = waves.load(workdir / "divfits.txt", ["CKIN", "DIV", "RSTN", "CK1", "EARLYB"])
    if data["time"][-1] < stop_time - MAX_STEP:
        raise SystemExit(f"divider fit: the waves end at {data['time'][-1] * 1e9:.3f} ns, short of the run")

    def edges(name, edge="rise"):
        return waves.crossings(data["time"], data[name], half, edge)

    release = edges("RSTN")
    if len(release) != 1:
        raise SystemExit(f"divider fit: RSTN rose {len(release)} times, not once")

    # DIV may glitch while the supply ramps, so its edges count from the release
    div = edges("DIV")
    div = div[div > release[0]]
    if len(moduli) == 1:
        div = div[:2]
    div_fall = edges("DIV", "fall")
    delays, high, extra = period_delays(edges("CKIN"), edges("CK1"), div, div_fall[div_fall > release[0]],
                                        release[0], moduli[0], moduli)

    # every T change must have come T_SET after its DIV edge, long before the base count ends
    off = div - (stop_time - stop + ends)
    if len(moduli) > 1 and np.any(np.abs(off) > T_SET / 2):
        k = int(np.argmax(np.abs(off)))
        raise SystemExit(f"divider fit: DIV edge {k} came {off[k] * 1e12:.1f} ps off the code schedule")
    early = early_offset(div, edges("EARLYB", "fall"))
    return dict(zip(moduli, (float(d) for d in delays))), high, extra, early
