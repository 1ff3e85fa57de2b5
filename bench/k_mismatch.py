#!/usr/bin/env python3
"""Spread of the FDC's gain k on the UP path over seeded threshold mismatch of atc_bias and atc_cp.

Every device at the top level of the two blocks gets a threshold shift (DELVTRAND) drawn
with a sigma of 15 mV for one fin, scaled by 1/sqrt(fins); the bias's small code and
clock gates keep their nominal thresholds. For each seed the bias settles from the
nominal periodic steady state at ICP 24. The bias bench's deck then runs one UP pulse of
T_OC from there, with PRE released and VC starting where a DN pulse of T_OC leaves it, and
k is read from VC's slope just before UP falls.
"""

import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import bias, bias_start, signoff_env  # noqa: E402

SEEDS = range(1, 21)
JOBS = 4  # seeds run at once
SIGMA_PER_ROOT_FIN = 0.015  # threshold sigma of one fin, V
CELLS = {"atc_bias": "xbias", "atc_cp": "xcp"}
CODE = 24  # the top of the loop's codes, where k has least margin
SETTLE_CYCLES = 12  # a pass, from the nominal state or the last pass
SETTLE_PASSES = 5  # a seed still moving after these fails the bench
PLAN = [(CODE, True)]
MEASURED = {CODE: 0}
VC_START = 0.24  # VMID less six steps of the ladder, where the loop's UP ramps start
PRE_NODES = ("pre", "xcp.preb", "xcp.upmid", "xcp.dnstack")
STOP = bias.FIRST_EDGE + bias.UP_START + bias.t_oc(CODE) + 0.1e-9  # just past UP's falling edge
MINUTES = 5


def devices(netlist_text, cell):
    """Device names and fin counts of one subcircuit, in file order."""
    body = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", netlist_text, re.I | re.M | re.S)
    if body is None:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    found = []
    for line in body.group(0).splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Nn":
            nfin = re.search(r"\bnfin\s*=\s*([0-9.]+)", line, re.I)
            if nfin is None:
                raise ValueError(f"device {fields[0]} has no nfin")
            found.append((fields[0].lower(), float(nfin.group(1))))
    if not found:
        raise ValueError(f"no devices in {cell}")
    return found


def draws(device_list, seed):
    """One threshold shift a device, in volts."""
    rng = np.random.default_rng(seed)
    sigma = np.array([SIGMA_PER_ROOT_FIN / np.sqrt(nfin) for _, nfin in device_list])
    return rng.normal(0.0, 1.0, len(device_list)) * sigma


def alter_lines(device_list, values):
    return [f"alter @n.{path}[delvtrand]={value:.6g}" for (path, _), value in zip(device_list, values)]


def with_alters(text, alters, initial=None):
    """A deck with the seed's threshold shifts ahead of its transient and an optional start."""
    if text.count(".control\n") != 1:
        raise ValueError("the deck has no single control block")
    head, tail = text.split(".control\n")
    if initial:
        settled = [f"v({name})={value:.6f}" for name, value in initial.items() if name != "time"]
        head += "".join(".ic " + " ".join(settled[k:k + 8]) + "\n" for k in range(0, len(settled), 8))
    return head + ".control\n" + "".join(line + "\n" for line in alters) + tail


def spread(gains):
    """Least, median and greatest k, and the seed of the one farthest outside or nearest the 0.9-1.05 band."""
    if not gains or any(not np.isfinite(value) for value in gains.values()):
        raise ValueError("no finite k to spread")
    values = np.array(list(gains.values()))
    worst = max(gains, key=lambda seed: max(0.9 - gains[seed], gains[seed] - 1.05))
    return float(values.min()), float(np.median(values)), float(values.max()), worst


def ngspice(workdir, name, text):
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    log = workdir / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=out, stderr=subprocess.STDOUT,
                              timeout=MINUTES * 60)
    words = log.read_text(errors="replace")
    if done.returncode != 0 or "aborted" in words or "Timestep too small" in words:
        raise SystemExit(f"k_mismatch bench: ngspice failed on {name} (exit {done.returncode}); see {log}")


