"""Closed-loop benches: the settling run (loop) and ten cycles on transistors (lock10).

Both start from preset codes with VC held at VMID, release the divider aligned to the
reference, and plant a reference phase step after the FDC is on. The oscillator and
divider are transistors in lock10; in loop they are behavioural stand-ins fitted at the
same corner to the transistor oscillator and divider, because the whole loop on
transistors does not fit the run-time budget (README, "Run times").
"""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import dco as dco_bench  # noqa: E402
from bench.post import loopmeas, waves  # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
NINT = 20
ALPHA = 0.125
N_TARGET = NINT + ALPHA
M_CYCLES = 6
STEP_PS = 100.0

# REFERENCE TIMING
RESET_RELEASE = 3e-9
FIRST_REF_EDGE = 2e-9
REF_EDGE_TIME = 20e-12
START_CYCLES = 2
STEP_EDGE = 5  # first reference edge that carries the planted step
LOOP_CYCLES = 80  # reference edges after the step: about 16 to settle, then the 64-cycle window
LOCK10_CYCLES = 10

PRESET_MARGIN = 6
# The default charge tolerance stops the run with "timestep too small" at power-up.
LOOP_OPTIONS = ".option method=trap chgtol=1e-16"

# A run that has not finished by then fails; the sign-off entry allows 50 minutes in all.
RUN_MINUTES = 42

# LOOP GAIN
PROPORTIONAL_GAIN = 0.1  # phase correction per reference period, about 4 MHz bandwidth
DAMPING = 0.8

RTL = ["atc_decode.sv", "atc_modctl.sv", "atc_qnc.sv", "atc_filter.sv", "atc_seq.sv", "atc_ctrl.sv"]
KIT_INV = "INVx1_ASAP7_75t_R"
# Blocks made of listed leaf cells; the sign-off netlist holds the leaves only.
PARENTS = [f'.include "{ROOT / "ip" / name}"' for name in ("atc_adc.sp", "atc_div.sp")]


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"loop bench: {name} is not set; run it through signoff")
    return value


def run_ngspice(deck, workdir, minutes):
    log = deck.with_suffix(".log")
    try:
        with open(log, "w") as out:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=out, stderr=subprocess.STDOUT,
                                  timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SystemExit(f"loop bench: ngspice did not finish {deck.name} within {minutes} minutes") from None
    text = log.read_text(errors="replace")
    if done.returncode != 0 or "simulation(s) aborted" in text or "Timestep too small" in text:
        raise SystemExit(f"loop bench: ngspice failed on {deck.name} (exit {done.returncode}); see {log}")
    # d_cosim's Icarus shim reports a time step that ngspice took back after the logic had
    # seen it; the logic is clocked well away from such steps (doc/notes/loop-cosim-time-reversal.md).
    if re.search(r"(?m)^\s*Error(?!: time reversal \S+ in Icarus Shim VPI!$)", text):
        raise SystemExit(f"loop bench: ngspice reported an error on {deck.name}; see {log}")
    return text


# OSCILLATOR FIT

def find_band(header, netlist, workdir, target):
    """Band whose mid fine code is nearest the target, by bisection (frequency falls as the band rises)."""
    low, high = 0, 63
    tried = {}

    def frequency(band):
        if band not in tried:
            tried[band] = dco_bench.measure([(band, 32)], header, netlist, workdir)[0]
        return tried[band]

    while high - low > 1:
        middle = (low + high) // 2
        if frequency(middle) > target:
            low = middle
        else:
            high = middle
    return min((low, high), key=lambda band: abs(frequency(band) - target))


def fit_oscillator(header, netlist, workdir, target):
    band = find_band(header, netlist, workdir, target)
    codes = [0, 16, 32, 48, 64]
    freqs = dco_bench.measure([(band, code) for code in codes], header, netlist, workdir)
    if any(not math.isfinite(f) or f <= 0 for f in freqs):
        raise SystemExit(f"loop bench: oscillator fit failed at band {band}: {freqs}")
    # A preset within a few codes of a rail leaves the loop no room: that calibration fails.
    if not freqs[-1] < target < freqs[0] or not PRESET_MARGIN <= preset_code(codes, freqs, target) <= 64 - PRESET_MARGIN:
        raise SystemExit(f"loop bench: no band reaches {target / 1e9:.4f} GHz with room for the loop at this corner "
                         f"(band {band} spans {freqs[-1] / 1e9:.4f} to {freqs[0] / 1e9:.4f} GHz)")
    return band, codes, freqs


