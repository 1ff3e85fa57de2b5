#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import signoff_env  # noqa: E402

SEEDS = range(1, 21)
ITERATIONS = 10                 # 80 mV / 2^10 = 0.08 mV resolution
SPAN = 0.040                    # search from -SPAN to +SPAN, V
NEAR = 0.004                    # a search about a known offset spans +-NEAR, V
NEAR_ITERATIONS = 6             # 8 mV / 2^6 = 0.125 mV resolution
SIGMA_MIN = 0.015               # threshold sigma of one fin at 20 nm, V
LENGTH_MIN = 20e-9              # gate length of that device, m
CELL = "atc_sacomp"
RULES = ("area", "fins")
MODES = ("low", "mid", "high")
TAPS = 19

# VRL and the ladder step at each corner, V, from the model bench's vrl_v and delta_mv
# (signoff sim signoff/pll.toml model --corner CORNER). Tap i sits at VRL + (i + 1) step / 4.
LADDER = {
    "tt": (0.340424, 0.0320014),
    "ss": (0.323410, 0.0303850),
    "ff": (0.357484, 0.0336067),
}

# The kit has no mismatch models. Each device gets the BSIM-CMG instance parameter
# DELVTRAND (accepted by the compiled bsimcmg.osdi), written into the deck with alter.

DECK = """sacomp_offset seed {seed} common mode {vmid:.4f} input {differential:.6f}
.include {header}
.include {netlist}
VDD vdd 0 {{vdd}}

* CLOCK
VCLOCK clocksource 0 pulse({{vdd}} 0 0.3n 20p 20p 400p 4n)
RCLOCK clocksource clockin {{200*rfac}}
XCLOCK 0 vdd clockin ck INVx1_ASAP7_75t_R
CWCK ck 0 {{1f*wfac}}

* INPUTS
VINP inpsource 0 {inp:.7f}
RINP inpsource inp {{1k*rfac}}
CINP inp 0 {{19f*cfac}}
VINN innsource 0 {inn:.7f}
RINN innsource inn {{1k*rfac}}
CINN inn 0 {{19f*cfac}}

* DEVICE UNDER TEST
XDUT vdd 0 ck inp inn q qb {cell}
XLOADQ 0 vdd q qload INVx1_ASAP7_75t_R
XLOADQB 0 vdd qb qbload INVx1_ASAP7_75t_R
.ic v(q)=0 v(qb)={{vdd}}

.option method=trap
.control
{alters}
tran 1p 0.75n
let qend = -1
let qbend = -1
meas tran qend find v(q) at=0.7n
meas tran qbend find v(qb) at=0.7n
if qend < 0 | qbend < 0
  echo "offset: no reading"
else
  echo "reading = $&qend $&qbend"
end
.endc
.end
"""


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(word):
    """A SPICE number with its scale suffix; letters after the suffix are ignored, as ngspice does."""
    found = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*", word.strip(),
                         re.IGNORECASE)
    if found is None:
        raise ValueError("not a number: %r" % word)
    return float(found.group(1)) * SCALES.get((found.group(2) or "").lower(), 1.0)


def instance_value(line, name):
    """One instance parameter of a device line, or None when the line does not give it."""
    found = re.findall(r"(?<![\w.])%s\s*=\s*([^\s=]+)" % name, line, re.IGNORECASE)
    if len(found) > 1:
        raise ValueError("%s given twice" % name)
    return spice_number(found[0]) if found else None


def devices(netlist_text, cell):
    """Name, fins and gate length of every device of one subcircuit, in file order.
    Fins count nfin times nf and m where the line gives them."""
    body = re.search(r"^\.subckt\s+%s\b.*?^\.ends" % cell, netlist_text,
                     re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if body is None:
        raise ValueError("no subcircuit %s in the netlist" % cell)
    lines = []
    for line in body.group(0).splitlines():
        line = re.split(r"[$;]", line)[0]
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line)
    found = []
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0] not in "Nn":
            continue
        name = fields[0]
        try:
            nfin, length = instance_value(line, "nfin"), instance_value(line, "l")
            multiple = (instance_value(line, "nf") or 1.0) * (instance_value(line, "m") or 1.0)
        except ValueError as error:
            raise ValueError("device %s: %s" % (name, error)) from None
        if nfin is None or length is None:
            raise ValueError("device %s has no %s" % (name, "nfin" if nfin is None else "l"))
        # A bare number is metres to ngspice, so l=20 reads as 20 m and fails here.
        if not (nfin >= 1 and multiple >= 1 and 1e-9 <= length <= 100e-6):
            raise ValueError("device %s: nfin %g, nf x m %g, l %g m out of range" % (name, nfin, multiple, length))
        found.append((name.lower(), nfin * multiple, length))
    if not found:
        raise ValueError("no devices in %s" % cell)
    return found


