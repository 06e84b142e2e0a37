"""Known-answer tests of the event-driven model."""

import copy
import json
import math

import pytest

from hoist_pump import model

COUT = 800e-12
CFLY = 20e-12
BOTTOM = 2e-12
SERIES_TIME = 17e-9
HELD = 1.2
B2B = 1.16


def pulse_point(vin, series_resistance, b2b_resistance):
    # What the pulse bench would print for these switches, by the model's own equations
    fraction = 1 - math.exp(-SERIES_TIME / (series_resistance * CFLY))
    q_pulse = 2 * CFLY * (vin - 2 * HELD) * fraction - BOTTOM * HELD
    q_b2b = model._b2b_charge(vin, B2B, CFLY, BOTTOM, SERIES_TIME, b2b_resistance,
                              model.CLOCK_PERIOD - SERIES_TIME, b2b_resistance)
    return {"vin_v": vin, "vout_v": HELD, "vout_b2b_v": B2B, "q_pulse_c": q_pulse, "q_b2b_c": q_b2b,
            "series_s": SERIES_TIME, "request_s": 4e-9, "q_input_c": q_pulse / 2 + 0.2e-12,
            "gate_energy_j": 4e-12, "control_energy_j": 1.5e-12}


def table(series_resistance=500.0, b2b_resistance=450.0, **changes):
    values = {
        "cout_f": COUT, "cfly_f": CFLY, "bottom_plate_f": BOTTOM, "output_extra_f": 0.0,
        "tap_ratio": 2 / 3, "divider_ohm": 3e6, "vref_v": 0.8, "offset_v": 0.0, "delay_s": 4e-9,
        "delay_small_s": 4e-9, "small_overdrive_v": 1e-4,
        "comparator_noise_v": 0.0, "divider_noise_v": 0.0, "control_power_w": 12e-6,
        "trip_shift_v": 0.0, "crossing_series_s": SERIES_TIME, "crossing_vin_v": 3.3,
        "pulse": [pulse_point(vin, series_resistance, b2b_resistance) for vin in (3.0, 3.6)],
    }
    values.update(changes)
    return values


def test_fit_recovers_switch_resistances():
    parameters = model.Parameters(table(series_resistance=450.0, b2b_resistance=250.0))
    for point in parameters.pulse:
        assert point.series_resistance == pytest.approx(450.0, rel=1e-6)
        assert point.resistance_b2b == pytest.approx(250.0, rel=1e-4)
        assert point.resistance(1.18) == pytest.approx(350.0, rel=1e-4)
        assert point.gap == pytest.approx(model.CLOCK_PERIOD / 2 - 4e-9 - SERIES_TIME)


def test_one_pulse_step_is_charge_over_capacitance():
    # Fast switches settle both phases, so the pulse charge is 2 Cser (VIN - 2 V0) less the bottom plate
    parameters = model.Parameters(table(series_resistance=40.0, b2b_resistance=40.0,
                                        divider_ohm=1e15, control_power_w=1e-12))
    start, vin = 1.0, 3.6
    converter = model.Converter(parameters, vin, start).run(model.CLOCK_PERIOD, lambda t: 0.0)
    assert len(converter.starts) == 1
    series = CFLY * COUT / (CFLY + COUT)
    charge = 2 * series * (vin - 2 * start) - BOTTOM * start
    assert converter.vout - start == pytest.approx(charge / (COUT + CFLY), rel=1e-3)


def test_droop_without_pulses_is_load_and_divider():
    parameters = model.Parameters(table())
    start, load, duration = 1.6, 100e-6, 2e-6
    converter = model.Converter(parameters, 3.3, start).run(duration, lambda t: load)
    assert converter.starts == []
    expected = (load + start / 3e6) * duration / (COUT + CFLY)
    assert start - converter.vout == pytest.approx(expected, rel=2e-3)


def test_offset_moves_mean_by_offset_over_ratio():
    def mean(offset):
        parameters = model.Parameters(table(offset_v=offset))
        converter = model.Converter(parameters, 3.3, 1.2).run(300e-6, lambda t: 50e-6)
        return model.figures(converter, 2e-6)["vout_mean_v"]

    shift = mean(5e-3) - mean(0.0)
    assert shift == pytest.approx(5e-3 / (2 / 3), rel=0.1)