def preset_code(codes, freqs, target):
    return int(round(np.interp(-target, [-f for f in freqs], codes)))


def loop_gains(step_hz):
    """kp (3 fraction bits) and ki (6 fraction bits) in fine codes per cycle of phase."""
    per_code = step_hz * T_REF
    integral = (PROPORTIONAL_GAIN / (2 * DAMPING)) ** 2
    kp = round(8 * PROPORTIONAL_GAIN / per_code)
    ki = round(64 * integral / per_code)
    if not (0 < kp < 256 and 0 < ki < 256):
        raise SystemExit(f"loop bench: gains out of range (kp {kp}, ki {ki}) for a fine step of {step_hz:.3g} Hz")
    return kp, ki


# DIVIDER FIT

def divider_delay(header, netlist, workdir, vdd, f_clock):
    """CKIN to DIV delay of the transistor divider at this corner, for the behavioural stand-in."""
    period = 1 / f_clock
    deck = workdir / "divfit.sp"
    bits = {f"B{i}": (11 >> i) & 1 for i in range(5)} | {f"T{i}": (9 >> i) & 1 for i in range(4)}
    lines = ["* divider delay fit", f'.include "{header}"', f'.include "{netlist}"', *PARENTS, ".option method=trap",
             f"Vdd vdd 0 pwl(0 0 100p {vdd})",
             f"Vck cksrc 0 pulse(0 {vdd} 0.3n 15p 15p {period / 2 - 15e-12:.6e} {period:.6e})",
             "Rck cksrc ckin_a 200", f"Xck 0 vdd ckin_a ckin_b {KIT_INV}", f"Xck2 0 vdd ckin_b CKIN {KIT_INV}",
             f"Vrst rstsrc 0 pwl(0 {vdd} 1.0n {vdd} 1.02n 0)", "Rrst rstsrc rst_a 200", f"Xrst 0 vdd rst_a RSTN {KIT_INV}"]
    for name, value in bits.items():
        lines += [f"V{name} {name}_s 0 {0 if value else vdd}", f"R{name} {name}_s {name}_a 200",
                  f"X{name} 0 vdd {name}_a {name} {KIT_INV}"]
    lines += ["Xdiv vdd 0 CKIN RSTN B0 B1 B2 B3 B4 T0 T1 T2 T3 DIV LD atc_div",
              f"Xl1 0 vdd DIV divl {KIT_INV}", f"Xl2 0 vdd LD ldl {KIT_INV}", "Cdiv DIV 0 2f",
              f"Xl3 0 vdd DIV divl2 {KIT_INV}",
              ".tran 1p 14n 0 1p", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "run",
              "wrdata divfit.txt v(CKIN) v(DIV) v(LD) v(RSTN)", ".endc", ".end"]
    deck.write_text("\n".join(lines) + "\n")
    run_ngspice(deck, workdir, 10)
    data = waves.load(workdir / "divfit.txt", ["CKIN", "DIV", "LD", "RSTN"])
    clock = waves.crossings(data["time"], data["CKIN"], vdd / 2, "rise")
    div = waves.crossings(data["time"], data["DIV"], vdd / 2, "rise")
    div_fall = waves.crossings(data["time"], data["DIV"], vdd / 2, "fall")
    if len(div) < 2 or len(div_fall) < 1:
        raise SystemExit("loop bench: the transistor divider gave fewer than two edges in its fit")
    period_cycles = np.interp(div[1], clock, np.arange(len(clock))) - np.interp(div[0], clock, np.arange(len(clock)))
    if round(period_cycles) != 20:
        raise SystemExit(f"loop bench: the transistor divider counted {period_cycles:.2f}, not 20, in its fit")
    cause = clock[clock < div[1]][-1]
    delay = div[1] - cause
    high = div_fall[div_fall > div[0]][0] - div[0]
    release = waves.crossings(data["time"], data["RSTN"], vdd / 2, "rise")
    if len(release) != 1:
        raise SystemExit("loop bench: the divider fit saw no single release of RSTN")
    first = np.count_nonzero((clock > release[0]) & (clock < div[0] - delay + 0.5 * period))
    return delay, max(1, int(round(high / period))), first - 20


