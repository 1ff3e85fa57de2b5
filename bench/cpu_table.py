#!/usr/bin/env python3
import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNER_ORDER = ["tt", "ss", "ff"]
LOGS = ["command.log", "run.log"]
CPU_LINE = re.compile(r"^\s*cpu_minutes\s*=\s*(\S+)\s*$", re.MULTILINE)

# CPU BUDGET
# CPU-minutes over all corners with the whole specification in (576 against 600). A
# part not built yet shows its estimate from the budget's own review.
BUDGET = [
    ("lock10", ("lock10",), 190, None),
    ("settling pair", ("loop",), 110, None),
    ("model", ("model",), 36, None),
    ("block benches", ("adc", "bias", "cp", "dco", "div", "k_mismatch", "oneshot", "pd", "refbuf", "sacomp",
                       "sacomp_offset"), 110, None),
    ("logic and reset", ("logic", "reset"), 25, None),
    ("spur", ("spur",), 35, 40),
    ("power", ("power",), 10, 10),
    ("flow", ("flow",), 10, 10),
    ("four faults", ("fault",), 50, 80),
]


class ReportError(Exception):
    pass


def read_report(folder):
    """signoff's report of the run; it must hold the spec check, whose benches the table covers."""
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise ReportError(f"no report: {error}") from None
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise ReportError(f"{path} has no checks")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict) or "seconds" not in spec:
        raise ReportError(f"{path} has no spec check, so no bench ran in this run")
    return report


def run_log(run):
    for name in LOGS:
        if (run / name).is_file():
            return run / name
    return None


def cpu_minutes(text):
    """The last cpu_minutes the bench printed; None when it printed none."""
    found = CPU_LINE.findall(text)
    if not found:
        return None
    try:
        value = float(found[-1])
    except ValueError:
        raise ReportError(f"cpu_minutes = {found[-1]!r} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise ReportError(f"cpu_minutes = {found[-1]} is not a time")
    return value


def wall_minutes(log):
    """From signoff's command file, written as the run starts, to the log's last write."""
    started = log.with_name(log.name + ".cmd")
    if not started.is_file():
        raise ReportError(f"{started} is missing, so the run's start is unknown")
    return max(0.0, log.stat().st_mtime - started.stat().st_mtime) / 60


def collect(folder):
    """{bench: {corner: (cpu minutes or None, wall minutes)}} from the run's folders under spec/."""
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise ReportError(f"{spec} is missing")
    runs = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for corner in sorted(path for path in bench.iterdir() if path.is_dir()):
            log = run_log(corner)
            if log is None:
                raise ReportError(f"{corner} holds no log")
            try:
                cpu = cpu_minutes(log.read_text(errors="replace"))
            except ReportError as error:
                raise ReportError(f"{log}: {error}") from None
            runs.setdefault(bench.name, {})[corner.name] = (cpu, wall_minutes(log))
    if not runs:
        raise ReportError(f"{spec} holds no bench runs")
    return runs


def corner_key(corner):
    return (CORNER_ORDER.index(corner), "") if corner in CORNER_ORDER else (len(CORNER_ORDER), corner)


def number(value):
    return "–" if value is None else f"{value:.1f}"


def table(runs):
    """Markdown lines; a run that printed no CPU minutes shows a dash and keeps its bench's total open."""
    corners = sorted({corner for by_corner in runs.values() for corner in by_corner}, key=corner_key)
    head = ["bench"] + [f"{corner} {what}" for corner in corners for what in ("CPU", "wall")] + ["CPU", "wall"]
    lines = ["| " + " | ".join(head) + " |", "|---" + "|---:" * (len(head) - 1) + "|"]
    cpu_sums = {corner: 0.0 for corner in corners}
    wall_sums = {corner: 0.0 for corner in corners}
    complete = True
    for bench in sorted(runs):
        cells, cpu_total, wall_total = [bench], 0.0, 0.0
        for corner in corners:
            cpu, wall = runs[bench].get(corner, (None, None))
            cells += [number(cpu), number(wall)]
            if wall is not None:
                wall_total += wall
                wall_sums[corner] += wall
            if corner in runs[bench]:
                if cpu is None:
                    complete = False
                    cpu_total = None
                elif cpu_total is not None:
                    cpu_total += cpu
                if cpu is None or cpu_sums[corner] is None:
                    cpu_sums[corner] = None
                else:
                    cpu_sums[corner] += cpu
        lines.append("| " + " | ".join(cells + [number(cpu_total), number(wall_total)]) + " |")
    cells = ["total"]
    for corner in corners:
        cells += [number(cpu_sums[corner]), number(wall_sums[corner])]
    cpu_all = None if not complete else sum(cpu_sums.values())
    lines.append("| " + " | ".join(cells + [number(cpu_all), number(sum(wall_sums.values()))]) + " |")
    return lines, complete


def budget_table(runs):
    """Markdown lines of CPU minutes by budget group; every bench of the run must fall in a group."""
    grouped = {bench for _group, benches, _limit, _estimate in BUDGET for bench in benches}
    strays = sorted(set(runs) - grouped)
    if strays:
        raise ReportError(f"no CPU budget for {', '.join(strays)}")
    lines = ["| part | benches | budget | CPU | state |", "|---|---|---:|---:|---|"]
    total_budget, total_cpu = 0, 0.0
    for group, benches, limit, estimate in BUDGET:
        total_budget += limit
        ran = [bench for bench in benches if bench in runs]
        if not ran:
            total_cpu += estimate or 0.0
            lines.append(f"| {group} | {', '.join(benches)} | {limit} | – | not built, about {estimate} expected |")
            continue
        cpu = sum(value for bench in ran for value, _wall in runs[bench].values() if value is not None)
        open_runs = any(value is None for bench in ran for value, _wall in runs[bench].values())
        total_cpu += cpu
        state = "open (a run printed no CPU minutes)" if open_runs else ("within" if cpu <= limit else "over")
        lines.append(f"| {group} | {', '.join(ran)} | {limit} | {cpu:.1f} | {state} |")
    lines.append(f"| total, with the estimates of parts not built | | {total_budget} | {total_cpu:.1f} | "
                 f"{'within' if total_cpu <= total_budget else 'over'} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU and wall minutes of each bench of a signoff run, "
                                                 "as a Markdown table")
    parser.add_argument("folder", nargs="?", default="build/signoff/pll", help="the run's folder (report.json)")
    args = parser.parse_args(argv)
    try:
        report = read_report(args.folder)
        runs = collect(args.folder)
    except ReportError as error:
        raise SystemExit(f"cpu table: {error}") from None
    lines, complete = table(runs)
    try:
        budget = budget_table(runs)
    except ReportError as error:
        raise SystemExit(f"cpu table: {error}") from None
    print("\n".join(lines))
    spec_minutes = report["checks"]["spec"]["seconds"] / 60
    print(f"\nMinutes of each bench run at each corner (CPU: the bench's own cpu_minutes; wall: from its start "
          f"to its log's last line). The spec check of this {report.get('verdict', '?')} run took "
          f"{spec_minutes:.1f} minutes.")
    print("\n" + "\n".join(budget))
    if not complete:
        missing = sorted(f"{bench} at {corner}" for bench, by_corner in runs.items()
                         for corner, (cpu, _wall) in by_corner.items() if cpu is None)
        print(f"cpu table: no cpu_minutes printed by {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
