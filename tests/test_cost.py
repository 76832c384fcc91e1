import pytest

from measure import MeasureError
from measure.cost import cpu_seconds, main


def test_the_last_total_is_taken():
    text = "Total analysis time (seconds) = 0.5\nother\nTotal analysis time (seconds) = 12.25\n"
    assert cpu_seconds(text) == pytest.approx(12.25)


def test_a_log_without_a_total_fails():
    with pytest.raises(MeasureError):
        cpu_seconds("No. of Data Rows : 10\n")


def test_a_garbled_total_fails():
    with pytest.raises(MeasureError):
        cpu_seconds("Total analysis time (seconds) = 1.2.3\n")


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        main([str(tmp_path / "run.log")])
