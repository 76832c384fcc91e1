import json
import shutil
from pathlib import Path

import pytest

from scripts.datasheet_table import (END, START, TableError, main, read_configuration, read_values, run_label, table,
                                     worst)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
REPORT = json.loads((CASES / "report.json").read_text())


def list_tables(text):
    """{title: [[cell, ...], ...]} of every list-table in a block."""
    tables, rows = {}, None
    for line in text.splitlines():
        if line.startswith(".. list-table::"):
            rows = tables.setdefault(line.partition("::")[2].strip(), [])
        elif line.startswith("   * -"):
            rows.append([line[6:].strip()])
        elif line.startswith("     -"):
            rows[-1].append(line[6:].strip())
    return tables


def characteristics(text):
    tables = list_tables(text)
    header, *rows = next(rows for title, rows in tables.items() if title != "Corners")
    return header, {row[0].split(":")[0]: dict(zip(header, row)) for row in rows}


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)


@pytest.fixture
def configuration():
    return read_configuration(CASES / "sheet.toml")


@pytest.fixture
def values():
    return read_values(CASES / "values.csv")


@pytest.fixture
def sheet(configuration, values):
    return table(configuration, values, "CI run")


# values

def test_values_are_grouped_by_corner_with_their_netlist(values):
    assert values["residual"].corners["tt"] == [20.5, 35.5]
    assert values["residual"].netlists == {"schematic"}
    assert values["iq"].corners == {"tt": [267]}
    assert values["offset_sigma"].corners == {"tt": [0.875]}
    assert values["headroom"].netlists == {"configured"}


@pytest.mark.parametrize("text", [
    "row,where,value,unit,netlist\nmargin,tt,60 deg,deg,schematic\n",
    "row,where,value,unit,netlist\nmargin,tt,nan,deg,schematic\n",
    "row,where,value,unit,netlist\nmargin,tt,60,deg,\n",
    "row,where,value,unit,netlist\nmargin,tt,60,deg,netgen\n",
    "row,where,value,unit,netlist\nmargin,,60,deg,schematic\n",
    "row,where,value,unit,netlist\nmargin,tt,60\n",
    "row,where,value,unit,netlist\nmargin,tt,60,deg,schematic,extra\n",
    "row,value,netlist\nmargin,60,schematic\n",
    "",
])
def test_garbled_values_fail(tmp_path, text):
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(TableError):
        read_values(tmp_path / "values.csv")


def test_absent_values_fail(tmp_path):
    with pytest.raises(TableError):
        read_values(tmp_path / "values.csv")


def test_values_without_a_netlist_column_fail():
    with pytest.raises(TableError, match="netlist"):
        read_values(CASES / "no_netlist.csv")


# worst of a corner

ROWS = {
    "upper": {"name": "upper", "max": 100},
    "lower": {"name": "lower", "min": 45},
    "band": {"name": "band", "min": 0.9, "max": 1.1},
}


@pytest.mark.parametrize("kind, numbers, expected", [
    ("upper", [20.5, 35.5], 35.5), ("upper", [35.5, 20.5], 35.5),
    ("lower", [60.5, 52.5], 52.5), ("lower", [52.5, 60.5], 52.5),
    ("band", [1.02, 0.93], 0.93), ("band", [0.93, 1.02], 0.93),
    ("band", [0.95, 1.08], 1.08), ("band", [1.08, 0.95], 1.08),
    ("upper", [120.0, 80.0], 120.0), ("lower", [50.0, 30.0], 30.0),
])
def test_the_worst_is_nearest_to_failing_in_either_order(kind, numbers, expected):
    assert worst(ROWS[kind], numbers) == expected


def test_a_row_with_no_limit_has_no_worst():
    with pytest.raises(TableError):
        worst({"name": "free", "stretch": True}, [1.0, 2.0])


def test_the_table_shows_each_corners_worst(sheet):
    _, rows = characteristics(sheet)
    assert [rows["residual"][corner] for corner in ("tt", "ss_cold", "ff_cold", "ff_hot")] == ["35.5", "50.5", "", "8.5"]
    assert [rows["margin"][corner] for corner in ("tt", "ss_cold", "ff_cold", "ff_hot")] == ["55.5", "70.5", "48.5", "52.5"]
    assert [rows["noise"][corner] for corner in ("tt", "ss_cold", "ff_cold", "ff_hot")] == ["0.93", "0.95", "1.08", "0.96"]
    assert rows["iq"]["tt"] == "267" and rows["iq"]["Limit"] == "≤ 800 uA"
    assert rows["noise"]["Limit"] == "≥ 0.9, ≤ 1.1"


