"""False and missed overload flags, from the overload bench's waveforms and its table of cases."""

import argparse
from pathlib import Path

from . import MeasureError
from .waves import column, read_table

DETECTORS = ("ce_rail", "x_limit", "out_rail")

# a case outside compliance must raise the flag within this time
DEADLINE = 10e-6

# Detectors inside the window are judged after the step into the case has settled. The pin is judged over the
# case and a short tail, because a detector set for the whole case raises the flag only after the synchroniser
# and four samples, while the next case cannot raise it that early.
SETTLE = 1e-6
TAIL = 3e-6


def read_cases(path):
    """(kind, name, start, end, detector) with times in seconds, from lines of kind, name, start and end in
    microseconds, and the detector that an outside case sets ('-' inside)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    cases = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 5:
            raise MeasureError(f"{path}:{number}: expected kind, name, start, end and detector, got {line!r}")
        kind, name, detector = words[0], words[1], words[4]
        if kind not in ("inside", "outside"):
            raise MeasureError(f"{path}:{number}: unknown kind {kind!r}")
        if (kind == "inside") != (detector == "-") or (kind == "outside" and detector not in DETECTORS):
            raise MeasureError(f"{path}:{number}: detector {detector!r} for a case {kind} the window")
        try:
            start, end = float(words[2]) * 1e-6, float(words[3]) * 1e-6
        except ValueError:
            raise MeasureError(f"{path}:{number}: {words[2]!r} to {words[3]!r} is not a time span") from None
        if not start < end:
            raise MeasureError(f"{path}:{number}: case {name} ends before it starts")
        cases.append((kind, name, start, end, detector))
    if len({case[1] for case in cases}) != len(cases):
        raise MeasureError(f"{path}: a case name is repeated")
    for kind in ("inside", "outside"):
        if not any(case[0] == kind for case in cases):
            raise MeasureError(f"{path}: no case {kind} the window")
    return cases


def samples(time, start, end):
    found = [index for index, moment in enumerate(time) if start <= moment <= end]
    if not found:
        raise MeasureError(f"no samples from {start * 1e6:.2f} to {end * 1e6:.2f} us")
    return found


def judge_inside(table, threshold, start, end):
    """The pin and the detectors that were set in the case, empty when it is clear."""
    time = column(table, "time")
    raised = []
    if any(column(table, "flag")[index] > threshold for index in samples(time, start, end + TAIL)):
        raised.append("flag")
    settled = samples(time, start + SETTLE, end)
    raised += [name for name in DETECTORS if any(column(table, name)[index] > threshold for index in settled)]
    return raised


def judge_outside(table, threshold, start, end):
    """Seconds from the start of the case to the flag, or None when it is missed or was already set."""
    time = column(table, "time")
    flag = column(table, "flag")
    window = samples(time, start, min(end, start + DEADLINE))
    if flag[window[0]] > threshold:
        return None
    for index in window:
        if flag[index] > threshold:
            return time[index] - start
    return None


def detectors_seen(table, threshold, start, end):
    time = column(table, "time")
    window = samples(time, start, end)
    return [name for name in DETECTORS if any(column(table, name)[index] > threshold for index in window)]


def judge(table, cases):
    """Counts of false flags, missed flags and outside cases whose own detector stayed clear, the longest delay
    to a flag, and a line for each case."""
    time = column(table, "time")
    supply = column(table, "supply")
    if min(supply) <= 0:
        raise MeasureError("VDDD is not positive throughout the run")
    threshold = 0.5 * min(supply)
    for _, name, start, end, _ in cases:
        if start < time[0] or end > time[-1]:
            raise MeasureError(f"case {name} lies outside the run")

    false_flags, missed_flags, silent, delays, lines = 0, 0, 0, [], []
    for kind, name, start, end, detector in cases:
        if kind == "inside":
            raised = judge_inside(table, threshold, start, end)
            if raised:
                false_flags += 1
                lines.append(f"{name}: inside, FALSE, set: {' '.join(raised)}")
            else:
                lines.append(f"{name}: inside, clear")
        else:
            delay = judge_outside(table, threshold, start, end)
            found = detectors_seen(table, threshold, start, end)
            seen = " ".join(found) or "none"
            if detector not in found:
                silent += 1
                seen += f", {detector} silent"
            if delay is None:
                missed_flags += 1
                early = column(table, "flag")[samples(time, start, end)[0]] > threshold
                reason = "MISSED, the flag was still set at the start" if early else "MISSED"
                lines.append(f"{name}: outside, {reason}, detectors: {seen}")
            else:
                delays.append(delay)
                lines.append(f"{name}: outside, flag after {delay * 1e6:.2f} us, detectors: {seen}")
    return false_flags, missed_flags, silent, max(delays, default=None), lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="false and missed overload flags")
    parser.add_argument("waves")
    parser.add_argument("cases")
    args = parser.parse_args(argv)
    table = read_table(args.waves)
    false_flags, missed_flags, silent, worst, lines = judge(table, read_cases(args.cases))
    for line in lines:
        print(line)
    print(f"false_flags = {false_flags}")
    print(f"missed_flags = {missed_flags}")
    print(f"silent_detectors = {silent}")
    if worst is not None:
        print(f"flag_delay_us = {worst * 1e6:.2f}")


if __name__ == "__main__":
    main()
