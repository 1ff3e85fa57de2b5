import contextlib
import dataclasses
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import bias as bias_bench  # noqa: E402
from bench import bias_start  # noqa: E402
from bench import signoff_env  # noqa: E402
from bench import cp as cp_bench  # noqa: E402
from bench import dco as dco_bench  # noqa: E402
from bench import fits  # noqa: E402
from bench import sacomp_offset  # noqa: E402
from bench import temperature as temperature_bench  # noqa: E402
from bench.loop import run_ngspice  # noqa: E402
from model import corner as corner_model  # noqa: E402
from model import offsets as offset_draws  # noqa: E402
from model import cold_start, fdc, linear  # noqa: E402
from model import loop as loop_model  # noqa: E402
from model import temperature  # noqa: E402

F_REF = 250e6
TARGETS = (4.0e9, 5.0e9, 6.0e9)
BANDS = dco_bench.BANDS
CAL_CODES = (16, 48)
MID_CODE = 32
KICKS = 24
KICK_CHARGE = 1e-15
KICK_WIDTH = 4e-12
KICK_SPACING = 3       # oscillator periods from one kick to the next
KICK_SETTLE = 2        # periods after a kick left out of the fit
ISF_STEP = 0.8e-12     # 200 steps a cycle at 6 GHz
BIAS_POINTS = 12
NOISE_WHITE_HZ = 1e8
PUMP_NOISE_HZ = 1e7
OFFSET_SEEDS = range(1, fdc.TAPS + 1)
OFFSET_BRACKET = 32     # grid steps of 0.078 mV about the first guess
OFFSET_LATCH_WEIGHT = -0.25
# The delay moves under 0.11 ps over D = 14..26, so one modulus serves: the cold start's,
# where the trail is a row, and the shortest run.
DIVIDER_MODULI = (16,)
RUN_MINUTES = 20

# One ngspice process at a time: the bench has one core.
dco_bench.PARALLEL = 1


def env(name):
    return signoff_env.env(name, "model")


def header_params(header):
    text = Path(header).read_text()
    found = {name: float(value) for name, value in
             re.findall(r"^\s*\.param\s+(\w+)\s*=\s*([0-9.eE+-]+)", text, re.M | re.I)}
    for name in ("vdd", "rfac", "cfac", "wfac"):
        if name not in found:
            raise SystemExit(f"model bench: no {name} parameter in {header}")
    return found


def spice_init(workdir, klu=False):
    lines = ["set num_threads=1", "set ng_nomodcheck", f"osdi {dco_bench.pdk_root() / dco_bench.OSDI}"]
    (Path(workdir) / ".spiceinit").write_text("\n".join(lines + (["option klu"] if klu else [])) + "\n")


def with_klu(workdir, run):
    """run() with ngspice's KLU solver, and once more with the default solver if that fails.

    KLU takes 7 to 16 % off the bias, pump and ADC decks and gives their figures to eight
    digits. It breaks .noise, so only these transient decks take it.
    """
    spice_init(workdir, klu=True)
    try:
        return run()
    except SystemExit as error:
        print(f"# with KLU: {error}; run again with the default solver", flush=True)
        spice_init(workdir)
        return run()
    finally:
        spice_init(workdir)


def header_temperature(header):
    """The corner's temperature, C, from the header's .temp card; None without one."""
    found = re.search(r"^\s*\.temp\s+([0-9.eE+-]+)\s*$", Path(header).read_text(), re.M | re.I)
    return None if found is None else float(found.group(1))


def cpu_seconds():
    return signoff_env.cpu_minutes() * 60


@contextlib.contextmanager
def timed(name):
    wall, cpu = time.time(), cpu_seconds()
    yield
    print(f"# {name}: {(cpu_seconds() - cpu) / 60:.2f} CPU minutes, {(time.time() - wall) / 60:.2f} minutes",
          flush=True)


def figure(name, value):
    if value is None or not math.isfinite(value):
        raise SystemExit(f"model bench: {name} has no value")
    print(f"{name} = {value:.6g}")


# OSCILLATOR

def covers(low, high, target, margin=4):
    """True when the target lies within codes margin..64-margin of a band measured at 16 and 48."""
    step = (high - low) / (CAL_CODES[1] - CAL_CODES[0])
    return low - (CAL_CODES[0] - margin) * step <= target <= high + (CAL_CODES[0] - margin) * step


def oscillator_points(header, netlist, workdir):
    """PV, and band, fine step and band step near 4, 5 and 6 GHz, from the transistor oscillator,
    with the PV probes {pv: (band 4, band 59)} at fine 32.

    PV is the setting that calibration chooses. The ring's period grows about linearly
    with the band, so its probes of bands 4 and 59 place each target, and each measured
    band corrects the guess. A band fits when the target lies within fine codes 4..60,
    reckoned from the calibration codes 16 and 48; the band step comes from the probes'
    slope.
    """
    pv, probes = dco_bench.choose_pv(header, netlist, workdir)
    fast, slow = probes[pv]
    low_band, high_band = dco_bench.LOW_BAND, dco_bench.HIGH_BAND
    slope = (1 / slow - 1 / fast) / (high_band - low_band)
    if not slope > 0:
        raise SystemExit(f"model bench: the oscillator does not slow as the band rises ({probes[pv]})")
    rows, missing = [], []
    for target in TARGETS:
        band = min(max(int(round(low_band + (1 / target - 1 / fast) / slope)), 0), BANDS - 2)
        tried = set()
        while band not in tried:
            tried.add(band)
            low, high = dco_bench.measure([(band, CAL_CODES[1]), (band, CAL_CODES[0])], header, netlist, workdir,
                                          pv)
            if covers(low, high, target):
                break
            mid = 0.5 * (low + high)
            jump = int(round((1 / target - 1 / mid) / slope)) or (1 if target < low else -1)
            band = min(max(band + jump, 0), BANDS - 2)
        if not covers(low, high, target):
            print(f"# no band reaches {target / 1e9:.2f} GHz: band {band} spans {low / 1e9:.4f} to "
                  f"{high / 1e9:.4f} GHz over codes 16..48")
            missing.append(target)
            continue
        kdco = (high - low) / (CAL_CODES[1] - CAL_CODES[0])
        mid = 0.5 * (low + high)
        rows.append({"target": target, "band": band, "mid": mid, "kdco": kdco,
                     "band_step_codes": (mid - 1 / (1 / mid + slope)) / kdco})
    return pv, rows, missing, probes