def settled_bias(header, netlist, workdir, vdd):
    """Every node voltage of the bias block and the pump at their DC operating point.

    The bias takes some 60 ns to settle from power-up, longer than the whole start of a
    loop run, and the loop deck as a whole has no DC operating point. So the bias and the
    pump (PRE on, at this corner's ICP code for Nint) are solved alone, and the loop
    starts from their voltages.
    """
    deck = workdir / "biasfit.sp"
    code = [f"V{name} {name} 0 {vdd if (NINT >> i) & 1 else 0}" for i, name in enumerate(nets("ICP", 6))]
    lines = ["* bias operating point", f'.include "{header}"', f'.include "{netlist}"', LOOP_OPTIONS,
             f"Vdd vdd 0 {vdd}", "Vref REF 0 0", *code, f"Vpre PRE 0 {vdd}",
             "Xbias vdd 0 REF ICP0 ICP1 ICP2 ICP3 ICP4 ICP5 IBP IBN VRH VRL VMID atc_bias",
             "Xcp vdd 0 0 0 IBP IBN PRE VMID VC atc_cp",
             ".control", "op", "print all > biasfit.txt", ".endc", ".end"]
    deck.write_text("\n".join(lines) + "\n")
    run_ngspice(deck, workdir, 5)
    found = {}
    for line in (workdir / "biasfit.txt").read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            found[words[0]] = float(words[2])
    wanted = {"ibp", "ibn", "vrh", "vrl", "vmid", "vc"}
    if not wanted <= set(found):
        raise SystemExit(f"loop bench: the bias operating point lacks {sorted(wanted - set(found))}")
    return {name: value for name, value in found.items()
            if name in wanted or name.startswith(("xbias.", "xcp."))}


# LOGIC

def compile_logic(workdir, parameters, divider_fit):
    """The logic for Icarus, and the behavioural divider for Verilator: libvvp hosts one simulation a process."""
    out = workdir / "loop_top.vvp"
    defines = [f"-Ploop_top.{key}={value}" for key, value in parameters.items()]
    sources = [str(ROOT / "rtl" / name) for name in RTL] + [str(ROOT / "bench/cosim/loop_top.sv")]
    subprocess.run(["iverilog", "-g2012", "-s", "loop_top", *defines, "-o", str(out), *sources], check=True)
    if divider_fit is None:
        return out.name, None
    # vlnggen names its library after a .v source
    source = workdir / "div_model.v"
    source.write_text((ROOT / "bench/cosim/div_model.sv").read_text())
    delay, high, extra = divider_fit
    subprocess.run(["ngspice", "vlnggen", "--", "--default-language", "1800-2017", f"-GDIV_HIGH={high}",
                    f"-GRELEASE_EXTRA={extra}", source.name], cwd=workdir, check=True, stdout=subprocess.DEVNULL)
    if not (workdir / "div_model.so").is_file():
        raise SystemExit("loop bench: Verilator did not build the behavioural divider")
    return out.name, "div_model.so"


# REFERENCE SOURCE

def reference_edges(count):
    edges = []
    for n in range(count):
        t = FIRST_REF_EDGE + n * T_REF
        if n >= STEP_EDGE:
            t += STEP_PS * 1e-12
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


