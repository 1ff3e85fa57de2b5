import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from bench import signoff_env  # noqa: E402
from bench.post import waves  # noqa: E402

KIT_INV = "INVx1_ASAP7_75t_R"
KIT_STRONG = "INVx4_ASAP7_75t_R"  # for a group of more than STRONG_ABOVE code inputs
STRONG_ABOVE = 8
KIT_NETLIST = "asap7/netlist/asap7sc7p5t_28_R.sp"
OSDI = "asap7/models/osdi/bsimcmg.osdi"
PV_SETTINGS = 4
BANDS = 64
FINE_UNITS = 64
CODE_INPUTS = ([f"PV{b}" for b in range(2)] + [f"CB{b}" for b in range(6)]
               + [f"FT{k}" for k in range(FINE_UNITS)])

# CALIBRATION WINDOW
LOW_BAND = 4  # highest frequency band that calibration may use
HIGH_BAND = 59  # lowest frequency band that calibration may use
PROBE_FINE = 32
F_LOW = 4.0e9
F_HIGH = 6.0e9
T_COLD = -40
T_HOT = 125
SEARCH_MODULUS = 16  # the divider's modulus while band search counts
F_REF = 250e6
# Bands 4 and 59 at fine code 32 for each PV setting, 7 % or more below the ss figures.
FLOOR_PROBES = [(2.77e9, 0.92e9), (4.39e9, 1.61e9), (5.56e9, 2.18e9), (6.41e9, 2.68e9)]

# STEPPED TRANSIENT
START_TIME = 1.0e-9  # ring start from its initial condition
CODE_SETTLE = 0.15e-9  # code driver edge into the banks
SETTLE_PERIODS = 1
MEASURE_PERIODS = 3
# After a change of the fine code alone, the sign-off sweep measures from the first
# rising edge after CODE_SETTLE. After a change of band, a run's start or a change of PV
# it still drops a period: at tt, the first period after a band change that flips four
# or more bits read up to 648 ppm fast (doc/notes/block-bench-budget.md).
SWEEP_SETTLE_PERIODS = 0
GUESS_MARGIN = 0.93  # dwell sized for this share of the guessed frequency
SOURCE_OHMS = 1000
SOURCE_EDGE = 20e-12
STEPS_PER_PERIOD = 60  # on the fastest guess of a run
MAX_STEP = 2e-12  # CKOUT edges need it at any frequency
PARALLEL = 2
RUN_MINUTES = 20
ARGS_VARIABLE = "DCO_ARGS"


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def header_vdd(header):
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text(), re.M | re.I)
    if not match:
        raise SystemExit(f"dco bench: no vdd parameter in {header}")
    return float(match.group(1))


def floor_frequency(pv, band, fine):
    """Lower bound on the frequency of a code over every corner and crossing, to size a first run."""
    return guess_from_probes(*FLOOR_PROBES[pv])(pv, band, fine)


def guess_from_probes(band4, band59):
    """Frequency guess for any code from the two calibration probes of one PV setting.

    The period is taken as linear in the switched capacitance, with a fine unit worth
    1/55 of a band step (the coarse step is about 0.87 of the fine span)."""
    period4, period59 = 1 / band4, 1 / band59
    band_step = (period59 - period4) / (HIGH_BAND - LOW_BAND)
    fine_step = band_step / 55

    def guess(pv, band, fine):
        return 1 / (period4 + (band - LOW_BAND) * band_step + (fine - PROBE_FINE) * fine_step)
    return guess


# KIT CELLS

