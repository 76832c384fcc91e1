import pytest

from measure import MeasureError
from measure.readout import calibration, main, precharge, search_codes, system
from measure.waves import read_table
from tables import calibration_table, precharge_table, system_table


@pytest.fixture(scope="module")
def cal(tmp_path_factory):
    return read_table(calibration_table(tmp_path_factory.mktemp("cal") / "cal.txt"))


def test_calibration_cycles_codes_and_transimpedance(cal):
    figures = calibration(cal)
    assert figures["cycles"] == 36
    assert figures["rt_hi_kohm"] == pytest.approx(100, rel=1e-3)
    assert figures["rt_lo_kohm"] == pytest.approx(100, rel=1e-3)
    assert figures["code_hi"] == 21
    assert figures["code_lo"] == 39


def test_residuals_are_magnitudes_of_each_state(cal):
    figures = calibration(cal)
    assert figures["residual_hi_na"] == pytest.approx(50, abs=0.5)
    assert figures["residual_lo_na"] == pytest.approx(30, abs=0.5)
    assert figures["before_hi_na"] == pytest.approx(50, abs=0.5)
    assert figures["before_lo_na"] == pytest.approx(-30, abs=0.5)


def test_a_gain_of_half_is_seen(tmp_path):
    figures = calibration(read_table(calibration_table(tmp_path / "cal.txt", rt=50e3)))
    assert figures["rt_hi_kohm"] == pytest.approx(50, rel=1e-3)
    assert figures["residual_hi_na"] == pytest.approx(50, abs=0.5)


def test_a_late_calibration_counts_its_cycles(tmp_path):
    assert calibration(read_table(calibration_table(tmp_path / "cal.txt", done_edge=41)))["cycles"] == 41


@pytest.mark.parametrize("offsets", [(0.004, 0.012), (0.012, 0.004)])
def test_x_error_is_the_worse_state_in_either_order(tmp_path, offsets):
    table = read_table(calibration_table(tmp_path / "cal.txt", x_offset_hi=offsets[0], x_offset_lo=offsets[1]))
    assert calibration(table)["x_error_mv"] == pytest.approx(12, abs=0.1)


@pytest.mark.parametrize("until, error", [(0.1e-6, 15), (-0.1e-6, 0)])
def test_x_error_is_read_at_the_comparator_sample(tmp_path, until, error):
    table = read_table(calibration_table(tmp_path / "cal.txt", x_late=0.015, x_late_until=until))
    assert calibration(table)["x_error_mv"] == pytest.approx(error, abs=0.1)


def test_search_codes_in_search_order(cal):
    assert search_codes(cal) == [("lo", 39), ("hi", 21)]


@pytest.mark.parametrize("order", [0, 1])
def test_precharge_takes_the_larger_code_shift_in_either_order(tmp_path, order):
    later = [("lo", 39, 22), ("hi", 24, 36)]
    if order:
        later.reverse()
    table = read_table(precharge_table(tmp_path / "precharge.txt", [("hi", 21, 39), *later]))
    figures = precharge(table)
    assert figures["code_hi"] == 21
    assert figures["code_lo"] == 39
    assert figures["code_shift_lsb"] == 3
    assert figures["rail_margin_v"] == pytest.approx(1.0, abs=1e-6)


def test_precharge_sees_a_dip_below_the_rail(tmp_path):
    table = read_table(precharge_table(tmp_path / "precharge.txt", [("hi", 21, 39), ("lo", 39, 21)], rail_dip=1.3))
    assert precharge(table)["rail_margin_v"] == pytest.approx(-0.3, abs=1e-3)


def test_precharge_needs_a_second_release(tmp_path):
    table = read_table(precharge_table(tmp_path / "precharge.txt", [("hi", 21, 39)]))
    with pytest.raises(MeasureError):
        precharge(table)


def test_precharge_needs_a_supply_column(tmp_path):
    table = read_table(precharge_table(tmp_path / "precharge.txt", [("hi", 21, 39), ("lo", 39, 21)]))
    del table["vdda"]
    with pytest.raises(MeasureError):
        precharge(table)


def test_system_error_against_the_expected_current(tmp_path):
    figures = system(read_table(system_table(tmp_path / "system.txt", error_hi=0.1e-6, error_lo=-0.05e-6)))
    assert figures["rt_kohm"] == pytest.approx(100, rel=1e-3)
    assert figures["read_hi_ua"] == pytest.approx(3.9, abs=1e-3)
    assert figures["read_lo_ua"] == pytest.approx(3.75, abs=1e-3)
    assert figures["err_pct_fs"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("errors", [(0.3e-6, -0.1e-6), (-0.1e-6, 0.3e-6)])
def test_system_error_is_the_worse_state_in_either_order(tmp_path, errors):
    figures = system(read_table(system_table(tmp_path / "system.txt", error_hi=errors[0], error_lo=errors[1])))
    assert figures["err_pct_fs"] == pytest.approx(3.0, abs=0.01)


def test_system_gain_is_taken_from_the_known_current(tmp_path):
    figures = system(read_table(system_table(tmp_path / "system.txt", rt=200e3)))
    assert figures["rt_kohm"] == pytest.approx(200, rel=1e-3)
    assert figures["err_pct_fs"] == pytest.approx(0.0, abs=0.01)


def test_missing_columns_fail(tmp_path, cal):
    table = dict(cal)
    del table["iinj"]
    with pytest.raises(MeasureError):
        calibration(table)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        main(["system", str(tmp_path / "system.txt")])
