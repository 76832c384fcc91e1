"""Records too long for CI, run on the model: calibration over mismatch draws, linearity, drift over temperature."""

import argparse
import sys
from pathlib import Path

import numpy as np

from .lemwell_model import FULL_SCALE_A, MID_CODE, STATES, ModelError, Readout, load

LIMIT_A = 100e-9


def flatten(model):
    """The parameters of a model as one vector, and the inverse."""
    data = model.to_dict()
    keys = []
    for state in STATES:
        keys += [("conveyor", state, name) for name in sorted(data["conveyor"][state])]
    keys += [("dac", "zero_a"), ("dac", "half_a")] + [("dac", "bit_a", bit) for bit in range(len(data["dac"]["bit_a"]))]
    keys += [("tia", name) for name in sorted(data["tia"])] + [("comparator_offset_v",)]
    return keys, np.array([_get(data, key) for key in keys])


def rebuilt(template, keys, vector):
    data = template.to_dict()
    for key, value in zip(keys, vector):
        _set(data, key, float(value))
    return Readout.from_dict(data)


def _get(data, key):
    for part in key:
        data = data[part]
    return data


def _set(data, key, value):
    for part in key[:-1]:
        data = data[part]
    data[key[-1]] = value


def draws(models, count, seed):
    """Models drawn from the mean and covariance of the sampled parameter sets, fixed seed."""
    if len(models) < 3:
        raise ModelError(f"{len(models)} parameter sets give no spread; three or more are needed")
    keys = flatten(models[0])[0]
    table = np.array([flatten(model)[1] for model in models])
    mean, spread = table.mean(axis=0), table.std(axis=0, ddof=1)
    spread[spread == 0] = 1.0

    # drawn in units of each parameter's own spread, because the raw covariance spans 40 decades
    generator = np.random.default_rng(seed)
    scores = generator.multivariate_normal(np.zeros(len(keys)), np.cov((table - mean) / spread, rowvar=False), size=count, method="svd")
    return [rebuilt(models[0], keys, mean + score * spread) for score in scores]


def calibration_record(models):
    """Offsets before (mid code) and after the search in each state, over a list of models."""
    record = {}
    for state in STATES:
        before = np.array([model.residual(state, MID_CODE) for model in models])
        after = np.array([model.residual(state, model.search(state)) for model in models])
        record[state] = {
            "before_worst_na": float(np.max(np.abs(before))) * 1e9,
            "before_sigma_na": float(np.std(before)) * 1e9,
            "after_worst_na": float(np.max(np.abs(after))) * 1e9,
            "after_sigma_na": float(np.std(after)) * 1e9,
            "after_over_limit": int(np.sum(np.abs(after) > LIMIT_A)),
        }
    return record


def linearity(model, step_a=0.5e-6):
    """(current, state, error % FS) over the full scale, after the search, the gain taken from +/-5 uA."""
    currents = np.arange(-FULL_SCALE_A, FULL_SCALE_A + step_a / 2, step_a)
    rows = []
    for state in STATES:
        code = model.search(state)
        for current in currents:
            rows.append((float(current), state, (model.reading(float(current), state, code) - current) / FULL_SCALE_A * 100))
    return rows


def drift(cold, room, hot):
    """Offset and transimpedance at each temperature with the codes of one calibration at room temperature."""
    codes = room.calibrated()
    rows = []
    for label, model in (("0 C", cold), ("27 C", room), ("70 C", hot)):
        for state in STATES:
            rows.append((label, state, codes[state], model.residual(state, codes[state]) * 1e9,
                         (model.gain_ohm(state, codes[state]) / room.gain_ohm(state, codes[state]) - 1) * 100))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="the model's long records")
    commands = parser.add_subparsers(dest="record", required=True)
    spread = commands.add_parser("draws", help="calibration over mismatch draws of the parameters")
    spread.add_argument("parameters", nargs="+")
    spread.add_argument("--count", type=int, default=1000)
    spread.add_argument("--seed", type=int, default=1)
    line = commands.add_parser("linearity", help="readout error over the full scale in 0.5 uA steps")
    line.add_argument("parameters")
    line.add_argument("--table")
    temperature = commands.add_parser("drift", help="offset and transimpedance drift after one calibration at 27 C")
    temperature.add_argument("cold")
    temperature.add_argument("room")
    temperature.add_argument("hot")
    args = parser.parse_args(argv)

    try:
        if args.record == "draws":
            sampled = [load(path) for path in args.parameters]
            for title, models in (("mismatch samples", sampled), (f"{args.count} draws, seed {args.seed}", draws(sampled, args.count, args.seed))):
                print(f"{title}: {len(models)} parameter sets")
                for state, figures in calibration_record(models).items():
                    print(f"  {state}: " + ", ".join(f"{name} = {value:.4g}" for name, value in figures.items()))
        elif args.record == "linearity":
            rows = linearity(load(args.parameters))
            if args.table:
                Path(args.table).write_text("current_a state error_pct_fs\n" + "".join(f"{current:.3e} {state} {error:.6f}\n" for current, state, error in rows))
            for state in STATES:
                errors = {current: error for current, name, error in rows if name == state}
                zero = errors[min(errors, key=abs)]
                worst = max(abs(error) for error in errors.values())
                bend = max(abs(error - zero) for error in errors.values())
                print(f"{state}: worst readout error {worst:.4f} % FS over {len(errors)} points, "
                      f"{bend:.4f} % FS of it apart from the offset at zero")
        else:
            for label, state, code, residual, gain in drift(load(args.cold), load(args.room), load(args.hot)):
                print(f"{label} {state}: code {code}, offset {residual:+.1f} nA, transimpedance {gain:+.2f} % against 27 C")
    except ModelError as problem:
        print(f"records: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
