# ============================================================================
# test_pins.py            Pin capacitance from one AC point
# ============================================================================
import math

import pytest

from fuksa import pins
from fuksa.records import RecordError


def record(path, frequency, real, imaginary):
    path.write_text("frequency re im\n%g %g %g\n" % (frequency, real, imaginary))
    return str(path)


def test_capacitor_and_resistor_at_the_pin(tmp_path):
    # 2 pF and 1 MOhm at 100 kHz, as ngspice reports the probe source's current
    frequency = 1e5
    path = record(tmp_path / "pin.txt", frequency, -1e-6, -2 * math.pi * frequency * 2e-12)
    conductance, capacitance = pins.admittance(path)
    assert capacitance == pytest.approx(2e-12, rel=1e-6)
    assert conductance == pytest.approx(1e-6, rel=1e-6)


def test_frequency_scales_the_capacitance(tmp_path):
    slow = pins.admittance(record(tmp_path / "slow.txt", 1e5, 0.0, -1e-6))[1]
    fast = pins.admittance(record(tmp_path / "fast.txt", 2e5, 0.0, -1e-6))[1]
    assert slow == pytest.approx(2 * fast)


def test_wrong_sign_is_refused(tmp_path):
    with pytest.raises(RecordError, match="not capacitive"):
        pins.admittance(record(tmp_path / "pin.txt", 1e5, 0.0, 1e-6))


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(RecordError):
        pins.admittance(str(tmp_path / "absent.txt"))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("frequency re im\n1e5 x -1e-6\n")
    with pytest.raises(RecordError):
        pins.admittance(str(garbled))
    two = tmp_path / "two.txt"
    two.write_text("frequency re im\n1e5 0 -1e-6\n2e5 0 -2e-6\n")
    with pytest.raises(RecordError, match="2 frequencies"):
        pins.admittance(str(two))
    with pytest.raises(RecordError):
        pins.ibias_voltage(str(tmp_path / "absent.txt"))


def test_ibias_voltage(tmp_path):
    path = tmp_path / "bias.txt"
    path.write_text(" vdd v(ibias)\n 1.8 6.7644672802e-01\n")
    assert pins.ibias_voltage(str(path)) == pytest.approx(0.67644672802)