def write_deck(workdir, mode, vdd, header, netlist, logic_vvp, divider_vvp, fit, tstop, divider_fit, bias):
    edges = reference_edges(int((tstop - FIRST_REF_EDGE) / T_REF) + 2)
    therm = nets("Q", 19)
    # The deck has no DC operating point, and the bias would take some 60 ns to settle
    # from a supply ramp, so the run starts at full supply from the bias block's settled
    # voltages (uic), every other node at zero.
    supply = f"Vdd vdd 0 {vdd}"
    logic_out = (["B4", "B3", "B2", "B1", "B0", "T3", "T2", "T1", "T0", "RSTN", "PRE"]
                 + [f"ICP{i}" for i in range(5, -1, -1)] + [f"CB{i}" for i in range(5, -1, -1)]
                 + [f"FT{i}" for i in range(63, -1, -1)])
    lines = [f"* aritileclock {mode} at {os.environ.get('SIGNOFF_CORNER', 'tt')}",
             f'.include "{header}"', f'.include "{netlist}"', *PARENTS, LOOP_OPTIONS, supply,
             "* REFERENCE", f"Vref refsrc 0 pwl({reference_pwl(edges, vdd)})", "Rref refsrc refin 100",
             "Xrefbuf vdd 0 refin REF atc_refbuf",
             "* LOGIC", f"Vrst rstsrc 0 pwl(0 0 {RESET_RELEASE:.3e} 0 {RESET_RELEASE + 20e-12:.3e} {vdd})",
             "Rrst rstsrc rstn_l 100", "Crst rstn_l 0 1f",
             f"abridge_in [REF rstn_l DIV LD {' '.join(reversed(therm))}] "
             f"[d_ref d_rst d_div d_ld {' '.join('d_' + q for q in reversed(therm))}] bridge_in",
             f".model bridge_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12",
             f"alogic [d_ref d_rst d_div d_ld {' '.join('d_' + q for q in reversed(therm))}] "
             f"[{' '.join('o_' + n for n in logic_out)} o_fdc o_clamp] logic",
             f'.model logic d_cosim simulation="ivlng" sim_args=["{logic_vvp}"] delay=1e-12',
             f"abridge_out [{' '.join('o_' + n for n in logic_out)} o_fdc o_clamp] "
             f"[{' '.join('a_' + n for n in logic_out)} FDC_ON CLAMP] bridge_out",
             f".model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=15e-12 t_fall=15e-12",
             "Rfdc FDC_ON 0 100k", "Rclamp CLAMP 0 100k"]
    # The behavioural oscillator reads its codes straight from the bridges: the kit inverters
    # stand only before transistor blocks, and 140 of them would slow every step.
    behavioural_codes = [name for name in logic_out if name[:2] in ("FT", "CB")] if mode == "loop" else []
    for name in logic_out:
        if name not in behavioural_codes:
            lines.append(f"Xi_{name} 0 vdd a_{name} {name} {KIT_INV}")
    lines += ["* FDC",
              "Xbias vdd 0 REF ICP0 ICP1 ICP2 ICP3 ICP4 ICP5 IBP IBN VRH VRL VMID atc_bias",
              "Xpd vdd 0 REF DIV UP atc_pd",
              "Xoneshot vdd 0 DIV CKDCO CKADC DN atc_oneshot",
              "Xcp vdd 0 UP DN IBP IBN PRE VMID VC atc_cp",
              f"Xadc vdd 0 CKADC VC VRH VRL {' '.join(therm)} atc_adc"]
    for q in therm:
        lines.append(f"Xl_{q} 0 vdd {q} {q}_load {KIT_INV}")
    lines.append("* OSCILLATOR")
    if mode == "lock10":
        lines.append(f"Xdco vdd 0 {' '.join(nets('CB', 6))} {' '.join(nets('FT', 64))} RING atc_dco")
    else:
        band, codes, freqs = fit
        # bridges carry the inverted code, so a low bridge output is a unit switched in
        count = " + ".join(f"v(a_FT{i})" for i in range(64))
        lines += [f"Bcount count 0 V = 64 - ({count}) / {vdd}",
                  "aosc count d_osc_out oscillator",
                  f".model oscillator d_osc cntl_array=[{' '.join(str(c) for c in codes)}] "
                  f"freq_array=[{' '.join(f'{f:.6e}' for f in freqs)}] duty_cycle=0.5 init_phase=0 "
                  "rise_delay=1e-12 fall_delay=1e-12",
                  "aosc_out [d_osc_out] [ring_drive] bridge_ring",
                  f".model bridge_ring dac_bridge out_low=0 out_high={vdd} t_rise=15e-12 t_fall=15e-12",
                  "Rring ring_drive RING 300"]
        for i in range(6):
            lines.append(f"Rcb{i} a_CB{i} 0 100k")
    lines += ["Xbuf vdd 0 RING CKOUT CKDCO atc_dcobuf", "Ctile CKOUT 0 20f"]
    lines.append("* DIVIDER")
    if mode == "lock10":
        lines.append("Xdiv vdd 0 CKDCO RSTN B0 B1 B2 B3 B4 T0 T1 T2 T3 DIV LD atc_div")
    else:
        delay = divider_fit[0]
        lines += ["adiv_in [CKDCO RSTN B4 B3 B2 B1 B0 T3 T2 T1 T0] [dv_ck dv_rst dv_b4 dv_b3 dv_b2 dv_b1 dv_b0 "
                  "dv_t3 dv_t2 dv_t1 dv_t0] bridge_in",
                  "adiv [dv_ck dv_rst dv_b4 dv_b3 dv_b2 dv_b1 dv_b0 dv_t3 dv_t2 dv_t1 dv_t0] [dv_div dv_ld] divider",
                  f'.model divider d_cosim simulation="./{divider_vvp}" delay={delay:.4e} irreversible=2',
                  "adiv_out [dv_div dv_ld] [div_drive ld_drive] bridge_out",
                  "Rdiv div_drive DIV 300", "Rld ld_drive LD 300", "Cdivw DIV 0 1f", "Cldw LD 0 1f"]
    probes = ["REF", "DIV", "CKOUT", "CKDCO", "VC", "CKADC", "UP", "DN", "FDC_ON"]
    if mode == "lock10":
        probes += therm
    max_step = "2p" if mode == "lock10" else "10p"
    # Only the probes are kept: the kit cells' parasitics bring some 12,000 nodes.
    settled = [f"v({name})={value:.5f}" for name, value in bias.items()]
    lines += [".ic " + " ".join(settled[k:k + 8]) for k in range(0, len(settled), 8)]
    lines += [".save " + " ".join(f"v({probe})" for probe in probes), f".tran 1p {tstop:.6e} 0 {max_step} uic", ".control",
              # XSPICE devices would cut trtol to 1 for the whole circuit; the block benches run at 7.
              "set xtrtol=7", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=12", "run",
              f"wrdata waves.txt {' '.join(f'v({p})' for p in probes)}", ".endc", ".end"]
    deck = workdir / f"{mode}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck, probes, edges


