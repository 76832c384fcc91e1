import pytest

from measure import MeasureError
from measure.overload import judge, main, read_cases

STEP = 0.1e-6
SPAN = 60e-6


def table(flag=(), ce_rail=(), x_limit=(), out_rail=(), supply=1.8, span=SPAN):
    """Waves sampled every 0.1 us, each signal high (at VDDD) over the given (start, end) spans in us."""
    count = round(span / STEP) + 1
    time = [index * STEP for index in range(count)]

    def wave(spans):
        return [supply if any(start * 1e-6 <= moment < end * 1e-6 for start, end in spans) else 0.0
                for moment in time]

    return {"time": time, "flag": wave(flag), "supply": [supply] * count, "iwe": [0.0] * count,
            "ce_rail": wave(ce_rail), "x_limit": wave(x_limit), "out_rail": wave(out_rail)}


INSIDE = ("inside", "quiet", 0e-6, 5e-6, "-")
OUTSIDE = ("outside", "rail", 20e-6, 30e-6, "ce_rail")


def test_a_clear_window_and_a_prompt_flag():
    false_flags, missed_flags, _, worst, _ = judge(table(flag=[(26, 35)], ce_rail=[(21, 30)]), [INSIDE, OUTSIDE])
    assert (false_flags, missed_flags) == (0, 0)
    assert worst == pytest.approx(6e-6, abs=0.15e-6)


def test_the_flag_inside_the_window_is_false():
    false_flags, missed_flags, _, _, lines = judge(table(flag=[(2, 9)]), [INSIDE, ("outside", "late", 40e-6, 50e-6, "x_limit")])
    assert (false_flags, missed_flags) == (1, 1)
    assert "FALSE" in lines[0]


def test_a_detector_set_after_the_settling_is_false_without_the_flag():
    false_flags, _, _, _, lines = judge(table(x_limit=[(3, 5)], flag=[(26, 35)]), [INSIDE, OUTSIDE])
    assert false_flags == 1
    assert "x_limit" in lines[0]


def test_a_detector_glitch_at_the_step_is_not_false():
    false_flags, _, _, _, _ = judge(table(out_rail=[(0, 0.5)], flag=[(26, 35)]), [INSIDE, OUTSIDE])
    assert false_flags == 0


def test_a_flag_that_the_next_case_raises_late_is_not_charged_to_the_window():
    cases = [("inside", "before", 14e-6, 20e-6, "-"), OUTSIDE]
    false_flags, missed_flags, _, _, _ = judge(table(flag=[(25, 35)]), cases)
    assert (false_flags, missed_flags) == (0, 0)


def test_a_flag_later_than_ten_microseconds_is_missed():
    _, missed_flags, _, worst, lines = judge(table(flag=[(31, 40)]), [INSIDE, OUTSIDE])
    assert missed_flags == 1
    assert worst is None
    assert "MISSED" in lines[1]


def test_a_flag_already_set_at_the_start_does_not_count():
    _, missed_flags, _, _, lines = judge(table(flag=[(19, 35)]), [INSIDE, OUTSIDE])
    assert missed_flags == 1
    assert "still set" in lines[1]


def test_a_level_below_half_of_vddd_is_not_a_flag():
    waves = table()
    waves["flag"] = [0.8 if 21e-6 <= moment < 40e-6 else 0.0 for moment in waves["time"]]
    _, missed_flags, _, _, _ = judge(waves, [INSIDE, OUTSIDE])
    assert missed_flags == 1


@pytest.mark.parametrize("flags", [[(23, 30), (47, 55)], [(27, 30), (43, 55)]])
def test_the_longest_delay_is_reported_in_either_order(flags):
    cases = [INSIDE, OUTSIDE, ("outside", "other", 40e-6, 50e-6, "out_rail")]
    _, missed_flags, _, worst, _ = judge(table(flag=flags), cases)
    assert missed_flags == 0
    assert worst == pytest.approx(7e-6, abs=0.15e-6)


def test_an_outside_case_whose_own_detector_stays_clear_is_silent():
    cases = [INSIDE, OUTSIDE, ("outside", "other", 40e-6, 50e-6, "x_limit")]
    waves = table(flag=[(26, 35), (46, 55)], ce_rail=[(21, 30)], out_rail=[(41, 50)])
    false_flags, missed_flags, silent, _, lines = judge(waves, cases)
    assert (false_flags, missed_flags, silent) == (0, 0, 1)
    assert "x_limit silent" in lines[2]
    assert "silent" not in lines[1]


def test_a_dead_supply_fails():
    with pytest.raises(MeasureError):
        judge(table(supply=0.0), [INSIDE, OUTSIDE])


def test_a_case_beyond_the_run_fails():
    with pytest.raises(MeasureError):
        judge(table(span=25e-6), [INSIDE, OUTSIDE])


def test_a_missing_column_fails():
    waves = table()
    del waves["x_limit"]
    with pytest.raises(MeasureError):
        judge(waves, [INSIDE, OUTSIDE])


def write(tmp_path, text):
    path = tmp_path / "cases.txt"
    path.write_text(text)
    return path


def test_cases_are_read_in_microseconds(tmp_path):
    cases = read_cases(write(tmp_path, "inside a 1 4 -\noutside b 5 15 out_rail\n"))
    assert cases == [("inside", "a", pytest.approx(1e-6), pytest.approx(4e-6), "-"),
                     ("outside", "b", pytest.approx(5e-6), pytest.approx(15e-6), "out_rail")]


@pytest.mark.parametrize("text", [
    "inside a 1 -\noutside b 5 15 ce_rail\n",
    "inside a 1 4 -\nbeyond b 5 15 ce_rail\n",
    "inside a one 4 -\noutside b 5 15 ce_rail\n",
    "inside a 4 1 -\noutside b 5 15 ce_rail\n",
    "inside a 1 4 -\ninside b 5 15 -\n",
    "inside a 1 4 -\noutside a 5 15 ce_rail\n",
    "inside a 1 4 -\noutside b 5 15 -\n",
    "inside a 1 4 x_limit\noutside b 5 15 ce_rail\n",
    "inside a 1 4 -\noutside b 5 15 drive\n",
])
def test_a_garbled_case_table_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        read_cases(write(tmp_path, text))


def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        main([str(tmp_path / "overload.txt"), str(write(tmp_path, "inside a 1 4 -\noutside b 5 15 ce_rail\n"))])
    with pytest.raises(MeasureError):
        read_cases(tmp_path / "none.txt")


def test_the_figures_are_printed(tmp_path, capsys):
    waves = table(flag=[(26, 35)], ce_rail=[(22, 30)])
    names = list(waves)
    rows = zip(*(waves[name] for name in names))
    (tmp_path / "overload.txt").write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9g}" for value in row) for row in rows))
    main([str(tmp_path / "overload.txt"), str(write(tmp_path, "inside a 0 5 -\noutside b 20 30 ce_rail\n"))])
    printed = capsys.readouterr().out.splitlines()
    assert "false_flags = 0" in printed
    assert "missed_flags = 0" in printed
    assert "silent_detectors = 0" in printed
    assert "flag_delay_us = 6.00" in printed