def threshold_sigma(fins, length, rule="area"):
    """Threshold sigma of one device, V: by gate area (Pelgrom), fins x L against one fin at
    20 nm, or by fins alone, which overstates a long device and is printed as a bound."""
    if rule == "area":
        return SIGMA_MIN * np.sqrt(LENGTH_MIN / (fins * length))
    if rule == "fins":
        return SIGMA_MIN / np.sqrt(fins)
    raise ValueError("no sigma rule %r" % rule)


def shifts(device_list, seed, rule="area"):
    """One threshold shift a device, V. Both rules scale the same unit draws of a seed."""
    rng = np.random.default_rng(seed)
    sigma = np.array([threshold_sigma(fins, length, rule) for _, fins, length in device_list])
    return rng.normal(0.0, 1.0, len(device_list)) * sigma


class OutsideSpan(RuntimeError):
    pass


def ladder_taps(corner):
    """The 19 tap voltages of the ladder at a corner, V."""
    if corner not in LADDER or not LADDER[corner][1] > 0:
        raise ValueError("no ladder taps for corner %s" % corner)
    vrl, step = LADDER[corner]
    return vrl + (np.arange(TAPS) + 1) * step / 4


def common_modes(corner):
    """The lowest, middle and highest tap, V."""
    taps = ladder_taps(corner)
    return {"low": taps[0], "mid": taps[TAPS // 2], "high": taps[-1]}


def decide(workdir, header, netlist, alters, seed, differential, vmid):
    """True when the comparator reads INP above INN at this differential input and common mode."""
    path = workdir / ("offset_seed%02d.sp" % seed)
    text = DECK.format(seed=seed, differential=differential, header=header, vmid=vmid,
                       netlist=netlist, cell=CELL, alters=alters,
                       inp=vmid + differential / 2, inn=vmid - differential / 2)

    # An operating point that does not converge (seen at ff, 0.442 V, seed 7) is run once
    # more from the initial conditions; the clock's first 0.3 ns low precharge the latch.
    for deck in (text, text.replace("tran 1p 0.75n\n", "tran 1p 0.75n uic\n")):
        path.write_text(deck)
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        (workdir / ("offset_seed%02d.log" % seed)).write_text(log)
        reading = re.search(r"^reading = (\S+) (\S+)", log, re.MULTILINE)
        if result.returncode == 0 and reading is not None:
            break
    else:
        raise RuntimeError("seed %d: simulation failed at %.3f mV, %.3f V" % (seed, differential * 1e3, vmid))
    q, qb = float(reading.group(1)), float(reading.group(2))
    return q > qb


def bisect(reads_above, low, high, iterations):
    """The differential where reads_above flips, by halving low..high; a flip at or beyond
    either end raises OutsideSpan, so no run is spent checking the ends."""
    start_low, start_high = low, high
    for _ in range(iterations):
        middle = (low + high) / 2
        if reads_above(middle):
            high = middle
        else:
            low = middle
    if high == start_high or low == start_low:
        raise OutsideSpan("offset at or beyond %.1f..%.1f mV" % (start_low * 1e3, start_high * 1e3))
    return (low + high) / 2


def offset(workdir, header, netlist, alters, seed, vmid, near=None):
    """Input offset at common mode vmid, V. With near, a known offset of the same comparator
    (another common mode), the search spans +-NEAR about it first."""
    def reads_above(differential):
        return decide(workdir, header, netlist, alters, seed, differential, vmid)

    if near is not None:
        try:
            return bisect(reads_above, near - NEAR, near + NEAR, NEAR_ITERATIONS)
        except OutsideSpan:
            pass
    try:
        return bisect(reads_above, -SPAN, SPAN, ITERATIONS)
    except OutsideSpan as error:
        raise RuntimeError("seed %d at %.3f V: %s" % (seed, vmid, error)) from None


def summary(offsets):
    """Sample sigma, mean and largest magnitude of the offsets, in their own unit."""
    values = np.asarray(offsets, dtype=float)
    if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)):
        raise ValueError("need two or more finite offsets")
    return values.std(ddof=1), values.mean(), np.abs(values).max()


