import cmath
import math

import pytest

from measure import MeasureError
from measure.loop import loop_gain, main, margins, middlebrook, read_run, table_margins, worst, wrapped
from measure.waves import read_table
from tables import FREQUENCIES, injection_table, integrator, integrator_margin, loop_table, write


def poles(gain, *corners, zeros=()):
    """gain times a pole at each corner frequency and a zero at each of zeros."""
    def loop(f):
        value = complex(gain)
        for corner in corners:
            value /= complex(1, f / corner)
        for corner in zeros:
            value *= complex(1, f / corner)
        return value
    return loop


def reference_crossings(loop, frequency=FREQUENCIES):
    """(frequency, margin) at each |T| = 1, by bisection on the function itself."""
    found = []
    for low, high in zip(frequency, frequency[1:]):
        if (abs(loop(low)) > 1) == (abs(loop(high)) > 1):
            continue
        above_first = abs(loop(low)) > 1
        for _ in range(100):
            middle = math.sqrt(low * high)
            if (abs(loop(middle)) > 1) == above_first:
                low = middle
            else:
                high = middle
        found.append((low, 180 - abs(math.degrees(cmath.phase(loop(low))))))
    return found


def stab_run(folder, tables, lines=None, count=None):
    """A bench run folder with one table for each (number, loop) and the deck's case lines."""
    folder.mkdir()
    for number, loop in tables:
        injection_table(folder / f"case{number}", loop)
    if lines is None:
        lines = [f"case {number}: we_hi {number % 2}, cell current 0" for number, _ in tables]
    lines.append(f"cases = {len(tables) if count is None else count}")
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return folder


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


# double injection

@pytest.mark.parametrize("loop, ratio", [(80, 0.25), (complex(3, -4), complex(0, 20)), (complex(-0.2, 0.1), 1e-3)])
def test_middlebrook_recovers_the_loop_gain(loop, ratio):
    tv = loop * (1 + ratio) + ratio
    ti = loop * (1 + 1 / ratio) + 1 / ratio
    assert middlebrook(tv, ti) == pytest.approx(loop, rel=1e-9)


def test_middlebrook_of_a_known_stage():
    # gain -100 into 1k driving 4k: T = 80, r = 0.25, Tv = 100.25, Ti = 404
    assert middlebrook(100.25, 404) == pytest.approx(80)
    assert middlebrook(404, 100.25) == pytest.approx(80)


def test_a_swapped_injection_sign_does_not_pass_as_the_loop():
    assert middlebrook(-100.25, 404) != pytest.approx(80, rel=0.1)


def test_the_table_gives_the_loop_gain_back(tmp_path):
    loop = integrator(1e5, 1e5)
    frequency, gain = loop_gain(read_table(injection_table(tmp_path / "case1", loop)))
    assert frequency == pytest.approx(FREQUENCIES)
    # the table's 9 digits leave T to cancellation once |T| is far below 1/|r|
    for f, value in zip(frequency, gain):
        if abs(loop(f)) > 1e-3:
            assert value == pytest.approx(loop(f), rel=1e-5)


@pytest.mark.parametrize("column", ["injected_v", "injected_i"])
def test_a_run_that_did_not_inject_fails(tmp_path, column):
    table = read_table(loop_table(tmp_path / "case1"))
    table[column] = [0.0] * len(table[column])
    with pytest.raises(MeasureError):
        loop_gain(table)


# margins

def test_margin_of_an_integrator_with_a_pole_at_its_unity_frequency(tmp_path):
    # x (1 + x) = 1 for x = (f / f0)^2, so the crossover is 0.786 f0 and the margin 51.8 degrees
    found = table_margins(loop_table(tmp_path / "case1", unity=1e5, second_pole=1e5))
    expected_margin, expected_crossover = integrator_margin(1e5, 1e5)
    assert expected_margin == pytest.approx(51.83, abs=0.05)
    assert found.pm_deg == pytest.approx(expected_margin, abs=0.3)
    assert found.crossover_hz == pytest.approx(expected_crossover, rel=0.01)
    assert len(found.crossings) == 1


