import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

KIT_INV = "INVx1_ASAP7_75t_R"
KIT_NETLIST = "asap7/netlist/asap7sc7p5t_28_R.sp"
OSDI = "asap7/models/osdi/bsimcmg.osdi"
BANDS = 64
FINE_UNITS = 64
START_EDGES = 4  # rising edges left for start-up
PERIODS = 20
MAX_STEP = 1e-12
MARGIN = 0.85  # run length over the expected frequency
PARALLEL = 2
RUN_MINUTES = 20

TARGET_FINE = 6.0e9
TARGET_TEST = 5.0625e9


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def header_vdd(header):
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text(), re.M | re.I)
    if not match:
        raise SystemExit(f"dco bench: no vdd parameter in {header}")
    return float(match.group(1))


def guess_frequency(band):
    """Lower bound on the frequency, to size each run; a run that is short fails its measure."""
    return 0.55 * 7.6e9 / (1 + 1.45 * band / (BANDS - 1))


# KIT INVERTER

def kit_inverter(workdir, netlist):
    """The kit's inverter for the code drivers and the tap load, as OSDI devices (N prefix).

    Returns None when the cells' netlist already holds it."""
    if re.search(rf"^\s*\.subckt\s+{KIT_INV}\b", Path(netlist).read_text(), re.M | re.I):
        return None
    kit = (pdk_root() / KIT_NETLIST).read_text().splitlines()
    names = {KIT_INV.lower(), f"pm_{KIT_INV.lower()}%a", f"pm_{KIT_INV.lower()}%y"}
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
    if sum(line.lower().startswith(".subckt") for line in out) != 3:
        raise SystemExit(f"dco bench: {KIT_INV} not found in {pdk_root() / KIT_NETLIST}")
    path = Path(workdir) / "kit_inverter.sp"
    path.write_text("\n".join(out) + "\n")
    return path


# DECK
# Code bits at one level share one kit inverter: they are static for a whole run, and a
# driver per bit would more than double the run time for no change in the result.

def write_point(path, band, fine, header, netlist, kit):
    high = [f"CB{b}" for b in range(6) if (band >> b) & 1] + [f"FT{k}" for k in range(fine)]
    low = [f"CB{b}" for b in range(6) if not (band >> b) & 1] + [f"FT{k}" for k in range(fine, FINE_UNITS)]
    codes = " ".join(f"CB{b}" for b in range(6)) + " " + " ".join(f"FT{k}" for k in range(FINE_UNITS))
    lines = [f"* dco band {band} fine {fine}",
             f'.include "{header}"',
             f'.include "{netlist}"',
             *([f'.include "{kit}"'] if kit else []),
             ".option method=trap",
             "",
             "* SUPPLIES",
             "Vdd vdd 0 {vdd}",
             "Vring vring 0 {vdd}",
             "",
             "* CODE DRIVERS",
             "Vhigh high_source 0 0",
             "Rhigh high_source high_in {1k*rfac}",
             f"Xhigh 0 vdd high_in code_high {KIT_INV}",
             "Vlow low_source 0 {vdd}",
             "Rlow low_source low_in {1k*rfac}",
             f"Xlow 0 vdd low_in code_low {KIT_INV}"]
    lines += [f"Rhigh_{name} code_high {name} 1" for name in high]
    lines += [f"Rlow_{name} code_low {name} 1" for name in low]
    lines += ["",
              "* OSCILLATOR, BUFFER AND LOADS",
              f"Xdco vring 0 {codes} RING atc_dco",
              "Xbuf vdd 0 RING CKOUT CKDCO atc_dcobuf",
              "Ctile CKOUT 0 {20f*cfac}",
              "Ctap CKDCO 0 {2f*cfac}",
              f"Xtap 0 vdd CKDCO tap_load {KIT_INV}",
              ".ic v(xdco.RING2)=0",
              ".save v(CKOUT) i(Vring)",
              ".end"]
    path.write_text("\n".join(lines) + "\n")


def write_deck(path, points, header, netlist, vdd, kit):
    """One control script that loads each point's circuit in turn; each run's length follows the last frequency."""
    threshold = vdd / 2
    first, last = START_EDGES + 1, START_EDGES + 1 + PERIODS
    lines = ["* dco sweep", ".control", "set noaskquit", f"let f_last = {guess_frequency(points[0][0]):.4g}",
             f"let b_last = {points[0][0]}"]
    for index, (band, fine) in enumerate(points):
        circuit = path.with_name(f"{path.stem}_point{index}.cir")
        write_point(circuit, band, fine, header, netlist, kit)
        ratio = guess_frequency(band) / guess_frequency(points[index - 1][0]) if index else 1.0
        lines += [f"source {circuit.name}",
                  f"let tstop = {last + 2}/(f_last*{ratio * MARGIN:.4g})",
                  f"tran {MAX_STEP:.3g} $&tstop 0 {MAX_STEP:.3g}",
                  "let t_first = -1",
                  "let t_last = -1",
                  "let i_ring = 0",
                  f"meas tran t_first when v(CKOUT)={threshold:.4g} rise={first}",
                  f"meas tran t_last when v(CKOUT)={threshold:.4g} rise={last}",
                  "if t_last > t_first",
                  "  meas tran i_ring avg i(Vring) from=t_first to=t_last",
                  f"  let f_last = {PERIODS}/(t_last - t_first)",
                  "end",
                  f'echo "point {index} $&t_first $&t_last $&i_ring"',
                  "destroy all",
                  "remcirc"]
    lines += [".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")