def settle(header, netlist, workdir, vdd, nominal, alters, seed):
    """The seed's periodic steady state, in passes of SETTLE_CYCLES from the nominal one."""
    state = nominal
    cycles = SETTLE_CYCLES
    text = bias_start.deck_text(header, netlist, vdd, CODE, cycles).replace("wrdata start.txt",
                                                                          f"wrdata start{seed:02d}.txt")
    for _ in range(SETTLE_PASSES):
        ngspice(workdir, f"settle{seed:02d}", with_alters(text, alters, state))
        first, last = bias_start.read_state(workdir / f"start{seed:02d}.txt",
                                            (cycles - bias_start.CHECK_CYCLES) * bias.T_REF, cycles * bias.T_REF)
        state = last
        try:
            return bias_start.steady_state(first, last)
        except ValueError as error:
            moving = error
    raise ValueError(f"seed {seed} after {SETTLE_PASSES * cycles} periods: {moving}")


def seed_gain(header, netlist, workdir, vdd, nominal, alters, seed):
    """k on the UP path at CODE for one seed's threshold shifts."""
    state = settle(header, netlist, workdir, vdd, nominal, alters, seed) if alters else nominal
    # PRE is low in this deck, so the nodes that PRE sets are left to the operating point
    start = {name: value for name, value in bias_start.loop_nodes(state, ladder="xadc").items()
             if name not in PRE_NODES} | {"vc": VC_START}
    run = f"k{seed:02d}"
    text = bias.deck_text(header, netlist, vdd, start, 0.0, PLAN, MEASURED, STOP, precharge=False)
    ngspice(workdir, run, with_alters(text.replace("wrdata waves.txt", f"wrdata {run}.txt"), alters))
    waves = bias.read_waves(workdir / f"{run}.txt")
    window = (bias.FIRST_EDGE - 0.5e-9, STOP)
    return bias.slope_gain(waves["time"], waves["v(vc)"], waves["v(up)"], waves["v(vrh)"], waves["v(vrl)"], vdd,
                           window, CODE)


def main():
    header, netlist = Path(bias.env("SIGNOFF_HEADER")), Path(bias.env("SIGNOFF_NETLIST"))
    workdir, vdd = Path(bias.env("SIGNOFF_DIR")), float(bias.env("SIGNOFF_VDD"))
    text = Path(netlist).read_text()
    device_list = [(f"{path}.{name}", fins) for cell, path in CELLS.items() for name, fins in devices(text, cell)]

    # Handed another corner, the bench says so and draws nothing, since its row is judged at tt only.
    corner = bias.env("SIGNOFF_CORNER")
    if corner != "tt":
        print(f"k_mismatch bench: seeds are drawn at tt only, not at {corner}", file=sys.stderr)
        print("tt_only = 1")
        print(f"devices = {len(device_list)}")
        signoff_env.print_cpu_minutes()
        return

    # the nominal state, read with every node's name, as each seed's start
    nominal = bias_start.settled_state(header, netlist, workdir, vdd, CODE)

    k_nominal = seed_gain(header, netlist, workdir, vdd, nominal, [], 0)
    print(f"k_nominal = {k_nominal:.6g}", flush=True)

    # seeds side by side, one ngspice each, since this bench starts late in the sign-off run
    def one_seed(seed):
        alters = alter_lines(device_list, draws(device_list, seed))
        try:
            return seed_gain(header, netlist, workdir, vdd, nominal, alters, seed)
        except ValueError as error:
            raise SystemExit(f"k_mismatch bench: seed {seed}: {error}") from None

    with ThreadPoolExecutor(JOBS) as pool:
        gains = dict(zip(SEEDS, pool.map(one_seed, SEEDS)))
    for seed, gain in gains.items():
        print(f"k_up_seed{seed:02d} = {gain:.6g}", flush=True)
    least, median, greatest, worst = spread(gains)
    print(f"k_min = {least:.6g}")
    print(f"k_median = {median:.6g}")
    print(f"k_max = {greatest:.6g}")
    print(f"k_worst = {gains[worst]:.6g}")
    print(f"worst_seed = {worst}")
    print(f"seeds = {len(gains)}")
    print(f"devices = {len(device_list)}")
    signoff_env.print_cpu_minutes()


if __name__ == "__main__":
    main()
