# ============================================================================
# test_calibration.py     Host calibration arithmetic
# ============================================================================
import pytest

from fuksa import calibration


def test_reading_equation():
    assert calibration.reading(512, 0, 1.0) == pytest.approx(5e6, rel=1e-12)
    assert calibration.reading(262, 8, 1.0) == pytest.approx(9994.507, rel=1e-6)
    assert calibration.reading(512, 0, 0.5) == pytest.approx(2.5e6, rel=1e-12)


def test_references_sit_at_half_and_nine_tenths_of_a_volt():
    assert calibration.references(0) == pytest.approx((5e6, 9e6))
    assert calibration.references(4) == pytest.approx((312.5e3, 562.5e3))
    assert calibration.references(8) == pytest.approx((10e3, 35156.25))


def test_gain_and_offset_known_answer():
    # readings 2.4 % low give a slope of 1.024 and no offset
    plain = calibration.calibrate(0, 500, 900, 1.0)
    assert plain.slope == pytest.approx(1.024, rel=1e-9)
    assert plain.intercept == pytest.approx(0.0, abs=1e-3)

    # ten codes high on both references take 100 kOhm off every reading
    shifted = calibration.calibrate(0, 510, 910, 1.0)
    assert shifted.slope == pytest.approx(1.024, rel=1e-9)
    assert shifted.intercept == pytest.approx(-1e5, rel=1e-9)
    assert shifted.resistance(710, 1.0) == pytest.approx(7e6, rel=1e-9)


def test_reference_readings_are_refused_above_1000():
    assert calibration.calibrate(8, 250, 1000, 1.0).slope > 0
    for low, high in ((250, 1001), (1001, 250), (250, 1020), (1023, 900)):
        with pytest.raises(calibration.CalibrationError):
            calibration.calibrate(8, low, high, 1.0)
    with pytest.raises(calibration.CalibrationError, match="over range"):
        calibration.calibrate(3, 400, 1021, 1.0)
    with pytest.raises(calibration.CalibrationError, match="above 1000"):
        calibration.calibrate(3, 400, 1005, 1.0)


def test_references_read_in_the_wrong_order_are_refused():
    with pytest.raises(calibration.CalibrationError):
        calibration.calibrate(2, 900, 500, 1.0)
    with pytest.raises(calibration.CalibrationError):
        calibration.calibrate(2, 600, 600, 1.0)