def run(deck, workdir):
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=out, stderr=subprocess.STDOUT,
                              timeout=RUN_MINUTES * 60)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise SystemExit(f"dco bench: ngspice exit {done.returncode} on {deck.name}; see {log}")
    for sign in ("simulation(s) aborted", "Timestep too small", "doAnalyses", "Error:", "error on line"):
        if sign.lower() in text.lower():
            raise SystemExit(f"dco bench: ngspice reported '{sign}' on {deck.name}; see {log}")
    return text


def parse(text, count, deck):
    found = {}
    for match in re.finditer(r"^point (\d+) (\S+) (\S+) (\S+)\s*$", text, re.M):
        found[int(match.group(1))] = tuple(float(value) for value in match.groups()[1:])
    results = []
    for index in range(count):
        if index not in found:
            raise SystemExit(f"dco bench: point {index} of {deck.name} printed nothing")
        t_first, t_last, current = found[index]
        if not (t_first > 0 and t_last > t_first and math.isfinite(t_last)):
            raise SystemExit(f"dco bench: edge measure failed at point {index} of {deck.name}")
        results.append((PERIODS / (t_last - t_first), -current))
    return results


# SWEEP

def sweep(points, header, netlist, workdir):
    """(frequency in Hz, ring supply current in A) for each (band, fine_count)."""
    points = [(int(band), int(fine)) for band, fine in points]
    for band, fine in points:
        if not (0 <= band < BANDS and 0 <= fine <= FINE_UNITS):
            raise ValueError(f"dco bench: no such code: band {band}, fine {fine}")
    header, netlist, workdir = Path(header).resolve(), Path(netlist).resolve(), Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {pdk_root() / OSDI}\n")
    vdd = header_vdd(header)
    kit = kit_inverter(workdir, netlist)

    stamp = f"{os.getpid()}_{time.monotonic_ns()}"
    chunks = [points[i::PARALLEL] for i in range(PARALLEL)]
    chunks = [chunk for chunk in chunks if chunk]
    decks = []
    for number, chunk in enumerate(chunks):
        deck = workdir / f"dco_{stamp}_{number}.sp"
        write_deck(deck, chunk, header, netlist, vdd, kit)
        decks.append(deck)
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        texts = list(pool.map(lambda deck: run(deck, workdir), decks))

    results = [None] * len(points)
    for number, (deck, text) in enumerate(zip(decks, texts)):
        for position, result in enumerate(parse(text, len(chunks[number]), deck)):
            results[number + position * PARALLEL] = result
    return results


def measure(points, header, netlist, workdir):
    """Frequency in Hz at CKOUT for each (band, fine_count) point, at the header's corner."""
    return [frequency for frequency, _ in sweep(points, header, netlist, workdir)]


# FIGURES

def band_figures(low, high):
    """Range and overlaps from each band's FT=0 (high) and FT=64 (low) frequency.

    An overlap is taken as a share of the wider of the two bands' spans."""
    if len(low) != len(high) or len(low) < 2:
        raise ValueError("dco bench: need two or more bands")
    overlaps = []
    for band in range(len(low) - 1):
        span_this, span_next = high[band] - low[band], high[band + 1] - low[band + 1]
        if span_this <= 0 or span_next <= 0:
            raise ValueError(f"dco bench: fine code does not lower the frequency in band {band}")
        common = high[band + 1] - low[band]
        overlaps.append(100 * common / max(span_this, span_next))
    return min(low), max(high), min(overlaps), overlaps


def nearest_band(low, high, target):
    middles = [(l + h) / 2 for l, h in zip(low, high)]
    return min(range(len(middles)), key=lambda band: abs(middles[band] - target))


def main():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"dco bench: {', '.join(missing)} not set; run it through signoff")
    header, netlist, workdir = (Path(os.environ[name]) for name in names)
    start = time.monotonic()

    points = [(band, fine) for band in range(BANDS) for fine in (0, FINE_UNITS)]
    results = sweep(points, header, netlist, workdir)
    high = [results[2 * band][0] for band in range(BANDS)]
    low = [results[2 * band + 1][0] for band in range(BANDS)]
    fmin, fmax, overlap, overlaps = band_figures(low, high)
    worst = overlaps.index(overlap)

    fine_band = nearest_band(low, high, TARGET_FINE)
    test_band = nearest_band(low, high, TARGET_TEST)
    extra = sweep([(fine_band, FINE_UNITS // 2), (test_band, 16), (test_band, 32), (test_band, 48)],
                  header, netlist, workdir)
    fine_mid, ring_current = extra[0]
    test_codes = [16, 32, 48]
    test_freqs = [result[0] for result in extra[1:]]
    step = (test_freqs[0] - test_freqs[2]) / (test_codes[2] - test_codes[0])
    test_code = round(test_codes[1] + (test_freqs[1] - TARGET_TEST) / step)

    figures = [("fmin_ghz", fmin / 1e9),
               ("fmax_ghz", fmax / 1e9),
               ("overlap_pct", overlap),
               ("overlap_band", worst),
               ("fine_step_mhz", (high[fine_band] - low[fine_band]) / FINE_UNITS / 1e6),
               ("fine_band", fine_band),
               ("fine_band_fmax_ghz", high[fine_band] / 1e9),
               ("fine_band_fmin_ghz", low[fine_band] / 1e9),
               ("fine_band_mid_ghz", fine_mid / 1e9),
               ("ring_current_ua", ring_current * 1e6),
               ("test_band", test_band),
               ("test_code", test_code),
               ("test_mid_ghz", test_freqs[1] / 1e9),
               ("test_step_mhz", step / 1e6),
               ("coarse_step_ratio", (high[fine_band] - high[fine_band + 1]) / (high[fine_band] - low[fine_band])),
               ("run_s", time.monotonic() - start)]
    for band in range(BANDS):
        print(f"# band {band:2d}: {high[band] / 1e9:.4f} to {low[band] / 1e9:.4f} GHz")
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
