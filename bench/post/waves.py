from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A waveform file or signal that cannot be measured."""


# FILE READERS

def load(path, names):
    """Read an ngspice transient file into {"time": t, name: values, ...}.

    The file is either a wrdata text file (see read_wrdata) or an ascii raw file
    written with `set filetype=ascii` and `write` (see read_raw). Both are told
    apart by the raw file's "Title:" line. The names are the caller's, given in
    the order of the vectors in the wrdata or write command.
    """
    text = _read_text(path)
    if text.lstrip().startswith("Title:"):
        return _parse_raw(text, names, path)
    return _parse_wrdata(text, names, path)


def read_wrdata(path, names):
    """Read a file written by `wrdata FILE v1 v2 ...` for transient vectors.

    Two layouts are accepted and told apart by the column count, for n names:
    - 2n columns: ngspice's default, a (time, value) pair for every vector.
      Every time column must equal the first.
    - n + 1 columns: `set wr_singlescale`, one time column then the n values.
    For one vector both layouts have two columns and read alike. A first line
    of names (`set wr_vecnames`) is skipped; it must have as many fields as the
    data. Every other line must hold that many finite numbers.
    """
    return _parse_wrdata(_read_text(path), names, path)


def read_raw(path, names):
    """Read an ascii raw file of one real transient plot.

    The first variable must be the time. The names are given, in order, to
    the vectors after it, so their count must match the file's.
    """
    return _parse_raw(_read_text(path), names, path)


def _read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such waveform file")
    return path.read_text()


def _check_names(names):
    names = list(names)
    if not names:
        raise ValueError("no signal names given")
    if len(set(names)) != len(names) or "time" in names:
        raise ValueError(f"signal names must be distinct and not 'time': {names}")
    return names


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _parse_wrdata(text, names, path):
    names = _check_names(names)
    lines = text.splitlines()
    start = 0
    while start < len(lines) and not lines[start].strip():
        start += 1
    if start == len(lines):
        raise WaveError(f"{path}: empty file")

    header = None
    first = lines[start].split()
    if not any(_is_number(token) for token in first):
        if first[0].lower() != "time":
            raise WaveError(f"{path}: first line is neither data nor a header of names")
        header = first
        start += 1

    body = [line for line in lines[start:] if line.strip()]
    if not body:
        raise WaveError(f"{path}: no data rows")
    try:
        data = np.loadtxt(body, ndmin=2, comments=None)
    except ValueError as error:
        raise WaveError(f"{path}: unreadable data ({error})") from None

    columns = data.shape[1]
    if header is not None and len(header) != columns:
        raise WaveError(f"{path}: header has {len(header)} fields, data {columns} columns")
    count = len(names)
    if columns == 2 * count:
        time = data[:, 0]
        if not np.array_equal(data[:, 0::2], np.repeat(time[:, None], count, axis=1)):
            raise WaveError(f"{path}: time columns of the (time, value) pairs differ")
        values = data[:, 1::2]
    elif columns == count + 1:
        time = data[:, 0]
        values = data[:, 1:]
    else:
        raise WaveError(
            f"{path}: {columns} columns fit neither {2 * count} (pairs) nor "
            f"{count + 1} (single time column) for {count} signals")
    return _finish(path, time, values, names)


def _parse_raw(text, names, path):
    names = _check_names(names)
    lines = text.splitlines()
    fields = {}
    variables = []
    position = 0
    while position < len(lines):
        line = lines[position]
        position += 1
        if line.startswith("Variables:"):
            while position < len(lines) and lines[position].startswith(("\t", " ")) \
                    and not lines[position].lstrip().startswith("Values"):
                variables.append(lines[position].split())
                position += 1
            continue
        if line.startswith("Binary:"):
            raise WaveError(f"{path}: binary raw file, write it with filetype=ascii")
        if line.startswith("Values:"):
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    else:
        raise WaveError(f"{path}: no 'Values:' section")

    if "complex" in fields.get("Flags", ""):
        raise WaveError(f"{path}: complex plot, only a real transient plot is read")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise WaveError(f"{path}: missing or bad variable and point counts") from None
    if len(variables) != count or any(len(row) < 2 for row in variables):
        raise WaveError(f"{path}: variable list does not match 'No. Variables: {count}'")
    if variables[0][1].lower() != "time":
        raise WaveError(f"{path}: first variable is {variables[0][1]}, not time")
    if count - 1 != len(names):
        raise WaveError(f"{path}: {count - 1} vectors in the file, {len(names)} names given")
    if points < 1:
        raise WaveError(f"{path}: no data points")

    tokens = " ".join(lines[position:]).split()
    if len(tokens) != points * (count + 1):
        raise WaveError(f"{path}: {len(tokens)} values where {points} points of "
                        f"{count} variables need {points * (count + 1)}")
    try:
        data = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError as error:
        raise WaveError(f"{path}: unreadable data ({error})") from None
    if not np.array_equal(data[:, 0], np.arange(points)):
        raise WaveError(f"{path}: point indices out of sequence")
    return _finish(path, data[:, 1], data[:, 2:], names)


def _finish(path, time, values, names):
    if len(time) < 2:
        raise WaveError(f"{path}: fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise WaveError(f"{path}: non-finite value (nan or inf) in the data")
    if np.any(np.diff(time) < 0):
        raise WaveError(f"{path}: time runs backwards")
    waves = {"time": time.copy()}
    for index, name in enumerate(names):
        waves[name] = values[:, index].copy()
    return waves


# EDGES

def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, by linear interpolation between samples.

    A sample exactly at the level counts as high, so a rise is a step from
    below the level to at or above it, and a fall the reverse. A signal that
    never crosses gives an empty array.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise WaveError(f"time and signal differ in shape: {t.shape} and {v.shape}")
    if len(t) < 2:
        raise WaveError("fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise WaveError("non-finite value (nan or inf) in the signal")
    if np.any(np.diff(t) < 0):
        raise WaveError("time runs backwards")

    high = v >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    elif edge == "fall":
        index = np.flatnonzero(high[:-1] & ~high[1:])
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)
