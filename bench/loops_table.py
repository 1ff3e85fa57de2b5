#!/usr/bin/env python3
"""Table of the settling runs over the range, from the run folders that `make loops` leaves."""

import argparse
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import loop, loops  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
NGSPICE_STOP = re.compile(r"Timestep too small; time = ([0-9.eE+-]+)")
NGSPICE_NODE = re.compile(r"trouble with node \"?([\w.#]+)\"?", re.I)
BENCH_STOP = re.compile(r"^loop bench: (.*)$", re.M)
SIGNOFF_END = "Not a sign-off."  # the last line of every `signoff sim`
STOP_CPU = re.compile(r"^stopped after ([0-9.]+) CPU minutes$")
WANTED = ["n_target", "alpha", "freq_err_signed_ppm", "freq_err_16_ppm", "min_trail_ps", "slips",
          "vc_min_v", "vc_max_v", "lock_rise_cycle", "lock_held", "cpu_minutes"]


class TableError(Exception):
    pass


# ONE RUN

def read_figures(text):
    """'name = number' lines; a name printed twice or a value that is not a number is an error."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match[1], match[2]
        try:
            number = float(value)
        except ValueError:
            raise TableError(f"figure {name} reads {value!r}") from None
        if name in figures:
            raise TableError(f"figure {name} printed twice")
        figures[name] = number
    return figures


def ngspice_stop(folder):
    """(time in s, node or None) of the first 'timestep too small' in the + run's ngspice log, or None."""
    log = Path(folder) / "late" / "loop.log"
    try:
        text = log.read_text(errors="replace")
    except OSError:
        return None
    found = NGSPICE_STOP.search(text)
    if not found:
        return None
    node = NGSPICE_NODE.search(text)
    return float(found[1]), node[1] if node else None


def integration(folder):
    """The + run's integration method, from the option line of its deck."""
    try:
        found = re.search(r"^\.option method=(\w+)", (Path(folder) / "late" / "loop.sp").read_text(), re.M)
    except OSError:
        return "no deck"
    return found[1] if found else "no method line"


def signoff_ended(folder):
    """Whether signoff closed the run with its summary, for a run whose driver was stopped before its end."""
    try:
        lines = (Path(folder) / "signoff.log").read_text(errors="replace").splitlines()
    except OSError:
        return False
    return bool(lines) and lines[-1].startswith(SIGNOFF_END)