# MEASUREMENT

def analyse(mode, workdir, probes, vdd, edges_planned):
    data = waves.load(workdir / "waves.txt", probes)
    t = data["time"]
    ref = waves.crossings(t, data["REF"], vdd / 2, "rise")
    div = waves.crossings(t, data["DIV"], vdd / 2, "rise")
    dco = waves.crossings(t, data["CKOUT"], vdd / 2, "rise")
    ckdco = waves.crossings(t, data["CKDCO"], vdd / 2, "rise")
    fdc = waves.crossings(t, data["FDC_ON"], vdd / 2, "rise")
    if len(fdc) == 0:
        raise SystemExit("loop bench: the FDC never turned on")
    t_on = fdc[0]
    step_time = edges_planned[STEP_EDGE]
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
    phase = phase_error(ref, dco, step_time)
    if mode == "loop":
        figures["freq_err_ppm"] = loopmeas.freq_err_ppm(ref, dco, N_TARGET, last=64)
        figures["cycles"] = len(ref[ref > step_time])
    else:
        after = [p for tn, p in phase if tn >= step_time]
        if len(after) < LOCK10_CYCLES:
            raise SystemExit(f"loop bench: only {len(after)} reference edges after the step")
        figures["correction_pct"] = loopmeas.correction_pct(after[0], after[LOCK10_CYCLES - 1])
        starts = div[div >= first][: LOCK10_CYCLES + 1]
        if len(starts) < LOCK10_CYCLES + 1:
            raise SystemExit(f"loop bench: only {len(starts)} divider edges after the FDC turned on")
        counts = loopmeas.counts(ckdco, starts, boundary_delay(ckdco, starts))
        therm = [data[f"Q{i}"] for i in range(19)]
        codes = loopmeas.adc_codes(t, therm, starts[:-1] + 0.4e-9, vdd)
        # The first FDC period runs with y[n-1] = 0 from reset, so a zero code and an unchecked count lead.
        figures["count_err"] = loopmeas.count_err(np.concatenate([[0], counts]), np.concatenate([[0], codes]), NINT)
        figures["periods"] = len(counts)
    return figures, data, ref, div, dco, phase, t_on


def first_fdc_edge(div_edges, t_on):
    """The divider edge that turned the FDC on: the last one at or before FDC_ON rose.

    FDC_ON comes from a flip-flop on that edge, so it rises a gate delay or two later,
    and the edge itself begins the first FDC period.
    """
    before = np.asarray(div_edges)[np.asarray(div_edges) <= t_on]
    if len(before) == 0:
        raise SystemExit("loop bench: no divider edge before the FDC turned on")
    if t_on - before[-1] > 0.5e-9:
        raise SystemExit(f"loop bench: FDC_ON rose {(t_on - before[-1]) * 1e12:.0f} ps after the last divider edge")
    return float(before[-1])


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


