"""Periodic steady state of the bias and the pump, as a start for benches that use uic.

The bias block's reference current comes from a capacitor switched by CKREF, so it has
no DC operating point. Its steady state is found by running the bias alone, with the
pump held by PRE and the ladder as its load, for a whole number of reference periods
from an operating point. The voltages are read at the same phase of the reference as
a loop deck's time zero, one nanosecond before a rising edge.
"""

import subprocess
from pathlib import Path

F_REF = 250e6
T_REF = 1 / F_REF
FIRST_EDGE = 1e-9  # first rising REF edge of the loop decks
EDGE_TIME = 20e-12
CYCLES = 125  # the reference loop slews for some 180 ns and settles by 350 ns at tt
CHECK_CYCLES = 4  # the state this many periods earlier must agree
TOLERANCE = 0.5e-3  # volts, on every node, between the two readings
# Newton stops with "timestep too small" on the reference input a few cycles in with a
# 40 ps step (ss), so the run steps at most 10 ps and tries 4 ps if that fails too.
MAX_STEPS = (10e-12, 4e-12)
MINUTES = 10

# At -40 C nodes between two off devices float without a shunt (doc/notes/fdc-op-cold.md).
OPTIONS = ".option method=trap chgtol=1e-16 rshunt=1e10"


def icp_sources(code, vdd):
    """Static ICP bits, as the logic's output gates hold them."""
    if not 0 <= code < 64:
        raise ValueError(f"ICP code {code} is outside 0..63")
    return [f"VICP{i} ICP{i} 0 {vdd if (code >> i) & 1 else 0}" for i in range(6)]


