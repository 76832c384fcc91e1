"""Synthetic waveform tables with known answers, written as ngspice's wrdata writes them."""

import math


def write(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    lines = [" ".join(f"{name:>15}" for name in names)]
    lines += [" ".join(f"{value:15.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def clock(time, period=1e-6, delay=0.5e-6, high=1.8, edge=10e-9):
    values = []
    for moment in time:
        if moment < delay:
            values.append(0.0)
            continue
        phase = (moment - delay) % period
        if phase < edge:
            values.append(high * phase / edge)
        elif phase < period / 2:
            values.append(high)
        elif phase < period / 2 + edge:
            values.append(high * (1 - (phase - period / 2) / edge))
        else:
            values.append(0.0)
    return values


def step(time, moment, before, after, edge=10e-9):
    return [before if t <= moment else after if t >= moment + edge else before + (after - before) * (t - moment) / edge for t in time]


def pulse(time, on, off, value, edge=10e-9):
    return [a + b - value for a, b in zip(step(time, on, 0, value, edge), step(time, off, value, 0, edge))] if value else [0.0] * len(time)


def grid(stop, resolution=5e-9):
    return [index * resolution for index in range(int(round(stop / resolution)) + 1)]


def calibration_table(path, rt=100e3, residual_hi=50e-9, residual_lo=-30e-9, done_edge=36, code_hi=21, code_lo=39,
                      x_offset_hi=0.0, x_offset_lo=0.0, x_late=0.0, x_late_until=0.0):
    """A start-up search that stores the given codes, then a 5 uA pulse in each state.

    The readout reports iwe + residual, through OUT = VREF - rt * reading. In the high state X also misses its level
    by x_late until x_late_until seconds after the edge that samples the comparator for the first decision.
    """
    time = grid(108e-6, 10e-9)
    clk = clock(time)
    rst = step(time, 5e-6, 0, 1.8)
    edges = [0.5e-6 + k * 1e-6 for k in range(200)]
    after = [edge for edge in edges if edge > 5.01e-6]
    done_at = after[done_edge - 1]
    done = step(time, done_at + 10e-9, 0, 1.8)
    first_state_end = after[2 + 15]
    # WE_SEL high: the low state is searched first, the high state second and kept until 70 us
    hi = [0.0 if t < after[2] else (0.0 if t < first_state_end else (1.8 if t < 72e-6 else 0.0)) for t in time]
    codes = []
    for t, h in zip(time, hi):
        if t < first_state_end:
            codes.append(code_lo if t > after[2 + 14] else 32)
        elif t < after[2 + 30]:
            codes.append(32)
        elif t < 72e-6:
            codes.append(code_hi)
        else:
            codes.append(code_lo)
    bits = {f"t{bit}": [1.8 * ((value >> bit) & 1) for value in codes] for bit in range(6)}
    iinj = [a + b for a, b in zip(pulse(time, 56e-6, 66e-6, 5e-6), pulse(time, 96e-6, 106e-6, 5e-6))]
    iwe = [(0.5e-6 if t > done_at else 0.0) + value for t, value in zip(time, iinj)]
    residual = [residual_hi if h > 0.9 else residual_lo for h in hi]
    vref = [1.5] * len(time)
    out = [v - rt * (i + r) for v, i, r in zip(vref, iwe, residual)]
    settled = after[2 + 19] + x_late_until
    x = [2.7 + x_offset_hi + (x_late if t < settled else 0.0) if h > 0.9 else 1.4 + x_offset_lo for t, h in zip(time, hi)]
    re = [2.2 if t < 70e-6 else 0.9 for t in time]
    ce = [2.21 if t < 70e-6 else 0.91 for t in time]
    columns = {"time": time, "clk": clk, "rst": rst, "done": done, "hi": hi, **bits, "out": out, "vref": vref,
               "iwe": iwe, "iinj": iinj, "x": x, "re": re, "ce": ce, "vweh": [2.7] * len(time), "vwel": [1.4] * len(time)}
    return write(path, columns)


def system_table(path, rt=100e3, expected=3.8e-6, error_hi=0.0, error_lo=0.0):
    """Readings in the high state before a 5 uA pulse at 2.06 ms, and in the low state at the end."""
    time = [index * 1e-6 for index in range(4131)]
    wesel = step(time, 2.1e-3, 1.8, 0.0)
    iinj = pulse(time, 2.06e-3, 2.08e-3, 5e-6)
    iwe = [expected + value for value in iinj]
    error = [error_hi if t < 2.1e-3 else error_lo for t in time]
    out = [1.5 - rt * (i + e) for i, e in zip(iwe, error)]
    columns = {"time": time, "out": out, "vref": [1.5] * len(time), "iwe": iwe, "iinj": iinj,
               "iexp": [expected] * len(time), "wesel": wesel}
    return write(path, columns)


FREQUENCIES = [10 ** (index / 40) for index in range(0, 361)]


def injection_table(path, gain, ratio=lambda f: complex(0, f / 1e7), frequency=FREQUENCIES):
    """Double-injection table of the loop gain T(f), seen through a driver-to-load impedance ratio r(f).

    Tv = T (1 + r) + r and Ti = T (1 + 1/r) + 1/r, as a voltage and a current injection at one break read them.
    """
    columns = {name: [] for name in ("frequency", "tv_re", "tv_im", "ti_re", "ti_im", "injected_v", "injected_i")}
    for f in frequency:
        loop, r = gain(f), ratio(f)
        tv = loop * (1 + r) + r
        ti = loop * (1 + 1 / r) + 1 / r
        for name, value in zip(columns, (f, tv.real, tv.imag, ti.real, ti.imag, 1.0, 1.0)):
            columns[name].append(value)
    return write(path, columns)


def integrator(unity=1e5, second_pole=1e5, gain_sign=1.0, first_pole=0.1):
    """T = sign * (unity / jf) / (1 + jf / second_pole), with a pole at first_pole in place of the origin's."""
    def gain(f):
        value = gain_sign * (unity / complex(0, f)) / complex(1, f / second_pole)
        # a real loop has a finite DC gain: a pole at 0.1 Hz keeps the phase near 0 at 1 Hz
        return value * complex(0, f) / complex(first_pole, f)
    return gain


def loop_table(path, unity=1e5, second_pole=1e5, gain_sign=1.0, first_pole=0.1):
    """Double-injection table of an integrator with a second pole."""
    return injection_table(path, integrator(unity, second_pole, gain_sign, first_pole))


def integrator_margin(unity, second_pole):
    """Margin of the loop of loop_table, found by bisection on |T| = 1."""
    def magnitude(f):
        return abs((unity / complex(0, f)) / complex(1, f / second_pole) * complex(0, f) / complex(0.1, f))

    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    crossover = math.sqrt(low * high)
    phase = -90 - math.degrees(math.atan(crossover / second_pole)) + 90 - math.degrees(math.atan2(crossover, 0.1))
    return 180 + phase, crossover


def precharge_table(path, searches, rail_dip=0.0, dip_segment=1):
    """One reset release every 50 us, each with a search that stores (first state, first code, second code).

    RE and CE sit at 1 V, and RE dips by rail_dip volts below that in the middle of the given segment's search.
    """
    time = grid(50e-6 * len(searches) + 5e-6, 10e-9)
    edges = [0.5e-6 + k * 1e-6 for k in range(len(time))]
    rst, done, hi, codes, re = [], [], [], [], []
    for t in time:
        segment = min(int(t // 50e-6), len(searches) - 1)
        release = 5e-6 + 50e-6 * segment
        first_state, first_code, second_code = searches[segment]
        after = [edge for edge in edges if edge > release + 10e-9][:40]
        rst.append(1.8 if release + 10e-9 <= t < 50e-6 * (segment + 1) - 4e-6 or t >= release + 10e-9 and segment == len(searches) - 1 else 0.0)
        done.append(1.8 if t >= after[35] + 10e-9 and rst[-1] > 0 else 0.0)
        if t < after[2 + 15]:
            state, value = first_state, first_code if t > after[2 + 14] else 32
        else:
            state = "lo" if first_state == "hi" else "hi"
            value = second_code if t > after[2 + 30] else 32
        hi.append(1.8 if state == "hi" else 0.0)
        codes.append(value)
        re.append(1.0 - (rail_dip if segment == dip_segment and after[10] < t < after[11] else 0.0))
    bits = {f"t{bit}": [1.8 * ((value >> bit) & 1) for value in codes] for bit in range(6)}
    columns = {"time": time, "clk": clock(time), "rst": rst, "done": done, "hi": hi, **bits,
               "re": re, "ce": [1.0] * len(time), "vdda": [3.0] * len(time)}
    return write(path, columns)
