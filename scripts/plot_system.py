"""Start-up and readout of the whole-circuit run, as a small PNG."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.waves import column, read_table  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="output folder of 'signoff sim ... system'")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    found = sorted(Path(args.run).rglob("system.txt"))
    if len(found) != 1:
        sys.exit(f"expected one system.txt under {args.run}, found {len(found)}")
    table = read_table(found[0])
    time = [moment * 1e3 for moment in column(table, "time")]

    figure, (start, readout) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100)
    early = [index for index, moment in enumerate(time) if moment <= 0.15]
    for name, label in (("rst", "RST_N"), ("done", "CAL_DONE"), ("out", "OUT")):
        start.plot([time[i] * 1e3 for i in early], [column(table, name)[i] for i in early], label=label)
    start.set_xlabel("time (us)")
    start.set_ylabel("V")
    start.set_title("start-up and calibration")
    start.legend(loc="upper left", fontsize=8)

    resistance = 100e3
    read = [(v - o) / resistance * 1e6 for v, o in zip(column(table, "vref"), column(table, "out"))]
    readout.plot(time, read, label="OUT read at 100 kOhm")
    readout.plot(time, [value * 1e6 for value in column(table, "iexp")], "--", label="commanded cell current")
    readout.set_xlabel("time (ms)")
    readout.set_ylabel("uA")
    readout.set_title("readout, high state then low state")
    readout.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