# IMPULSE SENSITIVITY

def code_nets(pv, band, fine):
    """The oscillator's code pins in port order, each on the high or the low code net."""
    levels = dco_bench.code_levels(pv, band, fine)
    return " ".join("code_high" if level else "code_low" for level in levels)


def isf_deck(workdir, pv, band, fine, header, netlist, kit, period):
    """The dco bench's oscillator, buffer and loads at one code, with charge kicks into the ring's output.

    The code pins are static, so the high ones share one kit inverter and the low ones another.
    """
    start = 12 * period
    kicks = [start + j * (KICK_SPACING + 1 / KICKS) * period for j in range(KICKS)]
    amplitude = KICK_CHARGE / KICK_WIDTH
    pwl = ["0 0"]
    for t in kicks:
        pwl.append(f"{t:.6e} 0 {t + 1e-13:.6e} {amplitude:.6e} {t + KICK_WIDTH - 1e-13:.6e} {amplitude:.6e} "
                   f"{t + KICK_WIDTH:.6e} 0")
    stop = kicks[-1] + (KICK_SPACING + 2) * period
    inverter = dco_bench.KIT_INV
    lines = [f"* oscillator kicks at PV {pv} band {band} fine {fine}", f'.include "{header}"',
             f'.include "{netlist}"', *([f'.include "{kit}"'] if kit else []), ".option method=trap",
             "Vdd vdd 0 {vdd}", "Vring vring 0 {vdd}",
             "* CODE DRIVERS",
             "Vhigh high_source 0 0", "Rhigh high_source high_in {1k*rfac}",
             f"Xhigh 0 vdd high_in code_high {inverter}",
             "Vlow low_source 0 {vdd}", "Rlow low_source low_in {1k*rfac}",
             f"Xlow 0 vdd low_in code_low {inverter}",
             "* OSCILLATOR, BUFFER AND LOADS",
             f"Xdco vring 0 {code_nets(pv, band, fine)} RING atc_dco",
             "Xbuf vdd 0 RING CKOUT CKDCO atc_dcobuf", "Ctile CKOUT 0 {20f*cfac}", "Ctap CKDCO 0 {2f*cfac}",
             f"Xtap 0 vdd CKDCO tap_load {inverter}", ".ic v(xdco.RING2)=0",
             ".save v(RING) v(xdco.ring2) v(xdco.ring3)",
             "* CHARGE KICKS", f"Ikick 0 RING pwl({' '.join(pwl)})",
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
             f"tran {ISF_STEP:.3e} {stop:.6e} 0 {ISF_STEP:.3e}",
             "wrdata isf.txt v(RING) xdco.ring2 xdco.ring3",
             ".endc", ".end"]
    deck = workdir / "isf.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck, kicks


def read_columns(path, count):
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] < count + 1:
        raise SystemExit(f"model bench: {path.name} holds no {count} waveforms")
    return data[:, 0], [data[:, i + 1] for i in range(count)]


def crossings(t, v, level):
    above = v > level
    index = np.flatnonzero(~above[:-1] & above[1:])
    return t[index] + (level - v[index]) / (v[index + 1] - v[index]) * (t[index + 1] - t[index])


def isf_fit(edges, kicks, period):
    """Phase step of each kick, in cycles, from rising edges by least squares.

    Edge m sits at t0 + m T minus the sum of the steps of the kicks before it, each step
    in periods; edges within KICK_SETTLE periods after a kick are left out.
    """
    edges = np.asarray(edges)
    kicks = np.asarray(kicks)
    keep = np.ones(len(edges), bool)
    for t in kicks:
        keep &= ~((edges > t) & (edges < t + KICK_SETTLE * period))
    rows = []
    for m, edge in enumerate(edges):
        if keep[m]:
            rows.append([1.0, m] + [-float(t < edge) for t in kicks])
    a = np.array(rows)
    solution, *_ = np.linalg.lstsq(a, edges[keep], rcond=None)
    t0, t_period = solution[0], solution[1]
    shifts = solution[2:] / t_period
    # the phase of each kick, in cycles after the last rising edge before it
    before = np.concatenate([[0.0], np.cumsum(shifts)[:-1]])
    phases = ((kicks - t0) / t_period + before) % 1.0
    return phases, shifts, t_period


def measure_isf(header, netlist, workdir, pv, row, vdd):
    kit = dco_bench.kit_inverter(workdir, netlist)
    period = 1 / row["mid"]
    deck, kicks = isf_deck(workdir, pv, row["band"], MID_CODE, header, netlist, kit, period)
    run_ngspice(deck, workdir, RUN_MINUTES)
    t, (ring, ring2, ring3) = read_columns(workdir / "isf.txt", 3)
    edges = crossings(t, ring, vdd / 2)
    edges = edges[edges > 4 * period]
    phases, shifts, t_period = isf_fit(edges, kicks, period)
    # rad of phase per coulomb
    gamma = 2 * np.pi * shifts / KICK_CHARGE
    order = np.argsort(phases)
    # bias points: the three ring nodes at evenly spaced phases of one clean period
    first = edges[2]
    points = []
    for j in range(BIAS_POINTS):
        when = first + j * t_period / BIAS_POINTS
        points.append((j / BIAS_POINTS, *(float(np.interp(when, t, v)) for v in (ring, ring2, ring3))))
    return phases[order], gamma[order], points, t_period


# DEVICE NOISE

