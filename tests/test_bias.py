import pytest

from measure import MeasureError
from measure.bias import main, reach
from tables import write


def sweep(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return [round(start + index * step, 6) for index in range(count)]


def errors_until(commands, limit, rising=True):
    """No error inside the limit, 20 mV beyond it."""
    return [0.002 if (command <= limit if rising else command >= limit) else 0.020 for command in commands]


def test_reach_upward_is_the_last_command_held():
    commands = sweep(1.5, 2.6, 0.01)
    index = reach(commands, [errors_until(commands, 2.3)])
    assert commands[index] == pytest.approx(2.3)


def test_reach_downward():
    commands = sweep(-0.5, -1.4, -0.01)
    index = reach(commands, [errors_until(commands, -1.25, rising=False)])
    assert commands[index] == pytest.approx(-1.25)


@pytest.mark.parametrize("order", [0, 1])
def test_the_worse_current_decides_in_either_order(order):
    commands = sweep(1.5, 2.6, 0.01)
    cases = [errors_until(commands, 2.25), errors_until(commands, 2.40)]
    if order:
        cases.reverse()
    assert commands[reach(commands, cases)] == pytest.approx(2.25)


def test_negative_errors_count_as_misses():
    commands = sweep(1.5, 2.6, 0.01)
    errors = [-value for value in errors_until(commands, 2.2)]
    assert commands[reach(commands, [errors])] == pytest.approx(2.2)


def test_a_sweep_that_misses_from_the_start_fails():
    commands = sweep(1.5, 2.6, 0.01)
    with pytest.raises(MeasureError):
        reach(commands, [[0.02] * len(commands)])


def test_a_sweep_that_turns_back_fails():
    with pytest.raises(MeasureError):
        reach([1.5, 1.6, 1.55], [[0, 0, 0]])


def test_the_command_line_prints_reach_and_currents(tmp_path, capsys):
    commands = sweep(1.5, 2.6, 0.01)
    plus = write(tmp_path / "plus.txt", {"v-sweep": commands, "ecmd": commands,
                                         "bias": [c + e for c, e in zip(commands, errors_until(commands, 2.31))], "iwe": [10e-6] * len(commands)})
    minus = write(tmp_path / "minus.txt", {"v-sweep": commands, "ecmd": commands,
                                           "bias": [c - e for c, e in zip(commands, errors_until(commands, 2.28))], "iwe": [-10e-6] * len(commands)})
    main([str(plus), str(minus)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["reach_v"]) == pytest.approx(2.28)
    assert float(printed["iwe0_ua"]) == pytest.approx(10.0)
    assert float(printed["iwe1_ua"]) == pytest.approx(-10.0)


def test_a_missing_sweep_fails(tmp_path):
    with pytest.raises(MeasureError):
        main([str(tmp_path / "plus.txt")])
