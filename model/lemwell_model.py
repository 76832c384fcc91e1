"""Readout model of Lemwell: OUT against the WE current in each state, the offset search, and the noise.

Currents are in amperes and voltages in volts. The WE current is positive out of the WE into the cell.

    I_Z   = I_Z0[s] + A[s] * I_WE + B[s] * I_WE^2              conveyor Z current into the TIA node, state s
    I_DAC = I_D0 + sum(code_k * W_k) + half * W_H               trim DAC sink from the TIA node
    I_N   = I_Z - I_DAC                                          TIA input current
    OUT   = VREF + V_OST - R_T * I_N - K_T * I_N^2               TIA
    comp  = OUT - VREF > V_OSC                                   comparator
    I_READ = (VREF - OUT) / R_G,  R_G = -(OUT(+5 uA) - OUT(-5 uA)) / 10 uA

The search sets the trial bit with the half step in, clears it when comp is high, and goes from the most
significant bit down, as the logic does. The stored code is applied without the half step.
"""

import json
import math
from dataclasses import asdict, dataclass, fields

import numpy as np

STATES = ("hi", "lo")
BITS = 6
MID_CODE = 1 << (BITS - 1)
FULL_SCALE_A = 10e-6
GAIN_POINT_A = 5e-6


class ModelError(Exception):
    """A parameter set that the model cannot use: missing, garbled or not physical."""


def search_step(code, bit, above):
    """The code after the decision on one bit: the bit cleared when the comparator is high, then the next one set."""
    if above:
        code &= ~(1 << bit)
    if bit > 0:
        code |= 1 << (bit - 1)
    return code


@dataclass(frozen=True)
class Conveyor:
    offset_a: float          # I_Z0, Z current at zero WE current
    gain: float              # A, Z current per WE current
    curvature_per_a: float   # B, second-order term, A per A^2


@dataclass(frozen=True)
class TrimDac:
    zero_a: float            # I_D0, sink with every input low
    bit_a: tuple             # W_0 .. W_5
    half_a: float            # W_H

    def sink(self, code, half):
        return self.zero_a + sum(weight for bit, weight in enumerate(self.bit_a) if code >> bit & 1) + half * self.half_a


@dataclass(frozen=True)
class Tia:
    rt_ohm: float            # R_T
    offset_v: float          # V_OST, OUT - VREF at zero input current
    curvature_ohm_per_a: float   # K_T


@dataclass(frozen=True)
class Readout:
    conveyor: dict           # state -> Conveyor
    dac: TrimDac
    tia: Tia
    comparator_offset_v: float   # V_OSC

    def tia_input(self, current, state, code, half=0):
        conveyor = self.conveyor[state]
        zout = conveyor.offset_a + conveyor.gain * current + conveyor.curvature_per_a * current ** 2
        return zout - self.dac.sink(code, half)

    def out(self, current, state, code, half=0):
        """OUT - VREF."""
        inflow = self.tia_input(current, state, code, half)
        return self.tia.offset_v - self.tia.rt_ohm * inflow - self.tia.curvature_ohm_per_a * inflow ** 2

    def comparator_high(self, current, state, code, half):
        return self.out(current, state, code, half) > self.comparator_offset_v

    def search(self, state, current=0.0):
        code = MID_CODE
        for bit in reversed(range(BITS)):
            code = search_step(code, bit, self.comparator_high(current, state, code, half=1))
        return code

    def gain_ohm(self, state, code):
        return -(self.out(GAIN_POINT_A, state, code) - self.out(-GAIN_POINT_A, state, code)) / (2 * GAIN_POINT_A)

    def reading(self, current, state, code):
        return -self.out(current, state, code) / self.gain_ohm(state, code)

    def residual(self, state, code):
        """Readout offset after calibration."""
        return self.reading(0.0, state, code)

    def calibrated(self):
        return {state: self.search(state) for state in STATES}

    def shifted(self, state, offset_a):
        """The same readout with an extra Z offset in one state."""
        conveyor = dict(self.conveyor)
        old = conveyor[state]
        conveyor[state] = Conveyor(old.offset_a + offset_a, old.gain, old.curvature_per_a)
        return Readout(conveyor, self.dac, self.tia, self.comparator_offset_v)

    def worst_residual_over(self, span_a, step_a):
        """Worst residual magnitude after the search, with the Z offset of each state moved across +/-span."""
        worst = 0.0
        for state in STATES:
            for shift in np.arange(-span_a, span_a + step_a / 2, step_a):
                moved = self.shifted(state, float(shift))
                worst = max(worst, abs(moved.residual(state, moved.search(state))))
        return worst

    # parameter files

    def to_dict(self):
        return {
            "conveyor": {state: asdict(value) for state, value in self.conveyor.items()},
            "dac": {"zero_a": self.dac.zero_a, "bit_a": list(self.dac.bit_a), "half_a": self.dac.half_a},
            "tia": asdict(self.tia),
            "comparator_offset_v": self.comparator_offset_v,
        }

    @classmethod
    def from_dict(cls, data):
        try:
            conveyor = {state: Conveyor(**_numbers(data["conveyor"][state], Conveyor)) for state in STATES}
            dac = data["dac"]
            bits = tuple(_number(value, "dac.bit_a") for value in dac["bit_a"])
            if len(bits) != BITS:
                raise ModelError(f"the trim DAC has {len(bits)} bit weights, not {BITS}")
            trim = TrimDac(_number(dac["zero_a"], "dac.zero_a"), bits, _number(dac["half_a"], "dac.half_a"))
            tia = Tia(**_numbers(data["tia"], Tia))
            comparator = _number(data["comparator_offset_v"], "comparator_offset_v")
        except (KeyError, TypeError) as missing:
            raise ModelError(f"the parameter set lacks {missing}") from None
        if tia.rt_ohm <= 0:
            raise ModelError(f"the transimpedance {tia.rt_ohm} Ohm is not positive")
        for state in STATES:
            if conveyor[state].gain <= 0:
                raise ModelError(f"the conveyor gain in the {state} state is {conveyor[state].gain}")
        return cls(conveyor, trim, tia, comparator)


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{name} is {value!r}, not a finite number")
    return float(value)


def _numbers(data, kind):
    names = [field.name for field in fields(kind)]
    extra = set(data) - set(names)
    if extra:
        raise ModelError(f"unknown parameters {sorted(extra)}")
    return {name: _number(data[name], name) for name in names}


def load(path):
    try:
        data = json.loads(open(path).read())
    except FileNotFoundError:
        raise ModelError(f"no parameter file {path}") from None
    except json.JSONDecodeError as garbled:
        raise ModelError(f"the parameter file {path} is not JSON: {garbled}") from None
    return Readout.from_dict(data)


def quadratic(inputs, outputs):
    """(constant, slope, curvature) of the least-squares parabola through the points."""
    inputs, outputs = np.asarray(inputs, float), np.asarray(outputs, float)
    if len(inputs) < 3 or len(inputs) != len(outputs):
        raise ModelError(f"a parabola needs three or more points, not {len(inputs)} inputs and {len(outputs)} outputs")
    curvature, slope, constant = np.polyfit(inputs, outputs, 2)
    return float(constant), float(slope), float(curvature)


def integrated_noise(frequency, density, low, high):
    """RMS of a noise density (unit per root hertz) from low to high, trapezoids on the sampled grid."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise ModelError(f"the density spans {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g} Hz")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ModelError("the noise density has a negative or undefined point")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    power = density[inside] ** 2
    band = frequency[inside]
    return float(math.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(band))))