def kit_cells(workdir, netlist, cells):
    """The kit's cells that the netlist lacks, as OSDI devices (N prefix), in one file.

    Returns None when the cells' netlist already holds every one."""
    text = Path(netlist).read_text()
    wanted = [cell for cell in cells if not re.search(rf"^\s*\.subckt\s+{cell}\b", text, re.M | re.I)]
    if not wanted:
        return None
    kit = (pdk_root() / KIT_NETLIST).read_text().splitlines()
    names = {name for cell in wanted for name in (cell.lower(), f"pm_{cell.lower()}%a", f"pm_{cell.lower()}%y")}
    out, keep = [], False
    for line in kit:
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1].lower() in names:
            keep = True
        if keep:
            if words and words[0][0] in "mM":
                line = "N" + re.sub(r"\s[wW]=\S+", "", line)
            out.append(line)
        if keep and words and words[0].lower() == ".ends":
            keep = False
    if sum(line.lower().startswith(".subckt") for line in out) != 3 * len(wanted):
        raise SystemExit(f"dco bench: {', '.join(wanted)} not all found in {pdk_root() / KIT_NETLIST}")
    path = Path(workdir) / f"kit_{'_'.join(cell.split('_')[0].lower() for cell in wanted)}.sp"
    path.write_text("\n".join(out) + "\n")
    return path


def kit_inverter(workdir, netlist):
    """The kit's inverter for the code drivers and the tap load, as OSDI devices (N prefix).

    Returns None when the cells' netlist already holds it."""
    return kit_cells(workdir, netlist, [KIT_INV])


# CODES

def code_levels(pv, band, fine):
    """Level (0 or 1) of every code input, in the order of CODE_INPUTS."""
    return ([(pv >> b) & 1 for b in range(2)] + [(band >> b) & 1 for b in range(6)]
            + [int(k < fine) for k in range(FINE_UNITS)])


def check_point(point):
    pv, band, fine = (int(value) for value in point)
    if not (0 <= pv < PV_SETTINGS and 0 <= band < BANDS and 0 <= fine <= FINE_UNITS):
        raise ValueError(f"dco bench: no such code: PV {pv}, band {band}, fine {fine}")
    return pv, band, fine


def driver_groups(points):
    """Code inputs grouped by their level sequence over the points; each group gets one driver."""
    groups = {}
    columns = list(zip(*(code_levels(*point) for point in points)))
    for name, levels in zip(CODE_INPUTS, columns):
        groups.setdefault(tuple(levels), []).append(name)
    return groups


def schedule(dwells):
    """Start time of each point and the stop time, with the ring's start ahead of the first."""
    starts = START_TIME + np.concatenate([[0.0], np.cumsum(dwells)[:-1]])
    return starts, float(starts[-1] + dwells[-1])


def dwell(frequency, settle_periods=SETTLE_PERIODS):
    return CODE_SETTLE + (settle_periods + MEASURE_PERIODS + 1) / (GUESS_MARGIN * frequency)


def split(dwells, parts):
    """Contiguous index ranges of about equal total dwell, so the parallel runs end together."""
    before = np.concatenate([[0.0], np.cumsum(dwells)])
    cuts = [0] + [int(np.argmin(np.abs(before - before[-1] * part / parts))) for part in range(1, parts)]
    cuts = sorted(set(cuts + [len(dwells)]))
    return [range(start, end) for start, end in zip(cuts, cuts[1:]) if end > start]


# DECK
# The codes step inside one transient: each group of code inputs with the same level
# sequence is driven by one kit inverter from a source behind a resistor, so every
# code edge reaches the banks with a real slope and the ring never restarts.

def pwl(levels, starts, vdd):
    """Source waveform of a driver whose output follows levels (the kit inverter inverts)."""
    values = [vdd * (1 - level) for level in levels]
    pairs = [(0.0, values[0])]
    for start, before, after in zip(starts[1:], values, values[1:]):
        if after != before:
            pairs += [(start - SOURCE_EDGE, before), (start, after)]
    return "PWL(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in pairs) + ")"


