from pathlib import Path

import pytest

from measure import MeasureError
from measure.flow import figures, main, route_violations, session_figures

CASES = Path(__file__).resolve().parent / "cases" / "flow"
DRC = (CASES / "route_drc.rpt").read_text()
SLOW = (CASES / "sta_slow.log").read_text()
FAST = (CASES / "sta_fast.log").read_text()


def test_each_router_entry_counts_once():
    assert route_violations(DRC) == 3


def test_an_empty_report_is_a_clean_route():
    assert route_violations("") == 0


def test_an_entry_without_a_box_fails():
    cut = "\n".join(line for line in DRC.splitlines() if "met2" not in line)
    with pytest.raises(MeasureError):
        route_violations(cut)


def test_a_stray_line_fails():
    with pytest.raises(MeasureError):
        route_violations(DRC + "[ERROR DRT-0001] something else\n")


def test_counts_add_and_each_slack_comes_from_its_corner():
    found = figures(DRC, SLOW, FAST)
    assert found["violations"] == 3 + 2 + 1
    assert found["setup_slack_ns"] == pytest.approx(1.25)
    assert found["hold_slack_ns"] == pytest.approx(0.2)


def test_swapped_sessions_give_the_other_slacks():
    found = figures(DRC, FAST, SLOW)
    assert found["setup_slack_ns"] == pytest.approx(3.5)
    assert found["hold_slack_ns"] == pytest.approx(0.8)


def test_a_negative_slack_keeps_its_sign():
    slow = SLOW.replace("figure setup_slack 1.2500", "figure setup_slack -0.2500")
    assert figures(DRC, slow, FAST)["setup_slack_ns"] == pytest.approx(-0.25)


def test_no_constrained_path_fails():
    slow = SLOW.replace("figure setup_slack 1.2500", "figure setup_slack 1000000043329398871556523614962693701632.0000")
    with pytest.raises(MeasureError):
        figures(DRC, slow, FAST)


def test_a_missing_figure_fails():
    fast = FAST.replace("figure hold_slack 0.2000\n", "")
    with pytest.raises(MeasureError):
        figures(DRC, SLOW, fast)


def test_a_garbled_figure_fails():
    with pytest.raises(MeasureError):
        session_figures("figure setup_slack 1.2.5\n")


def test_a_repeated_figure_fails():
    with pytest.raises(MeasureError):
        session_figures("figure hold_slack 0.2\nfigure hold_slack 0.3\n")


def test_a_fractional_count_fails():
    slow = SLOW.replace("figure antenna_nets 2", "figure antenna_nets 1.5")
    with pytest.raises(MeasureError):
        figures(DRC, slow, FAST)


def test_printed_figures(capsys):
    main(["--drc", str(CASES / "route_drc.rpt"), "--slow", str(CASES / "sta_slow.log"), "--fast", str(CASES / "sta_fast.log")])
    assert capsys.readouterr().out.splitlines() == ["violations = 6", "setup_slack_ns = 1.2500", "hold_slack_ns = 0.2000"]


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(MeasureError):
        main(["--drc", str(tmp_path / "5_route_drc.rpt"), "--slow", str(CASES / "sta_slow.log"), "--fast", str(CASES / "sta_fast.log")])
