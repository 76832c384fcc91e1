"""Bias window reach from DC sweeps of the command at the two WE currents."""

import argparse

from . import MeasureError
from .waves import column, read_table

TOLERANCE = 0.010


def reach(commands, errors, tolerance=TOLERANCE):
    """The last command of the sweep, in its own order, up to which every case holds its error within the tolerance.

    errors holds one list of E - Ecmd for each current case, point by point with commands.
    """
    if not commands:
        raise MeasureError("empty sweep")
    for case in errors:
        if len(case) != len(commands):
            raise MeasureError(f"{len(case)} errors for {len(commands)} commands")
    steps = [later - earlier for earlier, later in zip(commands, commands[1:])]
    if steps and not (all(step > 0 for step in steps) or all(step < 0 for step in steps)):
        raise MeasureError("the commands do not move one way")
    held = None
    for index, command in enumerate(commands):
        if any(abs(case[index]) > tolerance for case in errors):
            break
        held = index
    if held is None:
        raise MeasureError(f"the first command {commands[0]:.3f} V already misses by more than {tolerance * 1e3:.0f} mV")
    return held


def main(argv=None):
    parser = argparse.ArgumentParser(description="bias reach from sweeps at each WE current")
    parser.add_argument("tables", nargs="+", help="wrdata tables with columns ecmd, bias, iwe")
    args = parser.parse_args(argv)
    tables = [read_table(path) for path in args.tables]
    commands = column(tables[0], "ecmd")
    for table in tables[1:]:
        if any(abs(a - b) > 1e-6 for a, b in zip(column(table, "ecmd"), commands)) or len(column(table, "ecmd")) != len(commands):
            raise MeasureError("the sweeps step different commands")
    errors = [[e - c for e, c in zip(column(table, "bias"), commands)] for table in tables]
    index = reach(commands, errors)
    print(f"reach_v = {commands[index]:.4f}")
    for number, table in enumerate(tables):
        print(f"iwe{number}_ua = {column(table, 'iwe')[index] * 1e6:.4f}")
        print(f"err{number}_mv = {errors[number][index] * 1e3:.4f}")


if __name__ == "__main__":
    main()