def write_deck(path, points, dwells, header, netlist, kit, vdd, step, temperature=None):
    starts, stop = schedule(dwells)
    groups = driver_groups(points)
    nets = {}
    lines = [f"* dco stepped codes, {len(points)} points",
             f'.include "{header}"',
             f'.include "{netlist}"',
             *([f'.include "{kit}"'] if kit else []),
             *([f".temp {temperature}"] if temperature is not None else []),
             ".option method=trap",
             "",
             "* SUPPLIES",
             "Vdd vdd 0 {vdd}",
             "Vring vring 0 {vdd}",
             "Vcode vcode 0 {vdd}",
             "",
             "* CODE DRIVERS"]
    for number, (levels, names) in enumerate(groups.items()):
        net = f"code{number}"
        cell = KIT_STRONG if len(names) > STRONG_ABOVE else KIT_INV
        lines += [f"Vsource{number} source{number} 0 {pwl(levels, starts, vdd)}",
                  f"Rsource{number} source{number} drive{number} {{{SOURCE_OHMS}*rfac}}",
                  f"Xdriver{number} 0 vcode drive{number} {net} {cell}"]
        nets.update({name: net for name in names})
    lines += ["",
              "* OSCILLATOR, BUFFER AND LOADS",
              f"Xdco vring 0 {' '.join(nets[name] for name in CODE_INPUTS)} RING atc_dco",
              "Xbuf vdd 0 RING CKOUT CKDCO atc_dcobuf",
              "Ctile CKOUT 0 {20f*cfac}",
              "Ctap CKDCO 0 {2f*cfac}",
              f"Xtap 0 vdd CKDCO tap_load {KIT_INV}",
              ".ic v(xdco.RING2)=0",
              "",
              ".control",
              "set noaskquit",
              "set wr_singlescale",
              f"tran {step:.3g} {stop:.6g} 0 {step:.3g}",
              f"wrdata {path.stem}.txt v(CKOUT) i(Vring)",
              'echo "stepped run done"',
              ".endc",
              ".end"]
    path.write_text("\n".join(lines) + "\n")
    return starts, stop


def run(deck, workdir):
    log = deck.with_suffix(".log")
    try:
        with open(log, "w") as out:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=out, stderr=subprocess.STDOUT,
                                  timeout=RUN_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise SystemExit(f"dco bench: ngspice did not finish {deck.name} within {RUN_MINUTES} minutes") from None
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise SystemExit(f"dco bench: ngspice exit {done.returncode} on {deck.name}; see {log}")
    for sign in ("simulation(s) aborted", "Timestep too small", "doAnalyses", "Error:", "error on line"):
        if sign.lower() in text.lower():
            raise SystemExit(f"dco bench: ngspice reported '{sign}' on {deck.name}; see {log}")
    if "stepped run done" not in text:
        raise SystemExit(f"dco bench: {deck.name} stopped before its end; see {log}")
    return text


# MEASUREMENT

def window_figures(t, clock, current, threshold, start, end, settle_periods=SETTLE_PERIODS):
    """Frequency and mean supply current over the settled whole periods between start and end.

    The first CODE_SETTLE and settle_periods rising edges after a code change are dropped.
    Returns None when fewer than MEASURE_PERIODS whole periods remain."""
    edges = waves.crossings(t, clock, threshold, "rise")
    edges = edges[(edges > start + CODE_SETTLE) & (edges <= end)][settle_periods:]
    if len(edges) < MEASURE_PERIODS + 1:
        return None
    first, last = edges[0], edges[-1]
    inside = (t > first) & (t < last)
    times = np.concatenate([[first], t[inside], [last]])
    values = np.interp(times, t, current)
    mean_current = np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (last - first)
    return (len(edges) - 1) / (last - first), mean_current


def point_settles(points, settle_periods):
    """Periods dropped after each point's code change: settle_periods where only the fine
    code changed, SETTLE_PERIODS at a run's first point and after a change of band or PV."""
    return [settle_periods if k > 0 and points[k][:2] == points[k - 1][:2] else SETTLE_PERIODS
            for k in range(len(points))]


def stepped_run(deck, points, guesses, header, netlist, kit, vdd, workdir, temperature=None, stretch=1,
                settle_periods=SETTLE_PERIODS):
    """(frequency in Hz, ring supply current in A) for each point, None where the window was short.

    stretch lengthens every dwell; the time step still follows the guesses. settle_periods
    is one count for every point or a list of one a point."""
    settles = list(settle_periods) if isinstance(settle_periods, (list, tuple)) else [settle_periods] * len(points)
    dwells = np.array([dwell(guess, settle) * stretch for guess, settle in zip(guesses, settles)])
    step = min(MAX_STEP, 1 / (STEPS_PER_PERIOD * max(guesses)))
    starts, stop = write_deck(deck, points, dwells, header, netlist, kit, vdd, step, temperature)
    run(deck, workdir)
    data = waves.read_wrdata(deck.with_suffix(".txt"), ["CKOUT", "IRING"])
    ends = np.append(starts[1:], stop)
    return [window_figures(data["time"], data["CKOUT"], data["IRING"], vdd / 2, start, end, settle)
            for start, end, settle in zip(starts, ends, settles)]


