# ============================================================================
# test_channel.py         Pin voltage and code of the channel model
# ============================================================================
import numpy as np
import pytest

from fuksa import adc, channel as channel_model, levels
from fuksa.channel import Channel
from fuksa.records import RecordError

VOLTAGES = np.linspace(0, 1.0, 11)
UNIT = 100e-9

# 3.1 pF of sensor and wire, 1.4 pF of DAC output and 3.0 pF of ADC input
OUTPUT_CAPACITANCE = 1.4e-12
INPUT_CAPACITANCE  = 3.0e-12
PIN_CAPACITANCE    = 7.5e-12

# 9 MOhm on range 0 with 7.5 pF: tau = 67.5 us against a window of 512 us
REMAINING_9M = 0.00050792072018886
SAMPLED_9M   = 0.89954287135183
# the resistance that samples 0.9 V there, by bisection of the same equation
RESISTANCE_9M = 9004591.341707267


def flat_output(unit=UNIT, capacitance=0.0, slope=0.0):
    cells = 2 ** np.arange(9)
    return levels.Output(VOLTAGES, np.outer(cells, unit * (1 - slope * VOLTAGES)), np.zeros(11),
                         capacitance)


def load(drawn, capacitance=0.0):
    return levels.InputLoad(VOLTAGES, np.full(11, drawn), np.full(11, drawn), capacitance)


def channel(drawn=0.0, reference_unit=UNIT, converter=None):
    return Channel({"sensor": flat_output(), "refres": flat_output(reference_unit)},
                   {"sensor": load(drawn), "refres": load(drawn)},
                   converter or adc.Adc(1.0), 1.8)


def settling_channel(output_capacitance=OUTPUT_CAPACITANCE, multiplier=1):
    return Channel({pin: flat_output(capacitance=output_capacitance) for pin in ("sensor", "refres")},
                   {pin: load(0.0, INPUT_CAPACITANCE) for pin in ("sensor", "refres")},
                   adc.Adc(1.0), 1.8, multiplier)


def test_pin_voltage_is_resistance_times_level():
    model = channel()
    assert model.pin_voltage(1e4, 8) == pytest.approx(0.256, rel=1e-9)
    assert model.pin_voltage(9e6, 0) == pytest.approx(0.9, rel=1e-9)
    assert model.pin_voltage([1e4, 9e6], [8, 0]) == pytest.approx([0.256, 0.9], rel=1e-9)


def test_drawn_current_lowers_the_pin():
    assert channel(1e-9).pin_voltage(9e6, 0) == pytest.approx(0.891, rel=1e-9)
    assert channel(-1e-9).pin_voltage(9e6, 0) == pytest.approx(0.909, rel=1e-9)


def test_steep_load_is_solved():
    # an unselected 35 kOhm switched onto the pin takes nearly all of 9 MOhm's current
    model = channel()
    model.loads["sensor"] = levels.InputLoad(VOLTAGES, VOLTAGES / 35e3, VOLTAGES / 35e3, 0.0)
    assert model.pin_voltage(9e6, 0) == pytest.approx(0.9 / (1 + 9e6 / 35e3), rel=1e-9)


def test_pin_is_held_below_vdd():
    assert channel().pin_voltage(9e6, 4) == pytest.approx(1.8)


def test_each_pin_takes_its_own_output():
    model = channel(reference_unit=1.02 * UNIT)
    assert model.pin_voltage(5e6, 0, "refres") == pytest.approx(0.51, rel=1e-9)
    assert model.pin_voltage(5e6, 0, "sensor") == pytest.approx(0.50, rel=1e-9)


def test_codes_with_level_error_and_offset():
    model = channel()
    assert model.code(1e4, 8) == 262
    assert model.code(9e6, 0) == 921
    assert model.code(9e6, 0, level_error=0.03) == 949
    assert model.code(9e6, 0, comparator_offset=-12e-3) == 909
    assert model.code(9e6, 0, adc=adc.Adc(1.0, offset=2.0)) == 923


def test_a_missing_pin_fails():
    with pytest.raises(ValueError):
        Channel({"sensor": flat_output()}, {"sensor": load(0.0)}, adc.Adc(1.0), 1.8)


# ----------------------------------------------------------------------------
# Settling of the pin
# ----------------------------------------------------------------------------
def test_pin_capacitance_adds_sensor_wire_output_and_input():
    model = settling_channel()
    assert channel_model.SENSOR_CAPACITANCE + channel_model.WIRE_CAPACITANCE == pytest.approx(3.1e-12)
    assert model.pin_capacitance("sensor") == pytest.approx(PIN_CAPACITANCE, rel=1e-12)
    model.outputs["refres"] = flat_output(capacitance=2 * OUTPUT_CAPACITANCE)
    assert model.pin_capacitance("refres") == pytest.approx(PIN_CAPACITANCE + OUTPUT_CAPACITANCE)
    assert model.pin_capacitance("sensor") == pytest.approx(PIN_CAPACITANCE, rel=1e-12)


