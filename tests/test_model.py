import json

import numpy as np
import pytest

from model.bench import (agreement, conveyor_parameters, dac_parameters, noise_figures, out_agreement, read_raw,
                         readings_of, tia_parameters, transistor_readout)
from model.lemwell_model import (Conveyor, ModelError, Readout, Tia, TrimDac, integrated_noise, load, quadratic)
from model.records import calibration_record, draws, drift, linearity

LSB = 30e-9


def readout(offset_hi=0.0, offset_lo=0.0, comparator=0.0, rt=100e3, gain=1.0):
    """A readout whose mid code cancels the conveyor's standing current, with the half step as built (a smaller sink)."""
    standing = 32 * LSB
    dac = TrimDac(0.0, tuple(LSB * (1 << bit) for bit in range(6)), -LSB / 2)
    conveyor = {"hi": Conveyor(standing + offset_hi, gain, 0.0), "lo": Conveyor(standing + offset_lo, gain, 0.0)}
    return Readout(conveyor, dac, Tia(rt, 0.0, 0.0), comparator)


def test_out_falls_by_the_transimpedance_as_the_we_current_rises():
    model = readout()
    assert model.out(1e-6, "hi", 32) == pytest.approx(-0.1)
    assert model.out(-1e-6, "hi", 32) == pytest.approx(0.1)
    assert readout(rt=200e3).out(1e-6, "hi", 32) == pytest.approx(-0.2)


@pytest.mark.parametrize("steps, code", [(3.3, 35), (3.6, 36), (-3.3, 29), (-3.6, 28), (0.2, 32), (40, 63), (-40, 0)])
def test_the_search_rounds_to_the_nearest_step_and_stops_at_the_ends(steps, code):
    model = readout(offset_hi=steps * LSB)
    assert model.search("hi") == code
    if 0 < code < 63:
        assert abs(model.residual("hi", code)) <= LSB / 2 + 1e-15


def test_a_comparator_offset_of_one_step_moves_the_code_up_by_one():
    assert readout(offset_hi=3.3 * LSB, comparator=LSB * 100e3).search("hi") == 36
    assert readout(offset_hi=3.3 * LSB, comparator=-LSB * 100e3).search("hi") == 34


def test_each_state_keeps_its_own_offset():
    model = readout(offset_hi=5 * LSB, offset_lo=-7 * LSB)
    assert model.calibrated() == {"hi": 37, "lo": 25}


def test_readings_take_the_gain_within_five_microamps():
    model = readout(rt=87e3, gain=1.02)
    code = model.search("hi")
    assert model.reading(10e-6, "hi", code) == pytest.approx(10e-6, abs=1e-12)
    assert model.reading(-10e-6, "hi", code) == pytest.approx(-10e-6, abs=1e-12)


def test_the_worst_residual_over_offsets_is_the_worse_state_in_either_order():
    good = readout()
    broken_dac = TrimDac(0.0, (LSB, 2 * LSB, 4 * LSB, 16 * LSB, 0.0, 32 * LSB), -LSB / 2)
    broken = Readout(good.conveyor, broken_dac, good.tia, 0.0)
    assert good.worst_residual_over(0.45e-6, 5e-9) <= LSB / 2 + 1e-12
    assert broken.worst_residual_over(0.45e-6, 5e-9) > 100e-9


def test_a_parameter_file_round_trips(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(readout(offset_hi=1e-7).to_dict()))
    assert load(path).search("hi") == readout(offset_hi=1e-7).search("hi")


@pytest.mark.parametrize("change", [
    lambda data: data.pop("tia"),
    lambda data: data["conveyor"].pop("lo"),
    lambda data: data["dac"]["bit_a"].pop(),
    lambda data: data["tia"].update(rt_ohm="100k"),
    lambda data: data["tia"].update(rt_ohm=-1.0),
    lambda data: data["conveyor"]["hi"].update(gain=float("nan")),
    lambda data: data.update(comparator_offset_v=None),
])
def test_a_missing_or_garbled_parameter_fails(tmp_path, change):
    data = readout().to_dict()
    change(data)
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ModelError):
        load(path)


