import pytest

from measure import MeasureError
from scripts.plot_bias import bias_errors, sweep
from scripts.plot_loops import bode, worst_case
from tables import integrator_margin, loop_table, write


def bias_run(folder, commands, plus, minus):
    """sweep.txt of a bias run: a ramp at +10 uA, the return, and a ramp at -10 uA, with E - Ecmd in volts."""
    folder.mkdir()
    columns = {name: [] for name in ("ecmd", "bias", "iwe", "re_pin", "ce_pin", "supply", "pass")}
    for number, errors, current in ((1, plus, 10e-6), (0, [0.0], 0.0), (2, minus, -10e-6)):
        points = commands if number else commands[-1:]
        for command, error in zip(points, errors):
            for name, value in zip(columns, (command, command + error, current, 0.5, 0.49, 3.0, number)):
                columns[name].append(value)
    write(folder / "sweep.txt", columns)
    return folder


def stab_run(folder, poor):
    """Two loop gain tables, the poor one with a 52 degree margin, and the bench's case lines."""
    folder.mkdir()
    for number in (1, 2):
        loop_table(folder / f"case{number}", unity=1e5, second_pole=1e5 if number == poor else 1e7)
    (folder / "run.log").write_text("case 1: we_hi 1, cell current 10u\ncase 2: we_hi 0, cell current -10u\ncases = 2\n")
    return folder


def test_bias_error_is_in_millivolts_with_its_sign():
    commands, errors = bias_errors({"ecmd": [2.2, 2.25], "bias": [2.205, 2.2475], "iwe": [1e-5, 1e-5]})
    assert commands == [2.2, 2.25]
    assert errors == pytest.approx([5.0, -2.5])


def test_a_sweep_stops_past_twice_the_tolerance(tmp_path):
    commands = [2.1, 2.15, 2.2, 2.25, 2.3, 2.35]
    run = bias_run(tmp_path / "run", commands, [0.001, 0.002, 0.004, 0.014, 0.03, 0.3], [0.0, -0.001, -0.003, -0.005, -0.025, -0.2])
    curves, held = sweep(run)
    assert held == pytest.approx(2.2 + 0.05 * 0.6)
    assert curves["+10 uA"][0] == pytest.approx([2.1, 2.15, 2.2, 2.25, 2.3])
    assert curves["-10 uA"][1] == pytest.approx([0.0, -1.0, -3.0, -5.0, -25.0])


def test_a_missing_sweep_fails(tmp_path):
    run = bias_run(tmp_path / "run", [2.1, 2.15], [0.0, 0.02], [0.0, 0.02])
    (run / "sweep.txt").unlink()
    with pytest.raises(MeasureError):
        sweep(run)


def test_a_sweep_with_one_ramp_fails(tmp_path):
    run = bias_run(tmp_path / "run", [2.1, 2.15], [0.0, 0.02], [0.0, 0.02])
    write(run / "sweep.txt", {"ecmd": [2.1, 2.15], "bias": [2.1, 2.13], "iwe": [1e-5, 1e-5], "re_pin": [0.5, 0.5],
                              "ce_pin": [0.5, 0.5], "supply": [3.0, 3.0], "pass": [1, 1]})
    with pytest.raises(MeasureError):
        sweep(run)


def test_bode_of_an_integrator():
    magnitude, phase = bode([0.0, 0.0], [-10.0, -0.1])
    assert magnitude == pytest.approx([20.0, -20.0])
    assert phase == pytest.approx([-90.0, -90.0])


def test_bode_phase_stays_continuous_past_minus_180():
    _, phase = bode([-1.0, -1.0], [-0.1, 0.1])
    assert phase[1] == pytest.approx(phase[0] - 11.42, abs=0.05)
    assert phase[1] < -180


@pytest.mark.parametrize("poor", [1, 2])
def test_the_case_of_least_margin_is_named_in_either_order(tmp_path, poor):
    path, name, margin, crossover = worst_case(stab_run(tmp_path / "run", poor))
    assert path.name == f"case{poor}"
    assert name.startswith(f"we_hi {2 - poor}")
    assert margin == pytest.approx(integrator_margin(1e5, 1e5)[0], abs=0.3)


def test_an_unnamed_case_fails(tmp_path):
    run = stab_run(tmp_path / "run", 2)
    (run / "run.log").write_text("case 1: we_hi 1, cell current 10u\n")
    with pytest.raises(MeasureError):
        worst_case(run)


def test_a_garbled_loop_table_fails(tmp_path):
    run = stab_run(tmp_path / "run", 2)
    (run / "case1").write_text("frequency tr ti\n1.0 2.0 x\n")
    with pytest.raises(MeasureError):
        worst_case(run)


def test_a_run_without_tables_fails(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    (run / "run.log").write_text("case 1: we_hi 1\n")
    with pytest.raises(MeasureError):
        worst_case(run)
