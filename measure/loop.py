"""Phase margin from a loop broken by voltage injection, worst over the cases of a bench."""

import argparse
import math
from pathlib import Path

from . import MeasureError
from .waves import column, read_table


def phase_margin(frequency, real, imaginary):
    """(margin in degrees, crossover in Hz) at the first fall of |T| through 1.

    T is the loop gain, positive at low frequency for a stable negative-feedback loop.
    """
    if not frequency or not (len(frequency) == len(real) == len(imaginary)):
        raise MeasureError("loop gain columns differ in length or are empty")
    magnitude = [math.hypot(a, b) for a, b in zip(real, imaginary)]
    phase = []
    for a, b in zip(real, imaginary):
        angle = math.degrees(math.atan2(b, a))
        if phase:
            angle += 360 * round((phase[-1] - angle) / 360)
        phase.append(angle)
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, below 1 from the start")
    # a negative-feedback loop starts between 0 and -90 degrees, a positive-feedback one between +90 and 180
    if not -135 <= phase[0] <= 45:
        raise MeasureError(f"the loop gain starts at {phase[0]:.0f} degrees: the loop is not negative feedback at low frequency")
    for index in range(1, len(frequency)):
        if magnitude[index - 1] > 1 >= magnitude[index]:
            share = math.log(magnitude[index - 1]) / (math.log(magnitude[index - 1]) - math.log(magnitude[index]))
            crossover = math.exp(math.log(frequency[index - 1]) + share * (math.log(frequency[index]) - math.log(frequency[index - 1])))
            angle = phase[index - 1] + share * (phase[index] - phase[index - 1])
            return 180 + angle, crossover
    raise MeasureError(f"the loop gain stays above 1 up to {frequency[-1]:.3g} Hz")


def worst(cases):
    """The case with the least margin, from {name: (margin, crossover)}."""
    if not cases:
        raise MeasureError("no cases")
    name = min(cases, key=lambda key: cases[key][0])
    return name, cases[name]


def main(argv=None):
    parser = argparse.ArgumentParser(description="worst phase margin over loop gain tables")
    parser.add_argument("tables", nargs="+", help="wrdata tables with columns frequency, tr, ti")
    args = parser.parse_args(argv)
    cases = {}
    for path in args.tables:
        table = read_table(path)
        cases[path] = phase_margin(column(table, "frequency"), column(table, "tr"), column(table, "ti"))
    name, (margin, crossover) = worst(cases)
    for path, (each, where) in cases.items():
        print(f"{Path(path).name}: {each:.2f} deg at {where:.4g} Hz")
    print(f"pm_deg = {margin:.3f}")
    print(f"crossover_hz = {crossover:.5g}")
    print(f"worst case: {Path(name).name}")
    print(f"cases = {len(cases)}")


if __name__ == "__main__":
    main()