def reference_source(vdd, stop):
    """The loop decks' reference: 20 ps edges, high for half a period, first rise at 1 ns."""
    points = [(0.0, 0.0)]
    edge = FIRST_EDGE
    while edge - EDGE_TIME / 2 < stop:
        points += [(edge - EDGE_TIME / 2, 0.0), (edge + EDGE_TIME / 2, vdd),
                   (edge + T_REF / 2 - EDGE_TIME / 2, vdd), (edge + T_REF / 2 + EDGE_TIME / 2, 0.0)]
        edge += T_REF
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def deck_text(header, netlist, vdd, code, cycles=CYCLES, check_cycles=CHECK_CYCLES, max_step=MAX_STEPS[0]):
    stop = cycles * T_REF
    check = (cycles - check_cycles) * T_REF
    lines = ["* bias and pump, periodic steady state",
             f'.include "{header}"', f'.include "{netlist}"', OPTIONS,
             f"Vdd vdd 0 {vdd}",
             "* REFERENCE",
             f"Vref refsrc 0 pwl({reference_source(vdd, stop)})",
             "Rref refsrc refin 100",
             "Xrefbuf vdd 0 refin REF atc_refbuf",
             "* BIAS AND PUMP", *icp_sources(code, vdd), f"Vpre PRE 0 {vdd}",
             "Xbias vdd 0 REF ICP0 ICP1 ICP2 ICP3 ICP4 ICP5 IBP IBN VCASN VCASP VRH VRL VMID atc_bias",
             "Xcp vdd 0 0 0 IBP IBN VCASN VCASP PRE VMID VC atc_cp",
             "* READING TIMES",
             f"Vmark mark 0 pwl(0 0 {check:.6e} 0 {check + 1e-12:.6e} 0)",
             "* LADDER OF THE ADC",
             "Xladder 0 VRH VRL " + " ".join(f"T{i}" for i in range(19)) + " atc_ladder",
             ".control",
             f"tran 1p {stop:.6e} {check - 2e-12:.6e} {max_step:.3e}",
             "set wr_vecnames",
             "set wr_singlescale",
             "option numdgt=8",
             "wrdata start.txt all",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_state(path, check, stop):
    """Node voltages at the two reading times, from ngspice's wrdata table."""
    rows = Path(path).read_text().split("\n")
    names = rows[0].split()
    if not names or names[0] != "time":
        raise ValueError(f"{path}: no header of vector names")
    table = [[float(word) for word in row.split()] for row in rows[1:] if row.strip()]
    if not table or any(len(row) != len(names) for row in table):
        raise ValueError(f"{path}: rows do not match the header")
    times = [row[0] for row in table]
    if times[0] > check + 1e-13 or abs(times[-1] - stop) > 1e-13:
        raise ValueError(f"{path}: does not cover {check:.3e} and {stop:.3e}")
    early = min(range(len(times)), key=lambda k: abs(times[k] - check))
    if abs(times[early] - check) > 1e-13:
        raise ValueError(f"{path}: no time point near {check:.3e}")
    first, last = {}, {}
    for k, name in enumerate(names[1:], start=1):
        key = name.lower()
        if key.startswith("v(") and key.endswith(")"):
            key = key[2:-1]
        if "#" in key:
            continue
        first[key] = table[early][k]
        last[key] = table[-1][k]
    return first, last


def steady_state(first, last, tolerance=TOLERANCE):
    """The later reading, once every node agrees with the earlier one within the tolerance."""
    if set(first) != set(last) or not last:
        raise ValueError("the two readings do not hold the same nodes")
    moving = {name: last[name] - first[name] for name in last if abs(last[name] - first[name]) > tolerance}
    if moving:
        worst = max(moving, key=lambda name: abs(moving[name]))
        raise ValueError(f"bias not settled: {len(moving)} nodes still move, {worst} by {moving[worst] * 1e3:.2f} mV")
    for name in ("ibp", "ibn", "vcasn", "vcasp", "vrh", "vrl", "vmid", "vc"):
        if name not in last:
            raise ValueError(f"the steady state lacks {name}")
    return last


def settle(header, netlist, workdir, vdd, code, cycles=CYCLES, ladder=None):
    """Every node of Xbias and Xcp, their supply and inputs, and IBP, IBN, VCASN, VCASP, VRH, VRL, VMID and VC, for .ic.

    The keys name the nodes as a loop deck does when it places the bias as Xbias and
    the pump as Xcp with PRE held and the reference's first rise at 1 ns. The supply
    node vdd is among them: with uic, a capacitor to a supply node left out of .ic
    starts as if that node were at ground. With ladder set to an instance path (xadc
    for an ADC placed as Xadc), the ladder's taps and filter nodes come under that path.
    """
    return loop_nodes(settled_state(header, netlist, workdir, vdd, code, cycles), ladder)


def settled_state(header, netlist, workdir, vdd, code, cycles=CYCLES):
    """Every node of the steady-state deck under its own name, once settled."""
    workdir = Path(workdir)
    deck = workdir / "bias_start.sp"
    log = workdir / "bias_start.log"
    for max_step in MAX_STEPS:
        deck.write_text(deck_text(header, netlist, vdd, code, cycles, max_step=max_step))
        with open(log, "w") as out:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=out, stderr=subprocess.STDOUT,
                                  timeout=MINUTES * 60)
        text = log.read_text(errors="replace")
        if done.returncode == 0 and "aborted" not in text and "Timestep too small" not in text:
            break
    else:
        raise SystemExit(f"bias start: ngspice failed (exit {done.returncode}); see {log}")
    first, last = read_state(workdir / "start.txt", (cycles - CHECK_CYCLES) * T_REF, cycles * T_REF)
    try:
        state = steady_state(first, last)
    except ValueError as error:
        raise SystemExit(f"bias start: {error}") from None
    return state


def loop_nodes(state, ladder=None):
    """The nodes that a loop deck places under the same names, and the ladder's under its path."""
    found = {name: value for name, value in state.items()
             if name in ("vdd", "pre", "ibp", "ibn", "vcasn", "vcasp", "vrh", "vrl", "vmid", "vc")
             or name.startswith(("xbias.", "xcp.")) or name[:3] == "icp" and name[3:].isdigit()}
    if ladder:
        for name, value in state.items():
            if name.startswith("xladder.") or name[0] == "t" and name[1:].isdigit():
                found[f"{ladder}.{name}"] = value
    return found
