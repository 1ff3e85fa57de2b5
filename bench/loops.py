#!/usr/bin/env python3
"""The settling run at points over the range, side by side, each through signoff in a run folder of its own."""

import argparse
import json
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import loop  # noqa: E402

CONFIG = "signoff/pll.toml"
CORNER = "tt"
# (Nint, alpha) from 4.1 to 5.9 GHz, alpha near +-0.45; in the order they are started,
# the ends of the range first
POINTS = [(16, 0.45), (24, -0.45), (18, -0.45), (22, 0.45), (19, 0.45), (21, -0.45)]
# Each + run holds one ngspice process for about an hour; the machine is shared.
JOBS = 2
# The range runs start at the fitted code: a point presets from its own calibration.
FINE_OFFSET = 0
# On trap the run at N = 16.45 stopped at the phase detector's reset release
# (doc/notes/loop-range-pd-reset.md), so the + runs take gear.
GEAR = True
RECORD = "run.json"


def point_name(nint, alpha):
    return f"N{nint + alpha:.2f}"


def parse_point(text):
    """'16+0.45' or '24-0.45': Nint and alpha, checked as the bench checks them."""
    for sign in "+-":
        head, found, tail = text.rpartition(sign)
        if found and head:
            break
    else:
        raise argparse.ArgumentTypeError(f"point {text!r} is not NINT+ALPHA or NINT-ALPHA")
    try:
        nint = int(head)
    except ValueError:
        raise argparse.ArgumentTypeError(f"point {text!r}: Nint {head!r} is not an integer") from None
    word = loop.alpha_word(sign + tail)
    loop.fit_moduli(nint, word * loop.ALPHA_LSB)
    return nint, float(sign + tail)


def bench_args(nint, alpha):
    return f"--nint {nint} --alpha {alpha:g} --fine-offset {FINE_OFFSET} --single" + (" --gear" if GEAR else "")


def commit():
    """HEAD, marked when the tree differs from it."""
    head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise SystemExit(f"loops: git rev-parse failed: {head.stderr.strip()}")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + ("+changes" if dirty else "")


def run_point(point, out):
    nint, alpha = point
    folder = out / point_name(nint, alpha)
    folder.mkdir(parents=True, exist_ok=True)
    signoff_out = folder / "signoff"
    command = ["signoff", "sim", CONFIG, "loop", "--corner", CORNER, "--out", str(signoff_out)]
    arguments = bench_args(nint, alpha)
    record = {"nint": nint, "alpha": alpha, "corner": CORNER, "commit": commit(),
              "command": f"{loop.ARGS_VARIABLE}='{arguments}' {' '.join(command)}",
              "started": time.strftime("%Y-%m-%d %H:%M:%S UTC", time.gmtime()), "exit": None}
    (folder / RECORD).write_text(json.dumps(record, indent=1) + "\n")
    print(f"loops: {point_name(nint, alpha)} started: {record['command']}", flush=True)
    began = time.time()
    with open(folder / "signoff.log", "w") as log:
        done = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                              env=os.environ | {loop.ARGS_VARIABLE: arguments})
    record |= {"exit": done.returncode, "minutes": round((time.time() - began) / 60, 1),
               "ended": time.strftime("%Y-%m-%d %H:%M:%S UTC", time.gmtime())}
    (folder / RECORD).write_text(json.dumps(record, indent=1) + "\n")
    print(f"loops: {point_name(nint, alpha)} ended with exit {done.returncode} after {record['minutes']} min",
          flush=True)
    return done.returncode


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=JOBS, help="runs side by side")
    parser.add_argument("--out", default="build/loops", help="one run folder a point under it")
    parser.add_argument("--points", nargs="+", type=parse_point, help="points as NINT+ALPHA, e.g. 16+0.45 24-0.45")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error(f"--jobs {args.jobs} is not a positive count")
    points = args.points or POINTS
    out = Path(args.out)
    if not out.is_absolute():
        out = ROOT / out
    print(f"loops: the +100 ps settling run alone at {CORNER}, {len(points)} points, {args.jobs} side by side; "
          f"the -100 ps partner and row agree stay with the sign-off run at N = {loop.N_TARGET}", flush=True)
    with ThreadPoolExecutor(args.jobs) as pool:
        codes = list(pool.map(lambda point: run_point(point, out), points))
    failed = [point_name(*point) for point, code in zip(points, codes) if code]
    if failed:
        raise SystemExit(f"loops: signoff failed at {', '.join(failed)}; the table names the stops")


if __name__ == "__main__":
    main()
