"""Tables written by ngspice's wrdata with wr_vecnames and wr_singlescale set."""

import math
from pathlib import Path

from . import MeasureError


def read_table(path):
    """Columns by name. Every row must be complete and numeric."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    names = lines[0]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names {names}")
    columns = {name: [] for name in names}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path}:{number}: {len(row)} values for {len(names)} columns")
        for name, word in zip(names, row):
            try:
                value = float(word)
            except ValueError:
                raise MeasureError(f"{path}:{number}: {word!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {name} is {word}")
            columns[name].append(value)
    return columns


def column(table, name):
    for key, values in table.items():
        if key.lower() == name.lower():
            return values
    raise MeasureError(f"no column {name!r} among {list(table)}")


def window_mean(time, values, start, stop):
    """Time average over [start, stop], by the trapezoid rule on the simulator's own points."""
    if not start < stop:
        raise MeasureError(f"empty window {start} to {stop}")
    if not time or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start} to {stop} lies outside the run")
    area = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right <= left:
            continue
        slope = (values[index] - values[index - 1]) / (time[index] - time[index - 1])
        at_left = values[index - 1] + slope * (left - time[index - 1])
        at_right = values[index - 1] + slope * (right - time[index - 1])
        area += 0.5 * (at_left + at_right) * (right - left)
    return area / (stop - start)


def rising_edges(time, values, level, start=None, stop=None):
    """Times at which the signal crosses the level upward, interpolated."""
    found = []
    for index in range(1, len(time)):
        if values[index - 1] < level <= values[index]:
            moment = time[index - 1] + (level - values[index - 1]) * (time[index] - time[index - 1]) / (values[index] - values[index - 1])
            if (start is None or moment >= start) and (stop is None or moment <= stop):
                found.append(moment)
    return found


def first_rise(time, values, level, start=None):
    edges = rising_edges(time, values, level, start)
    if not edges:
        raise MeasureError(f"the signal never rises through {level}")
    return edges[0]
