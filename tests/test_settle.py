import math

import pytest

from measure import MeasureError
from measure.readout import SYNC_EDGES, settled_level, settling
from measure.waves import read_table
from tables import clock, grid, step, write

RELEASE = 5e-6
TAU = 0.25e-6
VREF = 1.5


def edge(number):
    """The rising clock edge after the reset release, as the measure finds it (half of VDDD on a 10 ns edge)."""
    return 0.5e-6 + 1e-6 * (number + 5) + 5e-9


def decision_edge(decision):
    """Decisions 1 to 6 end at clock counts 4 to 14, decisions 7 to 12 at counts 20 to 30."""
    count = 4 + 2 * (decision - 1) if decision <= 6 else 20 + 2 * (decision - 7)
    return edge(SYNC_EDGES + count)


def settling_table(path, steps, tau=TAU, drift=0.0):
    """OUT moves by steps[decision] volts on the edge that sets the trial of that decision, then settles with tau.

    The trial of a decision is set on the decision edge before it. drift adds a ramp in volts per second.
    """
    time = grid(40e-6, 10e-9)
    changes = [(decision_edge(decision) - 2e-6, size) for decision, size in steps.items()]
    out = []
    for moment in time:
        value = VREF + drift * moment
        for start, size in changes:
            if moment > start:
                value += size * (1 - math.exp(-(moment - start) / tau))
        out.append(value)
    columns = {"time": time, "clk": clock(time), "rst": step(time, RELEASE, 0, 1.8), "out": out, "vref": [VREF] * len(time)}
    return read_table(write(path, columns))


def left_at_sample(size, tau=TAU):
    """What is left of a step at the reading before the register edge, the 20 ns window ending 30 ns before it."""
    start, stop = 1e-6 - 50e-9, 1e-6 - 30e-9
    return size * tau * (math.exp(-start / tau) - math.exp(-stop / tau)) / (stop - start)


def test_the_distance_is_what_is_left_of_the_step_at_the_register_edge(tmp_path):
    figures = settling(settling_table(tmp_path / "cal.txt", {3: 0.020}))
    assert figures["settle_mv"] == pytest.approx(left_at_sample(0.020) * 1e3, rel=0.02)
    assert figures["settle_decision"] == 3
    assert figures["settle_turning"] == 0


def test_a_settled_out_gives_zero(tmp_path):
    figures = settling(settling_table(tmp_path / "cal.txt", {2: 0.020}, tau=10e-9))
    assert figures["settle_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("order", [0, 1])
def test_the_worst_decision_of_either_search_in_either_order(tmp_path, order):
    sizes = (0.016, 0.032) if order else (0.032, 0.016)
    figures = settling(settling_table(tmp_path / "cal.txt", {2: sizes[0], 9: sizes[1]}))
    assert figures["settle_mv"] == pytest.approx(left_at_sample(0.032) * 1e3, rel=0.02)
    assert figures["settle_decision"] == (9 if order else 2)


def test_a_falling_step_counts_like_a_rising_one(tmp_path):
    figures = settling(settling_table(tmp_path / "cal.txt", {12: -0.020}))
    assert figures["settle_mv"] == pytest.approx(left_at_sample(0.020) * 1e3, rel=0.02)
    assert figures["settle_decision"] == 12


def test_extrapolation_of_a_geometric_tail():
    assert settled_level([1.0, 0.5, 0.25]) == (pytest.approx(0.0), True)
    assert settled_level([-1.0, -0.5, -0.25]) == (pytest.approx(0.0), True)
    assert settled_level([2.0, 2.0 + 5e-6, 2.0]) == (2.0, True)


@pytest.mark.parametrize("readings", [[1.0, 1.2, 1.1], [1.0, 1.1, 1.2], [1.0, 1.1, 1.3], [1.0, 1.0, 1.1]])
def test_a_tail_that_turns_or_does_not_shrink_keeps_its_last_reading(readings):
    assert settled_level(readings) == (readings[2], False)


def test_out_still_drifting_is_read_against_its_level_at_the_decision_edge(tmp_path):
    figures = settling(settling_table(tmp_path / "cal.txt", {3: 0.020}, tau=10e-9, drift=200.0))
    assert figures["settle_mv"] == pytest.approx(200.0 * 0.98e-6 * 1e3, rel=0.02)
    assert figures["settle_turning"] == 12


def test_a_short_run_or_a_missing_column_fails(tmp_path):
    table = settling_table(tmp_path / "cal.txt", {3: 0.020})
    short = {name: values[:2500] for name, values in table.items()}
    with pytest.raises(MeasureError):
        settling(short)
    del table["out"]
    with pytest.raises(MeasureError):
        settling(table)
