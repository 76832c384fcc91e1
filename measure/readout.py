"""Calibration and whole-circuit figures from the transient benches' waveforms."""

import argparse

from . import MeasureError
from .waves import column, first_rise, read_table, rising_edges, window_mean

FULL_SCALE = 10e-6

# logic schedule, in clock edges after the reset release: two synchroniser edges, then the calibration count.
# the comparator is registered one edge ahead of each decision, so the analog is judged at that edge
SYNC_EDGES = 2
COMPARE_LEAD = 1
FIRST_DECISIONS = (4, 20)
LAST_DECISIONS = (14, 30)
RECONNECT = 31
SETTLE_FLOOR = 10e-6
SETTLE_READINGS = (0.62, 0.80, 0.98)
SETTLE_RATIO = 0.8


def pulses(time, current, threshold):
    """(on, off) times of each pulse of the injected current above the threshold."""
    found, start = [], None
    for moment, value in zip(time, current):
        if start is None and abs(value) > threshold:
            start = moment
        elif start is not None and abs(value) <= threshold:
            found.append((start, moment))
            start = None
    if start is not None:
        raise MeasureError("an injected pulse is still on at the end of the run")
    return found


def transimpedance(time, out, current, on, off):
    """Ohms, from OUT and the WE current just before a known pulse and late in it. OUT falls as the WE current rises."""
    before, during = (on - 6e-6, on - 1e-6), (on + 0.5 * (off - on), off - 0.5e-6)
    step = window_mean(time, current, *during) - window_mean(time, current, *before)
    if abs(step) < 1e-7:
        raise MeasureError(f"the known current step at {on * 1e6:.1f} us is only {step * 1e9:.1f} nA")
    return -(window_mean(time, out, *during) - window_mean(time, out, *before)) / step


def reading(time, out, vref, resistance, start, stop):
    """The current that the readout reports over a window."""
    return (window_mean(time, vref, start, stop) - window_mean(time, out, start, stop)) / resistance


def logic_threshold(table):
    """Half of VDDD, taken from the reset pin once it is released."""
    return 0.5 * max(column(table, "rst"))


def code(table, moment):
    threshold = logic_threshold(table)
    total = 0
    for bit in range(6):
        total |= (level(table, f"t{bit}", moment) > threshold) << bit
    return total


def level(table, name, moment):
    time = column(table, "time")
    return window_mean(time, column(table, name), moment - 20e-9, moment)


def state_at(table, moment):
    return "hi" if level(table, "hi", moment) > logic_threshold(table) else "lo"


def releases(table):
    """Times at which RST_N rises."""
    return rising_edges(column(table, "time"), column(table, "rst"), logic_threshold(table))


def search_edges(table, release=None):
    """Reset release, CAL_DONE, and the clock edges after the release (the first release unless one is given)."""
    time, threshold = column(table, "time"), logic_threshold(table)
    if release is None:
        release = first_rise(time, column(table, "rst"), threshold)
    done = first_rise(time, column(table, "done"), threshold, release)
    edges = rising_edges(time, column(table, "clk"), threshold, release)
    if len(edges) < SYNC_EDGES + RECONNECT + 1:
        raise MeasureError(f"only {len(edges)} clock edges after the reset release at {release * 1e6:.2f} us")
    return release, done, edges


def search_codes(table, release=None):
    """[(state, code)] of the first and the second search, read just before the edge that follows each last decision."""
    _, _, edges = search_edges(table, release)
    found = []
    for last in LAST_DECISIONS:
        moment = edges[SYNC_EDGES + last + 1] - 20e-9
        found.append((state_at(table, moment), code(table, moment)))
    return found


