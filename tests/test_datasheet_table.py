import json

import pytest

from scripts.datasheet_table import END, START, TableError, main, read_values, table, worst

ROWS = [
    {"name": "residual", "figure": "cal.residual_na", "max": 100, "unit": "nA", "about": "offset", "samples": 10},
    {"name": "margin", "figure": "stab.pm_deg", "min": 45, "unit": "deg", "about": "phase margin"},
    {"name": "ratio", "figure": "model.ratio", "min": 0.9, "max": 1.1, "about": "noise ratio"},
    {"name": "iq", "figure": "iq.iq_ua", "max": 800, "unit": "uA", "about": "current", "corners": ["tt"], "at": {"vdd": 3.3}},
]

VALUES = """row,where,value,unit,netlist
residual,tt sample 1,20,nA,schematic
residual,tt sample 2,35,nA,schematic
residual,ss_cold sample 1,50,nA,schematic
residual,ff_hot sample 1,7,nA,schematic
margin,tt,60,deg,schematic
margin,ss_cold,70,deg,schematic
margin,ff_hot,52,deg,schematic
ratio,tt,1.0,,schematic
ratio,ss_cold,0.95,,schematic
ratio,ff_hot,1.08,,schematic
iq,tt vdd=3.3,267,uA,schematic
"""


@pytest.fixture
def values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    return read_values(path)


def test_values_are_grouped_by_corner(values):
    assert values["residual"]["tt"] == [20, 35]
    assert values["iq"] == {"tt": [267]}


@pytest.mark.parametrize("numbers", [[20, 35], [35, 20]])
def test_a_lone_max_shows_the_largest_in_either_order(numbers):
    assert worst(ROWS[0], numbers) == 35


@pytest.mark.parametrize("numbers", [[60, 52], [52, 60]])
def test_a_lone_min_shows_the_smallest_in_either_order(numbers):
    assert worst(ROWS[1], numbers) == 52


@pytest.mark.parametrize("numbers", [[0.95, 1.08], [1.08, 0.95]])
def test_a_band_shows_the_value_nearest_a_bound(numbers):
    assert worst(ROWS[2], numbers) == 1.08


def test_the_table_holds_each_corner_and_blanks_unrun_corners(values):
    text = table(ROWS, values, "CI run")
    residual = text.split("residual: offset")[1].split("* -")[0]
    assert "- 35" in residual and "- 50" in residual and "- 7" in residual
    assert "worst of 10 samples" in residual
    iq = text.split("iq: current")[1]
    assert "- 267" in iq and "vdd = 3.3" in iq and "not measured" not in iq


def test_a_row_without_values_says_not_measured(values):
    rows = ROWS + [{"name": "agree", "figure": "model.agree_pct_fs", "max": 1, "about": "model"}]
    assert table(rows, values, "CI run").count("not measured") == 3


def test_a_garbled_value_or_missing_column_fails(tmp_path):
    (tmp_path / "bad.csv").write_text("row,where,value\nresidual,tt,12 nA\n")
    with pytest.raises(TableError):
        read_values(tmp_path / "bad.csv")
    (tmp_path / "short.csv").write_text("row,value\nresidual,12\n")
    with pytest.raises(TableError):
        read_values(tmp_path / "short.csv")
    with pytest.raises(TableError):
        read_values(tmp_path / "absent.csv")


def test_main_replaces_only_the_generated_block(tmp_path):
    report = tmp_path / "run"
    (report / "spec").mkdir(parents=True)
    (report / "spec" / "values.csv").write_text(VALUES)
    (report / "report.json").write_text(json.dumps({"verdict": "OPEN"}))
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "margin"\nfigure = "stab.pm_deg"\nmin = 45\nunit = "deg"\nabout = "phase margin"\n')
    sheet = tmp_path / "sheet.rst"
    sheet.write_text(f"Title\n\n{START}\nold\n{END}\n\nafter\n")
    assert main([str(report), "--config", str(config), "--run", "CI run", "--datasheet", str(sheet)]) == 0
    text = sheet.read_text()
    assert "\nold\n" not in text and "- 52" in text and text.endswith("after\n") and "CI run, SIGNOFF OPEN" in text
    (report / "report.json").write_text("{}")
    assert main([str(report), "--config", str(config), "--run", "CI run", "--datasheet", str(sheet)]) == 1
