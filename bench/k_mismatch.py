#!/usr/bin/env python3
"""Spread of the FDC's gain k on the UP path over seeded threshold mismatch of atc_bias and atc_cp.

Every device at the top level of the two blocks gets a threshold shift (DELVTRAND) drawn
with a sigma of 15 mV for one fin at 20 nm, scaled by gate area, sqrt(20 nm / (fins x L));
the bias's small code and clock gates keep their nominal thresholds. The same unit draws
scaled by 1/sqrt(fins) alone give the fins-only figures, a bound that overstates the long
devices of the current reference. For each seed the bias settles from the
nominal periodic steady state at ICP 24. The bias bench's deck then runs one UP pulse of
T_OC from there, with PRE released and VC starting where a DN pulse of T_OC leaves it, and
k is read from VC's slope just before UP falls.
"""

import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import bias, bias_start, sacomp_offset, signoff_env  # noqa: E402

SEEDS = range(1, 21)
JOBS = int(os.environ.get("K_MISMATCH_JOBS", "4"))  # seed runs at once, fewer beside other work
RULES = {"area": "", "fins": "_fins_only"}  # sigma rule and the suffix of its figures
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


def draws(device_list, seed, rule="area"):
    """One threshold shift a device, in volts, by gate area or by fins alone."""
    return sacomp_offset.shifts(device_list, seed, rule)


def alter_lines(device_list, values):
    return [f"alter @n.{device[0]}[delvtrand]={value:.6g}" for device, value in zip(device_list, values)]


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


def settle(header, netlist, workdir, vdd, nominal, alters, tag):
    """The run's periodic steady state, in passes of SETTLE_CYCLES from the nominal one."""
    state = nominal
    cycles = SETTLE_CYCLES
    text = bias_start.deck_text(header, netlist, vdd, CODE, cycles).replace("wrdata start.txt",
                                                                          f"wrdata start{tag}.txt")
    for _ in range(SETTLE_PASSES):
        ngspice(workdir, f"settle{tag}", with_alters(text, alters, state))
        first, last = bias_start.read_state(workdir / f"start{tag}.txt",
                                            (cycles - bias_start.CHECK_CYCLES) * bias.T_REF, cycles * bias.T_REF)
        state = last
        try:
            return bias_start.steady_state(first, last)
        except ValueError as error:
            moving = error
    raise ValueError(f"run {tag} after {SETTLE_PASSES * cycles} periods: {moving}")


def seed_gain(header, netlist, workdir, vdd, nominal, alters, tag):
    """k on the UP path at CODE for one run's threshold shifts."""
    state = settle(header, netlist, workdir, vdd, nominal, alters, tag) if alters else nominal
    # PRE is low in this deck, so the nodes that PRE sets are left to the operating point
    start = {name: value for name, value in bias_start.loop_nodes(state, ladder="xadc").items()
             if name not in PRE_NODES} | {"vc": VC_START}
    run = f"k{tag}"
    text = bias.deck_text(header, netlist, vdd, start, 0.0, PLAN, MEASURED, STOP, precharge=False)
    ngspice(workdir, run, with_alters(text.replace("wrdata waves.txt", f"wrdata {run}.txt"), alters))
    waves = bias.read_waves(workdir / f"{run}.txt")
    window = (bias.FIRST_EDGE - 0.5e-9, STOP)
    return bias.slope_gain(waves["time"], waves["v(vc)"], waves["v(up)"], waves["v(vrh)"], waves["v(vrl)"], vdd,
                           window, CODE)


def rule_runs(device_list):
    """The runs to simulate, each set of shifts once with the tag of its first seed and
    rule, and for every rule and seed the shifts that give its k."""
    runs, plan = {}, {rule: {} for rule in RULES}
    for seed in SEEDS:
        for rule, suffix in RULES.items():
            alters = tuple(alter_lines(device_list, draws(device_list, seed, rule)))
            runs.setdefault(alters, f"{seed:02d}{suffix}")
            plan[rule][seed] = alters
    return runs, plan


def main():
    header, netlist = Path(bias.env("SIGNOFF_HEADER")), Path(bias.env("SIGNOFF_NETLIST"))
    workdir, vdd = Path(bias.env("SIGNOFF_DIR")), float(bias.env("SIGNOFF_VDD"))
    text = Path(netlist).read_text()
    device_list = [(f"{path}.{name}", fins, length) for cell, path in CELLS.items()
                   for name, fins, length in sacomp_offset.devices(text, cell)]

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

    k_nominal = seed_gain(header, netlist, workdir, vdd, nominal, [], "00")
    print(f"k_nominal = {k_nominal:.6g}", flush=True)

    # seeds side by side, one ngspice each, since this bench starts late in the sign-off run
    runs, plan = rule_runs(device_list)

    def one_run(item):
        alters, tag = item
        try:
            return seed_gain(header, netlist, workdir, vdd, nominal, list(alters), tag)
        except ValueError as error:
            raise SystemExit(f"k_mismatch bench: run {tag}: {error}") from None

    with ThreadPoolExecutor(JOBS) as pool:
        found = dict(zip(runs, pool.map(one_run, runs.items())))
    print("# gate-area rule: sigma 15 mV x sqrt(20 nm / (fins x L)); the fins-only figures are a bound")
    for rule, suffix in RULES.items():
        gains = {seed: found[alters] for seed, alters in plan[rule].items()}
        for seed, gain in gains.items():
            print(f"k_up_seed{seed:02d}{suffix} = {gain:.6g}", flush=True)
        least, median, greatest, worst = spread(gains)
        print(f"k_min{suffix} = {least:.6g}")
        print(f"k_median{suffix} = {median:.6g}")
        print(f"k_max{suffix} = {greatest:.6g}")
        print(f"k_worst{suffix} = {gains[worst]:.6g}")
        print(f"worst_seed{suffix} = {worst}")
    print(f"seeds = {len(SEEDS)}")
    print(f"runs = {len(runs)}")
    print(f"devices = {len(device_list)}")
    signoff_env.print_cpu_minutes()


if __name__ == "__main__":
    main()
