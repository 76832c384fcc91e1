import pytest

from measure import MeasureError
from measure.waves import first_rise, read_table, rising_edges, window_mean
from tables import clock, grid, write


def test_window_mean_of_a_ramp(tmp_path):
    time = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 2.0, 4.0, 6.0]
    assert window_mean(time, values, 0.5, 2.5) == pytest.approx(3.0)


def test_window_outside_the_run_fails():
    with pytest.raises(MeasureError):
        window_mean([0.0, 1.0], [0.0, 1.0], 0.5, 2.0)


def test_rising_edges_of_a_clock_and_not_its_falling_ones():
    time = grid(4e-6)
    edges = rising_edges(time, clock(time), 0.9)
    assert len(edges) == 4
    assert edges[0] == pytest.approx(0.5e-6 + 5e-9, abs=1e-9)
    assert edges[1] - edges[0] == pytest.approx(1e-6, abs=1e-9)


def test_first_rise_after_a_moment():
    time = grid(4e-6)
    assert first_rise(time, clock(time), 0.9, 1e-6) == pytest.approx(1.5e-6 + 5e-9, abs=1e-9)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.txt")


def test_a_garbled_table_fails():
    from pathlib import Path
    with pytest.raises(MeasureError):
        read_table(Path(__file__).parent / "cases" / "garbled_table.txt")


def test_a_short_row_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("time out\n0 1\n1\n")
    with pytest.raises(MeasureError):
        read_table(path)


def test_an_empty_table_fails(tmp_path):
    path = write(tmp_path / "empty.txt", {"time": [], "out": []})
    with pytest.raises(MeasureError):
        read_table(path)
