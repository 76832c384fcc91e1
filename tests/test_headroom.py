import os
import stat
from pathlib import Path

import pytest

import measure.headroom as headroom_module
from measure import MeasureError
from measure.headroom import (Unit, design_devices, headroom, main, match, readings, spice_number, transistors,
                              wrapped)

CASES = Path(__file__).resolve().parent / "cases" / "headroom"
SCHEMATIC = CASES / "schematic.spice"
EXTRACTED = CASES / "extracted.spice"
LOG = CASES / "run.log"
STATES = {"hi": ("mn1", "mpq"), "lo": ("mp3", "mpq")}
NAMES = ("mn1", "mp3", "mpq")


def matched_case():
    devices = design_devices(transistors(SCHEMATIC.read_text()))
    return match(devices, transistors(EXTRACTED.read_text()), NAMES)


# netlists

def test_the_schematic_units_and_their_nets():
    devices = design_devices(transistors(SCHEMATIC.read_text()))
    assert sorted(devices) == ["mn1", "mp3", "mpq", "ms1"]
    assert len(devices["mpq"]) == 2
    first = devices["mn1"][0]
    assert (first.kind, first.drain, first.gate, first.source) == ("nfet", "nd", "xs", "ntail")
    assert first.width == pytest.approx(80) and first.length == pytest.approx(4)
    assert devices["mp3"][0].kind == "pfet"


def test_extracted_units_keep_their_orientation():
    matched = matched_case()
    assert {name: [(unit.name, unit.orientation) for unit in units] for name, units in matched.items()} == {
        "mn1": [("X0", 1), ("X1", -1)],
        "mp3": [("X2", -1), ("X3", 1)],
        "mpq": [("X4", 1), ("X5", -1)],
    }
    assert matched["mp3"][0].probe == "m.xdut.x2.msky130_fd_pr__pfet_g5v0d10v5"


def test_the_schematic_matches_itself_unit_by_unit():
    devices = design_devices(transistors(SCHEMATIC.read_text()))
    matched = match(devices, transistors(SCHEMATIC.read_text()), NAMES)
    assert sorted(unit.name for unit in matched["mpq"]) == ["XMPQ[0]", "XMPQ[1]"]
    assert matched["mpq"][0].probe == "m.xdut.xmpq[1].msky130_fd_pr__pfet_g5v0d10v5"


def test_spice_numbers():
    assert spice_number("1.64674k") == pytest.approx(1646.74)
    assert spice_number("4u") == pytest.approx(4e-6)
    assert spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(MeasureError):
        spice_number("W/nf")


def test_a_missing_unit_fails_on_the_width():
    text = EXTRACTED.read_text().replace("X1 ntail xs nd VSS", "X1 ntail xs ntail VSS")
    devices = design_devices(transistors(SCHEMATIC.read_text()))
    with pytest.raises(MeasureError, match="mn1 is drawn 80 um wide"):
        match(devices, transistors(text), NAMES)


def test_a_device_with_no_unit_fails():
    text = EXTRACTED.read_text().replace(" qz ", " qx ")
    devices = design_devices(transistors(SCHEMATIC.read_text()))
    with pytest.raises(MeasureError, match="as mpq has"):
        match(devices, transistors(text), NAMES)


def test_a_device_missing_from_the_schematic_fails():
    devices = design_devices(transistors(SCHEMATIC.read_text()))
    with pytest.raises(MeasureError, match="no device mpz"):
        match(devices, transistors(EXTRACTED.read_text()), ("mpz",))


def test_two_devices_on_the_same_nets_fail():
    text = SCHEMATIC.read_text().replace("XMS1 we we_on_b sm sm", "XMS1 z qz zc zc")
    devices = design_devices(transistors(text))
    with pytest.raises(MeasureError, match="same type and nets as ms1"):
        match(devices, transistors(EXTRACTED.read_text()), NAMES)


def test_a_wrong_length_fails():
    text = EXTRACTED.read_text().replace("w=4 l=1\nX5", "w=4 l=2\nX5")
    devices = design_devices(transistors(SCHEMATIC.read_text()))
    with pytest.raises(MeasureError, match="L = 1"):
        match(devices, transistors(text), NAMES)


