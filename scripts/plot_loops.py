"""Loop gain of the control, conveyor and TIA loops, the case of least margin of each stab bench run."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import MeasureError  # noqa: E402
from measure.loop import phase_margin, worst  # noqa: E402
from measure.waves import column, read_table  # noqa: E402

CASE_LINE = re.compile(r"^case (\d+): (.+?)\s*$", re.M)
CASE_TABLE = re.compile(r"^case(\d+)$")


def bode(real, imaginary):
    """(|T| in dB, phase in degrees), with the phase kept continuous from the first point."""
    loop = numpy.asarray(real) + 1j * numpy.asarray(imaginary)
    return 20 * numpy.log10(numpy.abs(loop)), numpy.degrees(numpy.unwrap(numpy.angle(loop)))


def worst_case(run):
    """(table, name, margin, crossover) of the case with the least margin in one stab bench run."""
    run = Path(run)
    log = run / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log}: no such file")
    names = {int(number): text for number, text in CASE_LINE.findall(log.read_text(errors="replace"))}
    tables = [path for path in run.iterdir() if CASE_TABLE.match(path.name)]
    if not tables:
        raise MeasureError(f"{run}: no case tables")
    cases = {}
    for path in tables:
        table = read_table(path)
        cases[path] = phase_margin(column(table, "frequency"), column(table, "tr"), column(table, "ti"))
    path, (margin, crossover) = worst(cases)
    number = int(CASE_TABLE.match(path.name).group(1))
    if number not in names:
        raise MeasureError(f"{log}: no line names case {number}")
    return path, names[number], margin, crossover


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
        table = read_table(path)
        frequency = column(table, "frequency")
        magnitude, angle = bode(column(table, "tr"), column(table, "ti"))
        label = f"{loop}: {name}, {margin:.0f} deg"
        line, = gain.semilogx(frequency, magnitude, label=label)
        phase.semilogx(frequency, angle, color=line.get_color())
        gain.plot([crossover], [0], "o", color=line.get_color())
        phase.plot([crossover], [margin - 180], "o", color=line.get_color())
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
