# ============================================================================
# calibration.py          Host two-point calibration of each range
# ============================================================================
"""At each range the host reads two reference resistors on the reference
input and fits the true resistance as a straight line of the reading."""

from dataclasses import dataclass

from fuksa.ranging import FULL_SCALE_CODES, HOLD_HIGH, OVER_RANGE_CODE, TOP_RANGE, UNIT_CURRENT

LOW_VOLTAGE = 0.50
HIGH_VOLTAGE = 0.90
LOWEST_SENSOR = 10e3

# A reference reading must lie within 10% and 16 codes of the code that its
# nominal value gives. Level errors of 3%, the ADC's gain, a 12 mV offset and
# the reference class fit inside, and a reference read 20% off does not.
EXPECTED_SPREAD = 0.10
EXPECTED_MARGIN = 16


class CalibrationError(ValueError):
    """A reference reading that the host must refuse."""


def level(range_index):
    return UNIT_CURRENT * 2 ** range_index


def reading(code, range_index, vref):
    """Uncalibrated reading R = code x VREF / 1024 / I(k)."""
    return code * vref / FULL_SCALE_CODES / level(range_index)


def references(range_index):
    """The two reference resistors of a range, in ohms.

    They sit at 0.50 V and 0.90 V of ideal sensor voltage. At range 8 the
    lower one is the lowest sensor instead, so that the range is calibrated
    over the codes that it reads."""
    low = LOW_VOLTAGE / level(range_index)
    if range_index == TOP_RANGE:
        low = LOWEST_SENSOR
    return low, HIGH_VOLTAGE / level(range_index)


def expected_code(resistance, range_index, vref):
    """The code that a reference of this nominal value reads without error."""
    return resistance * level(range_index) * FULL_SCALE_CODES / vref


def check_reference(code, range_index, resistance, vref):
    if code >= OVER_RANGE_CODE:
        raise CalibrationError("reference %.4g Ohm on range %d reads over range (code %d)"
                               % (resistance, range_index, code))
    if code > HOLD_HIGH:
        raise CalibrationError("reference %.4g Ohm on range %d reads code %d, above %d"
                               % (resistance, range_index, code, HOLD_HIGH))
    expected = expected_code(resistance, range_index, vref)
    if abs(code - expected) > EXPECTED_SPREAD * expected + EXPECTED_MARGIN:
        raise CalibrationError("reference %.4g Ohm on range %d reads code %d, expected %.0f"
                               % (resistance, range_index, code, expected))


@dataclass(frozen=True)
class RangeCalibration:
    """R = slope x reading + intercept for one range."""
    range_index: int
    slope: float
    intercept: float  # Ohm

    def resistance(self, code, vref):
        return self.slope * reading(code, self.range_index, vref) + self.intercept


def calibrate(range_index, low_code, high_code, vref):
    """The line through the two reference readings, after checking both."""
    low, high = references(range_index)
    check_reference(low_code, range_index, low, vref)
    check_reference(high_code, range_index, high, vref)
    if high_code <= low_code:
        raise CalibrationError("range %d reads the references as codes %d and %d"
                               % (range_index, low_code, high_code))
    low_reading = reading(low_code, range_index, vref)
    high_reading = reading(high_code, range_index, vref)
    slope = (high - low) / (high_reading - low_reading)
    return RangeCalibration(range_index, slope, low - slope * low_reading)
