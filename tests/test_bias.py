import pytest

from measure import MeasureError
from measure.bias import main, reach, window_end
from measure.waves import read_table as read
from tables import write

SUPPLY = 3.0


def ramp(start, stop, step=0.001):
    count = int(round((stop - start) / step)) + 1
    return [start + index * step for index in range(count)]


def stuck(commands, end):
    """The bias follows the command up to end, then stays there."""
    rising = commands[-1] > commands[0]
    return [min(command, end) if rising else max(command, end) for command in commands]


def sweep_table(path, end_plus, end_minus, high=True, current_plus=10e-6, current_minus=-10e-6, swap=False):
    """Two ramps of a sweep run and the return between them, as the bias deck writes them."""
    level = 2.7 if high else 1.4
    commands = ramp(2.15, 2.80) if high else ramp(-1.15, -1.80, -0.001)
    columns = {name: [] for name in ("time", "ecmd", "bias", "iwe", "re_pin", "ce_pin", "supply", "pass")}
    passes = [(1, end_plus, current_plus), (2, end_minus, current_minus)]
    if swap:
        passes = [(1, end_minus, current_minus), (2, end_plus, current_plus)]
    for number, end, current in passes:
        if number == 2:
            for column, value in zip(columns, (0, commands[-1], commands[-1], 0.0, 0.0, 0.0, SUPPLY, 0)):
                columns[column].append(value)
        for command, bias in zip(commands, stuck(commands, end)):
            re = level - bias
            columns["time"].append(len(columns["time"]) * 1e-5)
            columns["ecmd"].append(command)
            columns["bias"].append(bias)
            columns["iwe"].append(current)
            columns["re_pin"].append(re)
            columns["ce_pin"].append(re - 1e3 * current)
            columns["supply"].append(SUPPLY)
            columns["pass"].append(number)
    return write(path, columns)


def test_reach_is_where_the_error_leaves_ten_millivolts():
    commands = ramp(2.15, 2.80)
    errors = [bias - command for bias, command in zip(stuck(commands, 2.68), commands)]
    command, _, _ = reach(commands, errors)
    assert command == pytest.approx(2.69, abs=1e-5)


def test_reach_on_a_falling_ramp():
    commands = ramp(-1.15, -1.80, -0.001)
    errors = [bias - command for bias, command in zip(stuck(commands, -1.57), commands)]
    command, _, _ = reach(commands, errors)
    assert command == pytest.approx(-1.58, abs=1e-5)


def test_reach_interpolates_between_points():
    command, fraction, index = reach([2.0, 2.1, 2.2], [0.0, 0.005, 0.025])
    assert (command, fraction, index) == pytest.approx((2.125, 0.25, 1))


def test_negative_errors_count_as_misses():
    assert reach([2.0, 2.1, 2.2], [0.0, -0.005, -0.025])[0] == pytest.approx(2.125)


def test_a_ramp_that_misses_from_the_start_or_never_fails():
    with pytest.raises(MeasureError):
        reach([2.0, 2.1, 2.2], [0.02, 0.03, 0.04])
    with pytest.raises(MeasureError):
        reach([2.0, 2.1, 2.2], [0.0, 0.001, 0.002])


def test_a_ramp_that_turns_back_fails():
    with pytest.raises(MeasureError):
        reach([1.5, 1.6, 1.55], [0.0, 0.0, 0.02])


@pytest.mark.parametrize("swap", [False, True])
def test_the_ramp_that_misses_first_sets_the_reach_in_either_order(tmp_path, swap):
    worst, ends = window_end(read(sweep_table(tmp_path / "sweep.txt", 2.70, 2.67, swap=swap)))
    assert worst["reach"] == pytest.approx(2.68, abs=1e-5)
    assert worst["current"] == pytest.approx(-10e-6)
    assert sorted(end["reach"] for end in ends) == pytest.approx([2.68, 2.71], abs=1e-5)


@pytest.mark.parametrize("swap", [False, True])
def test_the_low_state_reach_is_the_higher_command_in_either_order(tmp_path, swap):
    worst, _ = window_end(read(sweep_table(tmp_path / "sweep.txt", -1.60, -1.56, high=False, swap=swap)))
    assert worst["reach"] == pytest.approx(-1.57, abs=1e-5)


@pytest.mark.parametrize("swap", [False, True])
def test_a_ramp_that_holds_to_its_end_leaves_the_reach_to_the_other(tmp_path, swap):
    worst, ends = window_end(read(sweep_table(tmp_path / "sweep.txt", 3.0, 2.67, swap=swap)))
    assert worst["reach"] == pytest.approx(2.68, abs=1e-5)
    assert sorted(end["held"] for end in ends) == [False, True]


def test_two_ramps_that_hold_to_their_end_fail(tmp_path):
    with pytest.raises(MeasureError):
        window_end(read(sweep_table(tmp_path / "sweep.txt", 3.0, 2.95)))


def test_re_is_measured_from_vss_in_the_high_state_and_from_vdda_in_the_low_state(tmp_path):
    # the bias is stuck at the end, so RE sits at level - end
    high, _ = window_end(read(sweep_table(tmp_path / "high.txt", 2.68, 2.69)))
    assert high["re_rail"] == pytest.approx(0.02, abs=1e-6)
    assert high["ce_rail"] == pytest.approx(0.01, abs=1e-6)
    low, _ = window_end(read(sweep_table(tmp_path / "low.txt", -1.58, -1.55, high=False)))
    assert low["re_rail"] == pytest.approx(SUPPLY - 2.95, abs=1e-6)
    assert low["ce_rail"] == pytest.approx(SUPPLY - 2.95 - 0.01, abs=1e-6)


def test_a_current_off_full_scale_fails(tmp_path):
    with pytest.raises(MeasureError):
        window_end(read(sweep_table(tmp_path / "sweep.txt", 2.68, 2.69, current_minus=-9.5e-6)))


def test_two_ramps_at_one_current_fail(tmp_path):
    with pytest.raises(MeasureError):
        window_end(read(sweep_table(tmp_path / "sweep.txt", 2.68, 2.69, current_minus=10e-6)))


def test_a_missing_pass_fails(tmp_path):
    table = read(sweep_table(tmp_path / "sweep.txt", 2.68, 2.69))
    table["pass"] = [1.0 if mark == 1 else 0.0 for mark in table["pass"]]
    with pytest.raises(MeasureError):
        window_end(table)


def test_the_command_line_prints_reach_rail_distances_and_currents(tmp_path, capsys):
    main([str(sweep_table(tmp_path / "sweep.txt", 2.68, 2.70))])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["reach_v"]) == pytest.approx(2.69, abs=1e-4)
    assert float(printed["re_rail_mv"]) == pytest.approx(20.0, abs=0.01)
    assert float(printed["iwe0_ua"]) == pytest.approx(10.0)
    assert float(printed["iwe1_ua"]) == pytest.approx(-10.0)
    assert float(printed["reach1_v"]) == pytest.approx(2.71, abs=1e-4)


def test_a_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        main([str(tmp_path / "sweep.txt")])
    path = sweep_table(tmp_path / "bad.txt", 2.68, 2.69)
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace(lines[5].split()[2], "nan")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        main([str(path)])