def sweep(points, header, netlist, workdir, guess=None, temperature=None, parallel=None,
          settle_periods=SETTLE_PERIODS):
    """(frequency in Hz, ring supply current in A) for each (pv, band, fine) point.

    The points run in their own order, split into parallel (default PARALLEL) stepped
    runs. settle_periods applies after a change of the fine code alone (point_settles). A
    point whose window held too few periods runs again once with three times the dwell."""
    parallel = parallel or PARALLEL
    points = [check_point(point) for point in points]
    if not points:
        raise ValueError("dco bench: no points")
    guess = guess or floor_frequency
    header, netlist, workdir = Path(header).resolve(), Path(netlist).resolve(), Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {pdk_root() / OSDI}\n")
    vdd = header_vdd(header)
    kit = kit_cells(workdir, netlist, [KIT_INV, KIT_STRONG])
    stamp = f"{os.getpid()}_{time.monotonic_ns()}"

    def jobs(selection, scale):
        dwells = [dwell(guess(*points[index]), settle_periods) * scale for index in selection]
        chunks = [[selection[i] for i in part] for part in split(dwells, parallel)]
        return [(workdir / f"dco_{stamp}_{scale}_{number}.sp", chunk, scale) for number, chunk in enumerate(chunks)]

    def work(job):
        deck, chunk, scale = job
        guesses = [guess(*points[index]) for index in chunk]
        run_points = [points[index] for index in chunk]
        return stepped_run(deck, run_points, guesses, header, netlist, kit, vdd,
                           workdir, temperature, scale, point_settles(run_points, settle_periods))

    results = [None] * len(points)
    pending = list(range(len(points)))
    for scale in (1, 3):
        batch = jobs(pending, scale)
        with ThreadPoolExecutor(max_workers=parallel) as pool:
            for (_, chunk, _), found in zip(batch, pool.map(work, batch)):
                for index, result in zip(chunk, found):
                    results[index] = result
        pending = [index for index in pending if results[index] is None]
        if not pending:
            return results
    raise SystemExit(f"dco bench: too few periods at {[points[index] for index in pending]}")


def measure(points, header, netlist, workdir, pv):
    """Frequency in Hz at CKOUT for each (band, fine_count) point at PV setting pv, at the header's corner."""
    return [frequency for frequency, _ in
            sweep([(pv, band, fine) for band, fine in points], header, netlist, workdir)]


# CALIBRATION

def centring(band4, band59):
    """Smaller of the two ratios by which bands 4 and 59 reach past 6.0 and 4.0 GHz."""
    if not (band4 > 0 and band59 > 0):
        raise ValueError(f"dco bench: frequencies must be positive ({band4}, {band59})")
    return min(band4 / F_HIGH, F_LOW / band59)


def pick_pv(probes):
    """PV setting whose bands 4 and 59 best centre 4.0-6.0 GHz, from {pv: (f4, f59)}.

    A tie goes to the lower setting."""
    if sorted(probes) != list(range(PV_SETTINGS)):
        raise ValueError(f"dco bench: need probes of PV 0 to {PV_SETTINGS - 1}, got {sorted(probes)}")
    return max(range(PV_SETTINGS), key=lambda pv: (centring(*probes[pv]), -pv))


def choose_pv(header, netlist, workdir):
    """PV setting that calibration would choose, and {pv: (f(band 4), f(band 59))} at fine code 32."""
    points = []
    for pv in range(PV_SETTINGS):
        bands = (LOW_BAND, HIGH_BAND) if pv % 2 == 0 else (HIGH_BAND, LOW_BAND)
        points += [(pv, band, PROBE_FINE) for band in bands]
    found = sweep(points, header, netlist, workdir)
    frequency = {point: result[0] for point, result in zip(points, found)}
    probes = {pv: (frequency[(pv, LOW_BAND, PROBE_FINE)], frequency[(pv, HIGH_BAND, PROBE_FINE)])
              for pv in range(PV_SETTINGS)}
    return pick_pv(probes), probes


