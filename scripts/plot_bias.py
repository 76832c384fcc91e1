"""Bias error against the bias command in both WE states at +10 and -10 uA, from the bias_hi and bias_lo runs."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import MeasureError  # noqa: E402
from measure.bias import TOLERANCE, ramps, window_end  # noqa: E402
from measure.waves import column, read_table  # noqa: E402


def bias_errors(table):
    """(commands in V, E - Ecmd in mV) of one ramp."""
    commands = column(table, "ecmd")
    return commands, [(bias - command) * 1e3 for bias, command in zip(column(table, "bias"), commands)]


def sweep(run):
    """Both ramps of one bench run up to twice the tolerance past their reach, by current, and the window's end."""
    found = sorted(Path(run).rglob("sweep.txt"))
    if len(found) != 1:
        raise MeasureError(f"expected one sweep.txt under {run}, found {len(found)}")
    table = {name.lower(): values for name, values in read_table(found[0]).items()}
    worst, _ = window_end(table)
    curves = {}
    for ramp in ramps(table).values():
        commands, errors = bias_errors(ramp)
        shown = next((index for index, error in enumerate(errors) if abs(error) > 2 * TOLERANCE * 1e3), len(errors) - 1)
        label = "+10 uA" if column(ramp, "iwe")[0] > 0 else "-10 uA"
        curves[label] = (commands[:shown + 1], errors[:shown + 1])
    return dict(sorted(curves.items())), worst["reach"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("high", help="output folder of the bias_hi run")
    parser.add_argument("low", help="output folder of the bias_lo run")
    parser.add_argument("png")
    args = parser.parse_args(argv)

    figure, panels = plt.subplots(1, 2, figsize=(7, 3.2), dpi=100, sharey=True)
    limit = TOLERANCE * 1e3
    for panel, run, state in zip(panels, (args.high, args.low), ("WE high", "WE low")):
        curves, held = sweep(run)
        for (label, (commands, errors)), style in zip(curves.items(), ("-", "--")):
            panel.plot(commands, errors, style, linewidth=1, label=label)
        for level in (-limit, limit):
            panel.axhline(level, color="red", linewidth=0.8)
        panel.axvline(held, color="gray", linestyle=":", linewidth=0.8)
        panel.set_title(f"{state}, held to {held:+.3f} V", fontsize=10)
        panel.set_xlabel("bias command Ecmd (V)")
        panel.grid(alpha=0.3)
    panels[0].set_ylabel("E - Ecmd (mV)")
    panels[0].set_ylim(-2 * limit, 2 * limit)
    panels[0].legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"plot_bias: {error}")