def test_ripple_is_one_step_at_light_load():
    parameters = model.Parameters(table())
    converter = model.Converter(parameters, 3.6, 1.2).run(200e-6, lambda t: 10e-6)
    figures = model.figures(converter, 2e-6)
    first = converter.starts[1]
    step = 2 * parameters.series_capacitance * (3.6 - 2 * 1.2) * (
        1 - math.exp(-SERIES_TIME / (500.0 * parameters.series_capacitance)))
    assert figures["ripple_mv"] * 1e-3 == pytest.approx(step / (COUT + CFLY), rel=0.15)
    assert first > 2e-6


def test_noise_draws_repeat_with_the_seed():
    parameters = model.Parameters(table(comparator_noise_v=2e-3))
    runs = [model.Converter(parameters, 3.3, 1.2, seed=seed).run(20e-6, lambda t: 100e-6).starts
            for seed in (7, 7, 8)]
    assert runs[0] == runs[1]
    assert runs[0] != runs[2]


@pytest.mark.parametrize("name", ["tap_ratio", "offset_v", "pulse", "cout_f", "crossing_series_s"])
def test_missing_parameter_fails(name):
    values = table()
    del values[name]
    with pytest.raises(model.ModelError, match=name):
        model.Parameters(values)


@pytest.mark.parametrize("name, value", [
    ("delay_s", "4 ns"), ("cout_f", float("nan")), ("divider_ohm", -3e6), ("tap_ratio", 1.5),
    ("cfly_f", True), ("comparator_noise_v", -1e-3), ("pulse", []), ("offset_v", {"unit": "V"}),
])
def test_garbled_parameter_fails(name, value):
    with pytest.raises(model.ModelError):
        model.Parameters(table(**{name: value}))


def test_pulse_beyond_a_settled_pulse_fails():
    values = table()
    values["pulse"][0] = copy.deepcopy(values["pulse"][0])
    values["pulse"][0]["q_pulse_c"] *= 3
    with pytest.raises(model.ModelError, match="settled pulse"):
        model.Parameters(values)


def test_pulse_point_without_a_field_fails():
    values = table()
    del values["pulse"][1]["series_s"]
    with pytest.raises(model.ModelError, match="series_s"):
        model.Parameters(values)


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"parameters": {"cout_f": ')
    with pytest.raises(model.ModelError, match="cannot read"):
        model.load_parameters(path)
    path.write_text(json.dumps({"parameters": table()}))
    assert model.load_parameters(path).tap_ratio == pytest.approx(2 / 3)
    with pytest.raises(model.ModelError):
        model.load_parameters(tmp_path / "absent.json")


def test_delay_grows_by_the_regeneration_law():
    parameters = model.Parameters(table(delay_s=4e-9, delay_small_s=6e-9, small_overdrive_v=1e-4))
    assert parameters.delay(1e-3) == pytest.approx(4e-9)
    assert parameters.delay(1e-4) == pytest.approx(6e-9)
    assert parameters.delay(1e-5) == pytest.approx(8e-9)
    assert parameters.delay(5e-3) == pytest.approx(4e-9)


def test_late_decision_shortens_the_pulse():
    def step(delay_small):
        parameters = model.Parameters(table(delay_small_s=delay_small, divider_ohm=1e15))
        converter = model.Converter(parameters, 3.6, 1.19995).run(model.CLOCK_PERIOD, lambda t: 0.0)
        assert len(converter.starts) == 1
        return converter.vout - 1.19995

    assert step(10e-9) < 0.9 * step(4e-9)


def test_first_low_decision_takes_the_crossing_delay():
    # The crossing bench's 10 ns series phase ends at T/2, and the back-to-back pulse after it
    # starts one regeneration delay (4 ns at this overdrive) and one gap (4 ns) after its edge.
    parameters = model.Parameters(table(crossing_series_s=10e-9, divider_ohm=1e15))
    assert parameters.crossing_delay == pytest.approx(11e-9)
    converter = model.Converter(parameters, 3.3, 1.15).run(2 * model.CLOCK_PERIOD, lambda t: 0.0)
    assert converter.starts == pytest.approx([15e-9, model.CLOCK_PERIOD + 8e-9])


def test_trip_shift_moves_mean_by_the_shift():
    def mean(shift):
        parameters = model.Parameters(table(trip_shift_v=shift))
        converter = model.Converter(parameters, 3.3, 1.2).run(300e-6, lambda t: 50e-6)
        return model.figures(converter, 2e-6)["vout_mean_v"]

    assert mean(-6e-3) - mean(0.0) == pytest.approx(-6e-3, rel=0.1)


def test_crossing_longer_than_the_half_period_fails():
    with pytest.raises(model.ModelError, match="crossing"):
        model.Parameters(table(crossing_series_s=30e-9))