def fastest_probe(probes, band0):
    """Fastest code that band search counts, as (Hz, pv, band), all at fine code 32.

    The search probes band 4 of every PV setting ({pv: (f4, f59)}), then band 0 of the
    chosen one (band0 = (pv, f)) before its binary steps; every later probe is slower."""
    if sorted(probes) != list(range(PV_SETTINGS)):
        raise ValueError(f"dco bench: need probes of PV 0 to {PV_SETTINGS - 1}, got {sorted(probes)}")
    pv0, f0 = band0
    if pv0 not in probes or not positive([f0, *(f for pair in probes.values() for f in pair)]):
        raise ValueError(f"dco bench: a probe is missing or not a positive frequency ({probes}, {band0})")
    candidates = [(probes[pv][0], pv, LOW_BAND) for pv in range(PV_SETTINGS)] + [(f0, pv0, 0)]
    return max(candidates, key=lambda candidate: candidate[0])


# FIGURES

def positive(values):
    return all(isinstance(f, (int, float)) and math.isfinite(f) and f > 0 for f in values)


def band_figures(low, high, first=0):
    """Range and overlaps from each band's FT=64 (low) and FT=0 (high) frequency.

    low and high hold consecutive bands from band first, either every band or at least
    the calibration window, bands 4 to 59. The range is taken over that window, and the
    overlaps over every pair of adjacent bands held (overlaps[i] is bands first + i and
    the next). An overlap is taken as a share of the wider of the two bands' spans."""
    last = first + len(low) - 1
    if len(low) != len(high) or not (0 <= first <= LOW_BAND and HIGH_BAND <= last < BANDS):
        raise ValueError(f"dco bench: need bands {LOW_BAND} to {HIGH_BAND} at least, "
                         f"got {len(low)} and {len(high)} from band {first}")
    if not positive([*low, *high]):
        raise ValueError("dco bench: a band end is missing or not a positive frequency")
    overlaps = []
    for index in range(len(low) - 1):
        span_this, span_next = high[index] - low[index], high[index + 1] - low[index + 1]
        if span_this <= 0 or span_next <= 0:
            raise ValueError(f"dco bench: fine code does not lower the frequency in band {first + index}")
        common = high[index + 1] - low[index]
        overlaps.append(100 * common / max(span_this, span_next))
    window = range(LOW_BAND - first, HIGH_BAND - first + 1)
    return min(low[b] for b in window), max(high[b] for b in window), min(overlaps), overlaps


def nearest_band(low, high, target):
    middles = [(l + h) / 2 for l, h in zip(low, high)]
    return min(range(len(middles)), key=lambda band: abs(middles[band] - target))


def spare(fmin, fmax):
    """Spare beyond 4.0 and 6.0 GHz in percent: (below 4.0, above 6.0)."""
    if not (fmin > 0 and fmax > 0):
        raise ValueError(f"dco bench: frequencies must be positive ({fmin}, {fmax})")
    return 100 * (F_LOW / fmin - 1), 100 * (fmax / F_HIGH - 1)


def drift(cold, hot):
    """Largest change in percent of a fixed code's frequency between the two temperatures.

    cold and hot list the same codes' frequencies; each change is taken against the lower
    of its two frequencies, so the figure does not depend on which end is the reference."""
    if len(cold) != len(hot) or not cold:
        raise ValueError("dco bench: need the same codes at both temperatures")
    if not positive([*cold, *hot]):
        raise ValueError("dco bench: a drift frequency is missing or not positive")
    return max(100 * (max(c, h) / min(c, h) - 1) for c, h in zip(cold, hot))


def interpolate_power(f_high, p_high, f_low, p_low, target):
    """Supply power at target, linear in frequency between a band's two ends."""
    if not f_low < f_high:
        raise ValueError("dco bench: band ends out of order")
    if not f_low <= target <= f_high:
        raise ValueError(f"dco bench: {target / 1e9:.3f} GHz lies outside the band")
    return p_low + (p_high - p_low) * (target - f_low) / (f_high - f_low)