def read_run(folder):
    """One point's record and figures; a run that ended without figures must name its stop."""
    folder = Path(folder)
    try:
        record = json.loads((folder / loops.RECORD).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise TableError(f"{folder}: no run record: {error}") from None
    for key in ("nint", "alpha", "commit", "command"):
        if key not in record:
            raise TableError(f"{folder}: the run record lacks {key}")
    logs = sorted(folder.glob("signoff/spec/loop/*/command.log"))
    if record.get("exit") is None and not signoff_ended(folder):
        return {"record": record, "state": "running"}
    if len(logs) != 1:
        raise TableError(f"{folder}: {len(logs)} bench logs, not one")
    text = logs[0].read_text(errors="replace")
    figures = read_figures(text)
    run = {"record": record, "figures": figures, "method": integration(logs[0].parent)}
    n = record["nint"] + loop.alpha_word(str(record["alpha"])) * loop.ALPHA_LSB
    if "n_target" in figures and abs(figures["n_target"] - n) > 1e-5:
        raise TableError(f"{folder}: the bench ran at N = {figures['n_target']}, the record names {n:.6f}")
    missing = [name for name in WANTED if name not in figures]
    if not missing:
        run["state"] = "ran"
        return run
    messages = BENCH_STOP.findall(text)
    cpu = [float(found[1]) for found in map(STOP_CPU.match, messages) if found]
    messages = [message for message in messages if not STOP_CPU.match(message)]
    if not messages and record["exit"] == 0:
        raise TableError(f"{folder}: the bench printed no {', '.join(missing)} and no stop")
    run["state"] = "stopped"
    run["stop"] = messages[-1] if messages else f"signoff exit {record['exit']} with no message from the bench"
    run["ngspice"] = ngspice_stop(logs[0].parent)
    run["cpu_minutes"] = cpu[-1] if cpu else None
    return run


# TABLE

def stop_text(run):
    text = run["stop"].split("; see ")[0]
    if run.get("ngspice"):
        when, node = run["ngspice"]
        cycle = (when - loop.FIRST_REF_EDGE) / loop.T_REF - loop.STEP_EDGE
        text += f": timestep too small at {when * 1e9:.3f} ns ({cycle:.1f} reference cycles after the step)"
        if node:
            text += f", node {node}"
    return text


def row(point, run):
    nint, alpha = point
    n = nint + loop.alpha_word(str(alpha)) * loop.ALPHA_LSB
    head = f"| {n:.4f} | {alpha:+.3f} "
    if run is None:
        return head + "| not run | | | | | | |"
    record = run["record"]
    where = f"`{record['commit']}`, `{record['command']}`"
    if run["state"] == "running":
        return head + f"| still running when the table was made | | | | | | {where} |"
    if run["state"] == "stopped":
        minutes = record.get("minutes")
        if run["cpu_minutes"] is not None:
            cost = f"{run['cpu_minutes']:.1f}"
        else:
            cost = f"{minutes:.0f} wall" if minutes is not None else ""
        return head + f"| stopped: {stop_text(run)} | | | | {run['method']} | {cost} | {where} |"
    f = run["figures"]
    held = "holds" if f["lock_held"] >= 1 else "does not hold"
    rise = f"cycle {f['lock_rise_cycle']:.0f}, {held}" if f["lock_rise_cycle"] >= 0 else "never rises"
    slips = f", {f['slips']:.0f} slips" if f["slips"] else ""
    return (head + f"| {f['freq_err_signed_ppm']:+.1f} / {f['freq_err_16_ppm']:.1f} "
            f"| {f['min_trail_ps']:.0f}{slips} | {f['vc_min_v']:.3f} to {f['vc_max_v']:.3f} | {rise} "
            f"| {run['method']} | {f['cpu_minutes']:.1f} | {where} |")


HEAD = """<!-- Generated by bench/loops_table.py from the run folders of `make loops`; do not edit. -->
# Settling run over the range at tt

Generated by bench/loops_table.py from the run folders that `make loops` left; edit the
generator, not this file. Each point is the +100 ps settling run alone (transistor
schematic of the FDC's analog blocks, behavioural oscillator, divider and one-shot counter
fitted at tt, the logic's own gains), started at the fitted fine code of its own
oscillator fit and run {loop.LOOP_CYCLES} reference cycles past the step. The −100 ps partner and row agree stay with the
sign-off run at N = 20.125. Lock is the mean output frequency error over the last 64
periods and the worst of its four 16-period means. The method column is the + run's
integration. CPU is the bench's own CPU minutes (fits and run); a stopped run without
them gives its wall minutes. A point that was run again shows every run, the earliest
first, and a run still going when the table was made is named as such.

| N | α | lock, 64-period / worst 16-period (ppm) | least trail (ps) | VC (V) | LOCK | method | CPU (min) | run (commit, command) |
|---|---|---|---|---|---|---|---|---|
"""


def table(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise TableError(f"no run folder {folder}")
    runs = {}
    for record in sorted(folder.glob(f"*/{loops.RECORD}")):
        run = read_run(record.parent)
        point = (run["record"]["nint"], float(run["record"]["alpha"]))
        runs.setdefault(point, []).append(run)
    if not runs:
        raise TableError(f"{folder} holds no run")
    points = sorted(set(loops.POINTS) | set(runs), key=lambda p: p[0] + p[1])
    lines = []
    for point in points:
        # a point run more than once shows every run, the earliest first
        for run in sorted(runs.get(point, [None]), key=lambda r: r["record"].get("started", "") if r else ""):
            lines.append(row(point, run) + "\n")
    return HEAD.format(loop=loop) + "".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", help="the folder of `make loops`, one folder a point")
    parser.add_argument("out", help="the Markdown table")
    args = parser.parse_args(argv)
    try:
        text = table(args.runs)
    except TableError as error:
        raise SystemExit(f"loops table: {error}") from None
    Path(args.out).write_text(text)
    print(f"loops table: {args.out}")


if __name__ == "__main__":
    main()