def test_the_table_does_not_depend_on_the_order_of_the_values(tmp_path, configuration, sheet):
    header, *lines = (CASES / "values.csv").read_text().splitlines()
    (tmp_path / "values.csv").write_text("\n".join([header, *reversed(lines)]) + "\n")
    assert table(configuration, read_values(tmp_path / "values.csv"), "CI run") == sheet


# corners

def test_corners_come_from_the_configuration_in_its_order(sheet):
    header, _ = characteristics(sheet)
    assert header == ["Parameter", "Conditions", "Limit", "tt", "ss_cold", "ff_cold", "ff_hot", "Source"]
    corners = list_tables(sheet)["Corners"]
    assert corners[1:] == [
        ["tt", "tt", "3 V", "27 C", "typical", "vddd = 1.8"],
        ["ss_cold", "ss", "3 V", "0 C", "res high, cap high", ""],
        ["ff_cold", "ff", "3 V", "0 C", "res low, cap low", ""],
        ["ff_hot", "ff", "3 V", "70 C", "res low, cap low", ""],
    ]


def test_another_order_of_corners_reorders_the_columns(tmp_path, values):
    limits = (CASES / "limits.toml").read_text()
    blocks = limits.split("[[corner]]")
    shuffled = blocks[0] + "".join("[[corner]]" + blocks[index] for index in (4, 2, 1, 3))
    (tmp_path / "limits.toml").write_text(shuffled)
    (tmp_path / "sheet.toml").write_text((CASES / "sheet.toml").read_text().replace(
        "tests/cases/datasheet/limits.toml", str(tmp_path / "limits.toml")))
    header, rows = characteristics(table(read_configuration(tmp_path / "sheet.toml"), values, "CI run"))
    assert header[3:7] == ["ff_hot", "ss_cold", "tt", "ff_cold"]
    assert [rows["margin"][corner] for corner in header[3:7]] == ["52.5", "70.5", "55.5", "48.5"]


def test_unrun_corners_are_blank_and_missing_values_say_so(sheet):
    _, rows = characteristics(sheet)
    assert [rows["offset_sigma"][corner] for corner in ("tt", "ss_cold", "ff_cold", "ff_hot")] == ["0.875", "", "", ""]
    assert [rows["logic_bench"][corner] for corner in ("tt", "ss_cold", "ff_cold", "ff_hot")] == ["0", "", "", ""]
    assert [rows["drift"][corner] for corner in ("tt", "ss_cold", "ff_cold", "ff_hot")] == ["not measured"] * 4


def test_values_at_an_unconfigured_corner_fail(tmp_path, configuration):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nmargin,sf_hot,60,deg,schematic\n")
    with pytest.raises(TableError, match="sf_hot"):
        table(configuration, read_values(tmp_path / "values.csv"), "CI run")


def test_values_of_an_unconfigured_row_fail(tmp_path, configuration):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\ngain,tt,60,dB,schematic\n")
    with pytest.raises(TableError, match="gain"):
        table(configuration, read_values(tmp_path / "values.csv"), "CI run")


def test_a_configuration_without_corners_fails(tmp_path):
    (tmp_path / "bare.toml").write_text('[[spec]]\nname = "margin"\nfigure = "stab_tia.pm_deg"\nmin = 45\n')
    with pytest.raises(TableError, match="corner"):
        read_configuration(tmp_path / "bare.toml")


# conditions

def test_conditions_are_only_those_configured(sheet):
    _, rows = characteristics(sheet)
    assert rows["iq"]["Conditions"] == "vdd = 3.3"
    assert rows["residual"]["Conditions"] == "worst of 10 samples"
    assert rows["offset_sigma"]["Conditions"] == "sigma of 30 samples"
    assert rows["margin"]["Conditions"] == ""
    assert rows["margin"]["Parameter"] == "margin: worst phase margin of the TIA loop"
    assert "nominal" not in sheet


# sources

def test_the_source_follows_the_netlist_and_the_bench(sheet):
    _, rows = characteristics(sheet)
    assert rows["margin"]["Source"] == "transistors, schematic"
    assert rows["headroom"]["Source"] == "transistors, extracted"
    assert rows["noise"]["Source"] == "model bench on transistors, schematic"
    assert rows["logic_bench"]["Source"] == "RTL in Icarus"
    assert rows["drift"]["Source"] == ""


@pytest.mark.parametrize("netlist, expected", [
    ("configured", "transistors, extracted"), ("layout", "transistors, extracted"), ("schematic", "transistors, schematic"),
])
def test_every_netlist_signoff_writes_has_its_words(tmp_path, configuration, netlist, expected):
    (tmp_path / "values.csv").write_text(f"row,where,value,unit,netlist\nheadroom,tt,1.75,mV,{netlist}\n")
    _, rows = characteristics(table(configuration, read_values(tmp_path / "values.csv"), "CI run"))
    assert rows["headroom"]["Source"] == expected