def settled_level(readings):
    """Where OUT settles, from three readings at equal spacing late in a trial, and whether the tail was extrapolated.

    A tail that shrinks in one direction by SETTLE_RATIO or faster is extrapolated as a geometric one (Aitken). A
    tail that turns or shrinks more slowly, as when the comparator kicks OUT near its threshold, cannot be
    extrapolated from one cycle, so the last reading stands in for the final level. Steps under SETTLE_FLOOR count
    as settled.
    """
    first, second = readings[1] - readings[0], readings[2] - readings[1]
    if abs(first) <= SETTLE_FLOOR and abs(second) <= SETTLE_FLOOR:
        return readings[2], True
    ratio = second / first if first else 0.0
    if not 0 < ratio <= SETTLE_RATIO:
        return readings[2], False
    return readings[2] + second * ratio / (1 - ratio), True


def settling(table):
    """OUT - VREF against the level it settles to with each trial code, at the edge that registers the comparator.

    The trial code stays until the decision edge one cycle later, so its final level is extrapolated from three
    readings late in that cycle, clear of the clock edges. Gives the worst distance over the decisions of both
    searches, that decision's number counted from 1, and how many trials left OUT turning or not settling.
    """
    time, threshold = column(table, "time"), logic_threshold(table)
    release = first_rise(time, column(table, "rst"), threshold)
    edges = rising_edges(time, column(table, "clk"), threshold, release)
    if len(edges) < SYNC_EDGES + LAST_DECISIONS[-1] + 1:
        raise MeasureError(f"only {len(edges)} clock edges after the reset release at {release * 1e6:.2f} us")
    difference = [out - vref for out, vref in zip(column(table, "out"), column(table, "vref"))]

    def reading(moment):
        return window_mean(time, difference, moment - 20e-9, moment)

    worst, where, number, turning = -1.0, 0, 0, 0
    for first, last in zip(FIRST_DECISIONS, LAST_DECISIONS):
        for decision in range(first, last + 1, 2):
            number += 1
            sample, decided = edges[SYNC_EDGES + decision - COMPARE_LEAD], edges[SYNC_EDGES + decision]
            late = [reading(sample - 30e-9 + fraction * (decided - sample)) for fraction in SETTLE_READINGS]
            final, extrapolated = settled_level(late)
            turning += not extrapolated
            distance = abs(reading(sample - 30e-9) - final)
            if distance > worst:
                worst, where = distance, number
    return {"settle_mv": worst * 1e3, "settle_decision": where, "settle_turning": turning}


def calibration(table):
    """Cycles, codes, offsets before and after the start-up search, and the X node during it."""
    time = column(table, "time")
    release, done, edges = search_edges(table)
    figures = {"cycles": len([edge for edge in edges if edge <= done])}

    out, vref, current = column(table, "out"), column(table, "vref"), column(table, "iwe")
    resistances = {}
    for on, off in pulses(time, column(table, "iinj"), 1e-7):
        state = state_at(table, on - 1e-6)
        if state in resistances:
            raise MeasureError(f"two known-current pulses in the {state} state")
        resistances[state] = resistance = transimpedance(time, out, current, on, off)
        read = reading(time, out, vref, resistance, on - 6e-6, on - 1e-6)
        figures[f"rt_{state}_kohm"] = resistance / 1e3
        figures[f"residual_{state}_na"] = abs(read - window_mean(time, current, on - 6e-6, on - 1e-6)) * 1e9
        figures[f"code_{state}"] = code(table, on - 3e-6)
    if set(resistances) != {"hi", "lo"}:
        raise MeasureError(f"known-current pulses found in {sorted(resistances) or 'no'} state, not in both")

    x_error, x_swing = 0.0, 0.0
    for first, last in zip(FIRST_DECISIONS, LAST_DECISIONS):
        sample = edges[SYNC_EDGES + first - COMPARE_LEAD] - 20e-9
        state = state_at(table, sample)
        figures[f"before_{state}_na"] = (level(table, "vref", sample) - level(table, "out", sample)) / resistances[state] * 1e9
        target = level(table, "vweh" if state == "hi" else "vwel", sample)
        x_error = max(x_error, abs(level(table, "x", sample) - target))
        start, stop = edges[SYNC_EDGES + last - COMPARE_LEAD - 1], edges[SYNC_EDGES + last - COMPARE_LEAD]
        inside = [value for moment, value in zip(time, column(table, "x")) if start <= moment <= stop]
        x_swing = max(x_swing, max(inside) - min(inside))
    reconnect = edges[SYNC_EDGES + RECONNECT] - 20e-9
    state = "vweh" if state_at(table, reconnect) == "hi" else "vwel"
    x_error = max(x_error, abs(level(table, "x", reconnect) - level(table, state, reconnect)))
    figures["x_error_mv"] = x_error * 1e3
    figures["x_swing_mv"] = x_swing * 1e3
    figures.update(settling(table))

    for name in ("re", "ce"):
        inside = [value for moment, value in zip(time, column(table, name)) if release <= moment <= done]
        figures[f"{name}_min_v"], figures[f"{name}_max_v"] = min(inside), max(inside)
    return figures


