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


# ONE-SHOT COUNTER FIT
# The settling run's counter stand-in moves FIRE and DNQ at these CKDCO edges after the
# one that ends the divider period (E0), as atc_oneshot's flops do, and each leaves a
# fitted delay after its edge. Each is judged at the output stage it feeds: CKADC for
# FIRE, DN for DNQ.
COUNTER_EDGES = {"fire_rise": 1, "fire_fall": 2, "dnq_rise": 2, "dnq_fall": 8}
COUNTER_OUTPUTS = {"fire_rise": ("CKADC", "rise"), "fire_fall": ("CKADC", "fall"),
                   "dnq_rise": ("DN", "rise"), "dnq_fall": ("DN", "fall")}
FLUSH_EDGES = 10  # CKDCO edges before E0 that clear the counter's power-up state
DRIVE_LEAD = 15e-12  # the drive copy's inputs move this long after the counter's edge


def counter_delay(name, clock, launch, crossings):
    """(CKDCO edges from E0, seconds) to the one output crossing after E0 in the whole one-shot.

    The crossing is caused by the last CKDCO edge ahead of it, since the one-shot's
    path from clock to output is far shorter than a DCO period.
    """
    clock = _edges("CKDCO", clock)
    crossings = np.asarray(crossings, dtype=float)
    after = crossings[crossings > launch]
    signal, edge = COUNTER_OUTPUTS[name]
    if len(after) != 1:
        raise SystemExit(f"one-shot fit: {signal} {edge} {len(after)} times after E0, not once")
    if not np.any(np.isclose(clock, launch, rtol=0, atol=1e-15)):
        raise SystemExit("one-shot fit: E0 is not a CKDCO edge")
    ahead = np.flatnonzero(clock < after[0])
    start = int(np.argmin(np.abs(clock - launch)))
    cycles = int(ahead[-1]) - start
    if cycles != COUNTER_EDGES[name]:
        raise SystemExit(f"one-shot fit: {signal} {edge} {cycles} CKDCO edges after E0, the stand-in "
                         f"moves it at {COUNTER_EDGES[name]}")
    return cycles, float(after[0] - clock[ahead[-1]])


def drive_delay(name, event, crossings, reach):
    """Seconds from the drive copy's input event to the first output crossing after it, within reach."""
    crossings = np.asarray(crossings, dtype=float)
    after = crossings[crossings > event]
    signal, edge = COUNTER_OUTPUTS[name]
    if len(after) == 0 or after[0] - event > reach:
        raise SystemExit(f"one-shot fit: the drive stages' {signal} did not {edge} within "
                         f"{reach * 1e12:.0f} ps of their input")
    return float(after[0] - event)


def counter_emission(clock, launch, whole, events, drive, reach):
    """Delays of the counter stand-in's FIRE and DNQ edges after their CKDCO edge, in seconds.

    whole holds the crossings of CKADC and DN of the whole transistor one-shot and drive
    those of atc_oneshot_drive fed from digital events at the times in events, both by the
    same bridge and gate as in the settling run, so that the emission puts the output
    stages' edges where the whole one-shot puts them. Returns ({name: emission},
    {name: (edges from E0, whole delay, drive delay)}).
    """
    emission, parts = {}, {}
    for name, (signal, edge) in COUNTER_OUTPUTS.items():
        if name not in whole or name not in drive or name not in events:
            raise SystemExit(f"one-shot fit: no {signal} {edge} crossings")
        cycles, through = counter_delay(name, clock, launch, whole[name])
        into = drive_delay(name, events[name], drive[name], reach)
        if through < into:
            raise SystemExit(f"one-shot fit: {signal} {edge} comes {through * 1e12:.1f} ps after its CKDCO edge "
                             f"but the drive stages alone take {into * 1e12:.1f} ps")
        emission[name] = through - into
        parts[name] = (cycles, through, into)
    return emission, parts


def source_rows(levels, changes):
    """Rows (time, levels) from the levels at time 0 and changes (time, index, level).

    d_source takes one row a time, so changes at one time share a row.
    """
    levels = list(levels)
    rows = [(0.0, list(levels))]
    for when, index, level in sorted(changes):
        levels[index] = level
        if np.isclose(when, rows[-1][0], rtol=0, atol=1e-16):
            rows[-1] = (when, list(levels))
        else:
            rows.append((when, list(levels)))
    return rows


def _digital_source(path, rows):
    """d_source file: (time, [levels]) rows, sorted, each level 0 or 1, strong."""
    text = "".join(f"{t:.6e} " + " ".join(f"{level}s" for level in levels) + "\n" for t, levels in rows)
    path.write_text(text)


