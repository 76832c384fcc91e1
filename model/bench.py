"""The model's command bench: block runs give the parameters, the whole readout on transistors is the reference."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .lemwell_model import (BITS, FULL_SCALE_A, GAIN_POINT_A, MID_CODE, STATES, Conveyor, ModelError, Readout, Tia,
                            TrimDac, integrated_noise, quadratic, search_step)

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
BLOCK_DECKS = {
    "conveyor": DECKS / "conveyor.sp",
    "tia": DECKS / "tia.sp",
    "dac": DECKS / "trim_dac.sp",
    "comparator": ROOT / "benches" / "blocks" / "comparator_offset.sp",
}
READOUT_DECK = DECKS / "readout.sp"
NOISE_DECK = DECKS / "noise.sp"
STATE_NAMES = {"1": "hi", "0": "lo"}
CURRENTS = (-10e-6, -5e-6, 0.0, 5e-6, 10e-6)
OFFSET_SPAN_A = 0.45e-6
OFFSET_STEP_A = 5e-9
OUT_FULL_SCALE_V = 1.0
SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
INCLUDE = re.compile(r"^(\.include\s+)(\S+)\s*$", re.I)
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def wrapped(deck, header, netlist):
    """The deck with the sign-off header and netlist after its title, and its own includes made absolute."""
    lines = deck.read_text().splitlines()
    body = []
    for line in lines[1:]:
        found = INCLUDE.match(line)
        if found and not Path(found.group(2)).is_absolute():
            line = found.group(1) + str((deck.parent / found.group(2)).resolve())
        body.append(line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def simulate(name, deck, folder, header, netlist):
    """Runs one deck in the folder and gives its log; a failed or erroring run stops the bench."""
    path = folder / f"{name}.sp"
    path.write_text(wrapped(deck, header, netlist))
    (folder / ".spiceinit").write_text(SPICE_INIT)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error\b|error on line|simulation\(s\) aborted", log, re.M | re.I):
        raise ModelError(f"the {name} run failed, see {folder / (name + '.log')}")
    return log


def points(log, kind, stated=False):
    """Rows of 'point KIND ...' lines; with stated, the first column is the decks' WE state (1 or 0), named."""
    rows = [line.split()[2:] for line in log.splitlines() if line.startswith(f"point {kind} ")]
    if stated:
        rows = [[STATE_NAMES.get(row[0], row[0]), *row[1:]] for row in rows if row]
    if not rows:
        raise ModelError(f"the log has no {kind} points")
    return rows


def figures(log):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ModelError(f"unreadable figure line {line!r}") from None
    return found


def conveyor_parameters(log):
    rows = points(log, "conveyor", stated=True)
    conveyor = {}
    for state in STATES:
        mine = [(float(row[1]), float(row[2])) for row in rows if row[0] == state]
        if len(mine) != len(CURRENTS):
            raise ModelError(f"the conveyor run gave {len(mine)} points in the {state} state, not {len(CURRENTS)}")
        offset, gain, curvature = quadratic(*zip(*mine))
        conveyor[state] = Conveyor(offset, gain, curvature)
    return conveyor


def tia_parameters(log):
    rows = [(float(current), float(out) - float(ref)) for current, out, ref in points(log, "tia")]
    if len(rows) != len(CURRENTS):
        raise ModelError(f"the TIA run gave {len(rows)} points, not {len(CURRENTS)}")
    offset, slope, curvature = quadratic(*zip(*rows))
    return Tia(-slope, offset, -curvature)


def dac_parameters(log):
    sinks = {row[0]: float(row[1]) for row in points(log, "dac")}
    inputs = ["none", *[str(bit) for bit in range(BITS + 1)]]
    if sorted(sinks) != sorted(inputs):
        raise ModelError(f"the trim DAC run gave inputs {sorted(sinks)}, not {sorted(inputs)}")
    zero = sinks["none"]
    bits = tuple(sinks[str(bit)] - zero for bit in range(BITS))
    return TrimDac(zero, bits, sinks[str(BITS)] - zero)


def comparator_offset(log):
    found = figures(log)
    if "offset_mv" not in found:
        raise ModelError("the comparator run gave no offset (its search range did not decide)")
    return found["offset_mv"] * 1e-3


def transistor_readout(log):
    """Per state: the searched code, and (WE current, OUT - VREF) at each reading."""
    search = points(log, "search", stated=True)
    readings = points(log, "readout", stated=True)
    result = {}
    for state in STATES:
        decisions = [(int(row[1]), float(row[2])) for row in search if row[0] == state]
        if [bit for bit, _ in decisions] != list(reversed(range(BITS))):
            raise ModelError(f"the transistor search in the {state} state decided bits {[bit for bit, _ in decisions]}")
        code = MID_CODE
        for bit, above in decisions:
            code = search_step(code, bit, above > 0.5)
        mine = [(float(row[1]), float(row[2]) - float(row[3])) for row in readings if row[0] == state]
        if len(mine) != len(CURRENTS):
            raise ModelError(f"the transistor readout gave {len(mine)} points in the {state} state, not {len(CURRENTS)}")
        result[state] = (code, mine)
    return result