def system(table):
    """Error of the readout against the current the commanded bias drives, both states, in % of full scale."""
    time, out, vref = column(table, "time"), column(table, "out"), column(table, "vref")
    known = pulses(time, column(table, "iinj"), 1e-7)
    if len(known) != 1:
        raise MeasureError(f"{len(known)} known-current pulses, where the bench gives one in the high state")
    on, off = known[0]
    resistance = transimpedance(time, out, column(table, "iwe"), on, off)
    selected = column(table, "wesel")
    figures = {"rt_kohm": resistance / 1e3}
    errors, drifts = [], []
    for state, end in (("hi", on), ("lo", time[-1])):
        windows = [(end - 200e-6, end - 110e-6), (end - 100e-6, end - 10e-6)]
        high = window_mean(time, selected, *windows[1]) > 0.5 * max(selected)
        if high != (state == "hi"):
            raise MeasureError(f"WE_SEL does not select the {state} state in its reading window")
        first, second = (reading(time, out, vref, resistance, *window) for window in windows)
        expected = window_mean(time, column(table, "iexp"), *windows[1])
        figures[f"read_{state}_ua"] = second * 1e6
        figures[f"expected_{state}_ua"] = expected * 1e6
        errors.append(abs(second - expected) / FULL_SCALE * 100)
        drifts.append(abs(second - first) / FULL_SCALE * 100)
    figures["err_pct_fs"] = max(errors)
    figures["drift_pct_fs"] = max(drifts)
    return figures


def precharge(table, after_done=5e-6):
    """Code shift of each later reset release against the first (uncharged) one, and how far RE and CE stay inside
    the rails from each release until shortly after its CAL_DONE."""
    found = releases(table)
    if len(found) < 2:
        raise MeasureError(f"{len(found)} reset releases, where the bench gives the uncharged one and at least one charged")
    reference = dict(search_codes(table, found[0]))
    if len(reference) != 2:
        raise MeasureError("the uncharged search did not cover both states")
    figures = {f"code_{state}": value for state, value in reference.items()}
    shift, margin = 0, float("inf")
    for number, release in enumerate(found[1:], start=2):
        for state, value in search_codes(table, release):
            figures[f"code_{state}_run{number}"] = value
            shift = max(shift, abs(value - reference[state]))
    time, vdda = column(table, "time"), column(table, "vdda")
    pins = [column(table, name) for name in ("re", "ce")]
    for release in found:
        _, done, _ = search_edges(table, release)
        inside = [index for index, moment in enumerate(time) if release <= moment <= done + after_done]
        supply = min(vdda[index] for index in inside)
        for pin in pins:
            values = [pin[index] for index in inside]
            margin = min(margin, min(values), supply - max(values))
    figures["code_shift_lsb"] = shift
    figures["rail_margin_v"] = margin
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="calibration or whole-circuit figures from a transient table")
    parser.add_argument("kind", choices=["calibration", "system", "precharge"])
    parser.add_argument("table")
    args = parser.parse_args(argv)
    figures = {"calibration": calibration, "system": system, "precharge": precharge}[args.kind](read_table(args.table))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
