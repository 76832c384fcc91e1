import pytest

from measure import MeasureError
from scripts.plot_bias import bias_errors, sweep
from scripts.plot_loops import bode, worst_case
from tables import integrator_margin, loop_table, write


def bias_run(folder, commands, plus, minus):
    """plus.txt and minus.txt of a bias sweep, with E - Ecmd in volts at each command."""
    folder.mkdir()
    for name, errors in (("plus.txt", plus), ("minus.txt", minus)):
        write(folder / name, {"ecmd": commands, "bias": [c + e for c, e in zip(commands, errors)],
                              "iwe": [1e-5] * len(commands)})
    return folder


def stab_run(folder, poor):
    """Two loop gain tables, the poor one with a 52 degree margin, and the bench's case lines."""
    folder.mkdir()
    for number in (1, 2):
        loop_table(folder / f"case{number}", unity=1e5, second_pole=1e5 if number == poor else 1e7)
    (folder / "run.log").write_text("case 1: we_hi 1, cell current 10u\ncase 2: we_hi 0, cell current -10u\n")
    return folder


def test_bias_error_is_in_millivolts_with_its_sign():
    commands, errors = bias_errors({"ecmd": [2.2, 2.25], "bias": [2.205, 2.2475], "iwe": [1e-5, 1e-5]})
    assert commands == [2.2, 2.25]
    assert errors == pytest.approx([5.0, -2.5])


def test_a_sweep_stops_after_its_first_miss(tmp_path):
    commands = [2.1, 2.15, 2.2, 2.25, 2.3]
    run = bias_run(tmp_path / "run", commands, [0.001, 0.002, 0.004, 0.02, 0.3], [0.0, -0.001, -0.003, -0.005, -0.2])
    curves, held = sweep(run)
    assert held == pytest.approx(2.2)
    assert curves["+10 uA"][0] == pytest.approx([2.1, 2.15, 2.2, 2.25])
    assert curves["-10 uA"][1] == pytest.approx([0.0, -1.0, -3.0, -5.0])


def test_a_missing_sweep_fails(tmp_path):
    run = bias_run(tmp_path / "run", [2.1, 2.15], [0.0, 0.0], [0.0, 0.0])
    (run / "minus.txt").unlink()
    with pytest.raises(MeasureError):
        sweep(run)


def test_sweeps_of_different_commands_fail(tmp_path):
    run = bias_run(tmp_path / "run", [2.1, 2.15], [0.0, 0.0], [0.0, 0.0])
    write(run / "minus.txt", {"ecmd": [2.1, 2.2], "bias": [2.1, 2.2], "iwe": [-1e-5, -1e-5]})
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