def test_a_missing_or_unreadable_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError):
        load(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{conveyor")
    with pytest.raises(ModelError):
        load(tmp_path / "bad.json")


def test_quadratic_recovers_a_known_parabola_and_needs_three_points():
    inputs = [-10e-6, -5e-6, 0, 5e-6, 10e-6]
    constant, slope, curvature = quadratic(inputs, [2e-8 + 1.01 * value - 3 * value ** 2 for value in inputs])
    assert (constant, slope, curvature) == pytest.approx((2e-8, 1.01, -3), rel=1e-6)
    with pytest.raises(ModelError):
        quadratic([0, 1], [0, 1])


def test_integrated_noise_of_a_flat_density_and_its_range():
    frequency = np.logspace(-1, 3, 401)
    assert integrated_noise(frequency, np.full(401, 1e-12), 0.1, 10) == pytest.approx(1e-12 * np.sqrt(9.9), rel=1e-3)
    with pytest.raises(ModelError):
        integrated_noise(frequency, np.full(401, 1e-12), 0.01, 10)
    with pytest.raises(ModelError):
        integrated_noise(frequency, np.full(401, np.nan), 0.1, 10)


# block and readout logs as the decks print them

def conveyor_log(gain_hi=1.0, gain_lo=0.98):
    lines = []
    for state, gain, offset in (("1", gain_hi, 14e-9), ("0", gain_lo, -20e-9)):
        for current in (-10e-6, -5e-6, 0.0, 5e-6, 10e-6):
            lines.append(f"point conveyor {state} {current} {offset + gain * current}")
    return "\n".join(lines)


def test_conveyor_parameters_keep_each_state():
    conveyor = conveyor_parameters(conveyor_log())
    assert conveyor["hi"].gain == pytest.approx(1.0)
    assert conveyor["lo"].gain == pytest.approx(0.98)
    assert conveyor["lo"].offset_a == pytest.approx(-20e-9)


def test_a_conveyor_log_short_of_points_fails():
    with pytest.raises(ModelError):
        conveyor_parameters("\n".join(conveyor_log().splitlines()[:-1]))
    with pytest.raises(ModelError):
        conveyor_parameters("no points")


def test_tia_parameters_give_a_positive_transimpedance_for_a_falling_out():
    log = "\n".join(f"point tia {current} {1.5 + 1e-3 - 100e3 * current} 1.5" for current in (-10e-6, -5e-6, 0.0, 5e-6, 10e-6))
    tia = tia_parameters(log)
    assert tia.rt_ohm == pytest.approx(100e3)
    assert tia.offset_v == pytest.approx(1e-3)


def test_dac_parameters_are_steps_from_all_off_and_need_every_input():
    log = ["point dac none -9e-7"] + [f"point dac {bit} {-9e-7 + 30e-9 * (1 << bit)}" for bit in range(6)] + ["point dac 6 -9.15e-7"]
    dac = dac_parameters("\n".join(log))
    assert dac.bit_a[4] == pytest.approx(480e-9)
    assert dac.half_a == pytest.approx(-15e-9)
    with pytest.raises(ModelError):
        dac_parameters("\n".join(log[:-1]))


def readout_log(above_hi, above_lo, rt=100e3):
    lines = []
    for state, above in (("1", above_hi), ("0", above_lo)):
        for bit, decision in zip((5, 4, 3, 2, 1, 0), above):
            lines.append(f"point search {state} {bit} {decision}")
        for current in (-10e-6, -5e-6, 0.0, 5e-6, 10e-6):
            lines.append(f"point readout {state} {current} {1.5 - rt * current} 1.5")
    return "\n".join(lines)


def test_the_transistor_code_follows_the_decisions():
    result = transistor_readout(readout_log([1, 0, 0, 0, 1, 1], [0, 0, 0, 0, 0, 0]))
    assert result["hi"][0] == 0b011100
    assert result["lo"][0] == 63


def test_a_transistor_search_with_a_missing_decision_fails():
    log = readout_log([1] * 6, [0] * 6).splitlines()
    del log[3]
    with pytest.raises(ModelError):
        transistor_readout("\n".join(log))


def test_readings_of_a_falling_out_are_the_currents():
    pairs = [(current, -100e3 * current) for current in (-10e-6, -5e-6, 0.0, 5e-6, 10e-6)]
    readings, gain = readings_of(pairs)
    assert gain == pytest.approx(100e3)
    assert readings[-1][1] == pytest.approx(10e-6)
    with pytest.raises(ModelError):
        readings_of([(current, 100e3 * current) for current in (-5e-6, 0.0, 5e-6)])


def test_agreement_is_the_worst_of_either_state_in_both_orders():
    model = readout()
    exact = transistor_readout(readout_log([1, 0, 0, 0, 0, 0], [1, 0, 0, 0, 0, 0]))
    assert agreement(model, exact)[0] == pytest.approx(0, abs=1e-6)

    def skewed(state):
        result = dict(exact)
        code, pairs = result[state]
        result[state] = (code, [(current, out - (2e-3 if current == 10e-6 else 0.0)) for current, out in pairs])
        return result

    # 2 mV at +10 uA is 20 nA, 0.2 % FS, in whichever state it sits
    assert agreement(model, skewed("hi"))[0] == pytest.approx(0.2, rel=1e-3)
    assert agreement(model, skewed("lo"))[0] == pytest.approx(0.2, rel=1e-3)


def test_out_agreement_catches_a_doubled_transimpedance_that_the_readings_hide():
    transistors = transistor_readout(readout_log([1, 0, 0, 0, 0, 0], [1, 0, 0, 0, 0, 0]))
    assert out_agreement(readout(), transistors)[0] == pytest.approx(0, abs=1e-9)
    doubled = readout(rt=200e3)
    assert agreement(doubled, transistors)[0] == pytest.approx(0, abs=1e-6)
    # 10 uA through another 100 kOhm moves OUT by 1 V, the whole output full scale
    worst, details = out_agreement(doubled, transistors)
    assert worst == pytest.approx(100, rel=1e-6)
    assert worst > 1
    assert details["hi_0"] == pytest.approx(0, abs=1e-9)
    assert details["lo_-10"] == pytest.approx(100, rel=1e-6)


@pytest.mark.parametrize("state", ["hi", "lo"])
def test_out_agreement_is_the_worst_of_either_state(state):
    exact = transistor_readout(readout_log([1, 0, 0, 0, 0, 0], [1, 0, 0, 0, 0, 0]))
    code, pairs = exact[state]
    # 3 mV at -10 uA is 0.3 % of the 1 V output full scale
    exact[state] = (code, [(current, out + (3e-3 if current == -10e-6 else 0.0)) for current, out in pairs])
    worst, details = out_agreement(readout(), exact)
    assert worst == pytest.approx(0.3, rel=1e-3)
    assert details[f"{state}_-10"] == pytest.approx(0.3, rel=1e-3)


def test_out_agreement_without_a_full_scale_point_fails():
    exact = transistor_readout(readout_log([1, 0, 0, 0, 0, 0], [1, 0, 0, 0, 0, 0]))
    code, pairs = exact["lo"]
    exact["lo"] = (code, [pair for pair in pairs if pair[0] != 10e-6])
    with pytest.raises(ModelError):
        out_agreement(readout(), exact)


def raw_file(path, names, rows):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for number, row in enumerate(rows):
        lines.append(f" {number}\t{row[0]:.9e}")
        lines += [f"\t{value:.9e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_noise_figures_from_a_flat_spectrum(tmp_path):
    names = ["frequency", "inoise_spectrum", "onoise_spectrum", "onoise_r.xtia.xr2.rbody", "onoise_r.xtia.xr2.rhead",
             "onoise.m.xconveyor.x1.msky130_fd_pr__nfet_g5v0d10v5"]
    kt4 = 4 * 1.380649e-23 * 300.15
    resistor = np.sqrt(kt4 * 100e3)
    rows = [[frequency, 1e-12, 1e-7, resistor, 0.0, 0.9e-7] for frequency in np.logspace(-1, 3, 41)]
    raw_file(tmp_path / "noise.raw", names, rows)
    figures, _, _, shares = noise_figures(tmp_path / "noise.raw", 27.0, 100e3)
    assert figures["noise_10hz_rms_pa"] == pytest.approx(np.sqrt(9.9), rel=1e-3)
    assert figures["rf_noise_ratio"] == pytest.approx(1.0, rel=1e-6)
    assert shares["xconveyor"][0] == pytest.approx(0.9e-12)
    # a resistor twice as large as the transimpedance says is seen
    assert noise_figures(tmp_path / "noise.raw", 27.0, 50e3)[0]["rf_noise_ratio"] == pytest.approx(2.0, rel=1e-6)


def test_a_garbled_or_undefined_noise_file_fails(tmp_path):
    (tmp_path / "short.raw").write_text("Title: test\nNo. Variables: 3\nVariables:\n")
    with pytest.raises(ModelError):
        read_raw(tmp_path / "short.raw")
    names = ["frequency", "inoise_spectrum", "onoise_spectrum", "onoise_r.xtia.xr2.rbody", "onoise_r.xtia.xr2.rhead"]
    raw_file(tmp_path / "nan.raw", names, [[1.0, float("nan"), 1e-7, 1e-8, 0.0], [10.0, 1e-12, 1e-7, 1e-8, 0.0]])
    with pytest.raises(ModelError):
        noise_figures(tmp_path / "nan.raw", 27.0, 100e3)
    with pytest.raises(ModelError):
        read_raw(tmp_path / "absent.raw")


def test_a_switch_with_negative_thermal_noise_is_counted_and_left_out_of_its_block(tmp_path):
    names = ["frequency", "inoise_spectrum", "onoise_spectrum", "onoise_r.xtia.xr2.rbody", "onoise_r.xtia.xr2.rhead",
             "onoise.m.xconveyor.x1.msky130_fd_pr__nfet_g5v0d10v5", "onoise.m.xconveyor.x1.msky130_fd_pr__nfet_g5v0d10v5.id",
             "onoise.m.xconveyor.x2.msky130_fd_pr__nfet_g5v0d10v5"]
    rows = [[frequency, 1e-12, 1e-7, 4e-8, 0.0, 6e-8, float("nan"), 8e-8] for frequency in (0.1, 1.0, 10.0, 100.0, 1e3)]
    raw_file(tmp_path / "noise.raw", names, rows)
    figures, _, _, shares = noise_figures(tmp_path / "noise.raw", 27.0, 100e3)
    assert figures["noise_negative_parts"] == 1
    assert shares["xconveyor"][0] == pytest.approx(1e-12)


# long records

def test_draws_need_a_spread_and_repeat_with_their_seed():
    models = [readout(offset_hi=value * LSB) for value in (-2, 0, 3)]
    with pytest.raises(ModelError):
        draws(models[:2], 10, 1)
    first = draws(models, 50, 7)
    again = draws(models, 50, 7)
    assert [model.conveyor["hi"].offset_a for model in first] == [model.conveyor["hi"].offset_a for model in again]


def test_calibration_record_reports_before_and_after():
    record = calibration_record([readout(offset_hi=10.4 * LSB), readout(offset_hi=-3.2 * LSB)])
    assert record["hi"]["before_worst_na"] == pytest.approx(10.4 * 30, rel=1e-6)
    assert record["hi"]["after_worst_na"] == pytest.approx(0.4 * 30, rel=1e-6)
    assert record["hi"]["after_over_limit"] == 0


def test_linearity_of_a_linear_readout_is_exact_and_a_curvature_shows():
    assert max(abs(error) for _, _, error in linearity(readout())) < 1e-9
    curved = Readout({state: Conveyor(32 * LSB, 1.0, 1000.0) for state in ("hi", "lo")}, readout().dac, readout().tia, 0.0)
    errors = [(current, error) for current, state, error in linearity(curved) if state == "hi"]

    def at(value):
        return min(errors, key=lambda row: abs(row[0] - value))[1]

    # I + 1000 I^2 read with the gain from +/-5 uA: the error at 10 uA is 1000 * 1e-10 = 100 nA, 1 % FS
    assert len(errors) == 41
    assert at(10e-6) - at(0.0) == pytest.approx(1.0, rel=1e-3)


def test_drift_keeps_the_codes_of_room_temperature():
    rows = drift(readout(offset_hi=2 * LSB, rt=110e3), readout(rt=100e3), readout(offset_hi=-2 * LSB, rt=90e3))
    cold = [row for row in rows if row[0] == "0 C" and row[1] == "hi"][0]
    hot = [row for row in rows if row[0] == "70 C" and row[1] == "hi"][0]
    assert cold[2] == hot[2] == 32
    assert cold[3] == pytest.approx(60, rel=1e-6) and hot[3] == pytest.approx(-60, rel=1e-6)
    assert cold[4] == pytest.approx(10, rel=1e-6) and hot[4] == pytest.approx(-10, rel=1e-6)


def test_draws_keep_a_small_spread_beside_a_large_one():
    offsets = [-1.5, -0.5, 0.0, 0.7, 1.3, -0.9, 0.4, 1.1]
    models = [readout(offset_hi=value * LSB, rt=100e3 + 1e3 * (index % 3)) for index, value in enumerate(offsets)]
    drawn = [model.conveyor["hi"].offset_a for model in draws(models, 2000, 3)]
    assert np.std(drawn) == pytest.approx(np.std(offsets, ddof=1) * LSB, rel=0.1)