def plot_tuning(path, low, high, pv, corner, first=0):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    bands = np.arange(first, first + len(low))
    fig, axis = plt.subplots(figsize=(6, 3.6))
    axis.vlines(bands, np.array(low) / 1e9, np.array(high) / 1e9, color="tab:blue", linewidth=2.5)
    axis.axhspan(F_LOW / 1e9, F_HIGH / 1e9, color="tab:green", alpha=0.12)
    axis.axvspan(LOW_BAND - 0.5, HIGH_BAND + 0.5, color="tab:gray", alpha=0.08)
    axis.set_xlabel("band CB[5:0] (fine code 0 to 64 along each bar)")
    axis.set_ylabel("CKOUT frequency (GHz)")
    axis.set_title(f"atc_dco at {corner}, PV = {pv}: transistor schematic", fontsize=10)
    axis.set_xlim(-1, BANDS)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)


def row_cases(bands, low, high, overlaps, fine_band, spare_low, spare_high, drift_codes, drifts):
    """The band and code that set each row, as printed beside the figures."""
    window = [band for band in bands if LOW_BAND <= band <= HIGH_BAND]
    lowest = min(window, key=lambda band: low[bands.index(band)])
    highest = max(window, key=lambda band: high[bands.index(band)])
    pair = bands[overlaps.index(min(overlaps))]
    side = f"below 4.0 GHz at band {lowest}, FT=64" if spare_low <= spare_high else f"above 6.0 GHz at band {highest}, FT=0"
    pv, band, fine = drift_codes[drifts.index(max(drifts))]
    return {"range_low": f"band {lowest}, FT=64",
            "range_high": f"band {highest}, FT=0",
            "band_overlap": f"bands {pair} and {pair + 1}",
            "fine_step": f"band {fine_band}, the band whose middle lies nearest 6.0 GHz",
            "spare_margin": f"spare {side}, less the drift of band {band}, FT={fine} between {T_COLD} and {T_HOT} C"}