def oneshot_delays(header, netlist, workdir, vdd, f_clock, late, early, high, run_ngspice, drivers, clock_fins,
                   options=OPTIONS):
    """Fit of the one-shot counter stand-in at the corner, from one transistor run.

    The whole atc_oneshot and a copy of its output stages, atc_oneshot_drive, run side by
    side, their CKADC and DN each loaded as in the loop (the comparators' clock buffer, the
    pump's DN gate). CKDCO and EARLYB reach the one-shot from digital events through
    drivers (the settling run's bridge and gate, named loop_gate, CKDCO's of clock_fins =
    (its own fins, the divider's clock input's)), EARLYB falling late + early after E0
    and rising high cycles later, as the divider stand-in moves it. The copy's FIREB and
    DNQ come the same way, DRIVE_LEAD after the CKDCO edge that moves them in the whole.
    options are the loop deck's, which below 0 C add a shunt conductance. Returns
    counter_emission's result.
    """
    period = 1 / f_clock
    first = 0.3e-9
    clock = first + period * np.arange(FLUSH_EDGES + COUNTER_EDGES["dnq_fall"] + 2)
    launch = clock[FLUSH_EDGES]
    earlyb_fall = launch + late + early
    if not launch < earlyb_fall < clock[FLUSH_EDGES + 1]:
        raise SystemExit(f"one-shot fit: EARLYB falls {(late + early) * 1e12:.1f} ps after E0, "
                         f"not within the DCO period of {period * 1e12:.1f} ps")
    earlyb_rise = clock[FLUSH_EDGES + high] + late + early if FLUSH_EDGES + high < len(clock) else None
    events = {name: clock[FLUSH_EDGES + edges] + DRIVE_LEAD for name, edges in COUNTER_EDGES.items()}
    stop = clock[-1]

    # digital levels before the gates, which invert: CKDCO, EARLYB, FIREB, DNQ
    changes = [(t, 0, 0) for t in clock] + [(t + period / 2, 0, 1) for t in clock[:-1]]
    changes += [(earlyb_fall, 1, 1)] + ([(earlyb_rise, 1, 0)] if earlyb_rise else [])
    changes += [(events["fire_rise"], 2, 1), (events["fire_fall"], 2, 0),
                (events["dnq_rise"], 3, 0), (events["dnq_fall"], 3, 1)]
    _digital_source(workdir / "oneshot_fit_source.txt", source_rows([1, 0, 0, 1], changes))

    deck = workdir / "oneshot_fit.sp"
    probes = ["CKADC", "DN", "CKADC_D", "DN_D", "CKDCO"]
    lines = ["* one-shot counter delays for the settling run's stand-in", f'.include "{header}"',
             f'.include "{netlist}"', *drivers, options, f"Vdd vdd 0 {vdd}",
             ".subckt oneshot_fit_ckload VDD VSS A Y",
             "NP Y A VDD VDD pmos_lvt l=20n nfin=16", "NN Y A VSS VSS nmos_lvt l=20n nfin=8",
             "CWA A VSS {1f*wfac}", ".ends oneshot_fit_ckload",
             ".subckt oneshot_fit_dnload VDD VSS A Y",
             "NP Y A VDD VDD pmos_rvt l=20n nfin=2", "NN Y A VSS VSS nmos_rvt l=20n nfin=3",
             ".ends oneshot_fit_dnload",
             '.model oneshot_events d_source(input_file="oneshot_fit_source.txt")',
             "asrc [d_ck d_early d_fire d_dnq] oneshot_events",
             "abridge [d_ck d_early d_fire d_dnq] [a_ck a_early a_fire a_dnq] bridge_out",
             "* WHOLE ONE-SHOT",
             f"Xi_ck vdd 0 a_ck CKDCO loop_gate fins={clock_fins[0]}", "Cckw CKDCO 0 {1f*wfac}",
             f"Xl_ck vdd 0 CKDCO ck_divider loop_gate fins={clock_fins[1]}",
             "Xi_early vdd 0 a_early EARLYB loop_gate", "Cearlyw EARLYB 0 {1f*wfac}",
             "Xoneshot vdd 0 EARLYB CKDCO CKADC DN atc_oneshot",
             "Xl_ckadc vdd 0 CKADC ckadc_load oneshot_fit_ckload", "Xl_dn vdd 0 DN dn_load oneshot_fit_dnload",
             "* OUTPUT STAGES ALONE",
             "Xi_fire vdd 0 a_fire FIREB loop_gate", "Xi_dnq vdd 0 a_dnq DNQ loop_gate",
             "Xdrive vdd 0 FIREB DNQ CKADC_D DN_D atc_oneshot_drive",
             "Xl_ckadc_d vdd 0 CKADC_D ckadc_load_d oneshot_fit_ckload",
             "Xl_dn_d vdd 0 DN_D dn_load_d oneshot_fit_dnload",
             ".save " + " ".join(f"v({p})" for p in probes),
             f".tran 1p {stop:.6e} 0 {MAX_STEP:.1e}", ".control", "set xtrtol=7", "set wr_singlescale",
             "set wr_vecnames", "option numdgt=12", "run",
             "wrdata oneshot_fit.txt " + " ".join(f"v({p})" for p in probes),
             f'echo "one-shot fit: finished at {stop:.6e}"', ".endc", ".end"]
    deck.write_text("\n".join(lines) + "\n")
    log = run_ngspice(deck, workdir, RUN_MINUTES)
    if "one-shot fit: finished" not in log:
        raise SystemExit(f"one-shot fit: the run did not finish; see {deck.with_suffix('.log')}")
    data = waves.load(workdir / "oneshot_fit.txt", probes)
    if data["time"][-1] < stop - MAX_STEP:
        raise SystemExit(f"one-shot fit: the waves end at {data['time'][-1] * 1e9:.3f} ns, short of the run")

    half = vdd / 2
    whole, drive = {}, {}
    for name, (signal, edge) in COUNTER_OUTPUTS.items():
        whole[name] = waves.crossings(data["time"], data[signal], half, edge)
        drive[name] = waves.crossings(data["time"], data[f"{signal}_D"], half, edge)
    # the CKDCO edges as the events placed them; the gate's delay is part of each whole delay
    return counter_emission(clock, launch, whole, events, drive, period / 2)