def ring_noise(header, netlist, workdir, pv, row, points, vdd):
    """Noise current into the output node at each bias point, A^2/Hz one-sided, over frequency."""
    opened = open_subckt(netlist, "atc_dco", ["RING2", "RING3"], workdir)
    lines = ["* ring noise at its bias points", f'.include "{header}"', f'.include "{netlist}"',
             f'.include "{opened}"', "Vdd vdd 0 {vdd}", "Vhigh code_high 0 {vdd}", "Vlow code_low 0 0",
             f"Xdco vdd 0 {code_nets(pv, row['band'], MID_CODE)} OUT RING2 RING3 atc_dco_open",
             "Vhold1 hold1 0 0", "Vsense1 hold1 OUT 0", "Hsense sense 0 Vsense1 1",
             "Vhold2 RING2 0 dc 0 ac 1", "Vhold3 RING3 0 0", ".control", "set noaskquit"]
    for index, (_, v1, v2, v3) in enumerate(points):
        lines += [f"alter Vhold1 dc = {v1:.5f}", f"alter Vhold2 dc = {v2:.5f}", f"alter Vhold3 dc = {v3:.5f}",
                  "noise v(sense) Vhold2 dec 4 1e3 1e9",
                  f"wrdata ringnoise{index}.txt noise{2 * index + 1}.onoise_spectrum"]
    lines += [".endc", ".end"]
    deck = workdir / "ringnoise.sp"
    deck.write_text("\n".join(lines) + "\n")
    run_ngspice(deck, workdir, RUN_MINUTES)
    spectra = []
    for index in range(len(points)):
        data = np.loadtxt(workdir / f"ringnoise{index}.txt")
        spectra.append(data[:, 1] ** 2)
        freqs = data[:, 0]
    return freqs, np.array(spectra)


def dco_phase_noise(phases, gamma, points, freqs, spectra, f_osc):
    """Free-running phase PSD, cycles^2/Hz one-sided, from the ISF and the node's noise.

    White noise adds as the cycle mean of Gamma^2 S; flicker, slow against the cycle,
    adds as the square of the cycle mean of Gamma sqrt(S). The three nodes alike.
    """
    bias_phases = np.array([p[0] for p in points])
    gamma_at = np.interp(bias_phases, phases, gamma, period=1.0)
    white = np.array([np.interp(NOISE_WHITE_HZ, freqs, s) for s in spectra])
    flicker = np.clip(spectra - white[:, None], 0, None)
    white_rate = np.mean(gamma_at ** 2 * white)
    flicker_rate = np.mean(gamma_at[:, None] * np.sqrt(flicker), axis=0) ** 2
    rate_rad2 = 3 * (white_rate + flicker_rate)

    def psd(f):
        f = np.asarray(f, dtype=float)
        rate = np.exp(np.interp(np.log(f), np.log(freqs), np.log(rate_rad2)))
        return rate / (2 * np.pi * f) ** 2 / (2 * np.pi) ** 2

    return psd, white_rate, rate_rad2


# PUMP, BIAS AND ADC

