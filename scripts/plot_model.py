"""Readout error against current and the readout's noise density, from a model bench run, as small PNGs."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.bench import readings_of, transistor_readout  # noqa: E402
from model.lemwell_model import FULL_SCALE_A, STATES, load  # noqa: E402
from model.records import linearity  # noqa: E402

LABELS = {"hi": "WE at 2.7 V", "lo": "WE at 1.4 V"}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of one model bench run, with parameters.json, readout.log and noise.txt")
    parser.add_argument("error_png")
    parser.add_argument("noise_png")
    args = parser.parse_args(argv)
    run = Path(args.run)
    model = load(run / "parameters.json")
    transistors = transistor_readout((run / "readout.log").read_text())

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    rows = linearity(model)
    for state, colour in zip(STATES, ("tab:blue", "tab:orange")):
        axes.plot([current * 1e6 for current, name, _ in rows if name == state],
                  [error for _, name, error in rows if name == state], color=colour, label=f"model, {LABELS[state]}")
        readings, _ = readings_of(transistors[state][1])
        axes.plot([current * 1e6 for current, _ in readings], [(reading - current) / FULL_SCALE_A * 100 for current, reading in readings],
                  "o", color=colour, label=f"transistors, {LABELS[state]}")
    axes.set_xlabel("WE current (uA)")
    axes.set_ylabel("readout error (% FS)")
    axes.set_title("readout error after calibration, gain from +/-5 uA")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(args.error_png)

    table = np.genfromtxt(run / "noise.txt", names=True)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.loglog(table["frequency_hz"], table["readout_a"] * 1e12, "k", label="readout")
    for block in table.dtype.names[2:]:
        axes.loglog(table["frequency_hz"], table[block] * 1e12, "--", label=block.removeprefix("x"))
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (pA/rtHz)")
    axes.set_title("current noise, WE at 2.7 V, estimate from .noise")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(args.noise_png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
