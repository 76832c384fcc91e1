"""Headroom of the conveyor's signal path, Vds - Vdsat of every unit, on the netlist that signoff simulates."""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import MeasureError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "blocks" / "conveyor_headroom.sp"
SCHEMATIC = ROOT / "build" / "xschem" / "conveyor.spice"
CELL = "conveyor"
INSTANCE = "xdut"
MODELS = {"sky130_fd_pr__nfet_g5v0d10v5": "nfet", "sky130_fd_pr__pfet_g5v0d10v5": "pfet"}
CURRENTS = ("n10", "p10")

# devices that carry signal current in each WE state
STATE_DEVICES = {
    "hi": ("mn1", "mn2", "mnt", "mn5", "mc1", "mm1", "mc2", "mm2", "mnr", "mny", "mnc", "mnk",
           "mp3", "mp4", "mp5", "mpp", "mpx", "mpz", "mpq", "mpr", "mpc", "mpk"),
    "lo": ("mn3", "mn4", "mn5", "mc1", "mm1", "mc2", "mm2", "mnc", "mnk",
           "mp1", "mp2", "mpt", "mp5", "mpp", "mpx", "mpxq", "mpz", "mpq", "mpc", "mpk"),
}

SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
INCLUDE = re.compile(r"^(\.include\s+)(\S+)\s*$", re.I)
FAILURE = re.compile(r"^\s*Error\b|error on line|simulation\(s\) aborted|no such device", re.M | re.I)
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)
UNIT = re.compile(r"^x(.+?)(?:\[\d+\])?$", re.I)


@dataclass(frozen=True)
class Transistor:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    width: float
    length: float


@dataclass(frozen=True)
class Unit:
    name: str
    kind: str
    orientation: int

    @property
    def probe(self):
        return f"m.{INSTANCE}.{self.name.lower()}.msky130_fd_pr__{self.kind}_g5v0d10v5"


def spice_number(text):
    found = NUMBER.match(text.strip().strip("'\""))
    if not found:
        raise MeasureError(f"{text!r} is not a number")
    return float(found.group(1)) * SUFFIXES.get((found.group(2) or "").lower(), 1.0)


def logical_lines(text):
    """Lines with continuations joined and comments dropped; xschem's commented subckt lines count."""
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"^\*\*(\.subckt|\.ends)\b", r"\1", raw.strip(), flags=re.I)
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"a continuation line opens the netlist: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def transistors(text, cell=CELL):
    """The g5v0d10v5 transistors of one subcircuit, with nets in lower case."""
    inside = False
    found = []
    seen = False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside = seen = True
            continue
        if keyword == ".ends" and inside:
            inside = False
            continue
        if not inside or not keyword.startswith("x") or len(words) < 6 or words[5].lower() not in MODELS:
            continue
        values = {}
        for word in words[6:]:
            if "=" in word:
                key, value = word.split("=", 1)
                values[key.lower()] = value
        try:
            width = spice_number(values["w"]) * spice_number(values.get("mult", "1")) * spice_number(values.get("m", "1"))
            length = spice_number(values["l"])
        except KeyError as missing:
            raise MeasureError(f"transistor {words[0]} has no {missing} in {line!r}") from None
        drain, gate, source = (net.lower() for net in words[1:4])
        found.append(Transistor(words[0], MODELS[words[5].lower()], drain, gate, source, width, length))
    if not seen:
        raise MeasureError(f"the netlist holds no subcircuit {cell}")
    if inside:
        raise MeasureError(f"the subcircuit {cell} has no .ends")
    if not found:
        raise MeasureError(f"the subcircuit {cell} holds no g5v0d10v5 transistor")
    return found


def design_devices(schematic):
    """Schematic devices by name in lower case (XMPQ[24] is a unit of mpq), each with its units."""
    devices = {}
    for transistor in schematic:
        name = UNIT.match(transistor.name)
        if not name:
            raise MeasureError(f"schematic instance {transistor.name} is not named X<device>")
        devices.setdefault(name.group(1).lower(), []).append(transistor)
    for name, units in devices.items():
        if len({(unit.kind, unit.drain, unit.gate, unit.source, unit.length) for unit in units}) != 1:
            raise MeasureError(f"the units of {name} differ in type, nets or length")
    return devices


def signature(transistor):
    return transistor.kind, transistor.gate, frozenset((transistor.drain, transistor.source))


def match(devices, simulated, names):
    """Units of the simulated netlist for each named device, by type, gate and the drain and source pair.

    Extraction may swap drain and source, so each unit keeps its orientation against the schematic. The units
    must add up to the schematic's width, or some were missed.
    """
    matched = {}
    for name in names:
        if name not in devices:
            raise MeasureError(f"the schematic has no device {name}")
        drawn = devices[name][0]
        if drawn.drain == drawn.source:
            raise MeasureError(f"{name} has its drain and source on one net {drawn.drain}")
        twins = sorted(other for other, units in devices.items() if other != name and signature(units[0]) == signature(drawn))
        if twins:
            raise MeasureError(f"{name} has the same type and nets as {', '.join(twins)}")
        units = [Unit(transistor.name, transistor.kind, 1 if transistor.drain == drawn.drain else -1)
                 for transistor in simulated if signature(transistor) == signature(drawn)]
        if not units:
            raise MeasureError(f"no {drawn.kind} in the simulated netlist has gate {drawn.gate} between "
                               f"{drawn.drain} and {drawn.source}, as {name} has")
        lengths = {transistor.length for transistor in simulated if signature(transistor) == signature(drawn)}
        if any(abs(length - drawn.length) > 1e-3 * drawn.length for length in lengths):
            raise MeasureError(f"{name} is drawn with L = {drawn.length}, its units have {sorted(lengths)}")
        drawn_width = sum(unit.width for unit in devices[name])
        found_width = sum(transistor.width for transistor in simulated if signature(transistor) == signature(drawn))
        if abs(found_width - drawn_width) > 0.01 * drawn_width:
            raise MeasureError(f"{name} is drawn {drawn_width:g} um wide, its {len(units)} units add up to {found_width:g} um")
        matched[name] = units
    return matched