def kit_cells(workdir, netlist):
    """The kit inverters that the block benches drive through, as OSDI devices."""
    path = dco_bench.kit_cells(workdir, netlist, ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"])
    return [f'.include "{path}"'] if path else []


def block_run(name, text, workdir, read):
    """One block bench's deck in the model's work folder, and its figures."""
    deck = workdir / f"model_{name}.sp"
    deck.write_text(text)
    run_ngspice(deck, workdir, RUN_MINUTES)
    try:
        return read(bias_bench.read_waves(workdir / "waves.txt"))
    except ValueError as error:
        raise SystemExit(f"model bench: {name} run: {error}") from None


def bias_figures(header, netlist, workdir, vdd, start):
    """k at ICP codes 16, 20 and 24 from the DN drop, the ladder step and VRH, VRL, and the
    pump's bias IBP, IBN and VMID over the run's last, idle period at ICP 24."""
    text = bias_bench.deck_text(header, netlist, vdd, start)
    written = "wrdata waves.txt "
    if text.count(written) != 1:
        raise SystemExit("model bench: the bias deck does not write its waves once")
    text = text.replace(written, written + "v(IBP) v(IBN) v(VCASN) v(VCASP) ")
    idle = bias_bench.FIRST_EDGE + bias_bench.IDLE * bias_bench.T_REF

    def read(waves):
        found = bias_bench.figures(waves, vdd)
        for name in ("ibp", "ibn", "vcasn", "vcasp", "vmid"):
            found[f"{name}_idle_v"] = bias_bench.mean_over(waves["time"], waves[f"v({name})"], idle - 0.5e-9,
                                                          idle + 3.5e-9)
        return found

    found = block_run("bias", text, workdir, read)
    for name in ("k", "k16", "k24", "delta_mv", "vrh_v", "vrl_v", "ibp_idle_v", "ibn_idle_v", "vcasn_idle_v", "vcasp_idle_v",
                 "vmid_idle_v"):
        if not found.get(name, 0) > 0:
            raise SystemExit(f"model bench: the bias run gave no {name}")
    return found


def pump_table(header, netlist, workdir, vdd, start):
    """UP and DN currents at ICP = 20 over the VC levels of the cp bench."""
    found = block_run("cp", cp_bench.deck_text(header, netlist, vdd, start), workdir,
                      lambda waves: cp_bench.figures(waves, vdd))
    return pump_levels(found)


def pump_levels(found):
    """VC levels and both paths' currents, A, from the cp figures; every level must be there."""
    vc, up, down = np.array(cp_bench.LEVELS), [], []
    for level in cp_bench.LEVELS:
        for path, table in (("up", up), ("dn", down)):
            name = f"icp_{path}_ua_{round(level * 100):03d}"
            value = found.get(name)
            if value is None or not math.isfinite(value) or not value > 0:
                raise SystemExit(f"model bench: the cp run gave no {name}, so the pump has no Icp(VC) table")
            table.append(value * 1e-6)
    return vc, np.array(up), np.array(down)


def vc_capacitance(header, netlist, workdir, vdd, start):
    """Charge per volt that VC takes from the pump and from the ADC, pump idle and comparator clock low.

    The pump's bias nodes are held at the bias block's steady state, since the
    switched-capacitor reference has no operating point of its own.
    """
    deck = workdir / "vccap.sp"
    therm = " ".join(f"Q{i}" for i in range(19))
    middle = cp_bench.LEVELS[cp_bench.MIDDLE]
    held = [f"V{name} {name.upper()} 0 {start[name]:.6f}" for name in ("ibp", "ibn", "vcasn", "vcasp", "vmid", "vrh", "vrl")]
    lines = ["* charge per volt on VC", f'.include "{header}"', f'.include "{netlist}"',
             f'.include "{ROOT / "ip" / "atc_adc.sp"}"', ".option method=trap", f"Vdd vdd 0 {vdd}", *held,
             "Vck CK 0 0", "Vup UP 0 0", "Vdn DN 0 0", "Vpre PRE 0 0",
             f"Vin vin 0 pwl(0 {middle - 0.03} 0.2n {middle - 0.03} 0.7n {middle + 0.03} 1n {middle + 0.03})",
             "Vsadc vin VCADC 0", "Vscp vin VCCP 0",
             f"Xadc vdd 0 CK VCADC VRH VRL {therm} atc_adc",
             "Xcp vdd 0 UP DN IBP IBN VCASN VCASP PRE VMID VCCP atc_cp",
             ".control", "tran 1p 1n",
             "let qadc = integ(i(Vsadc))", "let qcp = integ(i(Vscp))",
             "meas tran qa0 find qadc at=0.15n", "meas tran qa1 find qadc at=0.95n",
             "meas tran qc0 find qcp at=0.15n", "meas tran qc1 find qcp at=0.95n",
             "let cadc = (qa1 - qa0)/0.06", "let ccp = (qc1 - qc0)/0.06",
             'echo "c_adc = $&cadc"', 'echo "c_cp = $&ccp"', ".endc", ".end"]
    deck.write_text("\n".join(lines) + "\n")
    log = run_ngspice(deck, workdir, RUN_MINUTES)
    found = {}
    for name in ("c_adc", "c_cp"):
        match = re.search(rf"^{name} = (\S+)", log, re.M)
        if match is None or not float(match.group(1)) > 0:
            raise SystemExit(f"model bench: the VC capacitance run printed no positive {name}")
        found[name] = float(match.group(1))
    return found["c_cp"], found["c_adc"]


def pump_noise(header, netlist, workdir, vdd, vc, start):
    """Noise of the sourcing less the sinking current into VC, A^2/Hz one-sided, over frequency.

    Both paths are on at once, so noise common to both cancels as it does in lock, where
    the UP pulse is about as long as DN. The bias nodes are held at the bias block's
    steady state at the same ICP code, because its switched-capacitor reference has no
    operating point, so the bias block's own noise is left out.
    """
    held = [f"V{name} {name.upper()} 0 {start[name]:.6f}" for name in ("ibp", "ibn", "vcasn", "vcasp", "vmid")]
    lines = ["* pump noise, both paths on", f'.include "{header}"', f'.include "{netlist}"',
             ".option rshunt=1e12 itl1=1000", f"Vdd vdd 0 {vdd}", *held,
             f"Vup up 0 {vdd}", f"Vdn dn 0 {vdd}", "Vpre pre 0 0",
             "Xcp vdd 0 up dn IBP IBN VCASN VCASP pre VMID vcnode atc_cp",
             f"Vhold hold 0 dc {vc} ac 1", "Vsense hold vcnode 0", "Hsense sense 0 Vsense 1",
             ".control", "set noaskquit",
             "noise v(sense) Vhold dec 5 1e5 1e10", "wrdata pumpnoise.txt noise1.onoise_spectrum",
             ".endc", ".end"]
    deck = workdir / "pumpnoise.sp"
    deck.write_text("\n".join(lines) + "\n")
    run_ngspice(deck, workdir, RUN_MINUTES)
    try:
        data = np.loadtxt(workdir / "pumpnoise.txt", ndmin=2)
    except OSError:
        raise SystemExit("model bench: the pump noise run wrote no spectrum") from None
    if data.shape[0] < 10 or not np.all(data[:, 1] > 0):
        raise SystemExit("model bench: the pump noise spectrum is empty or not positive")
    return data[:, 0], data[:, 1] ** 2


def open_subckt(netlist, name, nodes, workdir):
    """A copy of one subcircuit with inner nodes added to its ports, so that a bench can hold them."""
    text = Path(netlist).read_text()
    body = re.search(rf"^\.subckt\s+{name}\b(.*?)^\.ends", text, re.M | re.I | re.S)
    if body is None:
        raise SystemExit(f"model bench: no {name} in the netlist")
    head, rest = body.group(1).split("\n", 1)
    while rest.startswith("+"):
        line, rest = rest.split("\n", 1)
        head += " " + line[1:]
    path = workdir / f"{name}_open.sp"
    path.write_text(f".subckt {name}_open {head.strip()} {' '.join(nodes)}\n{rest}.ends {name}_open\n")
    return path


def comparator_noise(header, netlist, workdir, vdd, vin):
    """Input-referred noise of one comparator, V rms, as an integrator over its integration time.

    The integration time is the time from the clock edge until a drain of the input pair
    has fallen 0.2 V with equal inputs (transient). The input-referred white noise comes
    from .noise with the clock high and the drains and latch held at that phase's levels;
    an integration of T_int passes a noise bandwidth of 1 / (2 T_int).
    """
    opened = open_subckt(netlist, "atc_sacomp", ["DRAINP", "DRAINN", "LATP", "LATN"], workdir)
    timing = workdir / "compnoise_time.sp"
    timing.write_text("\n".join([
        "* comparator integration time", f'.include "{header}"', f'.include "{netlist}"',
        ".option method=trap", f"Vdd vdd 0 {vdd}",
        f"Vck cksrc 0 pulse(0 {vdd} 100p 20p 20p 400p 1n)", "Rck cksrc CK {200*rfac}", "Cck CK 0 {1f*wfac}",
        f"Vin in 0 {vin}", "Xc vdd 0 CK in in q qb atc_sacomp",
        "Cq q 0 0.5f", "Cqb qb 0 0.5f",
        ".control", "tran 0.5p 0.45n", "let t_ck = -1", "let t_drain = -1",
        f"meas tran t_ck when v(CK)={vdd / 2} rise=1",
        f"meas tran t_drain when v(xc.drainp)={vdd - 0.2} fall=1",
        "let t_int = t_drain - t_ck", 'echo "t_int = $&t_int"', ".endc", ".end"]) + "\n")
    log = run_ngspice(timing, workdir, RUN_MINUTES)
    match = re.search(r"^t_int = (\S+)", log, re.M)
    if match is None or not 0 < float(match.group(1)) < 300e-12:
        raise SystemExit("model bench: the comparator's integration time was not measured")
    t_int = float(match.group(1))

    deck = workdir / "compnoise.sp"
    deck.write_text("\n".join([
        "* comparator noise, clock high", f'.include "{header}"', f'.include "{netlist}"', f'.include "{opened}"',
        f"Vdd vdd 0 {vdd}", f"Vck CK 0 {vdd}", f"Vinp inp 0 dc {vin} ac 1", f"Vinn inn 0 {vin}",
        "Xc vdd 0 CK inp inn q qb DRAINP DRAINN LATP LATN atc_sacomp_open",
        f"Vhp holdp 0 {vdd - 0.1}", "Vsp holdp DRAINP 0", "Hsp sp 0 Vsp 1",
        f"Vhn holdn 0 {vdd - 0.1}", "Vsn holdn DRAINN 0", "Hsn sn 0 Vsn 1",
        f"Vlp LATP 0 {vdd}", f"Vln LATN 0 {vdd}",
        ".control", "noise v(sp,sn) Vinp dec 5 1e6 1e11", "wrdata compnoise.txt noise1.inoise_spectrum",
        ".endc", ".end"]) + "\n")
    run_ngspice(deck, workdir, RUN_MINUTES)
    data = np.loadtxt(workdir / "compnoise.txt", ndmin=2)
    white = float(np.interp(1e9, data[:, 0], data[:, 1])) ** 2
    return math.sqrt(white / (2 * t_int)), t_int


def tap_voltages(vrl, delta):
    """The ladder's 19 taps, V: tap i at VRL + (i + 1) Delta / 4."""
    return vrl + (np.arange(fdc.TAPS) + 1) * delta / 4


def offset_guess(devices, shifts):
    """First guess of a comparator's offset, V, from its input and latch pairs' threshold shifts.
    devices is sacomp_offset.devices' list, whose entries start with the device name.

    A positive DELVTRAND on NINP makes it stronger and moves the trip point down by as much,
    as sacomp_offset's planted check shows. The latch pair counts through the input pair's
    gain, and the sign and weight fit the 19 tt seeds to 0.7 mV rms.
    """
    shift = dict(zip((device[0] for device in devices), shifts))
    return -(shift["ninp"] - shift["ninn"]) + OFFSET_LATCH_WEIGHT * (shift["nlatp"] - shift["nlatn"])


def grid_offset(reads_above, guess):
    """The offset on sacomp_offset's bisection grid, found from a bracket about the guess.

    The full search halves -SPAN..SPAN ITERATIONS times. A bracket of OFFSET_BRACKET grid
    steps about the guess, moved outwards while the trip point lies beyond it and then
    halved, ends in the same grid step with fewer runs, so the offset is the same to the
    last digit. Returns None when the bracket reaches the span's ends, for the full search.
    """
    span, steps = sacomp_offset.SPAN, 2 ** sacomp_offset.ITERATIONS
    step = 2 * span / steps

    def level(index):
        return -span + index * step

    low = int(np.clip(round((guess + span) / step) - OFFSET_BRACKET // 2, 1, steps - 1 - OFFSET_BRACKET))
    high = low + OFFSET_BRACKET
    if reads_above(level(low)):
        while True:
            low, high = low - OFFSET_BRACKET, low
            if low < 1:
                return None
            if not reads_above(level(low)):
                break
    elif not reads_above(level(high)):
        while True:
            low, high = high, high + OFFSET_BRACKET
            if high > steps - 1:
                return None
            if reads_above(level(high)):
                break
    while high - low > 1:
        middle = (low + high) // 2
        if reads_above(level(middle)):
            high = middle
        else:
            low = middle
    return (level(low) + level(high)) / 2


def comparator_offsets(header, netlist, workdir, kits, taps_v):
    """Input offset of one comparator a seed, volts, each at its own tap's common mode, on
    bench.sacomp_offset's deck and bisection grid."""
    cells = workdir / "offset_cells.sp"
    cells.write_text(Path(netlist).read_text() + "\n" +
                     "\n".join(Path(re.search(r'"(.*)"', line).group(1)).read_text() for line in kits))
    devices = sacomp_offset.devices(Path(netlist).read_text(), sacomp_offset.CELL)
    offsets, runs = [], 0
    for seed, vmid in zip(OFFSET_SEEDS, taps_v):
        shifts = sacomp_offset.shifts(devices, seed)
        alters = sacomp_offset.alter_lines(devices, shifts)

        def reads_above(differential):
            nonlocal runs
            runs += 1
            return sacomp_offset.decide(workdir, header, cells, alters, seed, differential, vmid)

        try:
            found = grid_offset(reads_above, offset_guess(devices, shifts))
            if found is None:
                found = sacomp_offset.offset(workdir, header, cells, alters, seed, vmid)
        except RuntimeError as error:
            raise SystemExit(f"model bench: comparator offset: {error}") from None
        offsets.append(found)
    print(f"# comparator offsets: {runs} decisions over {len(offsets)} seeds, besides any full search")
    return np.array(offsets)


# HOPS AND OFFSET DRAWS

def hop_figures(model, low, high, suffix=""):
    """Hops preset from settled table codes with the adverse preset error; the row's figure is
    the slowest settling by the 16-period (64 ns) mean, the 32-period figure beside it."""
    periods = corner_model.HOP_PERIODS
    rows = model.hop_table_study(np.arange(low, high / corner_model.HOP_RATIO + 1e-9, 0.5))
    for row in rows:
        long, short = ("never" if value is None else f"{value * 1e6:.3f} us" for value in row[4:6])
        print(f"# hop {row[0] / 1e9:.3f} to {row[1] / 1e9:.3f} GHz, code {row[3]}, preset error "
              f"{row[2] / 1e6:+.0f} MHz: {short} by 16 periods, {long} by 32, wraps {row[6]}, end codes {row[7]}, "
              f"least trail {row[8] * 1e12:.0f} ps, band steps {row[9]}")
    if not rows:
        return rows
    # a hop still outside the limit when its run ends counts as the run's length
    for column, name in ((5, "hop_settle_us"), (4, "hop_settle_32_us")):
        settle = [periods / F_REF if row[column] is None else row[column] for row in rows]
        slowest = rows[int(np.argmax(settle))]
        print(f"# {name}: slowest {slowest[0] / 1e9:.3f} to {slowest[1] / 1e9:.3f} GHz at code {slowest[3]}, "
              f"{slowest[2] / 1e6:+.0f} MHz")
        figure(name + suffix, max(settle) * 1e6)
    unsettled = [row for row in rows if row[5] is None]
    if unsettled:
        print(f"# {len(unsettled)} hops did not settle by the 16-period mean within {periods / F_REF * 1e6:.1f} us; "
              "hop_settle_us is that run length, a lower bound")
    figure("hop_unsettled", len(unsettled))
    figure("hop_unsettled_32", sum(row[4] is None for row in rows))
    return rows


def draw_figures(model, n, measured, fraction, suffix="", **noise):
    """Jitter at the 99th percentile and the median of seeded comparator-offset draws with the
    measured offsets' sigma: the linear sum for every draw, the per-period run at the worst
    settled fraction for the two draws picked."""
    sigma = float(np.std(measured, ddof=1))
    study = offset_draws.study(model, n, sigma)
    ideal = 1 / 192
    figure("offset_draws", len(study["linear"]))
    figure("offset_draw_sigma_mv", sigma * 1e3)
    for name, figure_name in (("high", "jitter_ps"), ("median", "jitter_median_ps")):
        index = study[name]
        picked = dataclasses.replace(model, offsets_v=study["offsets"][index],
                                     sources=dataclasses.replace(model.sources,
                                                                 residue_variance=study["residue"][index]))
        run = picked.jitter_runs(n, fractions=(fraction,), **noise)[0]
        tag = "p99" if name == "high" else "median"
        print(f"# offset draw {index} at the {tag}: residue {math.sqrt(study['residue'][index] / ideal):.2f}x ideal "
              f"rms, linear sum {study['linear'][index] * 1e12:.3f} ps, per-period at the settled fine code "
              f"{32 + fraction:.3f} {run[1] * 1e12:.3f} ps")
        figure(f"residue_{tag}_x", math.sqrt(study["residue"][index] / ideal))
        figure(f"jitter_linear_{tag}_ps" + suffix, study["linear"][index] * 1e12)
        figure(figure_name + suffix, run[1] * 1e12)
    return study


# PLOT

def plot(path, f, parts, corner, jitter, f_out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axis = plt.subplots(figsize=(6.4, 4.0))
    for name, psd in parts.items():
        dbc = 10 * np.log10(np.maximum(psd * (2 * np.pi) ** 2 / 2, 1e-30))
        axis.semilogx(f, dbc, label=f"{name}, {jitter[name] * 1e12:.2f} ps")
    total = sum(parts.values())
    axis.semilogx(f, 10 * np.log10(total * (2 * np.pi) ** 2 / 2), "k", lw=1.5,
                  label=f"total, {jitter['total'] * 1e12:.2f} ps")
    axis.set_ylim(-180, -70)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=7)
    axis.set_title(f"{f_out / 1e9:.1f} GHz at {corner}: loop model, estimates from simulated sensitivities "
                   "and device noise", fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=80)


# MAIN

def main():
    header, netlist, workdir = Path(env("SIGNOFF_HEADER")), Path(env("SIGNOFF_NETLIST")), Path(env("SIGNOFF_DIR"))
    header, netlist = header.resolve(), netlist.resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    params = header_params(header)
    vdd = params["vdd"]
    began = time.time()
    spice_init(workdir)
    print("# every figure below comes from the loop model fed by transistor benches of this corner; "
          "noise figures are estimates from simulated sensitivities and device noise")

    # BLOCK FIGURES
    kits = kit_cells(workdir, netlist)
    with timed("bias start at ICP 20"):
        start = with_klu(workdir, lambda: bias_start.settle(header, netlist, workdir, vdd, cp_bench.CODE,
                                                            ladder="xadc"))
    with timed("bias run"):
        bias = with_klu(workdir, lambda: bias_figures(header, netlist, workdir, vdd, start))
    delta = bias["delta_mv"] * 1e-3
    with timed("pump run"):
        vc, up, down = with_klu(workdir, lambda: pump_table(header, netlist, workdir, vdd, start))
    with timed("VC capacitance"):
        c_cp, c_adc = with_klu(workdir, lambda: vc_capacitance(header, netlist, workdir, vdd, start))
    c_int = c_cp + c_adc
    k_of_nint = {16: bias["k16"], 20: bias["k"], 24: bias["k24"]}

    # The per-period run takes the pump's shape over VC from the cp run and its size from
    # the DN drop, so that its FDC gain at code 20 is the measured k.
    middle = vc[cp_bench.MIDDLE]
    k_pump = np.interp(middle, vc, down) / (c_int * delta * cp_bench.CODE * F_REF)
    scale = k_of_nint[20] / k_pump
    pump = loop_model.Pump(vc, up * scale, down * scale, c_int, delta, bias["vrl_v"])
    figure("delta_mv", delta * 1e3)
    figure("vrh_v", bias["vrh_v"])
    figure("vrl_v", bias["vrl_v"])
    figure("icp_up_ua_032", np.interp(middle, vc, up) * 1e6)
    figure("icp_dn_ua_032", np.interp(middle, vc, down) * 1e6)
    figure("c_int_ff", c_int * 1e15)
    figure("c_adc_ff", c_adc * 1e15)
    figure("k_from_pump_and_c_int", k_pump)
    for code, k in k_of_nint.items():
        figure(f"k_nint{code}", k)
    for level, source, sink in zip(vc, pump.up, pump.down):
        figure(f"pump_up_ua_{round(level * 100):03d}", source * 1e6)
        figure(f"pump_dn_ua_{round(level * 100):03d}", sink * 1e6)

    with timed("comparator offsets"):
        offsets = comparator_offsets(header, netlist, workdir, kits, tap_voltages(bias["vrl_v"], delta))
    figure("offset_sigma_mv", offsets.std(ddof=1) * 1e3)
    for tap, offset in enumerate(offsets):
        figure(f"offset_mv_tap{tap:02d}", offset * 1e3)
    taps = fdc.tap_positions(offsets / delta)
    residue = fdc.residue_variance(taps)
    figure("residue_rms_lsb", math.sqrt(residue) * 4)

    with timed("oscillator points"):
        pv, rows, missing, probes = oscillator_points(header, netlist, workdir)
    if not rows:
        raise SystemExit("model bench: the oscillator reaches none of the points 4, 5 and 6 GHz")
    # Without every point the model covers only part of 4.0-6.0 GHz, so its figures get
    # other names than the rows' and the bench fails.
    suffix = "_partial" if missing else ""
    figure("dco_pv", pv)
    for row in rows:
        tag = f"{row['target'] / 1e9:.0f}ghz"
        figure(f"dco_band_{tag}", row["band"])
        figure(f"kdco_{tag}_mhz", row["kdco"] / 1e6)
        figure(f"band_step_{tag}_codes", row["band_step_codes"])

    with timed("divider delays"):
        delays = fits.divider_delays(header, netlist, workdir, vdd, TARGETS[-1], DIVIDER_MODULI, run_ngspice,
                                     base=DIVIDER_MODULI[0] - 9)[0]
    div_delay = float(np.mean(list(delays.values())))
    for modulus, delay in delays.items():
        figure(f"div_delay_d{modulus}_ps", delay * 1e12)

    top = rows[-1]
    with timed("ISF"):
        phases, gamma, points, t_period = measure_isf(header, netlist, workdir, pv, top, vdd)
    figure("isf_rms_rad_per_fc", float(np.sqrt(np.mean(gamma ** 2))) * 1e-15)
    figure("isf_mean_rad_per_fc", float(np.mean(gamma)) * 1e-15)
    with timed("ring noise"):
        freqs, spectra = ring_noise(header, netlist, workdir, pv, top, points, vdd)
    dco_psd, _, _ = dco_phase_noise(phases, gamma, points, freqs, spectra, 1 / t_period)
    figure("dco_pn_1mhz_dbc", 10 * math.log10(dco_psd(1e6) * (2 * math.pi) ** 2 / 2))

    # The bias run's last period idles at the top ICP code, and its bias holds the pump.
    if int(round(top["target"] / F_REF)) != bias_bench.PLAN[bias_bench.IDLE][0]:
        raise SystemExit("model bench: the bias run idles at another ICP code than the top frequency's")
    start_top = {name: bias[f"{name}_idle_v"] for name in ("ibp", "ibn", "vcasn", "vcasp", "vmid")}
    with timed("pump noise"):
        noise_f, noise_s = pump_noise(header, netlist, workdir, vdd, middle, start_top)
    on_time = loop_model.M_CYCLES * t_period
    pump_psd = linear.windowed_pump(noise_f, noise_s, on_time, F_REF, 1 / (c_int * delta) ** 2)
    band = np.linspace(0, F_REF / 2, 2001)
    pump_rms = math.sqrt(np.trapezoid(pump_psd(band), band))
    figure("pump_noise_rms_lsb", pump_rms)
    with timed("comparator noise"):
        comparator_rms, t_int = comparator_noise(header, netlist, workdir, vdd, bias["vrl_v"] + 2.5 * delta)
    figure("comp_integration_ps", t_int * 1e12)
    figure("comp_noise_uv", comparator_rms * 1e6)
    sources = linear.NoiseSources(dco_psd, residue, pump_psd, (comparator_rms / delta) ** 2)

    # MODEL
    model = corner_model.CornerModel(
        frequencies=np.array([row["target"] for row in rows]),
        kdco_local=np.array([row["kdco"] for row in rows]),
        kdco_calibration=np.array([row["kdco"] for row in rows]),
        band_step_codes=np.array([row["band_step_codes"] for row in rows]),
        k_of_nint=k_of_nint, pump=pump, offsets_v=offsets, div_delay=div_delay, sources=sources)
    low, high = rows[0]["target"] / F_REF, rows[-1]["target"] / F_REF
    model.n_grid = corner_model.N_GRID[(corner_model.N_GRID >= low) & (corner_model.N_GRID <= high)]

    # An FDC gain past 4/3 puts a root of D(z) outside the unit circle: the FDC alone is
    # unstable, and the linear figures mean nothing.
    failures = []
    unstable = [n for n in model.n_grid if not linear.stable(model.linear_point(n))]
    figure("unstable_points", len(unstable))
    if unstable:
        failures.append(f"the linear loop is unstable at {len(unstable)} of {len(model.n_grid)} points "
                        f"(FDC gain {min(k_of_nint.values()):.3f} to {max(k_of_nint.values()):.3f}, "
                        f"its own pole reaches the unit circle at 4/3)")
        print(f"# {failures[-1]}; no bandwidth, peaking or jitter")
    else:
        bandwidths = model.bandwidths()
        pairs = {"corner": (min(row[1] for row in bandwidths), max(row[1] for row in bandwidths),
                            max(row[2] for row in bandwidths))}
        print(f"# calibrated and run at the corner's temperature: {pairs['corner'][0] / 1e6:.3f} to "
              f"{pairs['corner'][1] / 1e6:.3f} MHz, {pairs['corner'][2]:.2f} dB")

        # Bandwidth and peaking over temperature: the logic's gains from the calibration
        # end's KDCO, the loop on the run end's, at the same frequency.
        with timed("temperature ends"):
            pvs, points, codes, runs, reused = temperature_bench.measure_ends(
                header, netlist, workdir, prior=probes, corner_temperature=header_temperature(header))
        print(f"# temperature ends: {codes} codes in {runs} oscillator runs, {reused} PV probes from the corner's own run")
        temperature_bench.report(pvs, points)
        pairs.update(temperature_bench.pair_figures(model, points))
        (bw_min, low_pair), (bw_max, high_pair), (peaking, peak_pair) = temperature.worst(pairs)
        print(f"# worst pairs: least bandwidth {low_pair}, greatest bandwidth {high_pair}, peaking {peak_pair}")
        figure("bw_min_mhz" + suffix, bw_min / 1e6)
        figure("bw_max_mhz" + suffix, bw_max / 1e6)
        figure("peaking_db" + suffix, peaking)
    figure("kp_num", model.kp_num)
    figure("ki_num", model.ki_num)

    with timed("hop study"):
        hop_figures(model, low, high, suffix)

    # COLD START FROM FDC-ON
    with timed("cold starts"):
        cold = cold_start.study(model)
    print(f"# cold start near 4.1 GHz over {cold['runs']} runs (start phase, alpha +-0.45, preset -2/0/+2 codes): "
          f"wraps {cold['wraps']}, end codes at most {cold['clipped_max']} a run, least trail "
          f"{cold['min_trail_s'] * 1e12:.0f} ps, slowest to 200 ppm "
          + ("never" if cold["settle_s"] is None else f"{cold['settle_s'] * 1e6:.3f} us"))
    figure("cold_wraps", cold["wraps"])
    figure("cold_min_trail_ps", cold["min_trail_s"] * 1e12)
    if cold["settle_s"] is not None:
        figure("cold_settle_us", cold["settle_s"] * 1e6)
    figure("ref_return_lock_periods", __import__("model.ref_return").ref_return.study(model)["lock_periods"] or math.inf)

    if not unstable:
        jitter, f, parts = model.jitter(high)
        figure("jitter_linear_ps" + suffix, jitter["total"] * 1e12)
        for name in ("dco", "fine", "fdc", "cp", "ref"):
            figure(f"jitter_{name}_ps" + suffix, jitter[name] * 1e12)
        plot(workdir / "phase_noise.png", f, parts, corner, jitter, high * F_REF)

        # The per-period runs take the oscillator's measured phase noise as a frequency
        # track, the pump's and the comparators' noise and the reference's floor as draws.
        periods = corner_model.JITTER_WARM_UP + corner_model.JITTER_PERIODS + 1
        track = loop_model.frequency_track(dco_psd, high * F_REF, F_REF, periods)
        reference_s = (math.sqrt(2 * 10 ** (linear.REFERENCE_FLOOR_DBC / 10) * F_REF / 2)
                       / (2 * math.pi * F_REF))
        with timed("jitter runs"):
            runs = model.jitter_runs(high, fm_track=track, charge_noise_v=pump_rms * delta,
                                     comparator_noise_v=comparator_rms, reference_jitter_s=reference_s)
        for fraction, seconds, trail, codes in runs:
            print(f"# jitter with the settled fine code {32 + fraction:.3f}: {seconds * 1e12:.3f} ps, "
                  f"codes {codes.min()}..{codes.max()}, least trail {trail * 1e12:.0f} ps")
            figure(f"jitter_fraction_{round(fraction * 1000):03d}_ps" + suffix, seconds * 1e12)
        figure("jitter_measured_draw_ps" + suffix, max(row[1] for row in runs) * 1e12)
        worst = max(runs, key=lambda row: row[1])[0]
        with timed("offset draws"):
            draw_figures(model, high, offsets, worst, suffix, fm_track=track, charge_noise_v=pump_rms * delta,
                         comparator_noise_v=comparator_rms, reference_jitter_s=reference_s)

    with timed("fractional spurs"):
        spurs = model.frac_spurs(int(round(high)), fractions=corner_model.SPUR_FRACTIONS)
    for n, fraction, level, where, _ in spurs:
        found = "no tone above the floor" if level is None else f"{level:.1f} dBc at {where / 1e6:.3f} MHz"
        print(f"# fractional spur at N = {n:.4f}, settled fine code {32 + fraction:.3f}: {found}")
    levels = [row[2] for row in spurs if row[2] is not None]
    if not levels:
        raise SystemExit("model bench: no run shows its fractional tone above the floor")
    figure("frac_spur_dbc" + suffix, max(levels))
    figure("minutes", (time.time() - began) / 60)
    figure("cpu_minutes", cpu_seconds() / 60)
    if missing:
        failures.append("the oscillator misses " + ", ".join(f"{target / 1e9:.1f} GHz" for target in missing) +
                        " at this corner, so the model covers only part of 4.0-6.0 GHz")
    if failures:
        raise SystemExit("model bench: " + "; ".join(failures))


if __name__ == "__main__":
    main()