def main(argv=None):
    parser = argparse.ArgumentParser(description="tuning range, band overlap, fine step and drift of atc_dco")
    parser.add_argument("--full", action="store_true",
                        help="the full sweep: every band 0 to 63, and both temperature ends run on their own")
    args = parser.parse_args(sys.argv[1:] + os.environ.get(ARGS_VARIABLE, "").split() if argv is None else argv)
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"dco bench: {', '.join(missing)} not set; run it through signoff")
    header, netlist, workdir = (Path(os.environ[name]) for name in names)
    start = time.monotonic()
    vdd = header_vdd(header)
    corner_temperature = float(os.environ["SIGNOFF_TEMP"]) if os.environ.get("SIGNOFF_TEMP") else None

    pv, probes = choose_pv(header, netlist, workdir)
    guess = guess_from_probes(*probes[pv])
    band0 = sweep([(pv, 0, PROBE_FINE)], header, netlist, workdir / "band0", guess, parallel=1)[0][0]
    fastest, fastest_pv, fastest_band = fastest_probe(probes, (pv, band0))

    # Snake order: one group of code inputs changes at each step. The sign-off bench
    # sweeps the calibration window, which holds every row's band.
    bands = list(range(BANDS)) if args.full else list(range(LOW_BAND, HIGH_BAND + 1))
    points = []
    for band in bands:
        fines = (0, FINE_UNITS) if band % 2 == 0 else (FINE_UNITS, 0)
        points += [(pv, band, fine) for fine in fines]
    ends = [(pv, LOW_BAND, 0), (pv, HIGH_BAND, FINE_UNITS)]
    settle_periods = SETTLE_PERIODS if args.full else SWEEP_SETTLE_PERIODS
    results = sweep(points, header, netlist, workdir, guess, settle_periods=settle_periods)
    found = dict(zip(points, results))
    high = [found[(pv, band, 0)][0] for band in bands]
    low = [found[(pv, band, FINE_UNITS)][0] for band in bands]
    fmin, fmax, overlap, overlaps = band_figures(low, high, bands[0])
    spare_low, spare_high = spare(fmin, fmax)

    # Both ends' codes are in the band sweep, so a temperature end that is the corner's
    # own is read from it. Each other end runs each code in a deck of its own: with both
    # in one deck, both read about 0.1 % slow at ss and -40 C, in either order.
    ends_at = {}
    for temperature in (T_COLD, T_HOT):
        if not args.full and corner_temperature == temperature:
            ends_at[temperature] = [found[point] for point in ends]
        else:
            ends_at[temperature] = sweep(ends, header, netlist, workdir / f"t{temperature}", guess, temperature,
                                         parallel=len(ends))
    drifts = [drift([cold[0]], [hot[0]]) for cold, hot in zip(ends_at[T_COLD], ends_at[T_HOT])]
    temperature_drift = drift([f for f, _ in ends_at[T_COLD]], [f for f, _ in ends_at[T_HOT]])

    fine_band = bands[nearest_band(low, high, F_HIGH)]
    power_band = min(bands, key=lambda band: (not low[bands.index(band)] <= F_HIGH <= high[bands.index(band)],
                                              abs((low[bands.index(band)] + high[bands.index(band)]) / 2 - F_HIGH)))
    index = bands.index(power_band)
    power = interpolate_power(high[index], found[(pv, power_band, 0)][1] * -vdd,
                              low[index], found[(pv, power_band, FINE_UNITS)][1] * -vdd, F_HIGH)
    fine_index = bands.index(fine_band)

    figures = [("pv", pv),
               *[(f"pv{setting}_band4_ghz", probes[setting][0] / 1e9) for setting in range(PV_SETTINGS)],
               *[(f"pv{setting}_band59_ghz", probes[setting][1] / 1e9) for setting in range(PV_SETTINGS)],
               ("fastest_probe_ghz", fastest / 1e9),
               ("fastest_probe_edges", fastest / (SEARCH_MODULUS * F_REF)),
               ("fmin_ghz", fmin / 1e9),
               ("fmax_ghz", fmax / 1e9),
               *([("fmin_all_ghz", min(low) / 1e9), ("fmax_all_ghz", max(high) / 1e9)] if args.full else []),
               ("overlap_pct", overlap),
               ("overlap_band", bands[overlaps.index(overlap)]),
               ("fine_step_mhz", (high[fine_index] - low[fine_index]) / FINE_UNITS / 1e6),
               ("fine_band", fine_band),
               ("spare_low_pct", spare_low),
               ("spare_high_pct", spare_high),
               ("drift_pct", temperature_drift),
               ("spare_margin_pct", min(spare_low, spare_high) - temperature_drift),
               ("power_6g_mw", power * 1e3),
               ("bands_swept", len(bands)),
               ("minutes", (time.monotonic() - start) / 60)]
    plot_tuning(workdir / "tuning.png", low, high, pv, os.environ.get("SIGNOFF_CORNER", "?"), bands[0])
    for band, top, bottom in zip(bands, high, low):
        print(f"# band {band:2d}: {top / 1e9:.4f} to {bottom / 1e9:.4f} GHz")
    for setting in range(PV_SETTINGS):
        print(f"# PV {setting}: band 4 {probes[setting][0] / 1e9:.4f} GHz, band 59 {probes[setting][1] / 1e9:.4f} GHz")
    print(f"# band 0 of PV {pv} at FT={PROBE_FINE}: {band0 / 1e9:.4f} GHz")
    print(f"# fastest probe of band search: PV {fastest_pv}, band {fastest_band}, FT={PROBE_FINE}, "
          f"{fastest / (SEARCH_MODULUS * F_REF):.2f} divider edges a reference period at D = {SEARCH_MODULUS}")
    for (code, cold, hot) in zip(ends, ends_at[T_COLD], ends_at[T_HOT]):
        print(f"# band {code[1]}, FT={code[2]}: {cold[0] / 1e9:.4f} GHz at {T_COLD} C, {hot[0] / 1e9:.4f} GHz at {T_HOT} C")
    for row, case in row_cases(bands, low, high, overlaps, fine_band, spare_low, spare_high, ends, drifts).items():
        print(f"# row {row}: {case}")
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    signoff_env.print_cpu_minutes()


if __name__ == "__main__":
    sys.exit(main())
