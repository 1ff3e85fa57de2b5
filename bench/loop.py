"""Closed-loop benches: the settling run (loop) and ten cycles on transistors (lock10).

The settling run keeps the FDC's analog blocks on transistors and puts the oscillator, its
buffer, the divider and the one-shot's counter into the logic's simulation as stand-ins
fitted at the same corner, because the whole loop on transistors does not fit the run-time
budget (README, "Run times"). Both runs are pairs, with the step planted either way, and
both close the product's loop: they write the fitted KDCO and the logic sets the gains.
"""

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
sys.path.insert(0, str(ROOT))

from bench import bias as bias_bench  # noqa: E402
from bench import bias_start  # noqa: E402
from bench import cp as cp_bench  # noqa: E402
from bench import signoff_env  # noqa: E402
from bench import dco as dco_bench  # noqa: E402
from bench import fits  # noqa: E402
from bench.post import loopmeas, waves  # noqa: E402
from model import agree  # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
# The sign-off run's point; `make loops` runs others over the range.
NINT = 20
ALPHA = 0.125
N_TARGET = NINT + ALPHA
N_RANGE = (16.0, 24.0)  # 4.0 to 6.0 GHz
ALPHA_LSB = 1 / 256  # the alpha register's step
M_CYCLES = 6
STEP_PS = 100.0

# REFERENCE TIMING
RESET_RELEASE = 0.5e-9
FIRST_REF_EDGE = 1e-9
REF_EDGE_TIME = 20e-12
START_CYCLES = 0
STEP_EDGE = 2  # first reference edge that carries the planted step
# Reference edges after the step: about 49 to settle past the tail of the preset, then the
# 64-cycle window (doc/attempts/lock_swing-2.md).
LOOP_CYCLES = 113
LOCK10_CYCLES = 10
FIT_EDGES = agree.FIT_EDGES
PARTNER_CYCLES = FIT_EDGES + 2  # the settling run's -100 ps partner stops after its fit window

PRESET_MARGIN = 6
# The stand-in's edges come from inside the logic's simulation. An output delay of at
# least the longest time step lets d_cosim post each one ahead of the analog solver
# instead of cutting back a step that has passed it.
COSIM_DELAY = 50e-12
# With the one-shot's counter in the logic's simulation, DN's fall and DIV's fall come after
# a nanosecond with no edge, where the step had grown to 40 ps, and the step into them then
# failed Newton (doc/notes/loop-quiet-edge-stop.md). A 20 ps limit ran those runs through.
SETTLE_MAX_STEP = 20e-12

# The default charge tolerance stops the run with "timestep too small" at power-up.
LOOP_OPTIONS = ".option method=trap chgtol=1e-16"
# Below 0 C a node between two off devices all but floats and Newton stalls on it
# (doc/notes/fdc-op-cold.md); there the decks add a shunt conductance, and lock10's
# transistor ring and divider, whose edges are fastest there, take a shorter step.
COLD_OPTIONS = ".option method=trap chgtol=1e-16 rshunt=1e10"
# At -40 C the trapezoidal rule stops the settling run with "timestep too small" at fast
# edges through our own gates (the comparators' decision, the phase detector's reset),
# and gear ran through every such stop (doc/notes/loop-ff-stop.md). Gear costs about half
# as much time again, so only the cold settling run takes it.
SETTLE_COLD_OPTIONS = ".option method=gear chgtol=1e-16 rshunt=1e10"
# With XSPICE devices in the deck ngspice cuts trtol to 1 unless xtrtol is set. A looser
# truncation error holds the edges of warm lock10 within a picosecond of trtol 7 for less
# CPU, but cold lock10 and the settling run stop above 7: with the one-shot's counter in
# the logic's simulation the cold run on gear stopped at 16 ns at 10, at a fall of DN
# (doc/notes/loop-cpu-time.md).
TRTOL = 7
LOOSE_TRTOL = {(False, False): 14}  # (settling run, below 0 C): xtrtol
# The warm settling run at N = 16.45 stopped on trap at the phase detector's reset release,
# as the cold one does (doc/notes/loop-range-pd-reset.md), so a run over the range may take
# gear at the cold run's truncation error.
SETTLE_GEAR_OPTIONS = ".option method=gear chgtol=1e-16"
GEAR_TRTOL = TRTOL
LOCK10_MAX_STEP = {"warm": "2p", "cold": "1.5p"}

# A run that has not finished by then fails; the sign-off entry allows 110 minutes in all,
# and the fits before the cold pair took 13 minutes in CI while every closed-loop run started.
RUN_MINUTES = 95
PROGRESS_SECONDS = 60  # the main job prints how far it has come this often

RTL = sorted((ROOT / "rtl").glob("*.sv"))  # every module; iverilog -s names the top
# Blocks made of listed leaf cells; the sign-off netlist holds the leaves only.
PARENTS = [f'.include "{ROOT / "ip" / name}"' for name in ("atc_adc.sp", "atc_div.sp")]


def env(name):
    return signoff_env.env(name, "loop")


def run_ngspice(deck, workdir, minutes, progress=None):
    """Run one deck; with progress = (file, stop time), print how far it has come each minute.

    The file is the stand-in's edge list, flushed at every oscillator edge, so its last
    line is the simulated time in ps.
    """
    log = deck.with_suffix(".log")
    began = time.time()
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=workdir, stdout=out, stderr=subprocess.STDOUT)
        while True:
            try:
                process.wait(timeout=PROGRESS_SECONDS if progress else minutes * 60)
                break
            except subprocess.TimeoutExpired:
                if time.time() - began >= minutes * 60:
                    process.kill()
                    process.wait()
                    raise SystemExit(f"loop bench: ngspice did not finish {deck.name} within {minutes} minutes") from None
                if progress:
                    report_progress(*progress, time.time() - began)
    done = process
    text = log.read_text(errors="replace")
    if done.returncode != 0 or "simulation(s) aborted" in text or "Timestep too small" in text:
        raise SystemExit(f"loop bench: ngspice failed on {deck.name} (exit {done.returncode}); see {log}")
    # d_cosim's Icarus shim reports a time step that ngspice took back after the logic had
    # seen it; the logic is clocked well away from such steps (doc/notes/loop-cosim-time-reversal.md).
    if re.search(r"(?m)^\s*Error(?!: time reversal \S+ in Icarus Shim VPI!$)", text):
        raise SystemExit(f"loop bench: ngspice reported an error on {deck.name}; see {log}")
    return text


def simulated_seconds(path):
    """Last time in the stand-in's edge list (ps, one a line), in seconds; 0 before the first edge."""
    try:
        lines = Path(path).read_text().split()
    except FileNotFoundError:
        return 0.0
    return float(lines[-1]) * 1e-12 if lines else 0.0


def minutes_left(elapsed, simulated, stop):
    if simulated <= 0:
        return math.inf
    return elapsed / simulated * (stop - simulated) / 60


def report_progress(path, stop, elapsed):
    simulated = simulated_seconds(path)
    print(f"progress: {simulated * 1e9:.1f} of {stop * 1e9:.1f} ns simulated after {elapsed / 60:.1f} min, "
          f"about {minutes_left(elapsed, simulated, stop):.0f} min left", flush=True)


# OSCILLATOR FIT