def readings_of(pairs):
    """Readout currents of (WE current, OUT - VREF) pairs, the gain taken from the points at -5 and +5 uA."""
    currents = [current for current, _ in pairs]
    low = min(range(len(pairs)), key=lambda index: abs(currents[index] + GAIN_POINT_A))
    high = min(range(len(pairs)), key=lambda index: abs(currents[index] - GAIN_POINT_A))
    gain = -(pairs[high][1] - pairs[low][1]) / (currents[high] - currents[low])
    if not gain > 0:
        raise ModelError(f"the readout gain between -5 and +5 uA is {gain} Ohm")
    return [(current, -out / gain) for current, out in pairs], gain


def agreement(model, transistors):
    """Worst difference of the current readouts at -10, 0 and +10 uA in both states, % of full scale."""
    worst = 0.0
    details = {}
    for state in STATES:
        code, pairs = transistors[state]
        measured, _ = readings_of(pairs)
        modelled, _ = readings_of([(current, model.out(current, state, model.search(state))) for current, _ in pairs])
        for (current, reading), (_, predicted) in zip(measured, modelled):
            if abs(abs(current) - GAIN_POINT_A) < 1e-6:
                continue
            difference = abs(predicted - reading) / FULL_SCALE_A * 100
            details[f"{state}_{round(current * 1e6):+d}".replace("+0", "0")] = difference
            worst = max(worst, difference)
    return worst, details


def out_agreement(model, transistors, full_scale_v=OUT_FULL_SCALE_V):
    """Worst difference of OUT - VREF, model against transistors, at -10, 0 and +10 uA in both states, % of the output full scale.

    The model keeps the transimpedance of its TIA block run, so an error in R_T shows here, where the readings' own
    gains in agreement() hide it.
    """
    worst = 0.0
    details = {}
    for state in STATES:
        _, pairs = transistors[state]
        modelled = model.search(state)
        for current, out in pairs:
            if abs(abs(current) - GAIN_POINT_A) < 1e-6:
                continue
            difference = abs(model.out(current, state, modelled) - out) / full_scale_v * 100
            details[f"{state}_{round(current * 1e6):+d}".replace("+0", "0")] = difference
            worst = max(worst, difference)
    if len(details) != 3 * len(STATES):
        raise ModelError(f"the readout gave {sorted(details)}, not -10, 0 and +10 uA in each state")
    return worst, details


