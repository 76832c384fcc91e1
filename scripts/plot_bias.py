"""Bias error against the bias command in both WE states at +10 and -10 uA, from the bias_hi and bias_lo runs."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import MeasureError  # noqa: E402
from measure.bias import TOLERANCE, reach  # noqa: E402
from measure.waves import column, read_table  # noqa: E402


def bias_errors(table):
    """(commands in V, E - Ecmd in mV) of one sweep."""
    commands = column(table, "ecmd")
    return commands, [(bias - command) * 1e3 for bias, command in zip(column(table, "bias"), commands)]


def sweep(run):
    """The sweeps of one bench run at +10 and -10 uA up to their first miss, and the last command held."""
    curves = {}
    for name, label in (("plus.txt", "+10 uA"), ("minus.txt", "-10 uA")):
        found = sorted(Path(run).rglob(name))
        if len(found) != 1:
            raise MeasureError(f"expected one {name} under {run}, found {len(found)}")
        curves[label] = bias_errors(read_table(found[0]))
    commands, other = curves["+10 uA"][0], curves["-10 uA"][0]
    if len(other) != len(commands) or any(abs(a - b) > 1e-6 for a, b in zip(commands, other)):
        raise MeasureError(f"{run}: the two sweeps step different commands")
    held = reach(commands, [[error * 1e-3 for error in errors] for _, errors in curves.values()])
    return {label: (commands[:held + 2], errors[:held + 2]) for label, (_, errors) in curves.items()}, commands[held]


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
        for (label, (commands, errors)), style in zip(curves.items(), ("o-", "s--")):
            panel.plot(commands, errors, style, markersize=3, label=label)
        for level in (-limit, limit):
            panel.axhline(level, color="red", linewidth=0.8)
        panel.axvline(held, color="gray", linestyle=":", linewidth=0.8)
        panel.set_title(f"{state}, held to {held:+.2f} V", fontsize=10)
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
