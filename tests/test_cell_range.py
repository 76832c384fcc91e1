import pytest

from measure import MeasureError
from scripts.cell_range import judge, least_margin, main, needed_ce, read_cases
from tables import integrator_margin, loop_table, write

FIELDS = ("case", "we_hi", "rsol", "ru", "command", "iset", "ecmd", "error_mv", "re", "ce", "iwe", "vdda")


def case(**changes):
    values = dict(case=1, we_hi=1, rsol=1e3, ru=100, command=1.5, iset=10e-6, ecmd=1.2, error_mv=0.1,
                  re=1.5, ce=1.49, iwe=10e-6, vdda=3.0, margin=80.0, crossover=2e4)
    values.update(changes)
    return values


def run_folder(folder, rows, poor_case=None, reported=None):
    """A bench run of the given cases, each with a loop gain table; poor_case gets a 52 degree loop."""
    folder.mkdir(exist_ok=True)
    write(folder / "cases.txt", {name: [float(row[name]) for row in rows] for name in FIELDS})
    for row in rows:
        number = int(row["case"])
        loop_table(folder / f"case{number}", unity=1e5, second_pole=1e5 if number == poor_case else 1e7)
    (folder / "run.log").write_text(f"cases = {len(rows) if reported is None else reported}\n")
    return folder


def test_ce_moves_below_re_when_the_cell_sinks_current_out_of_the_we():
    assert needed_ce(0.5, 10e-6, 100e3) == pytest.approx(-0.5)
    assert needed_ce(1.5, -10e-6, 10e6) == pytest.approx(101.5)


def test_a_case_within_every_bound_holds():
    held, note = judge(case())
    assert held
    assert note == "80 / 1.49"


@pytest.mark.parametrize("changes, words", [
    (dict(error_mv=-10.5), "bias off by -10 mV"),
    (dict(margin=44.0), "margin 44 deg"),
    (dict(margin=None), "margin not read"),
    (dict(rsol=1e6, command=0.5, ce=0.01, error_mv=-480), "CE needs -9.50 V"),
    (dict(iwe=9.5e-6), "unsolved"),
])
def test_a_case_out_of_bounds_fails(changes, words):
    held, note = judge(case(**changes))
    assert not held
    assert words in note


@pytest.mark.parametrize("order", [0, 1])
def test_least_margin_in_either_order_skips_failed_cases(order):
    cases = [case(case=1, margin=70.0), case(case=2, margin=50.0), case(case=3, margin=30.0, error_mv=25.0)]
    if order:
        cases.reverse()
    assert least_margin(cases)["case"] == 2


def test_margins_come_from_the_loop_tables(tmp_path):
    rows = [case(case=1), case(case=2, iset=0.0, iwe=0.0, ce=1.5)]
    cases = read_cases(run_folder(tmp_path / "run", rows, poor_case=2))
    assert cases[1]["margin"] == pytest.approx(integrator_margin(1e5, 1e5)[0], abs=0.3)
    assert cases[0]["margin"] > 85


def test_the_command_line_writes_the_table(tmp_path, capsys):
    rows = [case(case=number, iset=current, iwe=current, ce=1.5 - current * 1e3)
            for number, current in enumerate((-10e-6, 0.0, 10e-6), start=1)]
    rows.append(case(case=4, ru=10e6, iset=0.0, iwe=0.0, ce=1.5))
    table = tmp_path / "range.rst"
    main([str(run_folder(tmp_path / "run", rows, poor_case=3)), "--table", str(table)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["pm_min_deg"]) == pytest.approx(51.83, abs=0.3)
    assert int(printed["held_cases"]) == 4
    text = table.read_text()
    assert "not carried" in text
    assert "52 / 1.49" in text


def test_a_missing_carried_case_fails(tmp_path):
    rows = [case(case=1, iset=0.0, iwe=0.0), case(case=2)]
    with pytest.raises(MeasureError):
        main([str(run_folder(tmp_path / "run", rows)), "--table", str(tmp_path / "range.rst")])


def test_a_missing_loop_table_fails(tmp_path):
    folder = run_folder(tmp_path / "run", [case()])
    (folder / "case1").unlink()
    with pytest.raises(MeasureError):
        read_cases(folder)


def test_a_run_that_stopped_early_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_cases(run_folder(tmp_path / "run", [case()], reported=2))


def test_a_garbled_case_list_fails(tmp_path):
    folder = run_folder(tmp_path / "run", [case()])
    (folder / "cases.txt").write_text("case we_hi rsol\n1 1 1k\n")
    with pytest.raises(MeasureError):
        read_cases(folder)