def phase_error(ref, dco, step_time):
    """(t_n, DCO cycles since the last reference edge before the step, less N per reference period)."""
    index = np.arange(len(dco))
    before = ref[ref < step_time]
    if len(before) == 0:
        raise SystemExit("loop bench: no reference edge before the step")
    start = before[-1]
    start_phase = np.interp(start, dco, index)
    out = []
    for n, tn in enumerate(ref[ref >= start]):
        if tn > dco[-1]:
            break
        out.append((tn, np.interp(tn, dco, index) - start_phase - N_TARGET * n))
    return out


def plot(workdir, mode, data, ref, div, dco, phase, t_on, figures):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    fig, axes = plt.subplots(3, 1, figsize=(7, 7), sharex=True)
    times = np.array([tn for tn, _ in phase])
    axes[0].plot(times * 1e9, [p for _, p in phase], ".-", ms=3)
    axes[0].set_ylabel("phase error (cycles)")
    mid = 0.5 * (ref[1:] + ref[:-1])
    periods = np.diff(np.interp(ref, dco, np.arange(len(dco))))
    axes[1].plot(mid * 1e9, (periods / N_TARGET - 1) * 1e6, ".-", ms=3)
    axes[1].set_ylabel("frequency error (ppm)")
    axes[1].set_ylim(-5000, 5000)
    keep = data["time"] > t_on - 2e-9
    axes[2].plot(data["time"][keep] * 1e9, data["VC"][keep], lw=0.6)
    axes[2].set_ylabel("VC (V)")
    axes[2].set_xlabel("time (ns)")
    netlist = "behavioural oscillator and divider, other blocks transistors" if mode == "loop" else "all blocks transistors"
    fig.suptitle(f"{mode} at {corner}: {netlist}", fontsize=9)
    fig.tight_layout()
    fig.savefig(workdir / "lock_transient.png", dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["loop", "lock10"])
    parser.add_argument("--cycles", type=int, help="reference cycles after the step, for a shorter look while designing")
    args = parser.parse_args()
    header, netlist, workdir = Path(env("SIGNOFF_HEADER")), Path(env("SIGNOFF_NETLIST")), Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    began = time.time()
    target = N_TARGET * F_REF
    band, codes, freqs = fit_oscillator(header, netlist, workdir, target)
    step = (freqs[1] - freqs[3]) / (codes[3] - codes[1])
    kp, ki = loop_gains(step)
    fine = preset_code(codes, freqs, target)
    print(f"fit_band = {band}")
    print(f"fit_fine_preset = {fine}")
    print(f"fit_step_mhz = {step / 1e6:.4f}")
    print(f"kp_code = {kp}")
    print(f"ki_code = {ki}")
    divider_fit = None
    if args.mode == "loop":
        divider_fit = divider_delay(header, netlist, workdir, vdd, target)
        print(f"fit_div_delay_ps = {divider_fit[0] * 1e12:.2f}")
    bias = settled_bias(header, netlist, workdir, vdd)
    print(f"fit_vmid_v = {bias['vmid']:.4f}")
    fit_seconds = time.time() - began
    logic_vvp, divider_vvp = compile_logic(workdir, {"NINT": NINT, "ALPHA": round(ALPHA * 256), "KP": kp, "KI": ki,
                                                     "BAND": band, "FINE": fine, "QNC": 1, "START_CYCLES": START_CYCLES},
                                         divider_fit)
    cycles = args.cycles or (LOOP_CYCLES if args.mode == "loop" else LOCK10_CYCLES + 1)
    tstop = FIRST_REF_EDGE + (STEP_EDGE + cycles) * T_REF + 0.5e-9
    deck, probes, edges = write_deck(workdir, args.mode, vdd, header, netlist, logic_vvp, divider_vvp,
                                     (band, codes, freqs), tstop, divider_fit, bias)
    began_run = time.time()
    run_ngspice(deck, workdir, RUN_MINUTES)
    run_seconds = time.time() - began_run
    figures, data, ref, div, dco, phase, t_on = analyse(args.mode, workdir, probes, vdd, edges)
    plot(workdir, args.mode, data, ref, div, dco, phase, t_on, figures)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"fit_seconds = {fit_seconds:.1f}")
    print(f"run_seconds = {run_seconds:.1f}")


if __name__ == "__main__":
    main()
