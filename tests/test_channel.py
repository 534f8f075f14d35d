# ============================================================================
# test_channel.py         Pin voltage and code of the channel model
# ============================================================================
import numpy as np
import pytest

from fuksa import adc, levels
from fuksa.channel import Channel

VOLTAGES = np.linspace(0, 1.0, 11)
UNIT = 100e-9


def flat_output(unit=UNIT):
    cells = 2 ** np.arange(9)
    return levels.Output(VOLTAGES, np.outer(cells, np.full(11, unit)), np.zeros(11))


def load(drawn):
    return levels.InputLoad(VOLTAGES, np.full(11, drawn), np.full(11, drawn))


def channel(drawn=0.0, reference_unit=UNIT, converter=None):
    return Channel({"sensor": flat_output(), "refres": flat_output(reference_unit)},
                   {"sensor": load(drawn), "refres": load(drawn)},
                   converter or adc.Adc(1.0), 1.8)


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
    model.loads["sensor"] = levels.InputLoad(VOLTAGES, VOLTAGES / 35e3, VOLTAGES / 35e3)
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
