"""Violations and slack of the logic's routed layout, from the router's DRC report and the one-corner timing sessions."""

import argparse
import math
import re
from pathlib import Path

from . import MeasureError

VIOLATION = re.compile(r"^violation type: \S")
SOURCES = re.compile(r"^\s+srcs:")
BOX = re.compile(r"^\s+bbox = \(.*\) - \(.*\) on Layer \S+\s*$")
FIGURE = re.compile(r"^figure (\w+) (.*)$")

# OpenSTA reports a slack of 1e30 ns where no path is constrained
NO_PATH_NS = 1e20


def route_violations(text):
    """Entries in the detailed router's DRC report. The router leaves the report empty after a clean route."""
    count, boxed = 0, True
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        if VIOLATION.match(line):
            if not boxed:
                raise MeasureError(f"DRC report line {number}: the violation before it has no bbox")
            count, boxed = count + 1, False
        elif count and SOURCES.match(line):
            continue
        elif count and BOX.match(line):
            boxed = True
        else:
            raise MeasureError(f"DRC report line {number} is not part of a violation entry: {line.strip()!r}")
    if not boxed:
        raise MeasureError("the last violation in the DRC report has no bbox")
    return count


def session_figures(text):
    """The 'figure NAME VALUE' lines of a timing session, each name once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise MeasureError(f"the session gives {name} twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasureError(f"{name} is {value!r}, not a number") from None
    return found


def take(figures, name, source):
    if name not in figures:
        raise MeasureError(f"{source} gives no {name}")
    return figures[name]


def slack(figures, name, source):
    value = take(figures, name, source)
    if math.isnan(value) or abs(value) >= NO_PATH_NS:
        raise MeasureError(f"{source} has no constrained path for {name} ({value:g})")
    return value


def count(figures, name, source):
    value = take(figures, name, source)
    if value < 0 or value != int(value):
        raise MeasureError(f"{source} gives {name} as {value:g}, not a count")
    return int(value)


def read(path, what):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no {what}")
    return path.read_text(errors="replace")


def figures(drc_text, slow_text, fast_text):
    """Layout counts and setup slack from the slow session, hold slack from the fast one."""
    slow, fast = session_figures(slow_text), session_figures(fast_text)
    violations = route_violations(drc_text)
    violations += count(slow, "antenna_nets", "the slow session")
    violations += count(slow, "unrouted_nets", "the slow session")
    return {
        "violations": violations,
        "setup_slack_ns": slack(slow, "setup_slack", "the slow session"),
        "hold_slack_ns": slack(fast, "hold_slack", "the fast session"),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="violations and slack of the logic's flow run")
    parser.add_argument("--drc", required=True, help="the detailed router's DRC report")
    parser.add_argument("--slow", required=True, help="log of the timing session at the slow corner")
    parser.add_argument("--fast", required=True, help="log of the timing session at the fast corner")
    args = parser.parse_args(argv)
    found = figures(read(args.drc, "DRC report"), read(args.slow, "slow session log"), read(args.fast, "fast session log"))
    print(f"violations = {found['violations']}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")


if __name__ == "__main__":
    main()