def read_raw(path):
    """Vector names and a (points, vectors) array from an ASCII raw file of one real plot."""
    try:
        lines = Path(path).read_text().splitlines()
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split()[-1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        numbers = [float(line.split()[-1]) for line in lines[lines.index("Values:") + 1:] if line.strip()]
    except (OSError, StopIteration, ValueError, IndexError) as problem:
        raise ModelError(f"unreadable noise file {path}: {problem}") from None
    if not numbers or len(numbers) % count:
        raise ModelError(f"the noise file {path} holds {len(numbers)} values for {count} vectors")
    return names, np.array(numbers).reshape(-1, count)


def device_totals(names):
    """Indices of each device's total output noise, by block: MOS totals and resistor pieces, not their parts."""
    blocks = {}
    for index, name in enumerate(names):
        if name.startswith("onoise.m.") and name.endswith("fet_g5v0d10v5"):
            block = name.split(".")[2]
        elif name.startswith("onoise_r.") and not name.endswith(("_thermal", "_1overf")):
            block = name.split(".")[1]
        else:
            continue
        blocks.setdefault(block, []).append(index)
    return blocks


def noise_figures(path, temperature_c, rt_ohm):
    """Input-referred current noise of the readout, each block's share of it, and the feedback resistor's noise."""
    names, values = read_raw(path)
    try:
        frequency = values[:, names.index("frequency")]
        density = values[:, names.index("inoise_spectrum")]
        output = values[:, names.index("onoise_spectrum")]
        resistor = [values[:, names.index(f"onoise_r.xtia.xr2.{piece}")] for piece in ("rbody", "rhead")]
    except ValueError as missing:
        raise ModelError(f"the noise file lacks a vector: {missing}") from None
    if not all(np.all(np.isfinite(vector)) for vector in (frequency, density, output, *resistor)):
        raise ModelError("the readout's own noise density or the feedback resistor's is undefined")

    # a fully-on g5v0d10v5 NMOS switch gives negative thermal noise, which the raw file holds as an undefined
    # density: such parts are counted and left out of the block shares, and the readout total keeps them
    undefined = [index for index, name in enumerate(names) if name.startswith("onoise") and not np.all(np.isfinite(values[:, index]))]
    gain = output / density
    shares = {block: np.sqrt(np.nansum(values[:, indices] ** 2, axis=1)) / gain
              for block, indices in device_totals(names).items()}
    boltzmann = 1.380649e-23
    resistor_power = resistor[0] ** 2 + resistor[1] ** 2
    figures = {
        "noise_1hz_pa": float(np.interp(1.0, frequency, density)) * 1e12,
        "noise_1khz_pa": float(np.interp(1e3, frequency, density)) * 1e12,
        "noise_10hz_rms_pa": integrated_noise(frequency, density, 0.1, 10) * 1e12,
        "noise_1khz_rms_pa": integrated_noise(frequency, density, 0.1, 1e3) * 1e12,
        "noise_negative_parts": len(undefined),
        "rf_noise_ratio": float(np.interp(100.0, frequency, resistor_power) / (4 * boltzmann * (temperature_c + 273.15) * rt_ohm)),
    }
    return figures, frequency, density, shares


def write_noise_table(path, frequency, density, shares):
    blocks = sorted(shares)
    rows = [" ".join(["frequency_hz", "readout_a", *blocks])]
    for index, point in enumerate(frequency):
        rows.append(" ".join(f"{value:.6e}" for value in [point, density[index], *[shares[block][index] for block in blocks]]))
    Path(path).write_text("\n".join(rows) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="model parameters from block runs, and the model against the transistors")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--blocks-only", action="store_true", help="parameters alone, for the long records")
    parser.add_argument("--temperature", type=float, default=os.environ.get("SIGNOFF_TEMP"))
    args = parser.parse_args(argv)
    if not (args.folder and args.header and args.netlist and args.temperature is not None):
        print("model bench: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_TEMP must be set", file=sys.stderr)
        return 2
    folder = Path(args.folder)
    try:
        logs = {name: simulate(name, deck, folder, args.header, args.netlist) for name, deck in BLOCK_DECKS.items()}
        model = Readout(conveyor_parameters(logs["conveyor"]), dac_parameters(logs["dac"]), tia_parameters(logs["tia"]),
                        comparator_offset(logs["comparator"]))
        (folder / "parameters.json").write_text(json.dumps(model.to_dict(), indent=1) + "\n")
        if args.blocks_only:
            print(f"rt_kohm = {model.tia.rt_ohm / 1e3:.6g}")
            return 0
        transistors = transistor_readout(simulate("readout", READOUT_DECK, folder, args.header, args.netlist))
        worst, details = agreement(model, transistors)
        out_worst, out_details = out_agreement(model, transistors)
        simulate("noise", NOISE_DECK, folder, args.header, args.netlist)
        noise, frequency, density, shares = noise_figures(folder / "noise.raw", float(args.temperature), model.tia.rt_ohm)
        write_noise_table(folder / "noise.txt", frequency, density, shares)
    except (ModelError, ValueError, IndexError) as problem:
        print(f"model bench: {problem}", file=sys.stderr)
        return 1

    codes = model.calibrated()
    lsb = float(np.mean([weight / (1 << bit) for bit, weight in enumerate(model.dac.bit_a)]))
    printed = {
        "agree_pct_fs": worst,
        **{f"agree_{key.replace('+', 'p').replace('-', 'm')}_pct_fs": value for key, value in details.items()},
        "out_pct_fs": out_worst,
        **{f"out_{key.replace('+', 'p').replace('-', 'm')}_pct_fs": value for key, value in out_details.items()},
        "rt_kohm": model.tia.rt_ohm / 1e3,
        "tia_offset_mv": model.tia.offset_v * 1e3,
        "comparator_offset_mv": model.comparator_offset_v * 1e3,
        "dac_lsb_na": lsb * 1e9,
        "dac_half_na": model.dac.half_a * 1e9,
        "trim_residual_na": model.worst_residual_over(OFFSET_SPAN_A, OFFSET_STEP_A) * 1e9,
    }
    for state in STATES:
        conveyor = model.conveyor[state]
        printed[f"conveyor_gain_{state}"] = conveyor.gain
        printed[f"conveyor_offset_{state}_na"] = conveyor.offset_a * 1e9
        printed[f"before_{state}_na"] = model.residual(state, MID_CODE) * 1e9
        printed[f"code_{state}"] = codes[state]
        printed[f"residual_{state}_na"] = model.residual(state, codes[state]) * 1e9
        printed[f"transistor_code_{state}"] = transistors[state][0]
    printed.update(noise)
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