def test_garbled_netlists_fail():
    with pytest.raises(MeasureError, match="no subcircuit conveyor"):
        transistors(EXTRACTED.read_text().replace(".subckt conveyor", ".subckt tia"))
    with pytest.raises(MeasureError, match="no .ends"):
        transistors(EXTRACTED.read_text().replace(".ends", ""))
    with pytest.raises(MeasureError, match="has no 'w'"):
        transistors(EXTRACTED.read_text().replace("w=40 l=4", "l=4", 1))
    with pytest.raises(MeasureError, match="no g5v0d10v5"):
        transistors(".subckt conveyor a b\nR1 a b 1k\n.ends\n")


def test_units_of_one_device_must_agree():
    text = SCHEMATIC.read_text().replace("XMPQ[0] z qz zc zc", "XMPQ[0] z qx zc zc")
    with pytest.raises(MeasureError, match="units of mpq differ"):
        design_devices(transistors(text))


# figures

def test_known_headroom_in_both_orientations_and_types():
    figures, limiting = headroom(readings(LOG.read_text()), matched_case(), STATES)
    assert figures == pytest.approx({
        "headroom_mn1_hi_n10_mv": 250, "headroom_mpq_hi_n10_mv": 600,
        "headroom_mn1_hi_p10_mv": 150, "headroom_mpq_hi_p10_mv": 500,
        "headroom_mp3_lo_n10_mv": 650, "headroom_mpq_lo_n10_mv": 120,
        "headroom_mp3_lo_p10_mv": 700, "headroom_mpq_lo_p10_mv": 160,
        "headroom_least_mv": 120,
    }, abs=0.01)
    assert list(figures)[-1] == "headroom_least_mv"
    assert limiting["headroom_mn1_hi_p10_mv"] == "X1"
    assert limiting["headroom_mp3_lo_p10_mv"] == "X3"
    assert limiting["headroom_least_mv"] == "X4 (headroom_mpq_lo_n10_mv)"


def test_a_unit_in_reverse_has_no_headroom():
    text = LOG.read_text().replace("        vds                   0.9\n", "        vds                  -0.2\n", 1)
    figures, limiting = headroom(readings(text), matched_case(), STATES)
    assert figures["headroom_mpq_hi_n10_mv"] == pytest.approx(-500, abs=0.01)
    assert limiting["headroom_mpq_hi_n10_mv"] == "X4"
    assert figures["headroom_least_mv"] == pytest.approx(-500, abs=0.01)


def test_the_worst_unit_counts_in_either_order():
    measured = readings(LOG.read_text())
    forward = matched_case()
    backward = {name: list(reversed(units)) for name, units in forward.items()}
    for matched in (forward, backward):
        figures, limiting = headroom(measured, matched, STATES)
        assert figures["headroom_mpq_hi_n10_mv"] == pytest.approx(600, abs=0.01)
        assert limiting["headroom_mpq_hi_n10_mv"] == "X4"
        assert figures["headroom_mpq_hi_p10_mv"] == pytest.approx(500, abs=0.01)
        assert limiting["headroom_mpq_hi_p10_mv"] == "X5"


def test_the_least_is_found_in_either_order():
    measured = readings(LOG.read_text())
    matched = matched_case()
    for states in (STATES, dict(reversed(list(STATES.items())))):
        figures, _ = headroom(measured, matched, states)
        assert figures["headroom_least_mv"] == pytest.approx(120, abs=0.01)
    figures, limiting = headroom(measured, matched, {"hi": ("mpq", "mn1")})
    assert figures["headroom_least_mv"] == pytest.approx(150, abs=0.01)
    assert limiting["headroom_least_mv"] == "X1 (headroom_mn1_hi_p10_mv)"


def test_a_missing_probe_or_condition_fails():
    measured = readings(LOG.read_text())
    matched = matched_case()
    matched["mpq"] = [*matched["mpq"], Unit("X9", "pfet", 1)]
    with pytest.raises(MeasureError, match="no probe m.xdut.x9"):
        headroom(measured, matched, STATES)
    del measured["lo_p10"]
    with pytest.raises(MeasureError, match="no condition lo_p10"):
        headroom(measured, matched_case(), STATES)
    with pytest.raises(MeasureError, match="mp3 was not matched"):
        headroom(readings(LOG.read_text()), {"mn1": matched_case()["mn1"], "mpq": matched_case()["mpq"]}, STATES)


