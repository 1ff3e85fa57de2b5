#!/usr/bin/env python3
import argparse
import csv
import math
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = "loop"
LOCK_FIGURES = {"freq_err_ppm", "freq_err_16_ppm", "min_trail_ps", "lock_held"}
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
POLL_SECONDS = 2.0


class ReportError(Exception):
    pass


# LIMITS

def spec_rows(config):
    """Every [[spec]] of a configuration and of the files it includes."""
    rows, queue, seen = [], [Path(config)], set()
    while queue:
        path = queue.pop(0)
        if path in seen:
            continue
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ReportError(f"cannot read {path}: {error}") from None
        include = data.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            queue.append(ROOT / name if not Path(name).is_absolute() else Path(name))
        rows += data.get("spec", [])
    return rows


def run_name(config):
    """The configuration's name, which signoff gives its build folders."""
    try:
        return tomllib.loads(Path(config).read_text()).get("name", Path(config).stem)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"cannot read {config}: {error}") from None


def is_lock_figure(figure):
    bench, _dot, name = figure.partition(".")
    return bench == BENCH and name in LOCK_FIGURES


def lock_rows(rows, corner):
    """Rows that judge lock at this corner; stretch rows gate nothing and are left out."""
    found = []
    for row in rows:
        if not is_lock_figure(row.get("figure", "")) or row.get("stretch"):
            continue
        if corner not in row.get("corners", [corner]):
            continue
        if "min" not in row and "max" not in row:
            raise ReportError(f"row {row.get('name')} has no limit")
        found.append(row)
    if not found:
        raise ReportError(f"no lock row applies at {corner}")
    return found


def holds(row, value):
    """A lone max bounds the magnitude, so a large negative error does not pass."""
    if not math.isfinite(value):
        return False
    low, high = row.get("min"), row.get("max")
    if low is None:
        return abs(value) <= high
    if high is None:
        return value >= low
    return low <= value <= high


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is None:
        return f"|value| at most {high:g}"
    if high is None:
        return f"at least {low:g}"
    return f"{low:g} to {high:g}"


# REPORTS

def read_values(path, corner):
    """Values signoff recorded a row at this corner: {row: (value, netlist)}."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReportError(f"no values from signoff: {error}") from None
    reader = csv.DictReader(text.splitlines())
    wanted = {"row", "where", "value"}
    if not reader.fieldnames or not wanted <= set(reader.fieldnames):
        raise ReportError(f"{path}: header {reader.fieldnames} lacks {sorted(wanted)}")
    values = {}
    for line in reader:
        where = (line["where"] or "").split()
        if not where or where[0] != corner:
            continue
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise ReportError(f"{path}: row {line['row']} has value {line['value']!r}") from None
        values[line["row"]] = (value, line.get("netlist") or "")
    return values


def read_figures(path):
    """Figures the bench printed as 'name = number'; other lines are its messages."""
    figures = {}
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError:
        return figures
    for line in lines:
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            continue
    return figures


def judge(rows, values, figures):
    """Lines to print and whether every lock row held; a row with no value fails."""
    lines, locked = [], True
    for row in rows:
        name, unit = row["name"], row.get("unit", "")
        if name not in values:
            lines.append(f"  {name:10s} {row['figure']}: no value recorded (limit {limit_text(row)} {unit})  FAILED")
            locked = False
            continue
        value, netlist = values[name]
        ok = holds(row, value)
        locked &= ok
        lines.append(f"  {name:10s} {row['figure']} = {value:g} {unit} (limit {limit_text(row)} {unit}, "
                     f"{netlist or 'netlist not named'})  {'met' if ok else 'FAILED'}")
    judged = {row["figure"].partition(".")[2] for row in rows}
    for name, value in figures.items():
        if name not in judged and name in LOCK_FIGURES:
            lines.append(f"  {BENCH}.{name} = {value:g} (no row)")
    return lines, locked


# FOLLOWING THE RUN

def follow(log, process, since, out=sys.stdout):
    """Copy the command log's new lines to out until the process ends.

    signoff prints a bench's output only when the bench has ended, and it empties the
    run's folder first, so a log older than the start is skipped.
    """
    position, identity = 0, None
    while True:
        ended = process.poll() is not None
        try:
            status = log.stat()
        except FileNotFoundError:
            status = None
        if status and status.st_mtime >= since:
            if identity != (status.st_ino, status.st_dev) or status.st_size < position:
                identity, position = (status.st_ino, status.st_dev), 0
            with open(log, "rb") as handle:
                handle.seek(position)
                chunk = handle.read()
            if not ended:
                chunk = chunk[:chunk.rfind(b"\n") + 1]
            position += len(chunk)
            for line in chunk.decode(errors="replace").splitlines():
                out.write(f"  | {line}\n")
            out.flush()
        if ended:
            return process.returncode
        time.sleep(POLL_SECONDS)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="signoff/pll.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--plot", default="doc/lock_tt.png")
    parser.add_argument("--build", default="build/signoff", help="signoff's build folder")
    parser.add_argument("--no-run", action="store_true", help="judge the last run without running it again")
    args = parser.parse_args(argv)

    config = Path(args.config)
    try:
        rows = lock_rows(spec_rows(config), args.corner)
        name = run_name(config)
    except ReportError as error:
        raise SystemExit(f"lock job: {error}") from None
    folder = Path(args.build) / f"{name}.sim.{BENCH}" / "spec"
    run = folder / BENCH / args.corner
    log = run / "command.log"

    if not args.no_run:
        command = ["signoff", "sim", str(config), BENCH, "--corner", args.corner]
        print(f"lock job: {' '.join(command)}; the bench's lines follow from {log}", flush=True)
        since = time.time() - 1
        try:
            process = subprocess.Popen(command)
        except OSError as error:
            raise SystemExit(f"lock job: cannot start signoff: {error}") from None
        code = follow(log, process, since)
        print(f"lock job: signoff sim ended with exit {code}; its verdict covers every row of the bench, "
              f"lock is judged from the lock rows below", flush=True)

    try:
        values = read_values(folder / "values.csv", args.corner)
    except ReportError as error:
        raise SystemExit(f"lock job: {error}") from None
    if not values:
        raise SystemExit(f"lock job: signoff recorded no figures at {args.corner} in {folder / 'values.csv'}")
    lines, locked = judge(rows, values, read_figures(log))
    print(f"lock rows at {args.corner}, settling run on transistors with the behavioural oscillator, divider and "
          f"one-shot counter ({run}):")
    print("\n".join(lines))

    plot = run / "lock_transient.png"
    if plot.is_file():
        Path(args.plot).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(plot, args.plot)
        print(f"plot: {args.plot} (copied from {plot})")
    else:
        print(f"plot: none, {plot} was not written")
    if not locked:
        raise SystemExit(f"lock job: the loop did not lock at {args.corner}")
    if not plot.is_file():
        raise SystemExit("lock job: the run wrote no plot")
    print(f"lock job: locked at {args.corner}")


if __name__ == "__main__":
    main()
