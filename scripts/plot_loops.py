"""Loop gain of the control, conveyor and TIA loops, the case of least margin of each stab bench run."""

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import MeasureError  # noqa: E402
from measure.loop import loop_gain, read_run  # noqa: E402
from measure.waves import read_table  # noqa: E402


def bode(real, imaginary):
    """(|T| in dB, phase in degrees), with the phase kept continuous from the first point."""
    loop = numpy.asarray(real) + 1j * numpy.asarray(imaginary)
    return 20 * numpy.log10(numpy.abs(loop)), numpy.degrees(numpy.unwrap(numpy.angle(loop)))


def worst_case(run):
    """(table, name, margin, crossover) of the case with the least margin in one stab bench run."""
    run = Path(run)
    cases = read_run(run)
    for number, (_, result) in cases.items():
        if isinstance(result, MeasureError):
            raise MeasureError(f"{run}: case {number}: {result}")
    number = min(cases, key=lambda each: cases[each][1].pm_deg)
    name, result = cases[number]
    return run / f"case{number}", name, result.pm_deg, result.crossover_hz


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("control", help="stab_control run folder")
    parser.add_argument("conveyor", help="stab_conveyor run folder")
    parser.add_argument("tia", help="stab_tia run folder")
    parser.add_argument("png")
    args = parser.parse_args(argv)

    figure, (gain, phase) = plt.subplots(2, 1, figsize=(7, 5.5), dpi=100, sharex=True)
    for loop, run in (("control", args.control), ("conveyor", args.conveyor), ("TIA", args.tia)):
        path, name, margin, crossover = worst_case(run)
        frequency, values = loop_gain(read_table(path))
        magnitude, angle = bode([value.real for value in values], [value.imag for value in values])
        label = f"{loop}: {name}, {margin:.0f} deg"
        line, = gain.semilogx(frequency, magnitude, label=label)
        phase.semilogx(frequency, angle, color=line.get_color())
        gain.plot([crossover], [0], "o", color=line.get_color())
        phase.plot([crossover], [numpy.interp(numpy.log(crossover), numpy.log(frequency), angle)], "o", color=line.get_color())
        print(f"{loop}: {path.name}, {name}, {margin:.2f} deg at {crossover:.4g} Hz")

    gain.axhline(0, color="gray", linewidth=0.8)
    phase.axhline(-180, color="gray", linewidth=0.8)
    gain.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.set_title("loop gain at tt, case of least margin, crossover marked")
    gain.legend(loc="lower left", fontsize=7)
    for panel in (gain, phase):
        panel.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"plot_loops: {error}")