def find_band(header, netlist, workdir, target, pv, known):
    """Band whose mid fine code is nearest the target, at PV setting pv.

    A ring's period grows about linearly with its switched load, so the two bands
    already measured by calibration (known: {band: Hz} at the mid fine code) place the
    target; that band and its neighbours are then measured, and the search goes on
    outward only if the target lies beyond them (frequency falls as the band rises).
    """
    def measure(bands):
        return dco_bench.measure([(band, 32) for band in bands], header, netlist, workdir, pv)

    (band_a, f_a), (band_b, f_b) = sorted(known.items())
    slope = (1 / f_b - 1 / f_a) / (band_b - band_a)
    if not slope > 0:
        raise SystemExit(f"loop bench: the oscillator does not slow as the band rises ({known})")
    guess = int(round(band_a + (1 / target - 1 / f_a) / slope))
    guess = min(max(guess, 1), 62)
    tried = dict(zip(range(guess - 1, guess + 2), measure(range(guess - 1, guess + 2))))
    while True:
        low, high = min(tried), max(tried)
        if tried[low] < target and low > 0:
            tried[low - 1] = measure([low - 1])[0]
        elif tried[high] > target and high < 63:
            tried[high + 1] = measure([high + 1])[0]
        else:
            return min(tried, key=lambda band: abs(tried[band] - target))


def fit_oscillator(header, netlist, workdir, target):
    """PV as calibration chooses it, then the band and five fine codes of the fit."""
    pv, probes = dco_bench.choose_pv(header, netlist, workdir)
    known = dict(zip((dco_bench.LOW_BAND, dco_bench.HIGH_BAND), probes[pv]))
    band = find_band(header, netlist, workdir, target, pv, known)
    codes = [0, 16, 32, 48, 64]
    freqs = dco_bench.measure([(band, code) for code in codes], header, netlist, workdir, pv)
    if any(not math.isfinite(f) or f <= 0 for f in freqs):
        raise SystemExit(f"loop bench: oscillator fit failed at PV {pv}, band {band}: {freqs}")
    # A preset within a few codes of a rail leaves the loop no room: that calibration fails.
    if not freqs[-1] < target < freqs[0] or not PRESET_MARGIN <= preset_code(codes, freqs, target) <= 64 - PRESET_MARGIN:
        raise SystemExit(f"loop bench: no band reaches {target / 1e9:.4f} GHz with room for the loop at this corner "
                         f"(PV {pv}, band {band} spans {freqs[-1] / 1e9:.4f} to {freqs[0] / 1e9:.4f} GHz)")
    return pv, band, codes, freqs


def preset_code(codes, freqs, target):
    return int(round(np.interp(-target, [-f for f in freqs], codes)))


def kdco_khz(step_hz):
    """The fine step as an entry's KDCO word, kHz per LSB."""
    kdco = round(step_hz / 1e3)
    if not 0 < kdco < 65536:
        raise SystemExit(f"loop bench: a fine step of {step_hz:.4g} Hz does not fit the KDCO word")
    return kdco


GAINS_LINE = re.compile(r"^(?:settle_top|loop_top): gains held kp (\d+) ki (\d+), entry word 0x([0-9a-fA-F]{4})", re.M)


def held_gains(folder):
    """kp and ki that the logic holds, from the line the wrapper writes to logic_gains.txt.

    The wrapper writes them at the end of its register set-up, read from the sequencer's
    outputs to the filter, with the entry's gain word read back over the bus; the two
    must agree and the line must appear exactly once.
    """
    try:
        text = (Path(folder) / "logic_gains.txt").read_text()
    except OSError as error:
        raise SystemExit(f"loop bench: the logic wrote no gains: {error}") from None
    found = GAINS_LINE.findall(text)
    if len(found) != 1:
        raise SystemExit(f"loop bench: the logic printed its gains {len(found)} times, not once")
    kp, ki, word = int(found[0][0]), int(found[0][1]), int(found[0][2], 16)
    if word != (kp << 8 | ki):
        raise SystemExit(f"loop bench: the logic holds kp {kp}, ki {ki} but the entry reads 0x{word:04x}")
    if kp == 0 or ki == 0:
        raise SystemExit(f"loop bench: the logic holds kp {kp}, ki {ki}: the loop would run open")
    return kp, ki


# DIVIDER FIT

# The divider's delay moved under 0.11 ps over D = 14..26, so one modulus is fitted and
# the stand-in holds its delay at every modulus.
STANDIN_MODULI = range(8, 32)


def fit_moduli(nint, alpha=0.0):
    """Moduli of the divider fit and the base count B the logic sets at this Nint (B = Nint - 9).

    The fit runs at the point's own Nint, the centre of the moduli its loop takes.
    """
    n = nint + alpha
    if not N_RANGE[0] <= n <= N_RANGE[1]:
        raise SystemExit(f"loop bench: N = {n:g} lies outside {N_RANGE[0]:g} to {N_RANGE[1]:g} "
                         f"(4.0 to 6.0 GHz from {F_REF / 1e6:g} MHz)")
    base = nint - 9
    moduli = (nint,)
    if any(d - base not in fits.TAIL_RANGE for d in moduli):
        raise SystemExit(f"loop bench: the divider fit cannot take moduli {moduli} with B = {base}")
    return moduli, base


def divider_fit(header, netlist, workdir, vdd, f_clock, nint=NINT, alpha=ALPHA):
    """The transistor divider's delay over the modulus, for the stand-in (DR-19).

    Returns ({D: seconds} for every modulus the divider has, interpolated between the
    fitted ones and held beyond them, DIV high time in cycles, release extra cycles).
    """
    moduli, base = fit_moduli(nint, alpha)
    fitted, high, extra, early = fits.divider_delays(header, netlist, workdir, vdd, f_clock, moduli, run_ngspice,
                                                     base=base)
    moduli = sorted(fitted)
    table = np.interp(list(STANDIN_MODULI), moduli, [fitted[d] for d in moduli])
    return dict(zip(STANDIN_MODULI, (float(d) for d in table))), fitted, high, extra, early


# LOGIC

# START
# The settling run starts this many fine codes off the fitted code (about 860 ppm at tt,
# inside the hop allowance), so that the lock rows are met only by the loop's action.
FINE_OFFSET = 3

# CKDCO WINDOW
# The stand-in passes CKDCO to the counter stand-in from WINDOW_BEFORE cycles ahead of
# each divider edge until window_after(DIV_HIGH) edges after it. The counter's base stages
# must see EARLYB return while the clock still runs, so the window closes no earlier than
# two edges after DIV falls, and it must outlast the count of six.
WINDOW_BEFORE = 1
STANDIN_EDGE_COUNT_LIMIT = 31  # the stand-in's count since the divider edge saturates here


def window_after(div_high):
    return div_high + 2


def compile_logic(workdir, parameters):
    """The logic of the ten-cycle run for d_cosim on Icarus."""
    out = workdir / "loop_top.vvp"
    defines = [f"-Ploop_top.{key}={value}" for key, value in parameters.items()]
    sources = [str(path) for path in RTL] + [str(ROOT / "bench/cosim/loop_top.sv")]
    subprocess.run(["iverilog", "-g2012", "-s", "loop_top", *defines, "-o", str(out), *sources], check=True)
    return out.name


def compile_settle(workdir, parameters, fit, divider_fit, counter):
    """The logic with the behavioural oscillator, divider and one-shot counter, one Icarus simulation, and their fits."""
    band, codes, freqs = fit
    delays, _fitted, high, extra, early = divider_fit
    after = window_after(high)
    if not max(high + 2, fits.COUNTER_EDGES["dnq_fall"]) <= after < STANDIN_EDGE_COUNT_LIMIT:
        raise SystemExit(f"loop bench: the CKDCO window of {after} edges does not outlast DIV's {high} high cycles "
                         f"by two or the one-shot's count, or exceeds the stand-in's count")
    (workdir / "standin_dco.txt").write_text("".join(f"{c} {f:.6e}\n" for c, f in zip(codes, freqs)))
    (workdir / "standin_div.txt").write_text("".join(f"{d} {delay * 1e12:.4f}\n" for d, delay in delays.items()))
    out = workdir / "settle_top.vvp"
    parameters = parameters | {"DIV_HIGH": high, "RELEASE_EXTRA": extra, "EARLY_OFFSET": early * 1e12,
                               "OUTPUT_DELAY": COSIM_DELAY * 1e12, "WINDOW_BEFORE": WINDOW_BEFORE,
                               "WINDOW_AFTER": after}
    parameters |= {name.upper(): delay * 1e12 for name, delay in counter[0].items()}
    defines = [f"-Psettle_top.{key}={value}" for key, value in parameters.items()]
    sources = ([str(path) for path in RTL]
               + [str(ROOT / "bench/cosim" / name) for name in ("dco_div_model.sv", "settle_top.sv")])
    subprocess.run(["iverilog", "-g2012", "-s", "settle_top", *defines, "-o", str(out), *sources], check=True)
    return out.name


