"""Phase and gain margins of loops broken by double injection (Middlebrook), worst over the cases of a bench run.

A phase that reaches -180 degrees (mod 360) while |T| is 1 or more fails the case instead of giving a margin,
so a conditionally stable loop and one whose phase has wrapped before its crossover are never read as margins.
"""

import argparse
import cmath
import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import MeasureError
from .waves import column, read_table

CASE_LINE = re.compile(r"^case (\d+): (.+?)\s*$", re.M)
CASE_COUNT = re.compile(r"^cases = (\d+)\s*$", re.M)
CASE_TABLE = re.compile(r"^case(\d+)$")
START_PHASE = (-135.0, 45.0)
INJECTION_TOLERANCE = 1e-3


@dataclass
class Margins:
    pm_deg: float
    crossover_hz: float
    gm_db: float
    phase_crossover_hz: float
    crossings: list
    phase_crossings: list

    @property
    def gm_bounded(self):
        """True when the phase never reached -180 in the sweep, so gm_db is |T| at its last frequency."""
        return not self.phase_crossings


def middlebrook(tv, ti):
    """Loop gain from the voltage and current injection ratios at one break: T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    denominator = tv + ti + 2
    if denominator == 0:
        raise MeasureError(f"Tv = {tv} and Ti = {ti} give no loop gain")
    return (tv * ti - 1) / denominator


def loop_gain(table):
    """(frequency, T) from a double-injection table, after checking that each run drove its own source."""
    frequency = column(table, "frequency")
    parts = [column(table, name) for name in ("tv_re", "tv_im", "ti_re", "ti_im", "injected_v", "injected_i")]
    if not frequency or any(len(part) != len(frequency) for part in parts):
        raise MeasureError("loop table columns differ in length or are empty")
    tv_re, tv_im, ti_re, ti_im, injected_v, injected_i = parts
    for name, values in (("voltage", injected_v), ("current", injected_i)):
        off = max(abs(value - 1) for value in values)
        if off > INJECTION_TOLERANCE:
            raise MeasureError(f"the {name} injection run drove {1 + off:.4g} instead of 1: its analysis did not run")
    gain = [middlebrook(complex(a, b), complex(c, d)) for a, b, c, d in zip(tv_re, tv_im, ti_re, ti_im)]
    return frequency, gain


def unwrapped_phase(gain):
    """Phase in degrees, the first point in (-180, 180] and every later point within 180 of the one before."""
    phase = []
    for value in gain:
        angle = math.degrees(cmath.phase(value))
        if phase:
            angle += 360 * round((phase[-1] - angle) / 360)
        phase.append(angle)
    return phase


def wrapped(angle):
    """The angle moved into (-180, 180]."""
    angle = math.fmod(angle, 360.0)
    if angle <= -180:
        angle += 360
    elif angle > 180:
        angle -= 360
    return angle


def _at(frequency, values, index, share):
    """Linear interpolation between point index - 1 and index, on a log frequency axis."""
    low, high = math.log(frequency[index - 1]), math.log(frequency[index])
    return math.exp(low + share * (high - low)), values[index - 1] + share * (values[index] - values[index - 1])


def margins(frequency, gain):
    """Margins of one loop gain T over frequency; raises on a loop that cannot be judged or is not stable."""
    if len(frequency) < 2 or len(frequency) != len(gain):
        raise MeasureError("loop gain needs two or more points, one for each frequency")
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])) or frequency[0] <= 0:
        raise MeasureError("frequencies must be positive and rising")
    if any(value == 0 for value in gain):
        raise MeasureError("the loop gain is 0 at some frequency")
    level = [20 * math.log10(abs(value)) for value in gain]
    phase = unwrapped_phase(gain)

    # start
    if level[0] <= 0:
        raise MeasureError(f"the loop gain is {level[0]:.1f} dB at {frequency[0]:.3g} Hz, not above 1 from the start")
    if not START_PHASE[0] <= phase[0] <= START_PHASE[1]:
        raise MeasureError(f"the loop gain starts at {phase[0]:.0f} degrees: not negative feedback at {frequency[0]:.3g} Hz")
    if level[-1] >= 0:
        raise MeasureError(f"the loop gain is still {level[-1]:.1f} dB at {frequency[-1]:.3g} Hz")

    # gain crossings, each way
    crossings = []
    for index in range(1, len(frequency)):
        if (level[index - 1] > 0) != (level[index] > 0):
            share = level[index - 1] / (level[index - 1] - level[index])
            where, angle = _at(frequency, phase, index, share)
            crossings.append((where, 180 - abs(wrapped(angle))))

    # phase crossings of -180 (mod 360)
    phase_crossings = []
    for index in range(1, len(frequency)):
        turn_before = math.floor((phase[index - 1] + 180) / 360)
        turn_after = math.floor((phase[index] + 180) / 360)
        for turn in range(min(turn_before, turn_after) + 1, max(turn_before, turn_after) + 1):
            share = (360 * turn - 180 - phase[index - 1]) / (phase[index] - phase[index - 1])
            where, gain_db = _at(frequency, level, index, share)
            if gain_db >= 0:
                raise MeasureError(f"the phase passes -180 (mod 360) at {where:.4g} Hz with the loop gain at "
                                   f"{gain_db:+.1f} dB: conditionally stable or unstable")
            phase_crossings.append((where, -gain_db))

    pm_at, pm = min(crossings, key=lambda crossing: crossing[1])
    if phase_crossings:
        gm_at, gm = min(phase_crossings, key=lambda crossing: crossing[1])
    else:
        gm_at, gm = frequency[-1], -level[-1]
    return Margins(pm, pm_at, gm, gm_at, crossings, phase_crossings)


def table_margins(path):
    return margins(*loop_gain(read_table(path)))


def read_run(folder):
    """{case number: (description, Margins or MeasureError)} of one bench run.

    run.log names every case and gives their count; each named case needs its table, and no table may be unnamed.
    """
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log}: no such file")
    text = log.read_text(errors="replace")
    names = {}
    for number, description in CASE_LINE.findall(text):
        if int(number) in names:
            raise MeasureError(f"{log}: case {number} named twice")
        names[int(number)] = description
    counts = CASE_COUNT.findall(text)
    if not names:
        raise MeasureError(f"{log}: no case lines")
    if counts != [str(len(names))]:
        raise MeasureError(f"{log}: the run reports {counts or 'no'} case counts, its lines name {len(names)} cases")
    tables = {int(CASE_TABLE.match(path.name).group(1)) for path in folder.iterdir() if CASE_TABLE.match(path.name)}
    if tables - set(names):
        raise MeasureError(f"{folder}: tables of unnamed cases {sorted(tables - set(names))}")
    cases = {}
    for number in sorted(names):
        try:
            cases[number] = (names[number], table_margins(folder / f"case{number}"))
        except MeasureError as error:
            cases[number] = (names[number], error)
    return cases


def worst(cases, key="pm_deg"):
    """The case with the least of one margin, from {name: Margins}."""
    if not cases:
        raise MeasureError("no cases")
    name = min(cases, key=lambda each: getattr(cases[each], key))
    return name, cases[name]


def describe(margins_of_case):
    each = margins_of_case
    gm = f"gm {each.gm_db:.2f} dB at {each.phase_crossover_hz:.4g} Hz"
    if each.gm_bounded:
        gm = f"gm over {each.gm_db:.2f} dB (phase above -180 to {each.phase_crossover_hz:.4g} Hz)"
    return (f"pm {each.pm_deg:.2f} deg at {each.crossover_hz:.4g} Hz, {gm}, "
            f"{len(each.crossings)} gain crossing{'s' if len(each.crossings) != 1 else ''}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="least phase and gain margins over the cases of a stab bench run")
    parser.add_argument("run", help="bench run folder with run.log and its case tables")
    args = parser.parse_args(argv)
    cases = read_run(args.run)
    failed = []
    for number, (description, result) in cases.items():
        if isinstance(result, MeasureError):
            failed.append(number)
            print(f"case {number} ({description}): fails, {result}")
        else:
            print(f"case {number} ({description}): {describe(result)}")
    if failed:
        raise MeasureError(f"cases {', '.join(map(str, failed))} give no margin")
    judged = {number: result for number, (_, result) in cases.items()}
    pm_case, pm_worst = worst(judged, "pm_deg")
    gm_case, gm_worst = worst(judged, "gm_db")
    print(f"pm_deg = {pm_worst.pm_deg:.3f}")
    print(f"gm_db = {gm_worst.gm_db:.3f}")
    print(f"crossover_hz = {pm_worst.crossover_hz:.5g}")
    print(f"least pm: case {pm_case} ({cases[pm_case][0]})")
    print(f"least gm: case {gm_case} ({cases[gm_case][0]})")
    print(f"cases = {len(cases)}")


if __name__ == "__main__":
    main()
