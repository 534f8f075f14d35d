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
        calibration.calibrate(3, 500, 1021, 1.0)
    with pytest.raises(calibration.CalibrationError, match="above 1000"):
        calibration.calibrate(3, 500, 1005, 1.0)


def test_expected_code_known_answers():
    assert calibration.expected_code(10e3, 8, 1.0) == pytest.approx(262.144, rel=1e-9)
    assert calibration.expected_code(35156.25, 8, 1.0) == pytest.approx(921.6, rel=1e-9)
    assert calibration.expected_code(5e6, 0, 0.5) == pytest.approx(1024, rel=1e-9)


def test_reference_window_edges():
    # range 8 expects 262.1 and 921.6, with windows of 42.2 and 108.2 codes
    for low, high in ((220, 900), (304, 900), (262, 814), (262, 1000)):
        assert calibration.calibrate(8, low, high, 1.0).slope > 0
    for low, high, wrong in ((219, 900, 219), (305, 900, 305), (262, 813, 813)):
        with pytest.raises(calibration.CalibrationError, match="reads code %d, expected" % wrong):
            calibration.calibrate(8, low, high, 1.0)


@pytest.mark.parametrize("range_index", [0, 4, 8])
@pytest.mark.parametrize("which", [0, 1])
@pytest.mark.parametrize("factor", [0.8, 1.2])
def test_reference_read_20_percent_off_is_refused(range_index, which, factor):
    codes = [int(calibration.expected_code(value, range_index, 1.0))
             for value in calibration.references(range_index)]
    codes[which] = int(codes[which] * factor)
    with pytest.raises(calibration.CalibrationError):
        calibration.calibrate(range_index, codes[0], codes[1], 1.0)
    assert calibration.calibrate(range_index, *[int(calibration.expected_code(value, range_index, 1.0))
                                                for value in calibration.references(range_index)],
                                 1.0).slope == pytest.approx(1.0, abs=0.01)


def test_references_read_in_the_wrong_order_are_refused():
    with pytest.raises(calibration.CalibrationError):
        calibration.calibrate(2, 900, 500, 1.0)
    with pytest.raises(calibration.CalibrationError):
        calibration.calibrate(2, 600, 600, 1.0)