def test_garbled_logs_fail():
    text = LOG.read_text()
    with pytest.raises(MeasureError, match="not vds and vdsat"):
        readings(text.replace("      vdsat                   0.4\n", "", 1))
    with pytest.raises(MeasureError, match="unreadable line"):
        readings(text.replace("0.65", "0.6 5", 1))
    with pytest.raises(MeasureError, match="unreadable line"):
        readings(text.replace("0.65", "garbage", 1))
    with pytest.raises(MeasureError, match="repeated"):
        readings(text.replace("condition hi_p10", "condition hi_n10"))
    with pytest.raises(MeasureError, match="no condition"):
        readings("Circuit: conveyor headroom\n")
    with pytest.raises(MeasureError, match="before any condition"):
        readings("probe m.xdut.x0.msky130_fd_pr__nfet_g5v0d10v5\n        vds 0.6\n      vdsat 0.4\n")


# the command

def test_the_deck_gets_its_probes_and_absolute_includes(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.include fixture.sp\n.control\nop\n.endc\n.end\n")
    text = wrapped(deck, "/h.spice", "/n.spice", ["m.xdut.x0.a", "m.xdut.x1.b"])
    assert text.splitlines() == ["title line", ".include /h.spice", ".include /n.spice",
                                 f".include {tmp_path / 'fixture.sp'}", ".control",
                                 "set probes = ( m.xdut.x0.a m.xdut.x1.b )", "op", ".endc", ".end"]
    deck.write_text("title line\nop\n.end\n")
    with pytest.raises(MeasureError, match="no control block"):
        wrapped(deck, "/h.spice", "/n.spice", [])


def fake_ngspice(folder, log, code=0):
    binary = folder / "bin"
    binary.mkdir()
    script = binary / "ngspice"
    script.write_text(f"#!/bin/sh\ncat '{log}'\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return f"{binary}{os.pathsep}{os.environ['PATH']}"


def run_main(tmp_path, monkeypatch, log=LOG, code=0, netlist=EXTRACTED):
    monkeypatch.setattr(headroom_module, "STATE_DEVICES", STATES)
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, log, code))
    work = tmp_path / "run"
    work.mkdir()
    return main(["--folder", str(work), "--header", "/h.spice", "--netlist", str(netlist),
                 "--schematic", str(SCHEMATIC)]), work


def test_the_command_prints_its_figures(tmp_path, monkeypatch, capsys):
    code, work = run_main(tmp_path, monkeypatch)
    printed = capsys.readouterr().out.splitlines()
    assert code == 0
    assert "headroom_mn1_hi_p10_mv = 150" in printed
    assert printed[-1] == "headroom_least_mv = 120"
    assert "set probes = ( m.xdut.x0.msky130_fd_pr__nfet_g5v0d10v5" in (work / "headroom.sp").read_text()
    assert "headroom_least_mv 120.00 X4 (headroom_mpq_lo_n10_mv)" in (work / "headroom.txt").read_text()


def test_a_failed_simulation_fails_the_command(tmp_path, monkeypatch, capsys):
    code, _ = run_main(tmp_path, monkeypatch, code=1)
    assert code == 1
    assert "the headroom run failed" in capsys.readouterr().err


def test_an_error_in_the_log_fails_the_command(tmp_path, monkeypatch):
    log = tmp_path / "error.log"
    log.write_text(LOG.read_text() + "Error: no such device or model name m.xdut.x4\n")
    code, _ = run_main(tmp_path, monkeypatch, log=log)
    assert code == 1


def test_an_unmatched_device_fails_before_simulating(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "extracted.spice"
    netlist.write_text(EXTRACTED.read_text().replace("X3 nd nd VDDA VDDA", "X3 nd nd nd VDDA"))
    code, work = run_main(tmp_path, monkeypatch, netlist=netlist)
    assert code == 1
    assert "mp3 is drawn 60 um wide" in capsys.readouterr().err
    assert not (work / "headroom.sp").exists()


def test_the_command_needs_its_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert main([]) == 2
