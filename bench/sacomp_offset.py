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
SIGMA_PER_ROOT_FIN = 0.015      # threshold sigma of one fin, V
CELL = "atc_sacomp"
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


def devices(netlist_text, cell):
    """Device names and fin counts of one subcircuit, in file order."""
    body = re.search(r"^\.subckt\s+%s\b.*?^\.ends" % cell, netlist_text,
                     re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if body is None:
        raise ValueError("no subcircuit %s in the netlist" % cell)
    found = []
    for line in body.group(0).splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Nn":
            nfin = re.search(r"\bnfin\s*=\s*([0-9.]+)", line, re.IGNORECASE)
            if nfin is None:
                raise ValueError("device %s has no nfin" % fields[0])
            found.append((fields[0].lower(), float(nfin.group(1))))
    if not found:
        raise ValueError("no devices in %s" % cell)
    return found


def shifts(device_list, seed):
    rng = np.random.default_rng(seed)
    sigma = np.array([SIGMA_PER_ROOT_FIN / np.sqrt(nfin) for _, nfin in device_list])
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
    return "\n".join("alter @n.xdut.%s[delvtrand]=%.6g" % (name, value)
                     for (name, _), value in zip(device_list, values))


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
        planted = [0.005 if name == "ninp" else 0.0 for name, _ in device_list]
        found = offset(workdir, header, netlist, alter_lines(device_list, planted), 0, modes["mid"])
        print("planted_offset_mv = %.3f" % (found * 1e3))
        return 0 if -5.5e-3 < found < -4.5e-3 else 1

    # SEEDS AT THE LADDER'S LOWEST, MIDDLE AND HIGHEST TAP
    # The middle tap takes the full search; the ends start about its offset.
    offsets = {name: [] for name in ("mid", "low", "high")}
    for seed in SEEDS:
        alters = alter_lines(device_list, shifts(device_list, seed))
        middle = offset(workdir, header, netlist, alters, seed, modes["mid"])
        offsets["mid"].append(middle)
        for name in ("low", "high"):
            offsets[name].append(offset(workdir, header, netlist, alters, seed, modes[name], near=middle))
    sigmas = {}
    for name in ("low", "mid", "high"):
        values = np.array(offsets[name]) * 1e3
        sigmas[name], mean, largest = summary(values)
        print("common_mode_%s_v = %.4f" % (name, modes[name]))
        print("offset_sigma_mv_%s = %.3f" % (name, sigmas[name]))
        print("offset_mean_mv_%s = %.3f" % (name, mean))
        print("offset_max_mv_%s = %.3f" % (name, largest))
    table = np.array([offsets[name] for name in ("low", "mid", "high")]) * 1e3
    print("offset_cm_shift_max_mv = %.3f" % (table.max(axis=0) - table.min(axis=0)).max())
    print("offset_sigma_mv = %.3f" % max(sigmas.values()))
    print("offset_max_mv = %.3f" % np.abs(table).max())
    print("seeds = %d" % len(SEEDS))
    signoff_env.print_cpu_minutes()
    return 0


if __name__ == "__main__":
    sys.exit(main())