def test_a_row_from_two_netlists_fails(configuration):
    with pytest.raises(TableError, match="margin"):
        table(configuration, read_values(CASES / "two_netlists.csv"), "CI run")


def test_a_command_bench_without_a_label_fails(tmp_path, values):
    text = (CASES / "sheet.toml").read_text().replace('name = "logic"', 'name = "logic_new"')
    (tmp_path / "sheet.toml").write_text(text.replace("tests/cases/datasheet/limits.toml",
                                                       str(CASES / "limits.toml")))
    with pytest.raises(TableError, match="logic"):
        table(read_configuration(tmp_path / "sheet.toml"), values, "CI run")


def test_configured_netlists_with_cells_of_given_netlists_fail(tmp_path, values):
    text = (CASES / "sheet.toml").read_text() + 'netlist = "build/{corner}/conveyor.sp"\n'
    (tmp_path / "sheet.toml").write_text(text)
    with pytest.raises(TableError, match="headroom"):
        table(read_configuration(tmp_path / "sheet.toml"), values, "CI run")


# run label

def test_the_label_names_the_report_it_read(configuration):
    assert run_label(REPORT, configuration) == "Sign-off report of sheet (signoff 1.6c), SIGNOFF OPEN"
    assert run_label(REPORT | {"release": True}, configuration, "CI run of 2026-12-23, commit 97553f3") == \
        "CI run of 2026-12-23, commit 97553f3, sign-off report of sheet (signoff 1.6c, --release), SIGNOFF OPEN"


@pytest.mark.parametrize("change", [
    {"verdict": None}, {"version": None}, {"name": None}, {"not_run": None}, {"checks": None},
    {"name": "conveyor"}, {"not_run": ["spec", "faults"]}, {"checks": {"lock": {}}},
])
def test_a_report_that_is_incomplete_or_of_another_run_fails(configuration, change):
    report = {key: value for key, value in (REPORT | change).items() if value is not None}
    with pytest.raises(TableError):
        run_label(report, configuration)


def test_a_name_with_vars_matches_its_filled_in_run(tmp_path):
    (tmp_path / "named.toml").write_text(f'include = "{CASES / "limits.toml"}"\nname = "sheet-$variant"\n')
    configuration = read_configuration(tmp_path / "named.toml")
    assert "sheet-dense" in run_label(REPORT | {"name": "sheet-dense"}, configuration)
    with pytest.raises(TableError):
        run_label(REPORT, configuration)


# whole command

@pytest.fixture
def run_folder(tmp_path):
    folder = tmp_path / "sheet"
    (folder / "spec").mkdir(parents=True)
    shutil.copy(CASES / "values.csv", folder / "spec" / "values.csv")
    shutil.copy(CASES / "report.json", folder / "report.json")
    document = tmp_path / "datasheet.rst"
    document.write_text(f"Title\n\n{START}\nold\n{END}\n\nafter\n")
    return folder, document


def test_main_replaces_only_the_generated_block(run_folder):
    folder, document = run_folder
    arguments = [str(folder), "--config", str(CASES / "sheet.toml"), "--datasheet", str(document)]
    assert main(arguments + ["--run", "CI run of 2026-12-23"]) == 0
    text = document.read_text()
    assert text.startswith("Title\n\n" + START) and text.endswith(END + "\n\nafter\n") and "\nold\n" not in text
    assert "CI run of 2026-12-23, sign-off report of sheet (signoff 1.6c), SIGNOFF OPEN" in text
    _, rows = characteristics(text)
    assert rows["margin"]["ff_cold"] == "48.5"


@pytest.mark.parametrize("damage", [
    lambda folder: (folder / "report.json").write_text("{}"),
    lambda folder: (folder / "report.json").write_text("[1, 2]"),
    lambda folder: (folder / "report.json").write_text('{"verdict": '),
    lambda folder: (folder / "report.json").unlink(),
    lambda folder: (folder / "spec" / "values.csv").unlink(),
    lambda folder: shutil.copy(CASES / "two_netlists.csv", folder / "spec" / "values.csv"),
    lambda folder: shutil.copy(CASES / "no_netlist.csv", folder / "spec" / "values.csv"),
])
def test_main_fails_and_keeps_the_datasheet_on_bad_input(run_folder, damage):
    folder, document = run_folder
    before = document.read_text()
    damage(folder)
    assert main([str(folder), "--config", str(CASES / "sheet.toml"), "--datasheet", str(document)]) == 1
    assert document.read_text() == before