# ONE-SHOT COUNTER FIT

def counter_fit(header, netlist, workdir, vdd, f_clock, divider, nint=NINT):
    """The one-shot counter stand-in's delays at the corner, EARLYB placed as the divider stand-in places it."""
    delays, _fitted, high, _extra, early = divider
    return fits.oneshot_delays(header, netlist, workdir, vdd, f_clock, delays[nint], early, high, run_ngspice,
                               [*GATE, bridge_out_model(vdd)], (TAP_FINS, DIVIDER_INPUT_FINS), deck_options(header))


# REFERENCE SOURCE

def reference_edges(count, step_ps=STEP_PS):
    edges = []
    for n in range(count):
        t = FIRST_REF_EDGE + n * T_REF
        if n >= STEP_EDGE:
            t += step_ps * 1e-12
        edges.append(t)
    return edges


def reference_pwl(edges, vdd):
    points = [(0.0, 0.0)]
    for t in edges:
        points += [(t - REF_EDGE_TIME / 2, 0.0), (t + REF_EDGE_TIME / 2, vdd),
                   (t + T_REF / 2 - REF_EDGE_TIME / 2, vdd), (t + T_REF / 2 + REF_EDGE_TIME / 2, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


# DECK

def nets(prefix, count):
    return [f"{prefix}{i}" for i in range(count)]


def initial_conditions(bias):
    """The bias block's periodic steady state as the start (uic), with full supply from the first instant.

    The deck has no DC operating point, and the bias would take some 350 ns to settle
    from a supply ramp, so every other node starts at zero.
    """
    settled = [f"v({name})={value:.5f}" for name, value in bias.items()]
    return [".ic " + " ".join(settled[k:k + 8]) for k in range(0, len(settled), 8)]


def reference_and_reset(edges, vdd):
    return ["* REFERENCE", f"Vref refsrc 0 pwl({reference_pwl(edges, vdd)})", "Rref refsrc refin 100",
            "Xrefbuf vdd 0 refin REF atc_refbuf",
            # A power-on pulse gives the logic's asynchronous reset an edge at once.
            "* LOGIC", f"Vrst rstsrc 0 pwl(0 0 50p 0 70p {vdd} 150p {vdd} 170p 0 "
            f"{RESET_RELEASE:.3e} 0 {RESET_RELEASE + 20e-12:.3e} {vdd})",
            "Rrst rstsrc rstn_l 100", "Crst rstn_l 0 1f",
            f".model bridge_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12",
            bridge_out_model(vdd)]


def bridge_out_model(vdd):
    return f".model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=15e-12 t_fall=15e-12"


# The bridges drive the analog blocks through inverters of our own, three fins a side as
# the kit's INVx1, and the comparators see the same gate as their load: a kit cell's
# extracted network stops Newton within tens of picoseconds of an edge. In the one-shot
# fit CKDCO comes from a gate as strong as the buffer's tap and also drives the
# divider's clock input, as on the chip.
GATE = [".subckt loop_gate VDD VSS A Y fins=3",
        "NP Y A VDD VDD pmos_rvt l=20n nfin={fins}",
        "NN Y A VSS VSS nmos_rvt l=20n nfin={fins}",
        "CY Y VSS {0.15f*wfac}",
        ".ends loop_gate"]
TAP_FINS = 12  # atc_dcobuf's CKDCO tap
DIVIDER_INPUT_FINS = 2  # atc_div's clock input


ONESHOT = "Xoneshot vdd 0 EARLYB CKDCO CKADC DN atc_oneshot"
# the settling run's counter is in the logic's simulation, the output stages on transistors
ONESHOT_DRIVE = "Xoneshot vdd 0 FIREB DNQ CKADC DN atc_oneshot_drive"


def fdc_blocks(therm, oneshot=ONESHOT):
    lines = ["* FDC",
             "Xbias vdd 0 REF ICP0 ICP1 ICP2 ICP3 ICP4 ICP5 IBP IBN VCASN VCASP VRH VRL VMID atc_bias",
             "Xpd vdd 0 REF DIV UP atc_pd",
             oneshot,
             "Xcp vdd 0 UP DN IBP IBN VCASN VCASP PRE VMID VC atc_cp",
             f"Xadc vdd 0 CKADC VC VRH VRL {' '.join(therm)} atc_adc"]
    # the logic's input gates load the comparators
    lines += [f"Xl_{q} vdd 0 {q} {q}_load loop_gate" for q in therm]
    return lines


def transient(probes, tstop, max_step, bias, trtol=TRTOL):
    # Only the probes are kept: the devices' internal nodes run to thousands.
    return [*initial_conditions(bias), ".save " + " ".join(f"v({probe})" for probe in probes),
            f".tran 1p {tstop:.6e} 0 {max_step} uic", ".control",
            # XSPICE devices would cut trtol to 1 for the whole circuit; the block benches run at 7.
            f"set xtrtol={trtol}", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "run",
            f"wrdata waves.txt {' '.join(f'v({p})' for p in probes)}", ".endc", ".end"]


def header_temperature(header):
    match = re.search(r"^\s*\.temp\s+([0-9.eE+-]+)", Path(header).read_text(), re.M | re.I)
    if not match:
        raise SystemExit(f"loop bench: no .temp line in {header}")
    return float(match.group(1))


def deck_options(header, settle=False):
    if header_temperature(header) >= 0:
        return LOOP_OPTIONS
    return SETTLE_COLD_OPTIONS if settle else COLD_OPTIONS


def deck_trtol(header, settle=False):
    return LOOSE_TRTOL.get((settle, header_temperature(header) < 0), TRTOL)


def write_lock10_deck(workdir, vdd, header, netlist, logic_vvp, tstop, bias, step_ps, pv):
    """Ten cycles with every block on transistors."""
    edges = reference_edges(int((tstop - FIRST_REF_EDGE) / T_REF) + 2, step_ps)
    therm = nets("Q", 19)
    logic_out = (["B4", "B3", "B2", "B1", "B0", "T3", "T2", "T1", "T0", "RSTN", "PRE"]
                 + [f"ICP{i}" for i in range(5, -1, -1)] + [f"CB{i}" for i in range(5, -1, -1)]
                 + [f"FT{i}" for i in range(63, -1, -1)])
    lines = [f"* aritileclock lock10 at {os.environ.get('SIGNOFF_CORNER', 'tt')}",
             f'.include "{header}"', f'.include "{netlist}"', *PARENTS, *GATE, deck_options(header), f"Vdd vdd 0 {vdd}",
             *reference_and_reset(edges, vdd),
             f"abridge_in [REF rstn_l DIV LD {' '.join(reversed(therm))}] "
             f"[d_ref d_rst d_div d_ld {' '.join('d_' + q for q in reversed(therm))}] bridge_in",
             f"alogic [d_ref d_rst d_div d_ld {' '.join('d_' + q for q in reversed(therm))}] "
             f"[{' '.join('o_' + n for n in logic_out)} o_fdc o_clamp] logic",
             f'.model logic d_cosim simulation="ivlng" sim_args=["{logic_vvp}"] delay=1e-12',
             f"abridge_out [{' '.join('o_' + n for n in logic_out)} o_fdc o_clamp] "
             f"[{' '.join('a_' + n for n in logic_out)} FDC_ON CLAMP] bridge_out",
             "Rfdc FDC_ON 0 100k", "Rclamp CLAMP 0 100k"]
    lines += [f"Xi_{name} vdd 0 a_{name} {name} loop_gate" for name in logic_out]
    lines += fdc_blocks(therm)
    # PV is the calibration's register, which no run of the loop writes, so it is a
    # static level through a source resistance and a gate, like the dco bench's codes.
    for bit in range(2):
        level = 0 if (pv >> bit) & 1 else vdd
        lines += [f"Vpv{bit} pv{bit}_source 0 {level}", f"Rpv{bit} pv{bit}_source pv{bit}_in {{1k*rfac}}",
                  f"Xi_PV{bit} vdd 0 pv{bit}_in PV{bit} loop_gate"]
    lines += ["* OSCILLATOR",
              f"Xdco vdd 0 PV0 PV1 {' '.join(nets('CB', 6))} {' '.join(nets('FT', 64))} RING atc_dco",
              "Xbuf vdd 0 RING CKOUT CKDCO atc_dcobuf", "Ctile CKOUT 0 20f",
              "* DIVIDER", "Xdiv vdd 0 CKDCO RSTN B0 B1 B2 B3 B4 T0 T1 T2 T3 DIV LD EARLYB atc_div"]
    probes = ["REF", "DIV", "CKOUT", "CKDCO", "VC", "CKADC", "UP", "DN", "FDC_ON", *therm]
    cold = header_temperature(header) < 0
    lines += transient(probes, tstop, LOCK10_MAX_STEP["cold" if cold else "warm"], bias, deck_trtol(header))
    deck = workdir / "lock10.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck, probes, edges


NETLIST = ("behavioural oscillator, divider and one-shot counter (fitted at the corner); "
           "refbuf, PD, pump, bias, ladder, comparators and the one-shot's output stages transistors")


def write_settle_deck(workdir, vdd, header, netlist, logic_vvp, tstop, bias, step_ps, gear=False):
    """The settling run: the oscillator, its buffer, the divider and the one-shot's counter are stand-ins.

    The stand-ins run inside the logic's simulation, so no 6 GHz node is analog, and no
    transistor block is clocked by CKDCO. DIV leaves through a bridge and a gate for the
    phase detector, and FIREB and DNQ the same way for the one-shot's own output stages,
    like every other digital output bound for a transistor block.
    """
    edges = reference_edges(int((tstop - FIRST_REF_EDGE) / T_REF) + 2, step_ps)
    therm = nets("Q", 19)
    options, trtol = deck_options(header, settle=True), deck_trtol(header, settle=True)
    if gear and "method=gear" not in options:
        options, trtol = SETTLE_GEAR_OPTIONS, GEAR_TRTOL
    inverted = ["PRE", "ICP5", "ICP4", "ICP3", "ICP2", "ICP1", "ICP0", "DIV", "FIREB"]
    probes_out = ["EARLY", "FDC_ON", "CLAMP", "RSTN"]
    lock_out = ["DNQ", "LOCK"]
    inputs = " ".join("d_" + q for q in reversed(therm))
    lines = [f"* aritileclock settling run at {os.environ.get('SIGNOFF_CORNER', 'tt')}",
             f"* {NETLIST}",
             f'.include "{header}"', f'.include "{netlist}"', *PARENTS, *GATE, options, f"Vdd vdd 0 {vdd}",
             *reference_and_reset(edges, vdd),
             f"abridge_in [REF rstn_l {' '.join(reversed(therm))}] [d_ref d_rst {inputs}] bridge_in",
             f"alogic [d_ref d_rst {inputs}] [{' '.join('o_' + n for n in lock_out + inverted + probes_out)}] logic",
             f'.model logic d_cosim simulation="ivlng" sim_args=["{logic_vvp}"] delay={COSIM_DELAY:.3e}',
             f"abridge_out [{' '.join('o_' + n for n in lock_out + inverted + probes_out)}] "
             f"[{' '.join(['a_DNQ', 'LOCK'] + ['a_' + n for n in inverted] + probes_out)}] bridge_out"]
    # DNQ leaves the logic inverted for its gate, as the others in the list after it
    lines += [f"Xi_{name} vdd 0 a_{name} {name} loop_gate" for name in ["DNQ"] + inverted]
    lines += [f"Rp_{name} {name} 0 100k" for name in ["LOCK"] + probes_out]
    lines += ["Cdivw DIV 0 {1f*wfac}"]
    lines += fdc_blocks(therm, ONESHOT_DRIVE)
    probes = ["REF", "DIV", "VC", "CKADC", "UP", "DN", "FDC_ON", "RSTN", "VRH", "VRL", "LOCK"]
    lines += transient(probes, tstop, f"{SETTLE_MAX_STEP:.3e}", bias, trtol)
    deck = workdir / "loop.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck, probes, edges


# MEASUREMENT

def lock_error_figures(ref, dco, n_target=N_TARGET):
    """Frequency error over the last 64 periods and its four 16-period windows, in ppm."""
    # The lock rows bound the error from above only, so they read its magnitude.
    signed = loopmeas.freq_err_ppm(ref, dco, n_target, last=64)
    figures = {"freq_err_signed_ppm": signed, "freq_err_ppm": abs(signed)}
    windows = loopmeas.window_errors_ppm(ref, dco, n_target, last=64, window=16)
    for index, error in enumerate(windows):
        figures[f"freq_err_16_{index}_ppm"] = error
    figures["freq_err_16_ppm"] = max(abs(error) for error in windows)
    return figures


def analyse(mode, workdir, probes, vdd, edges_planned, judged=True, nint=NINT, n_target=N_TARGET):
    """Figures of one run; judged is False for the settling run's partner, which stops after its fit window."""
    data = waves.load(workdir / "waves.txt", probes)
    t = data["time"]
    ref = waves.crossings(t, data["REF"], vdd / 2, "rise")
    div = waves.crossings(t, data["DIV"], vdd / 2, "rise")
    if mode == "loop":
        # the bridges hold their outputs low until the logic's first output, so DIV
        # may make one edge at power-up that no oscillator edge caused
        dco = standin_edges(workdir / "dco_edges.txt", div[div > FIRST_REF_EDGE])
    else:
        ckdco = waves.crossings(t, data["CKDCO"], vdd / 2, "rise")
        dco = waves.crossings(t, data["CKOUT"], vdd / 2, "rise")
    fdc = waves.crossings(t, data["FDC_ON"], vdd / 2, "rise")
    if len(fdc) == 0:
        raise SystemExit("loop bench: the FDC never turned on")
    t_on = fdc[0]
    step_time = edges_planned[STEP_EDGE]
    # reference edges at or after this time carry the step, whichever its sign
    step_cut = step_time - T_REF / 2
    if not (edges_planned[STEP_EDGE - 1] < t_on < step_time):
        raise SystemExit(f"loop bench: FDC on at {t_on * 1e9:.3f} ns, not in the reference period before the step")
    figures = {}
    first = first_fdc_edge(div, t_on)
    active_ref = ref[ref > first - T_REF]
    trail = loopmeas.trails(active_ref, div[div >= first])
    figures["min_trail_ps"] = trail.min_trail_ps
    figures["slips"] = trail.slips
    vc_low, vc_high = loopmeas.vc_min_max(t, data["VC"], t_on, t[-1])
    figures["vc_min_v"], figures["vc_max_v"] = vc_low, vc_high
    phase = phase_error(ref, dco, step_cut, n_target)
    toc = loopmeas.pulse_cycles(t, data["DN"], vdd, dco, first)
    figures["toc_min_cycles"], figures["toc_max_cycles"] = float(np.min(toc)), float(np.max(toc))
    if mode == "loop" and judged:
        figures.update(lock_error_figures(ref, dco, n_target))
        step_edge = ref[ref >= step_cut][0]
        figures["lock_rise_cycle"], figures["lock_held"] = loopmeas.lock_figures(t, data["LOCK"], vdd, ref, step_edge)
    if mode == "loop":
        delta = (data["VRH"] - data["VRL"]) / 5
        figures["k_dn_drop"] = float(np.median(loopmeas.dn_drop_gain(t, data["VC"], data["CKADC"], data["DN"],
                                                                     delta, vdd, first)))
        figures["cycles"] = len(ref[ref > step_cut])
    else:
        starts = div[div >= first][: LOCK10_CYCLES + 1]
        if len(starts) < LOCK10_CYCLES + 1:
            raise SystemExit(f"loop bench: only {len(starts)} divider edges after the FDC turned on")
        counts = loopmeas.counts(ckdco, starts, boundary_delay(ckdco, starts))
        therm = [data[f"Q{i}"] for i in range(19)]
        codes = loopmeas.adc_codes(t, therm, starts[:-1] + 0.4e-9, vdd)
        # The first FDC period runs with y[n-1] = 0 from reset, so a zero code and an unchecked count lead.
        figures["count_err"] = loopmeas.count_err(np.concatenate([[0], counts]), np.concatenate([[0], codes]), nint)
        figures["periods"] = len(counts)
    return figures, data, ref, div, dco, phase, t_on


def standin_edges(path, div):
    """Rising edges of the behavioural oscillator, as it wrote them, in seconds.

    Every DIV edge that reached the phase detector must lie at one phase of the
    oscillator's period, the divider's fitted delay and the bridge and gate behind the
    edge that ended its count, or the file does not describe the run.
    """
    try:
        edges = np.loadtxt(path, ndmin=1) * 1e-12
    except (OSError, ValueError) as error:
        raise SystemExit(f"loop bench: cannot read the oscillator's edges: {error}") from None
    if len(edges) < 2 or np.any(np.diff(edges) <= 0):
        raise SystemExit(f"loop bench: {path.name} holds no increasing edge times")
    div = np.asarray(div, dtype=float)
    div = div[div < edges[-1]]
    if len(div) == 0:
        raise SystemExit("loop bench: no DIV edge within the oscillator's edges")
    index = np.searchsorted(edges, div) - 1
    if np.any(index < 0):
        raise SystemExit("loop bench: a DIV edge precedes every oscillator edge")
    periods = edges[index + 1] - edges[index]
    # the delay may pass a whole period, so the phase is read on a circle
    turn = np.exp(2j * np.pi * (div - edges[index]) / periods)
    centre = np.angle(np.mean(turn))
    off = np.angle(turn * np.exp(-1j * centre)) / (2 * np.pi) * periods
    if np.ptp(off) > 3e-12:
        raise SystemExit(f"loop bench: DIV follows the oscillator's edges at phases {np.ptp(off) * 1e12:.1f} ps "
                         f"apart, not at one delay")
    return edges


def first_fdc_edge(div_edges, t_on):
    """The divider edge that turned the FDC on: the one nearest FDC_ON's rise, within 0.5 ns.

    FDC_ON comes from a flip-flop on that edge. In lock10 it rises a gate delay or two
    after DIV; in the settling run the probe leaves the bridge without DIV's inverter
    and can lead it by a few picoseconds. Either way that edge begins the first FDC period.
    """
    edges = np.asarray(div_edges)
    if len(edges) == 0:
        raise SystemExit("loop bench: no divider edge")
    nearest = edges[np.argmin(np.abs(edges - t_on))]
    if abs(t_on - nearest) > 0.5e-9:
        raise SystemExit(f"loop bench: FDC_ON rose {(t_on - nearest) * 1e12:.0f} ps from the nearest divider edge")
    return float(nearest)


def boundary_delay(ckdco, div_edges):
    """Half a DCO period short of the divider's delay, so the count boundaries fall midway between edges."""
    delays, periods = [], np.diff(ckdco)
    for edge in div_edges:
        before = ckdco[ckdco < edge]
        if len(before):
            delays.append(edge - before[-1])
    if not delays or len(periods) == 0:
        raise SystemExit("loop bench: no CKDCO edge before a divider edge")
    return float(np.median(delays) - 0.5 * np.median(periods))


def phase_error(ref, dco, step_cut, n_target=N_TARGET):
    """(t_n, DCO cycles since the last reference edge before the step, less N per reference period)."""
    index = np.arange(len(dco))
    before = ref[ref < step_cut]
    if len(before) == 0:
        raise SystemExit("loop bench: no reference edge before the step")
    start = before[-1]
    start_phase = np.interp(start, dco, index)
    out = []
    for n, tn in enumerate(ref[ref >= start]):
        if tn > dco[-1]:
            break
        out.append((tn, np.interp(tn, dco, index) - start_phase - n_target * n))
    return out


def first_trail_cycles(ref, dco, first):
    """Oscillator cycles from the reference edge before the first FDC divider edge to that edge."""
    before = ref[ref < first]
    if len(before) == 0 or len(dco) < 2 or not dco[0] <= before[-1] or not first <= dco[-1]:
        raise SystemExit("loop bench: no reference and oscillator edges around the first FDC edge")
    index = np.arange(len(dco))
    return float(np.interp(first, dco, index) - np.interp(before[-1], dco, index))


def pair_difference(late, early, step_cut, count=FIT_EDGES):
    """(times, half the difference of the phase errors) over the first count reference edges from the step.

    late and early are the phase errors of the two runs stepped either way. They share
    every reference edge before the step, so whatever else moves the phase (the FDC's
    start, the preset's frequency error) cancels and the difference settles at 0.
    """
    late = [(tn, p) for tn, p in late if tn >= step_cut][:count]
    early = [(tn, p) for tn, p in early if tn >= step_cut][:count]
    if len(late) < count or len(early) < count:
        raise SystemExit(f"loop bench: {len(late)} and {len(early)} reference edges from the step, {count} needed")
    times = np.array([tn for tn, _ in late])
    if np.any(np.abs(times - np.array([tn for tn, _ in early])) > T_REF / 4):
        raise SystemExit("loop bench: the two runs' reference edges do not pair")
    return times, (np.array([p for _, p in late]) - np.array([p for _, p in early])) / 2


def settling_agreement(times, half, kdco_hz, kp, ki, k, preset_error_hz, div_delay, first_trail, pump,
                       nint=NINT, alpha=ALPHA):
    """Time constant of the pair's half difference against the model's pair on the same start and pump.

    Both are fitted by agree.decay_fit over the same number of edges, with the settled
    value 0. A fit that fails leaves the figures out, so the row agree fails.
    """
    try:
        tau, sigma = agree.decay_fit(times, half)
        tau_model, sigma_model = agree.pair_tau(nint, alpha, kdco_hz, kp, ki, k, step_ps=STEP_PS,
                                                preset_error_hz=preset_error_hz, div_delay=div_delay,
                                                after=len(times), first_trail=first_trail, pump=pump)
    except ValueError as error:
        print(f"loop bench: no settling time constant: {error}")
        return {}
    ratio = tau / tau_model
    return {"tau_ns": tau * 1e9, "tau_sigma_ns": sigma * 1e9,
            "tau_model_ns": tau_model * 1e9, "tau_model_sigma_ns": sigma_model * 1e9,
            # the row agree bounds the error from above only, so it reads the magnitude
            "tau_err_signed_pct": 100 * (ratio - 1), "tau_err_pct": 100 * abs(ratio - 1),
            "tau_err_sigma_pct": 100 * ratio * math.hypot(sigma / tau, sigma_model / tau_model)}


def pump_table(workdir, header, netlist, vdd, bias, nint=NINT):
    """Deck of the cp bench in its own folder: UP and DN over the VC levels at ICP = Nint."""
    if cp_bench.CODE != nint:
        raise SystemExit(f"loop bench: the cp bench runs at ICP {cp_bench.CODE}, the loop at {nint}")
    folder = workdir / "pump"
    folder.mkdir(exist_ok=True)
    deck = folder / "cp.sp"
    deck.write_text(cp_bench.deck_text(header, netlist, vdd, bias))
    return deck


def read_pump(folder, vdd):
    try:
        found = cp_bench.figures(bias_bench.read_waves(folder / "waves.txt"), vdd)
    except (OSError, ValueError) as error:
        raise SystemExit(f"loop bench: pump run: {error}") from None
    vc = np.array(cp_bench.LEVELS)
    up = np.array([found[f"icp_up_ua_{round(level * 100):03d}"] for level in cp_bench.LEVELS]) * 1e-6
    down = np.array([found[f"icp_dn_ua_{round(level * 100):03d}"] for level in cp_bench.LEVELS]) * 1e-6
    return vc, up, down


def run_concurrently(jobs):
    """ngspice runs side by side, one process each; jobs are (deck, folder, progress or None). Their logs."""
    with ThreadPoolExecutor(len(jobs)) as pool:
        return list(pool.map(lambda job: run_ngspice(job[0], job[1], RUN_MINUTES, progress=job[2]), jobs))



def plot(workdir, mode, runs, n_target=N_TARGET):
    """Phase error, frequency error and VC of one run, or of the two stepped runs of lock10."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    fig, axes = plt.subplots(3, 1, figsize=(7, 7), sharex=True)
    labels = ["step +100 ps", "step -100 ps"] if len(runs) == 2 else ["step +100 ps"]
    for label, (data, ref, _div, dco, phase, t_on) in zip(labels, runs):
        times = np.array([tn for tn, _ in phase])
        axes[0].plot(times * 1e9, [p for _, p in phase], ".-", ms=3, label=label)
        mid = 0.5 * (ref[1:] + ref[:-1])
        inside = (ref[1:] < dco[-1])
        periods = np.diff(np.interp(ref, dco, np.arange(len(dco))))
        axes[1].plot(mid[inside] * 1e9, (periods[inside] / n_target - 1) * 1e6, ".-", ms=3, label=label)
        keep = data["time"] > t_on - 2e-9
        axes[2].plot(data["time"][keep] * 1e9, data["VC"][keep], lw=0.6, label=label)
    axes[0].set_ylabel("phase error (cycles)")
    axes[1].set_ylabel("frequency error (ppm)")
    axes[1].set_ylim(-8000, 8000)
    axes[2].set_ylabel("VC (V)")
    axes[2].set_xlabel("time (ns)")
    if len(runs) == 2:
        axes[0].legend(fontsize=7)
    netlist = NETLIST if mode == "loop" else "all blocks transistors"
    point = "" if n_target == N_TARGET else f", N = {n_target:.4f}"
    # the settling run's netlist takes two lines to fit the figure's width
    fig.suptitle(f"{mode} at {corner}{point}: " + netlist.replace("; ", "\n"), fontsize=8)
    fig.tight_layout()
    fig.savefig(workdir / "lock_transient.png", dpi=90)


def run_lock10_pair(workdir, vdd, header, netlist, logic_vvp, tstop, bias, pv):
    """The same start twice, side by side, with the step planted late in one and early in the other.

    Half the difference of the two phase errors is what the loop does with the step;
    their mean is whatever else moves the phase (the FDC's start, the preset's
    frequency error), which the difference cancels.
    """
    runs = []
    for name, step_ps in (("late", STEP_PS), ("early", -STEP_PS)):
        folder = workdir / name
        folder.mkdir(exist_ok=True)
        runs.append((folder, *write_lock10_deck(folder, vdd, header, netlist, workdir / logic_vvp, tstop, bias,
                                                step_ps, pv)))
    with StartCost([folder for folder, *_ in runs], [edges[STEP_EDGE] for *_, edges in runs]) as cost:
        run_concurrently([(deck, folder, None) for folder, deck, _, _ in runs])
    gains = held_pair_gains([folder for folder, *_ in runs])

    results = [analyse("lock10", folder, probes, vdd, edges) for folder, _, probes, edges in runs]
    step_cut = runs[0][3][STEP_EDGE] - T_REF / 2
    after = []
    for _figures, _data, _ref, _div, _dco, phase, _t_on in results:
        later = [p for tn, p in phase if tn >= step_cut]
        if len(later) < LOCK10_CYCLES + 1:
            raise SystemExit(f"loop bench: only {len(later)} reference edges from the step on")
        after.append(later)
    late, early = after
    figures = {"min_trail_ps": min(r[0]["min_trail_ps"] for r in results),
               "slips": sum(r[0]["slips"] for r in results),
               "count_err": sum(r[0]["count_err"] for r in results),
               "periods": sum(r[0]["periods"] for r in results),
               "vc_min_v": min(r[0]["vc_min_v"] for r in results),
               "vc_max_v": max(r[0]["vc_max_v"] for r in results),
               "toc_min_cycles": min(r[0]["toc_min_cycles"] for r in results),
               "toc_max_cycles": max(r[0]["toc_max_cycles"] for r in results)}
    figures["correction_pct"] = loopmeas.paired_correction_pct(late[0], late[LOCK10_CYCLES],
                                                               early[0], early[LOCK10_CYCLES])
    figures["drift_cycles"] = loopmeas.paired_drift(late[0], late[LOCK10_CYCLES], early[0], early[LOCK10_CYCLES])
    figures |= cost.figures((FIRST_REF_EDGE + STEP_EDGE * T_REF) * 1e9, tstop * 1e9)
    return figures, results, gains


# LOCK10 START

def lock10_start_figures(results, step_cut, target, step_hz, n_target=N_TARGET):
    """The preset's frequency error against the transistor oscillator, and the FDC's start kick.

    The preset is read from each run's CKOUT from half a reference period after its first
    reference edge to the first one after FDC_ON, the edge at which the filter first moves
    the fine code, and the pair's mean is taken. The logic's set-up ends just before the
    first reference edge, and the ring's next period still carries the codes' change. The
    kick is the pair's common phase movement from the step on, less what the preset's
    error alone adds over the same cycles.
    """
    frequencies, after = [], []
    try:
        for _figures, _data, ref, _div, dco, phase, t_on in results:
            acting = ref[ref > t_on]
            if len(acting) == 0:
                raise ValueError("no reference edge after FDC_ON")
            frequencies.append(loopmeas.window_frequency(dco, ref[0] + T_REF / 2, acting[0]))
            after.append([p for tn, p in phase if tn >= step_cut])
        frequency = float(np.mean(frequencies))
        codes, ppm = loopmeas.preset_error(frequency, target, step_hz)
        late, early = after
        return {"preset_freq_ghz": frequency / 1e9,
                "preset_pair_spread_ppm": 1e6 * (frequencies[0] - frequencies[1]) / target,
                "preset_err_codes": codes, "preset_err_ppm": ppm,
                "start_kick_cycles": loopmeas.start_kick_cycles(late, early, ppm, n_target, LOCK10_CYCLES),
                "start_kick_ppm": loopmeas.start_kick_ppm(late, early, ppm, n_target, 2)}
    except ValueError as error:
        raise SystemExit(f"loop bench: no start figures: {error}") from None


# LOCK10 START COST
# The logic writes each reference edge it sees to EDGES_FILE, flushed at once, and a
# watcher reads the ngspice process's CPU time when the step's edge appears there.
EDGES_FILE = "ref_edges.txt"
WATCH_SECONDS = 2


def process_cpu_seconds(pid):
    """User and system CPU time of one process, from /proc."""
    fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def find_process(folder, name):
    """Id of the process running program name in folder, or None."""
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            command = (entry / "cmdline").read_bytes().split(b"\0")
            if Path(command[0].decode()).name == name and os.readlink(entry / "cwd") == str(Path(folder).resolve()):
                return int(entry.name)
        except (OSError, IndexError, UnicodeDecodeError):
            continue
    return None


def last_edge_seconds(path):
    """Last reference edge the logic wrote (ps, one a line), in seconds; 0 before the first."""
    try:
        lines = Path(path).read_text().split()
    except FileNotFoundError:
        return 0.0
    return float(lines[-1]) * 1e-12 if lines else 0.0


class StartCost:
    """CPU seconds of each run up to its step edge and in all, read while the runs go on."""

    def __init__(self, folders, step_times, program="ngspice"):
        import threading
        self.folders, self.step_times, self.program = [Path(f) for f in folders], list(step_times), program
        self.pids = [None] * len(self.folders)
        self.before = [None] * len(self.folders)
        self.total = [0.0] * len(self.folders)
        self.error = None
        self.stop = threading.Event()
        self.thread = threading.Thread(target=self.watch, daemon=True)

    def __enter__(self):
        self.thread.start()
        return self

    def __exit__(self, *_exc):
        self.stop.set()
        self.thread.join()

    def poll(self):
        for index, folder in enumerate(self.folders):
            if self.pids[index] is None:
                self.pids[index] = find_process(folder, self.program)
            if self.pids[index] is None:
                continue
            try:
                cpu = process_cpu_seconds(self.pids[index])
            except (OSError, IndexError, ValueError):
                continue  # ended since the last look
            self.total[index] = cpu
            if self.before[index] is None and last_edge_seconds(folder / EDGES_FILE) >= self.step_times[index]:
                self.before[index] = cpu

    def watch(self):
        try:
            while not self.stop.wait(WATCH_SECONDS):
                self.poll()
        except Exception as error:  # reported by figures(); a watcher must not stop the runs
            self.error = error

    def figures(self, step_ns, end_ns):
        """CPU seconds of both runs before and after the step, and each a simulated ns."""
        if self.error is not None or None in self.before or None in self.pids:
            raise SystemExit(f"loop bench: the start's CPU time was not read (runs {self.pids}, "
                             f"at the step {self.before}, error {self.error})")
        before, total = sum(self.before), sum(self.total)
        runs = len(self.folders)
        return {"start_cpu_seconds": before, "after_step_cpu_seconds": total - before,
                "start_cpu_seconds_per_ns": before / (runs * step_ns),
                "after_step_cpu_seconds_per_ns": (total - before) / (runs * (end_ns - step_ns))}


def held_pair_gains(folders):
    gains = {held_gains(folder) for folder in folders}
    if len(gains) != 1:
        raise SystemExit(f"loop bench: the two runs hold different gains {sorted(gains)}")
    return gains.pop()


def run_settle_single(workdir, vdd, header, netlist, parameters, fit, divider, counter, bias, cycles, point,
                      gear=False):
    """The +100 ps settling run alone, for a point of the range; agree stays with the sign-off pair."""
    nint, n_target = point
    folder = workdir / "late"
    folder.mkdir(exist_ok=True)
    stop = stop_time(cycles)
    logic_vvp = compile_settle(folder, parameters, fit, divider, counter)
    deck, probes, edges = write_settle_deck(folder, vdd, header, netlist, logic_vvp, stop, bias, STEP_PS, gear)
    run_concurrently([(deck, folder, (folder / "dco_edges.txt", stop))])
    gains = held_gains(folder)
    return analyse("loop", folder, probes, vdd, edges, nint=nint, n_target=n_target), gains


def run_settle_pair(workdir, vdd, header, netlist, parameters, fit, divider, counter, bias, cycles,
                    n_target=N_TARGET):
    """The settling run, +100 ps, beside its -100 ps partner, which stops at the end of the fit window.

    The cp bench's deck runs beside them for the model's pump. Only the + run prints its progress.
    """
    runs = []
    for name, step_ps, count in (("late", STEP_PS, cycles), ("early", -STEP_PS, min(cycles, PARTNER_CYCLES))):
        folder = workdir / name
        folder.mkdir(exist_ok=True)
        stop = stop_time(count)
        logic_vvp = compile_settle(folder, parameters, fit, divider, counter)
        deck, probes, edges = write_settle_deck(folder, vdd, header, netlist, logic_vvp, stop, bias, step_ps)
        runs.append((folder, deck, probes, edges, stop))
    pump_deck = pump_table(workdir, header, netlist, vdd, bias)
    (late_folder, late_deck, _, _, late_stop), (early_folder, early_deck, _, _, _) = runs
    run_concurrently([(late_deck, late_folder, (late_folder / "dco_edges.txt", late_stop)),
                      (early_deck, early_folder, None), (pump_deck, pump_deck.parent, None)])
    gains = held_pair_gains([late_folder, early_folder])
    results = [analyse("loop", folder, probes, vdd, edges, judged=judged, n_target=n_target)
               for (folder, _, probes, edges, _), judged in zip(runs, (True, False))]
    return results, runs, gains, read_pump(pump_deck.parent, vdd)


def stop_time(cycles):
    return FIRST_REF_EDGE + (STEP_EDGE + cycles) * T_REF + 0.5e-9


def fine_offset(fitted, offset=FINE_OFFSET):
    """The settling run's start, offset codes from the fitted code towards the middle of the bank."""
    return offset if fitted <= 32 else -offset


# ARGUMENTS
# The point's own arguments are for runs outside the sign-off run (`make loops`); with
# none the bench runs the sign-off point. The range runs may take them from LOOP_ARGS,
# since they reach the bench through signoff, which gives a command no arguments of its own.
ARGS_VARIABLE = "LOOP_ARGS"


def alpha_word(text):
    """alpha as the register's signed word in 1/256: a number in [-0.5, 0.5) on the register's grid."""
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"alpha {text!r} is not a number") from None
    word = round(value / ALPHA_LSB)
    if not math.isfinite(value) or not -128 <= word <= 127 or abs(word * ALPHA_LSB - value) > ALPHA_LSB / 2 + 1e-12:
        raise argparse.ArgumentTypeError(f"alpha {text} lies outside -0.5 to 127/256")
    return word


def parse_args(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["loop", "lock10"])
    parser.add_argument("--cycles", type=int, help="reference cycles after the step, for a shorter look while designing")
    parser.add_argument("--nint", type=int, default=NINT, help="integer part of N")
    parser.add_argument("--alpha", type=alpha_word, default=round(ALPHA / ALPHA_LSB),
                        help="fraction of N in [-0.5, 0.5), rounded to 1/256")
    parser.add_argument("--fine-offset", type=int, default=FINE_OFFSET,
                        help="fine codes between the settling run's preset and the fitted code")
    parser.add_argument("--single", action="store_true", help="the +100 ps settling run without its partner")
    parser.add_argument("--gear", action="store_true", help="the + run alone on gear, as the cold settling run")
    if argv is None:
        argv = sys.argv[1:] + os.environ.get(ARGS_VARIABLE, "").split()
    args = parser.parse_args(argv)
    args.n = args.nint + args.alpha * ALPHA_LSB
    fit_moduli(args.nint, args.alpha * ALPHA_LSB)
    if args.cycles is not None and args.cycles < 1:
        parser.error(f"--cycles {args.cycles} is not a positive count")
    if args.fine_offset < 0 or args.fine_offset > 16:
        parser.error(f"--fine-offset {args.fine_offset} lies outside 0 to 16")
    if args.gear and not args.single:
        parser.error("--gear is for the + run alone (--single)")
    if args.mode != "loop" and (args.single or args.n != N_TARGET or args.fine_offset != FINE_OFFSET):
        parser.error("lock10 runs at its own point only; the point's options are the settling run's")
    if args.mode == "loop" and not args.single and args.nint != cp_bench.CODE:
        parser.error(f"the settling pair's pump table runs at ICP {cp_bench.CODE}; at Nint {args.nint} use --single")
    return args


def main():
    args = parse_args()
    header, netlist, workdir = Path(env("SIGNOFF_HEADER")), Path(env("SIGNOFF_NETLIST")), Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    began = time.time()
    nint, alpha, n_target = args.nint, args.alpha * ALPHA_LSB, args.n
    print(f"nint = {nint}")
    print(f"alpha = {alpha:.6f}")
    print(f"n_target = {n_target:.6f}")
    target = n_target * F_REF
    pv, band, codes, freqs = fit_oscillator(header, netlist, workdir, target)
    divider = divider_fit(header, netlist, workdir, vdd, target, nint, alpha) if args.mode == "loop" else None
    step = (freqs[1] - freqs[3]) / (codes[3] - codes[1])
    kdco = kdco_khz(step)
    fitted = preset_code(codes, freqs, target)
    fine = fitted + (fine_offset(fitted, args.fine_offset) if args.mode == "loop" else 0)
    print(f"fit_pv = {pv}")
    print(f"fit_band = {band}")
    print(f"fit_fine_preset = {fitted}")
    print(f"fine_start = {fine}")
    print(f"fit_step_mhz = {step / 1e6:.4f}")
    print(f"kdco_khz = {kdco}")
    if divider:
        for modulus, delay in divider[1].items():
            print(f"fit_div_delay_d{modulus}_ps = {delay * 1e12:.2f}")
        print(f"fit_early_offset_ps = {divider[4] * 1e12:.2f}")
        print(f"fit_div_high_cycles = {divider[2]}")
        print(f"fit_release_cycles = {divider[3]}")
        print(f"window_after_edges = {window_after(divider[2])}")
    counter = counter_fit(header, netlist, workdir, vdd, target, divider, nint) if divider else None
    if counter:
        for name, (edges, through, into) in counter[1].items():
            print(f"fit_counter_{name}_edges = {edges}")
            print(f"fit_counter_{name}_whole_ps = {through * 1e12:.2f}")
            print(f"fit_counter_{name}_stages_ps = {into * 1e12:.2f}")
            print(f"fit_counter_{name}_ps = {counter[0][name] * 1e12:.2f}")
        print(f"settling run netlist: {NETLIST}")
    # the bias has no DC operating point: the loop starts at its periodic steady state
    bias = bias_start.settle(header, netlist, workdir, vdd, nint, ladder="xadc")
    print(f"fit_vmid_v = {bias['vmid']:.4f}")
    fit_seconds = time.time() - began
    parameters = {"NINT": nint, "ALPHA": args.alpha, "KDCO": kdco, "BAND": band, "FINE": fine,
                  "QNC": 1, "START_CYCLES": START_CYCLES}
    cycles = args.cycles or (LOOP_CYCLES if args.mode == "loop" else LOCK10_CYCLES + 1)
    tstop = stop_time(cycles)
    began_run = time.time()
    cpu_before_run = signoff_env.cpu_minutes()
    if args.mode == "loop" and args.single:
        (figures, *late), (kp, ki) = run_settle_single(workdir, vdd, header, netlist, parameters,
                                                       (band, codes, freqs), divider, counter, bias, cycles,
                                                       (nint, n_target), args.gear)
        run_seconds = time.time() - began_run
        plot(workdir, args.mode, [late], n_target)
        data, ref, div, dco, phase, t_on = late
        figures["first_trail_cycles"] = first_trail_cycles(ref, dco, first_fdc_edge(div, t_on))
    elif args.mode == "loop":
        results, runs, (kp, ki), (vc, up, down) = run_settle_pair(workdir, vdd, header, netlist, parameters,
                                                                  (band, codes, freqs), divider, counter, bias, cycles,
                                                                  n_target)
        run_seconds = time.time() - began_run
        (figures, *late), (partner, *early) = results
        plot(workdir, args.mode, [late, early], n_target)
        for name in ("min_trail_ps", "vc_min_v", "toc_min_cycles"):
            figures[name] = min(figures[name], partner[name])
        for name in ("vc_max_v", "toc_max_cycles"):
            figures[name] = max(figures[name], partner[name])
        figures["slips"] += partner["slips"]
        data, ref, div, dco, phase, t_on = late
        figures["first_trail_cycles"] = first_trail_cycles(ref, dco, first_fdc_edge(div, t_on))
        _data, ref_b, div_b, dco_b, phase_b, t_on_b = early
        figures["partner_first_trail_cycles"] = first_trail_cycles(ref_b, dco_b, first_fdc_edge(div_b, t_on_b))
        settled = data["time"] > t_on
        delta = float(np.median((data["VRH"] - data["VRL"])[settled])) / 5
        v_low = float(np.median(data["VRL"][settled]))
        pump = agree.measured_pump(vc, up, down, figures["k_dn_drop"], target, delta, v_low)
        centre = v_low + 2.5 * delta
        figures["pump_mismatch_pct"] = 100 * (np.interp(centre, vc, up) / np.interp(centre, vc, down) - 1)
        times, half = pair_difference(phase, phase_b, runs[0][3][STEP_EDGE] - T_REF / 2)
        preset_error = float(np.interp(fine, codes, freqs)) - target
        figures |= settling_agreement(times, half, step, kp, ki, figures["k_dn_drop"], preset_error,
                                      divider[0][nint], figures["first_trail_cycles"], pump, nint, alpha)
    else:
        logic_vvp = compile_logic(workdir, parameters)
        figures, results, (kp, ki) = run_lock10_pair(workdir, vdd, header, netlist, logic_vvp, tstop, bias, pv)
        run_seconds = time.time() - began_run
        figures |= lock10_start_figures(results, reference_edges(STEP_EDGE + 1)[STEP_EDGE] - T_REF / 2, target, step,
                                        n_target)
        plot(workdir, args.mode, [traces for _figures, *traces in results])
    print(f"kp_held = {kp}")
    print(f"ki_held = {ki}")
    simulated_ns = (tstop - 0.0) * 1e9
    # both runs of the pair together, with the cp deck that runs beside the settling pair
    if args.single:
        both_ns = tstop * 1e9
    else:
        both_ns = (tstop + (stop_time(min(cycles, PARTNER_CYCLES)) if args.mode == "loop" else tstop)) * 1e9
    run_cpu_seconds = 60 * (signoff_env.cpu_minutes() - cpu_before_run)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"fit_seconds = {fit_seconds:.1f}")
    print(f"run_seconds = {run_seconds:.1f}")
    print(f"run_seconds_per_ns = {run_seconds / simulated_ns:.2f}")
    print(f"run_cpu_seconds = {run_cpu_seconds:.1f}")
    print(f"run_cpu_seconds_per_ns = {run_cpu_seconds / both_ns:.2f}")
    print(f"cpu_minutes = {signoff_env.cpu_minutes():.1f}")


if __name__ == "__main__":
    try:
        main()
    except SystemExit as stop:
        # a stopped run still reports what it cost
        if stop.code not in (0, None):
            print(f"loop bench: stopped after {signoff_env.cpu_minutes():.1f} CPU minutes", flush=True)
        raise
