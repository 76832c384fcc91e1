"""Control loop margin and bias held across the cell range, case by case, from the cell_range benches."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import MeasureError  # noqa: E402
from measure.loop import loop_gain, margins  # noqa: E402
from measure.waves import column, read_table  # noqa: E402

MARGIN_DEG = 45
TOLERANCE_MV = 10
CURRENT_TOLERANCE = 0.1e-6
CURRENTS = (-10e-6, 0.0, 10e-6)
CARRIED_DROP_V = 1.0
FIELDS = ("case", "we_hi", "rsol", "ru", "command", "iset", "ecmd", "error_mv", "re", "ce", "iwe", "vdda")


def needed_ce(command, current, rsol):
    """CE that holds RE at its command, with the cell current positive out of the WE and into CE through rsol."""
    return command - current * rsol


def carried(current, ru):
    """Whether the bench runs this current: more than 1 V across Ru is more than any cell's double layer holds."""
    return abs(current) * ru <= CARRIED_DROP_V


def judge(case):
    """(held, note) for one case: a solved point, the bias within 10 mV, CE inside the rails, the margin met."""
    if abs(case["iwe"] - case["iset"]) > CURRENT_TOLERANCE:
        return False, f"unsolved, WE current {case['iwe'] * 1e6:.2f} uA"
    need = needed_ce(case["command"], case["iset"], case["rsol"])
    if not 0 < need < case["vdda"]:
        return False, f"CE needs {need:.2f} V"
    if not 0 < case["ce"] < case["vdda"] or abs(case["error_mv"]) > TOLERANCE_MV:
        return False, f"bias off by {case['error_mv']:.0f} mV"
    if case["margin"] is None:
        return False, "margin not read"
    if case["margin"] < MARGIN_DEG:
        return False, f"margin {case['margin']:.0f} deg"
    return True, f"{case['margin']:.0f} / {case['ce']:.2f}"


def read_cases(folder):
    """Every case of one bench run, with the margin of its loop gain table (None where none can be read)."""
    folder = Path(folder)
    table = read_table(folder / "cases.txt")
    columns = {name: column(table, name) for name in FIELDS}
    cases = []
    for index in range(len(columns["case"])):
        case = {name: values[index] for name, values in columns.items()}
        loop = read_table(folder / f"case{int(case['case'])}")
        try:
            found = margins(*loop_gain(loop))
            case["margin"], case["crossover"] = found.pm_deg, found.crossover_hz
        except MeasureError as error:
            case["margin"], case["crossover"], case["loop_note"] = None, None, str(error)
        cases.append(case)
    if not cases:
        raise MeasureError(f"{folder}: no cases")
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log}: no such file")
    counts = re.findall(r"^cases = (\d+)\s*$", log.read_text(errors="replace"), re.M)
    if counts != [str(len(cases))]:
        raise MeasureError(f"{log}: the run reports {counts or 'no'} cases, cases.txt holds {len(cases)}")
    return cases


def least_margin(cases):
    """The held case with the least margin, or None when no case holds."""
    held = [case for case in cases if judge(case)[0]]
    return min(held, key=lambda case: case["margin"]) if held else None


def ohms(value):
    for scale, suffix in ((1e6, "M"), (1e3, "k"), (1, "")):
        if value >= scale:
            return f"{value / scale:g}{suffix}"
    return f"{value:g}"


def table_rows(cases):
    """One row for each cell, WE state and command, with a column for each cell current."""
    order = {}
    for case in cases:
        order.setdefault((case["rsol"], case["ru"]), len(order))
    rows = {}
    for case in cases:
        key = (order[(case["rsol"], case["ru"])], -case["we_hi"], case["command"])
        row = rows.setdefault(key, {"case": case, "cells": {}})
        current = min(CURRENTS, key=lambda each: abs(each - case["iset"]))
        if abs(current - case["iset"]) > CURRENT_TOLERANCE:
            raise MeasureError(f"case {case['case']:.0f}: cell current {case['iset']} is not one of {CURRENTS}")
        row["cells"][current] = judge(case)[1]
    lines = []
    for key in sorted(rows):
        first = rows[key]["case"]
        cells = []
        for current in CURRENTS:
            if current in rows[key]["cells"]:
                cells.append(rows[key]["cells"][current])
            elif carried(current, first["ru"]):
                raise MeasureError(f"no case at {current * 1e6:+.0f} uA for Rsol {ohms(first['rsol'])}, Ru {ohms(first['ru'])}")
            else:
                cells.append("not carried")
        lines.append([ohms(first["rsol"]), ohms(first["ru"]), "high" if first["we_hi"] > 0.5 else "low",
                      f"{first['command']:.1f}", f"{first['ecmd']:+.1f}", *cells])
    return lines


def simple_table(header, lines):
    widths = [max(len(text) for text in column_texts) for column_texts in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    def line(texts):
        return "  ".join(text.ljust(width) for text, width in zip(texts, widths)).rstrip()
    return "\n".join([rule, line(header), rule, *(line(texts) for texts in lines), rule]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="cell range record from cell_range bench runs")
    parser.add_argument("runs", nargs="+", help="bench run folders holding cases.txt and the case tables")
    parser.add_argument("--table", help="write the record as a reStructuredText table here")
    args = parser.parse_args(argv)
    cases = [case for folder in args.runs for case in read_cases(folder)]

    failed = [(case, judge(case)[1]) for case in cases if not judge(case)[0]]
    for case, note in failed:
        if note == "margin not read":
            note += f" ({case['loop_note']})"
        print(f"fails: Rsol {ohms(case['rsol'])}, Ru {ohms(case['ru'])}, we_hi {case['we_hi']:.0f}, "
              f"VCMD {case['command']:.2f} V, {case['iset'] * 1e6:+.0f} uA: {note}")
    worst = least_margin(cases)
    if worst is None:
        raise MeasureError("no case holds")
    print(f"least margin: Rsol {ohms(worst['rsol'])}, Ru {ohms(worst['ru'])}, we_hi {worst['we_hi']:.0f}, "
          f"VCMD {worst['command']:.2f} V, {worst['iset'] * 1e6:+.0f} uA")
    held = [case for case in cases if judge(case)[0]]
    print(f"pm_min_deg = {worst['margin']:.2f}")
    print(f"crossover_min_hz = {min(case['crossover'] for case in held):.5g}")
    print(f"error_max_mv = {max(abs(case['error_mv']) for case in held):.3f}")
    print(f"held_cases = {len(held)}")
    print(f"failed_cases = {len(failed)}")

    if args.table:
        header = ["Rsol", "Ru", "WE", "VCMD (V)", "E (V)", "-10 uA", "0 uA", "+10 uA"]
        Path(args.table).write_text(simple_table(header, table_rows(cases)))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"cell_range: {error}")