def test_an_integrating_loop_is_accepted(tmp_path):
    found = table_margins(loop_table(tmp_path / "case1", unity=1e5, second_pole=1e7, first_pole=1e-3))
    assert found.pm_deg == pytest.approx(89.4, abs=0.3)


def test_three_equal_poles_give_known_margins(tmp_path):
    # 2 / (1 + jx)^3: |T| = 1 at x = 0.766 (67.6 degrees), phase -180 at x = sqrt(3) where |T| = 1/4
    found = table_margins(injection_table(tmp_path / "case1", poles(2, 1e5, 1e5, 1e5)))
    assert found.pm_deg == pytest.approx(180 - 3 * math.degrees(math.atan(math.sqrt(2 ** (2 / 3) - 1))), abs=0.3)
    assert found.crossover_hz == pytest.approx(1e5 * math.sqrt(2 ** (2 / 3) - 1), rel=0.01)
    assert found.gm_db == pytest.approx(20 * math.log10(4), abs=0.05)
    assert found.phase_crossover_hz == pytest.approx(1e5 * math.sqrt(3), rel=0.01)
    assert not found.gm_bounded


def test_a_loop_whose_phase_stays_above_minus_180_bounds_its_gain_margin(tmp_path):
    found = table_margins(loop_table(tmp_path / "case1", unity=1e5, second_pole=1e7))
    assert found.gm_bounded
    assert found.gm_db == pytest.approx(-20 * math.log10(abs(integrator(1e5, 1e7)(1e9))), abs=0.01)


def test_the_voltage_ratio_alone_would_cross_again(tmp_path):
    # a capacitive load makes r grow with frequency: Tv alone comes back above 1, T does not
    loop = integrator(1e5, 1e7)
    path = injection_table(tmp_path / "case1", loop, ratio=lambda f: complex(0, f / 3e6))
    table = read_table(path)
    tv = [complex(a, b) for a, b in zip(table["tv_re"], table["tv_im"])]
    assert sum(1 for low, high in zip(tv, tv[1:]) if (abs(low) > 1) != (abs(high) > 1)) >= 2
    assert len(table_margins(path).crossings) == 1


def test_every_crossing_is_read_and_the_least_margin_kept(tmp_path):
    # two zeros at 500 kHz lift |T| back above 1 after its first crossing, four poles take it down again
    loop = poles(1e6, 0.1, 1e7, 1e7, 2e7, 2e7, zeros=(5e5, 5e5))
    expected = reference_crossings(loop)
    assert len(expected) == 3
    found = table_margins(injection_table(tmp_path / "case1", loop))
    assert len(found.crossings) == 3
    for (where, margin), (expected_where, expected_margin) in zip(found.crossings, expected):
        assert where == pytest.approx(expected_where, rel=0.02)
        assert margin == pytest.approx(expected_margin, abs=1.0)
    least = min(expected, key=lambda crossing: crossing[1])
    assert found.pm_deg == pytest.approx(least[1], abs=1.0)
    assert found.crossover_hz == pytest.approx(least[0], rel=0.02)
    assert found.crossover_hz > 1e7


@pytest.mark.parametrize("angle, expected", [(-190, 170), (190, -170), (-540, 180), (-180, 180), (45, 45)])
def test_wrapped_angles(angle, expected):
    assert wrapped(angle) == pytest.approx(expected)


# loops that must fail

def test_positive_feedback_fails(tmp_path):
    with pytest.raises(MeasureError, match="negative feedback"):
        table_margins(loop_table(tmp_path / "case1", gain_sign=-1.0))


def test_a_conditionally_stable_loop_fails(tmp_path):
    # three poles at 10 Hz take the phase past -180 while |T| is near 60 dB; two zeros at 1 kHz bring it back
    loop = poles(1e5, 10, 10, 10, 1e6, 1e6, zeros=(1e3, 1e3))
    assert abs(loop(1e7)) < 1
    with pytest.raises(MeasureError, match="conditionally stable"):
        table_margins(injection_table(tmp_path / "case1", loop))


@pytest.mark.parametrize("count", [4, 8])
def test_a_loop_whose_phase_wraps_before_its_crossover_fails(tmp_path, count):
    # 4 or 8 poles at 100 kHz under 60 dB: the phase is past -180, or past -540, where |T| falls through 1
    loop = poles(1e3, *[1e5] * count)
    with pytest.raises(MeasureError, match="-180"):
        table_margins(injection_table(tmp_path / "case1", loop))