def alter_lines(device_list, values):
    return "\n".join("alter @n.xdut.%s[delvtrand]=%.6g" % (device[0], value)
                     for device, value in zip(device_list, values))


def seed_offsets(workdir, header, netlist, alters, seed, modes):
    """Offsets of one seed at the three common modes, V. The middle tap takes the full
    search and the ends start about its offset."""
    found = {"mid": offset(workdir, header, netlist, alters, seed, modes["mid"])}
    for name in ("low", "high"):
        found[name] = offset(workdir, header, netlist, alters, seed, modes[name], near=found["mid"])
    return found


def rule_tables(device_list, measure):
    """Offsets of every seed under each rule, by common mode. A seed whose shifts read the
    same under both rules (every device at 20 nm) is measured once."""
    tables = {rule: {name: [] for name in MODES} for rule in RULES}
    for seed in SEEDS:
        done = {}
        for rule in RULES:
            alters = alter_lines(device_list, shifts(device_list, seed, rule))
            if alters not in done:
                done[alters] = measure(alters, seed)
            for name in MODES:
                tables[rule][name].append(done[alters][name])
    return tables


def report(table, modes, suffix=""):
    """The figures of one rule's offsets, V in, mV out."""
    sigmas = {}
    for name in MODES:
        values = np.array(table[name]) * 1e3
        sigmas[name], mean, largest = summary(values)
        if not suffix:
            print("common_mode_%s_v = %.4f" % (name, modes[name]))
        print("offset_sigma_mv_%s%s = %.3f" % (name, suffix, sigmas[name]))
        print("offset_mean_mv_%s%s = %.3f" % (name, suffix, mean))
        print("offset_max_mv_%s%s = %.3f" % (name, suffix, largest))
    values = np.array([table[name] for name in MODES]) * 1e3
    print("offset_cm_shift_max_mv%s = %.3f" % (suffix, (values.max(axis=0) - values.min(axis=0)).max()))
    print("offset_sigma_mv%s = %.3f" % (suffix, max(sigmas.values())))
    print("offset_max_mv%s = %.3f" % (suffix, np.abs(values).max()))


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    (workdir / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nosdi %s/asap7/models/osdi/bsimcmg.osdi\n" % pdk)
    device_list = devices(Path(netlist).read_text(), CELL)
    modes = common_modes(corner)

    # PLANTED SHIFT
    # +5 mV on NINP alone makes INP's device stronger, so the threshold moves to -5 mV.
    if "--check" in sys.argv:
        planted = [0.005 if device[0] == "ninp" else 0.0 for device in device_list]
        found = offset(workdir, header, netlist, alter_lines(device_list, planted), 0, modes["mid"])
        print("planted_offset_mv = %.3f" % (found * 1e3))
        return 0 if -5.5e-3 < found < -4.5e-3 else 1

    # SEEDS AT THE LADDER'S LOWEST, MIDDLE AND HIGHEST TAP, UNDER BOTH RULES
    def measure(alters, seed):
        return seed_offsets(workdir, header, netlist, alters, seed, modes)

    tables = rule_tables(device_list, measure)
    print("# gate-area rule: sigma 15 mV x sqrt(20 nm / (fins x L)); the fins-only figures are a bound")
    for rule, suffix in zip(RULES, ("", "_fins_only")):
        report(tables[rule], modes, suffix)
    print("seeds = %d" % len(SEEDS))
    signoff_env.print_cpu_minutes()
    return 0


if __name__ == "__main__":
    sys.exit(main())
