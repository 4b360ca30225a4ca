"""Figures from the top-level transient runs, read from ngspice's wrdata tables."""

import math
from pathlib import Path


class MeasureError(Exception):
    pass


def read_table(path):
    """A wrdata file written with wr_singlescale and wr_vecnames, as {name: [values]}."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: the first line must name the columns, starting with time")
    table = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        for name, value in zip(names, values):
            table[name].append(value)
    if len(table["time"]) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    if any(later < earlier for earlier, later in zip(table["time"], table["time"][1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return table


def read_params(path):
    """Lines 'name value' that a deck echoes beside its table."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    params = {}
    for number, line in enumerate(path.read_text().split("\n"), start=1):
        if not line.strip():
            continue
        words = line.split()
        try:
            params[words[0].lower()] = float(words[1])
        except (IndexError, ValueError):
            raise MeasureError(f"{path}:{number}: expected 'name value', got '{line.strip()}'") from None
    return params


def column(table, name):
    for key in table:
        if key.lower() == name.lower():
            return table[key]
    raise MeasureError(f"no column {name} among {', '.join(table)}")


def unit_count(table, supply):
    """Units on at each row: the on<i> columns above half the supply."""
    bits = [values for name, values in table.items() if _is_unit(name)]
    if len(bits) != 16:
        raise MeasureError(f"expected 16 on<i> columns, found {len(bits)}")
    return [sum(bit[row] > supply / 2 for bit in bits) for row in range(len(table["time"]))]


def _is_unit(name):
    leaf = name.lower().rstrip(")").split(".")[-1].split("(")[-1]
    return leaf.startswith("on") and leaf[2:].isdigit()


def _span(time, start, stop):
    if stop <= start:
        raise MeasureError(f"empty window {start:g} to {stop:g} s")
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    rows = [row for row, moment in enumerate(time) if start <= moment <= stop]
    if len(rows) < 2:
        raise MeasureError(f"window {start:g} to {stop:g} s holds fewer than two points")
    return rows


def moves(time, counts, start, stop):
    """Changes of the unit count between start and stop."""
    rows = _span(time, start, stop)
    return sum(counts[row] != counts[row - 1] for row in rows[1:])


def move_times(time, counts, start, stop):
    """Times of the changes of the unit count between start and stop."""
    rows = _span(time, start, stop)
    return [time[row] for row in rows[1:] if counts[row] != counts[row - 1]]


def last_move(time, counts, start):
    """Time of the last change of the unit count after start, or start when none."""
    rows = _span(time, start, time[-1])
    changed = [time[row] for row in rows[1:] if counts[row] != counts[row - 1]]
    return changed[-1] if changed else start


def count_at(time, counts, moment):
    """The unit count at the last row at or before moment."""
    if not time[0] <= moment <= time[-1] * (1 + 1e-9):
        raise MeasureError(f"{moment:g} s lies outside the run")
    row = max(row for row, instant in enumerate(time) if instant <= moment * (1 + 1e-12))
    return counts[row]


def highest(counts, time, start):
    return max(counts[row] for row in _span(time, start, time[-1]))


def entries(time, values, low, high, start):
    """Times after start at which the signal came into [low, high] from outside."""
    rows = _span(time, start, time[-1])
    inside = [low <= values[row] <= high for row in rows]
    return [_crossing(time, values, rows[k - 1], rows[k], low if values[rows[k - 1]] < low else high)
            for k in range(1, len(rows)) if inside[k] and not inside[k - 1]]


def last_entry(time, values, low, high, start):
    """Time of the last entry into [low, high] after start; the signal must stay inside to the end."""
    rows = _span(time, start, time[-1])
    if not low <= values[rows[-1]] <= high:
        raise MeasureError(f"the signal ends at {values[rows[-1]]:.4f}, outside {low:.4f} to {high:.4f}")
    found = entries(time, values, low, high, start)
    if not found and not all(low <= values[row] <= high for row in rows):
        raise MeasureError("no entry found although the signal left the window")
    return found[-1] if found else start


def first_rise(time, values, level, start):
    """Time of the first upward crossing of level after start; the signal must start below it."""
    rows = _span(time, start, time[-1])
    if values[rows[0]] >= level:
        raise MeasureError(f"the signal is already at {values[rows[0]]:.4g}, not below {level:.4g}, at {start:g} s")
    for before, after in zip(rows, rows[1:]):
        if values[after] >= level:
            return _crossing(time, values, before, after, level)
    raise MeasureError(f"the signal never rises through {level:.4g} after {start:g} s")


def _crossing(time, values, before, after, level):
    span = values[after] - values[before]
    share = 0.0 if span == 0 else (level - values[before]) / span
    return time[before] + min(max(share, 0.0), 1.0) * (time[after] - time[before])


def minimum(time, values, start, stop):
    return min(values[row] for row in _span(time, start, stop))


def maximum(time, values, start, stop):
    return max(values[row] for row in _span(time, start, stop))


def peak_to_peak(time, values, start, stop):
    return maximum(time, values, start, stop) - minimum(time, values, start, stop)


def worst_error(time, values, target, windows):
    """The largest |value - target| over all the windows."""
    if not windows:
        raise MeasureError("no window given")
    return max(max(abs(values[row] - target) for row in _span(time, start, stop)) for start, stop in windows)


def mean(time, values, start, stop):
    """Time-weighted mean over the window (trapezoids on the simulator's own steps)."""
    rows = _span(time, start, stop)
    area = sum((time[b] - time[a]) * (values[a] + values[b]) / 2 for a, b in zip(rows, rows[1:]))
    return area / (time[rows[-1]] - time[rows[0]])


def value_at(time, values, moment):
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:g} s lies outside the run")
    for row in range(1, len(time)):
        if time[row] >= moment:
            return _interpolate(time, values, row - 1, row, moment)
    return values[-1]


def _interpolate(time, values, before, after, moment):
    if time[after] == time[before]:
        return values[after]
    share = (moment - time[before]) / (time[after] - time[before])
    return values[before] + share * (values[after] - values[before])


def report(figures):
    """Print figures as 'name = value', the form that signoff reads."""
    for name, value in figures.items():
        if value is None or not math.isfinite(value):
            raise MeasureError(f"{name} has no value")
        print(f"{name} = {value:.6g}")