def wrapped(deck, header, netlist, probes):
    """The deck with the sign-off header and netlist after its title, its includes made absolute and the
    probes set at the start of its control block."""
    lines = Path(deck).read_text().splitlines()
    body = []
    for line in lines[1:]:
        found = INCLUDE.match(line)
        if found and not Path(found.group(2)).is_absolute():
            line = found.group(1) + str((Path(deck).parent / found.group(2)).resolve())
        body.append(line)
        if line.strip().lower() == ".control":
            body.append("set probes = ( " + " ".join(probes) + " )")
    if not any(line.strip().lower() == ".control" for line in body):
        raise MeasureError(f"{deck} has no control block")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def simulate(folder, text):
    folder = Path(folder)
    (folder / "headroom.sp").write_text(text)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    result = subprocess.run(["ngspice", "-b", "headroom.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = result.stdout + result.stderr
    (folder / "headroom.log").write_text(log)
    if result.returncode != 0 or FAILURE.search(log):
        raise MeasureError(f"the headroom run failed, see {folder / 'headroom.log'}")
    return log


def readings(log):
    """(vds, vdsat) of every probe under each condition, from 'condition TAG', 'probe PATH' and show lines."""
    found = {}
    condition = probe = None

    def close():
        if probe is not None and len(found[condition][probe]) != 2:
            raise MeasureError(f"probe {probe} under {condition} gave {sorted(found[condition][probe])}, not vds and vdsat")

    for line in log.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] in ("condition", "probe"):
            close()
            if len(words) != 2:
                raise MeasureError(f"unreadable line {line!r}")
            if words[0] == "condition":
                condition, probe = words[1], None
                if condition in found:
                    raise MeasureError(f"condition {condition} is repeated")
                found[condition] = {}
            else:
                if condition is None:
                    raise MeasureError(f"probe {words[1]} comes before any condition")
                probe = words[1].lower()
                if probe in found[condition]:
                    raise MeasureError(f"probe {probe} is repeated under {condition}")
                found[condition][probe] = {}
        elif words[0] in ("vds", "vdsat") and probe is not None:
            if len(words) != 2 or words[0] in found[condition][probe]:
                raise MeasureError(f"unreadable line {line!r} for probe {probe}")
            try:
                found[condition][probe][words[0]] = float(words[1])
            except ValueError:
                raise MeasureError(f"unreadable line {line!r} for probe {probe}") from None
    close()
    if not found:
        raise MeasureError("the log holds no condition")
    return {condition: {probe: (values["vds"], values["vdsat"]) for probe, values in probes.items()}
            for condition, probes in found.items()}


def headroom(measured, matched, state_devices):
    """Figures in mV, the worst unit of each device in its states at each current, and the unit behind each."""
    figures = {}
    limiting = {}
    for state, names in state_devices.items():
        for current in CURRENTS:
            condition = f"{state}_{current}"
            if condition not in measured:
                raise MeasureError(f"the log has no condition {condition}")
            for name in names:
                if name not in matched:
                    raise MeasureError(f"{name} was not matched")
                margins = []
                for unit in matched[name]:
                    if unit.probe not in measured[condition]:
                        raise MeasureError(f"the log has no probe {unit.probe} under {condition}")
                    vds, vdsat = measured[condition][unit.probe]
                    margins.append(((unit.orientation * vds - vdsat) * 1e3, unit.name))
                margin, unit = min(margins)
                figures[f"headroom_{name}_{condition}_mv"] = margin
                limiting[f"headroom_{name}_{condition}_mv"] = unit
    least = min(figures, key=figures.get)
    figures["headroom_least_mv"] = figures[least]
    limiting["headroom_least_mv"] = f"{limiting[least]} ({least})"
    return figures, limiting


def main(argv=None):
    parser = argparse.ArgumentParser(description="Vds - Vdsat of the conveyor's signal path on the simulated netlist")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--schematic", default=str(SCHEMATIC), help="the conveyor's schematic netlist, for the nets of each device")
    args = parser.parse_args(argv)
    if not (args.folder and args.header and args.netlist):
        print("headroom: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    names = sorted({name for names in STATE_DEVICES.values() for name in names})
    try:
        devices = design_devices(transistors(Path(args.schematic).read_text()))
        matched = match(devices, transistors(Path(args.netlist).read_text()), names)
        probes = [unit.probe for name in names for unit in matched[name]]
        log = simulate(args.folder, wrapped(DECK, args.header, args.netlist, probes))
        figures, limiting = headroom(readings(log), matched, STATE_DEVICES)
    except (MeasureError, OSError) as problem:
        print(f"headroom: {problem}", file=sys.stderr)
        return 1

    rows = [f"{figure} {value:.2f} {limiting[figure]}" for figure, value in figures.items()]
    (Path(args.folder) / "headroom.txt").write_text("\n".join(["figure mv unit", *rows]) + "\n")
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
