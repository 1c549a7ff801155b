# ---------------------------------------------------------------------------
# data.py: read ngspice wrdata tables, checked
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np

from . import MeasureError


def read_table(path, names):
    """Columns of a wrdata file as arrays, by name.

    wrdata writes an x column before every vector (real or, for complex
    vectors, real and imaginary), so NAMES gives one entry for each vector
    and a trailing '*' marks a complex one.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line {line[:60]!r}") from None
    widths = [3 if name.endswith("*") else 2 for name in names]
    if not rows:
        raise MeasureError(f"{path}: empty table")
    if any(len(row) != sum(widths) for row in rows):
        raise MeasureError(f"{path}: expected {sum(widths)} columns for {', '.join(names)}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds NaN or infinite values")
    columns, start = {}, 0
    for name, width in zip(names, widths):
        columns.setdefault("x", table[:, start])
        if width == 3:
            columns[name[:-1]] = table[:, start + 1] + 1j * table[:, start + 2]
        else:
            columns[name] = table[:, start + 1]
        start += width
    return columns


def read_raw(path):
    """The vectors of a real raw file that ngspice's 'write' made, ASCII or binary."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    data = path.read_bytes()
    marks = [data.find(mark) for mark in (b"Values:\n", b"Binary:\n")]
    if max(marks) < 0:
        raise MeasureError(f"{path}: not a raw file")
    binary = marks[1] >= 0 and (marks[0] < 0 or marks[1] < marks[0])
    split = marks[1] if binary else marks[0]
    lines = data[:split].decode(errors="replace").splitlines()
    body = data[split + len(b"Binary:\n" if binary else b"Values:\n"):]
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
    except (StopIteration, ValueError):
        raise MeasureError(f"{path}: not a raw file") from None
    if any(line.startswith("Flags:") and "complex" in line for line in lines):
        raise MeasureError(f"{path}: complex raw files are not read here")
    names = [line.split("\t")[2] if line.count("\t") >= 3 else None for line in lines[start:start + count]]
    if len(names) != count or None in names:
        raise MeasureError(f"{path}: garbled variable list")
    if binary:
        if len(body) != points * count * 8:
            raise MeasureError(f"{path}: {len(body)} bytes for {points} points of {count} vectors")
        table = np.frombuffer(body, "<f8").reshape(points, count)
    else:
        words = body.decode(errors="replace").split()
        if len(words) != points * (count + 1):
            raise MeasureError(f"{path}: {len(words)} numbers for {points} points of {count} vectors")
        try:
            table = np.array(words, float).reshape(points, count + 1)[:, 1:]
        except ValueError:
            raise MeasureError(f"{path}: unparsed value") from None
    return {name: finite(table[:, index], f"{path}: {name}") for index, name in enumerate(names)}


def finite(values, what):
    """VALUES as a float or complex array; NaN, infinity or emptiness is an error."""
    array = np.asarray(values)
    if array.size == 0:
        raise MeasureError(f"{what}: no values")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what}: holds NaN or infinite values")
    return array


def in_band(freq, values, low, high, what):
    """The values whose frequency lies in [low, high]; a band with no points is an error."""
    freq, values = finite(freq, what + " frequency"), finite(values, what)
    if freq.shape[0] != values.shape[0]:
        raise MeasureError(f"{what}: {freq.shape[0]} frequencies against {values.shape[0]} values")
    chosen = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    if not chosen.any():
        raise MeasureError(f"{what}: no point between {low:g} and {high:g} Hz")
    return freq[chosen], values[chosen]


def extreme(freq, values, low, high, pick, what):
    """The greatest (PICK max) or least (PICK min) value over [low, high]."""
    if pick not in (max, min):
        raise MeasureError("pick is max or min")
    _, band = in_band(freq, values, low, high, what)
    return float(np.max(band) if pick is max else np.min(band))


def show(name, value):
    """One figure as signoff reads it: 'name = number'."""
    if not math.isfinite(value):
        raise MeasureError(f"{name}: not a number")
    print(f"{name} = {value:.6g}")


def run_record(folder):
    """command, date and commit of a run folder, as the Makefile wrote them to command.txt after the run."""
    record = Path(folder) / "command.txt"
    if not record.is_file():
        raise MeasureError(f"{record}: no record of the run's command")
    info = dict(line.split(": ", 1) for line in record.read_text().splitlines() if ": " in line)
    for key in ("command", "date", "commit"):
        if key not in info:
            raise MeasureError(f"{record}: no {key}")
    return info