def test_a_loop_below_1_from_the_start_fails(tmp_path):
    with pytest.raises(MeasureError, match="not above 1"):
        table_margins(injection_table(tmp_path / "case1", poles(0.5, 1e5)))


def test_a_loop_above_1_to_the_end_fails(tmp_path):
    with pytest.raises(MeasureError, match="still"):
        table_margins(injection_table(tmp_path / "case1", poles(1e12, 1)))


def test_unequal_columns_fail():
    with pytest.raises(MeasureError):
        margins([1.0, 2.0], [complex(10, 0)])


def test_falling_frequencies_fail():
    with pytest.raises(MeasureError):
        margins([2.0, 1.0], [complex(10, 0), complex(0.1, -0.1)])


# worst over cases

@pytest.mark.parametrize("order", [0, 1])
def test_worst_case_in_either_order(tmp_path, order):
    narrow = table_margins(loop_table(tmp_path / "narrow", unity=1e5, second_pole=1e5))
    wide = table_margins(loop_table(tmp_path / "wide", unity=1e5, second_pole=1e7))
    cases = {"narrow": narrow, "wide": wide}
    if order:
        cases = dict(reversed(list(cases.items())))
    assert worst(cases) == ("narrow", narrow)


@pytest.mark.parametrize("order", [0, 1])
def test_the_command_line_takes_each_margin_from_its_own_worst_case(tmp_path, capsys, order):
    # the integrator has the least phase margin, the three poles the least gain margin
    least_pm = integrator(1e5, 1e5)
    least_gm = poles(2, 1e5, 1e5, 1e5)
    run = stab_run(tmp_path / "run", [(1, least_pm), (2, least_gm)] if order == 0 else [(1, least_gm), (2, least_pm)])
    main([str(run)])
    figures = printed(capsys)
    assert float(figures["pm_deg"]) == pytest.approx(51.83, abs=0.3)
    assert float(figures["gm_db"]) == pytest.approx(12.04, abs=0.05)
    assert float(figures["crossover_hz"]) == pytest.approx(integrator_margin(1e5, 1e5)[1], rel=0.01)
    assert int(figures["cases"]) == 2


def test_the_command_line_fails_when_one_case_fails(tmp_path, capsys):
    run = stab_run(tmp_path / "run", [(1, integrator(1e5, 1e7)), (2, poles(1e3, *[1e5] * 4))])
    with pytest.raises(MeasureError, match="cases 2"):
        main([str(run)])
    assert "case 2 (we_hi 0, cell current 0): fails" in capsys.readouterr().out


def test_a_missing_table_fails(tmp_path):
    run = stab_run(tmp_path / "run", [(1, integrator()), (2, integrator())])
    (run / "case2").unlink()
    with pytest.raises(MeasureError):
        main([str(run)])


def test_a_garbled_table_fails(tmp_path):
    run = stab_run(tmp_path / "run", [(1, integrator())])
    write(run / "case1", {"frequency": [1.0, 2.0], "tv_re": [1.0, 2.0]})
    with pytest.raises(MeasureError):
        main([str(run)])
    (run / "case1").write_text("frequency tv_re tv_im ti_re ti_im injected_v injected_i\n1 2 3 x 5 1 1\n")
    with pytest.raises(MeasureError):
        main([str(run)])


def test_an_unnamed_table_fails(tmp_path):
    run = stab_run(tmp_path / "run", [(1, integrator()), (2, integrator())], lines=["case 1: we_hi 1"], count=1)
    with pytest.raises(MeasureError, match="unnamed"):
        read_run(run)


def test_a_run_that_stopped_early_fails(tmp_path):
    run = stab_run(tmp_path / "run", [(1, integrator())], count=2)
    with pytest.raises(MeasureError):
        read_run(run)


def test_a_run_without_its_log_fails(tmp_path):
    run = stab_run(tmp_path / "run", [(1, integrator())])
    (run / "run.log").unlink()
    with pytest.raises(MeasureError):
        main([str(run)])
