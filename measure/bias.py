"""Bias window reach from the quasi-static ramps of the command, one at each WE current."""

import argparse

from . import MeasureError
from .waves import column, read_table

TOLERANCE = 0.010
CURRENT_A = 10e-6
CURRENT_TOLERANCE_A = 0.1e-6
PASSES = (1, 2)


class HeldToEnd(MeasureError):
    """A ramp that never leaves the tolerance: its reach lies beyond its last command."""


def reach(commands, errors, tolerance=TOLERANCE):
    """The command, interpolated, at which the error of one ramp first leaves the tolerance.

    Gives (command, fraction, index): the miss lies a fraction of the way from point index to index + 1.
    """
    if len(commands) < 2:
        raise MeasureError(f"a ramp of {len(commands)} points")
    if len(errors) != len(commands):
        raise MeasureError(f"{len(errors)} errors for {len(commands)} commands")
    steps = [later - earlier for earlier, later in zip(commands, commands[1:])]
    if not (all(step >= 0 for step in steps) or all(step <= 0 for step in steps)) or commands[0] == commands[-1]:
        raise MeasureError("the commands do not move one way")
    if abs(errors[0]) > tolerance:
        raise MeasureError(f"the first command {commands[0]:.3f} V already misses by {errors[0] * 1e3:.1f} mV")
    for index in range(1, len(commands)):
        if abs(errors[index]) > tolerance:
            before, after = abs(errors[index - 1]), abs(errors[index])
            fraction = (tolerance - before) / (after - before)
            command = commands[index - 1] + fraction * (commands[index] - commands[index - 1])
            return command, fraction, index - 1
    raise HeldToEnd(f"the bias holds to the end of the ramp at {commands[-1]:.3f} V, so the ramp must go further")


def at(values, index, fraction):
    return values[index] + fraction * (values[index + 1] - values[index])


def ramps(table):
    """The rows of each pass of a sweep table, by the pass column that the deck writes."""
    marks = column(table, "pass")
    found = {}
    for number in PASSES:
        rows = [index for index, mark in enumerate(marks) if abs(mark - number) < 0.01]
        if len(rows) < 2:
            raise MeasureError(f"pass {number} has {len(rows)} points")
        if rows[-1] - rows[0] != len(rows) - 1:
            raise MeasureError(f"pass {number} is not one stretch of the run")
        found[number] = {name: [values[index] for index in rows] for name, values in table.items()}
    return found


def held_current(currents, index, fraction):
    """The WE current at the reach. Up to there it must stay within 0.1 uA of +10 uA or of -10 uA."""
    sign = 1 if currents[0] > 0 else -1
    worst = max(abs(current - sign * CURRENT_A) for current in currents[:index + 2])
    if worst > CURRENT_TOLERANCE_A:
        raise MeasureError(f"the WE current strays {worst * 1e6:.2f} uA from {sign * CURRENT_A * 1e6:+.0f} uA")
    return at(currents, index, fraction)


def window_end(table):
    """Reach of the window, and each ramp's own reach, WE current, and RE and CE at the reach.

    A ramp that holds to its end counts with its last command, so the other ramp must miss before it.
    """
    found = ramps({name.lower(): values for name, values in table.items()})
    ends = []
    for number in PASSES:
        ramp = found[number]
        commands = column(ramp, "ecmd")
        errors = [bias - command for bias, command in zip(column(ramp, "bias"), commands)]
        try:
            command, fraction, index = reach(commands, errors)
            held = False
        except HeldToEnd:
            command, fraction, index = commands[-1], 1.0, len(commands) - 2
            held = True
        rising = commands[-1] > commands[0]
        re, ce, supply = (at(column(ramp, name), index, fraction) for name in ("re_pin", "ce_pin", "supply"))
        ends.append({"reach": command, "held": held, "rising": rising, "start": commands[0],
                     "current": held_current(column(ramp, "iwe"), index, fraction),
                     "re_rail": re if rising else supply - re, "ce_rail": ce if rising else supply - ce})
    if len({end["rising"] for end in ends}) != 1 or abs(ends[0]["start"] - ends[1]["start"]) > 1e-3:
        raise MeasureError("the two ramps start at different commands or move different ways")
    if (ends[0]["current"] > 0) == (ends[1]["current"] > 0):
        raise MeasureError(f"both ramps run at {ends[0]['current'] * 1e6:+.0f} uA")
    pick = min if ends[0]["rising"] else max
    worst = pick(ends, key=lambda end: (end["reach"], end["held"]) if ends[0]["rising"] else (end["reach"], not end["held"]))
    if worst["held"]:
        raise HeldToEnd(f"both ramps hold to their end at {worst['reach']:.3f} V, so the ramps must go further")
    return worst, ends


def main(argv=None):
    parser = argparse.ArgumentParser(description="bias reach from the ramps at +10 and -10 uA")
    parser.add_argument("table", help="wrdata table with columns ecmd, bias, iwe, re_pin, ce_pin, supply and pass")
    args = parser.parse_args(argv)
    worst, ends = window_end(read_table(args.table))
    print(f"reach_v = {worst['reach']:.4f}")
    print(f"re_rail_mv = {worst['re_rail'] * 1e3:.2f}")
    print(f"ce_rail_mv = {worst['ce_rail'] * 1e3:.2f}")
    for number, end in enumerate(ends):
        print(f"iwe{number}_ua = {end['current'] * 1e6:.4f}")
        print(f"reach{number}_v = {end['reach']:.4f}")
        print(f"held{number}_to_end = {int(end['held'])}")


if __name__ == "__main__":
    main()
