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
SIGMA_PER_ROOT_FIN = 0.015      # threshold sigma of one fin, V
VMID = 0.42
CELL = "atc_sacomp"

# The kit has no mismatch models. Each device gets the BSIM-CMG instance parameter
# DELVTRAND (accepted by the compiled bsimcmg.osdi), written into the deck with alter.

DECK = """sacomp_offset seed {seed} input {differential:.6f}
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


def decide(workdir, header, netlist, alters, seed, differential):
    """True when the comparator reads INP above INN at this differential input."""
    path = workdir / ("offset_seed%02d.sp" % seed)
    path.write_text(DECK.format(seed=seed, differential=differential, header=header,
                                netlist=netlist, cell=CELL, alters=alters,
                                inp=VMID + differential / 2, inn=VMID - differential / 2))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / ("offset_seed%02d.log" % seed)).write_text(log)
    reading = re.search(r"^reading = (\S+) (\S+)", log, re.MULTILINE)
    if result.returncode != 0 or reading is None:
        raise RuntimeError("seed %d: simulation failed at %.3f mV" % (seed, differential * 1e3))
    q, qb = float(reading.group(1)), float(reading.group(2))
    return q > qb


def offset(workdir, header, netlist, alters, seed):
    low, high = -SPAN, SPAN
    if decide(workdir, header, netlist, alters, seed, low):
        raise RuntimeError("seed %d: offset below %.0f mV" % (seed, -SPAN * 1e3))
    if not decide(workdir, header, netlist, alters, seed, high):
        raise RuntimeError("seed %d: offset above %.0f mV" % (seed, SPAN * 1e3))
    for _ in range(ITERATIONS):
        middle = (low + high) / 2
        if decide(workdir, header, netlist, alters, seed, middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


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
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    (workdir / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nosdi %s/asap7/models/osdi/bsimcmg.osdi\n" % pdk)
    device_list = devices(Path(netlist).read_text(), CELL)

    # PLANTED SHIFT
    # +5 mV on NINP alone makes INP's device stronger, so the threshold moves to -5 mV.
    if "--check" in sys.argv:
        planted = [0.005 if name == "ninp" else 0.0 for name, _ in device_list]
        found = offset(workdir, header, netlist, alter_lines(device_list, planted), 0)
        print("planted_offset_mv = %.3f" % (found * 1e3))
        return 0 if -5.5e-3 < found < -4.5e-3 else 1

    offsets = []
    for seed in SEEDS:
        values = shifts(device_list, seed)
        offsets.append(offset(workdir, header, netlist, alter_lines(device_list, values), seed))
    sigma, mean, largest = summary(np.array(offsets) * 1e3)
    print("offset_sigma_mv = %.3f" % sigma)
    print("offset_mean_mv = %.3f" % mean)
    print("offset_max_mv = %.3f" % largest)
    print("seeds = %d" % len(offsets))
    signoff_env.print_cpu_minutes()
    return 0


if __name__ == "__main__":
    sys.exit(main())
