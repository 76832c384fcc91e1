import pytest

from measure import MeasureError
from measure.loop import main, phase_margin, worst
from measure.waves import column, read_table
from tables import integrator_margin, loop_table


def margin_of(path):
    table = read_table(path)
    return phase_margin(column(table, "frequency"), column(table, "tr"), column(table, "ti"))


def test_margin_of_an_integrator_with_a_pole_at_its_unity_frequency(tmp_path):
    # x (1 + x) = 1 for x = (f / f0)^2, so the crossover is 0.786 f0 and the margin 51.8 degrees
    margin, crossover = margin_of(loop_table(tmp_path / "loop.txt", unity=1e5, second_pole=1e5))
    expected_margin, expected_crossover = integrator_margin(1e5, 1e5)
    assert expected_margin == pytest.approx(51.83, abs=0.05)
    assert margin == pytest.approx(expected_margin, abs=0.3)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)


def test_margin_of_a_wide_loop(tmp_path):
    margin, crossover = margin_of(loop_table(tmp_path / "loop.txt", unity=1e5, second_pole=1e7))
    assert margin == pytest.approx(integrator_margin(1e5, 1e7)[0], abs=0.3)
    assert crossover == pytest.approx(1e5, rel=0.01)


def test_an_integrating_loop_is_accepted(tmp_path):
    margin, _ = margin_of(loop_table(tmp_path / "loop.txt", unity=1e5, second_pole=1e7, first_pole=1e-3))
    assert margin == pytest.approx(89.4, abs=0.3)


def test_positive_feedback_fails(tmp_path):
    with pytest.raises(MeasureError):
        margin_of(loop_table(tmp_path / "loop.txt", gain_sign=-1.0))


@pytest.mark.parametrize("order", [0, 1])
def test_worst_case_in_either_order(order):
    cases = {"narrow": (40.0, 2e6), "wide": (70.0, 1e5)}
    if order:
        cases = dict(reversed(list(cases.items())))
    assert worst(cases) == ("narrow", (40.0, 2e6))


def test_the_command_line_picks_the_worst_table(tmp_path, capsys):
    good = loop_table(tmp_path / "case1", unity=1e5, second_pole=1e7)
    poor = loop_table(tmp_path / "case2", unity=1e5, second_pole=1e5)
    main([str(good), str(poor)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["pm_deg"]) == pytest.approx(51.83, abs=0.3)
    assert int(printed["cases"]) == 2


def test_a_missing_case_fails(tmp_path):
    with pytest.raises(MeasureError):
        main([str(tmp_path / "case1")])


def test_columns_of_unequal_length_fail():
    with pytest.raises(MeasureError):
        phase_margin([1.0, 2.0], [1.0], [0.0, 0.0])