def test_sampled_voltage_is_the_known_exponential():
    model = settling_channel()
    assert model.time_constant(9e6, 0) == pytest.approx(67.5e-6, rel=1e-9)
    assert model.pin_voltage(9e6, 0) == pytest.approx(0.9, rel=1e-12)
    assert model.sampled_voltage(9e6, 0) == pytest.approx(SAMPLED_9M, rel=1e-9)
    assert 1 - model.sampled_voltage(9e6, 0) / 0.9 == pytest.approx(REMAINING_9M, rel=1e-6)

    # twice the capacitance or half the window leaves exp(-3.79) = 2.3 %
    doubled = settling_channel(OUTPUT_CAPACITANCE + PIN_CAPACITANCE)
    assert 1 - doubled.sampled_voltage(9e6, 0) / 0.9 == pytest.approx(REMAINING_9M ** 0.5, rel=1e-6)
    # twice the window leaves its square
    longer = settling_channel(multiplier=2)
    assert 1 - longer.sampled_voltage(9e6, 0) / 0.9 == pytest.approx(REMAINING_9M ** 2, rel=1e-6)


def test_start_above_the_settled_voltage_samples_high():
    model = settling_channel()
    assert model.sampled_voltage(9e6, 0, start=1.2) == pytest.approx(0.9 + 0.3 * REMAINING_9M, rel=1e-9)
    assert model.sampled_voltage(9e6, 0, start=0.9) == pytest.approx(0.9, rel=1e-12)
    assert model.sampled_voltage(9e6, 0) < 0.9 < model.sampled_voltage(9e6, 0, start=1.2)


def test_window_follows_the_range():
    # 0.9 V on ranges 0 to 5 leaves the same step, since the window halves
    # with the resistance down to 16 us, and range 6 gets twice the window
    # against its time constant
    model = settling_channel()
    for range_index in range(6):
        resistance = 9e6 / 2 ** range_index
        assert 1 - model.sampled_voltage(resistance, range_index) / 0.9 == pytest.approx(REMAINING_9M, rel=1e-6)
    assert 1 - model.sampled_voltage(9e6 / 64, 6) / 0.9 == pytest.approx(REMAINING_9M ** 2, rel=1e-6)
    assert model.sampled_voltage(9e6 / 256, 8) == pytest.approx(0.9, rel=1e-12)


def test_output_and_load_conductances_shorten_the_time_constant():
    # 10 % a volt off the DAC level gives 10 nS on range 0, and 1 nA a
    # 0.1 V step of drawn current 10 nS more
    model = settling_channel()
    model.outputs["sensor"] = flat_output(capacitance=OUTPUT_CAPACITANCE, slope=0.1)
    model.loads["sensor"] = levels.InputLoad(VOLTAGES, VOLTAGES / 1e8, VOLTAGES / 1e8, INPUT_CAPACITANCE)
    expected = PIN_CAPACITANCE / (1 / 9e6 + 1e-8 + 1e-8)
    assert model.time_constant(9e6, 0) == pytest.approx(expected, rel=1e-9)

    model.outputs["sensor"] = flat_output(capacitance=OUTPUT_CAPACITANCE, slope=-0.1)
    assert model.time_constant(9e6, 0) == pytest.approx(PIN_CAPACITANCE * 9e6, rel=1e-9)


def test_a_pin_with_no_restoring_conductance_fails():
    # a level that rises 150 nA a volt outweighs 9 MOhm's 111 nS
    model = settling_channel()
    model.outputs["sensor"] = flat_output(capacitance=OUTPUT_CAPACITANCE, slope=-1.5)
    assert model.time_constant(2e6, 0, voltage=0.5) == pytest.approx(PIN_CAPACITANCE / 3.5e-7, rel=1e-9)
    with pytest.raises(RecordError):
        model.time_constant(9e6, 0, voltage=0.5)


def test_codes_take_the_sampled_voltage():
    # 9 MOhm and 0.06 % more is 922.15 LSB settled and 921.68 LSB sampled
    assert int(settling_channel().code(9e6 * 1.0006, 0)) == 921
    assert int(channel().code(9e6 * 1.0006, 0)) == 922


def test_resistance_at_inverts_the_sampled_voltage():
    model = settling_channel()
    found = model.resistance_at([0.9, 0.45], [0, 1])
    assert found[0] == pytest.approx(RESISTANCE_9M, rel=1e-9)
    assert found[1] == pytest.approx(RESISTANCE_9M / 4, rel=1e-3)
    assert model.sampled_voltage(found, [0, 1]) == pytest.approx([0.9, 0.45], rel=1e-10)
    # sensor and wire alone leave exp(-512 / 27.9) = 1.1e-8
    assert channel().resistance_at(0.9, 0) == pytest.approx(9e6 * (1 + 1.07e-8), rel=1e-10)
    with pytest.raises(RecordError):
        model.resistance_at(0.0, 0)


def test_a_pin_driven_to_vdd_is_held_there():
    # 25.6 uA into 9 MOhm crosses the full scale in under 1 us of the 16 us window
    model = settling_channel()
    assert model.sampled_voltage(9e6, 8) == pytest.approx(1.8)
    assert int(model.code(9e6, 8)) == 1023


def test_resistance_at_converges_behind_a_steep_load():
    # 35 kOhm across the pin holds range 0 under 3.5 mV, so 3.4 mV needs
    # about 1.2 MOhm, and 2.5 nF leaves about 0.1 % of the step
    model = settling_channel(output_capacitance=2.5e-9)
    model.loads["sensor"] = levels.InputLoad(VOLTAGES, VOLTAGES / 35e3, VOLTAGES / 35e3, INPUT_CAPACITANCE)
    found = float(model.resistance_at(3.4e-3, 0))
    assert float(model.sampled_voltage(found, 0)) == pytest.approx(3.4e-3, rel=1e-9)
    settled = float(model.pin_voltage(found, 0))
    assert 1e-4 < 1 - 3.4e-3 / settled < 1e-2
    assert 1.1e6 < found < 1.4e6
