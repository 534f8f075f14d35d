# ============================================================================
# test_readout.py         Channel reading arithmetic
# ============================================================================
import os

import pytest

from fuksa import readout

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_resistance_known_answers():
    assert readout.resistance(922, 0, 1.0) == pytest.approx(9.0039e6, rel=1e-4)
    assert readout.resistance(262, 8, 1.0) == pytest.approx(9994.7, rel=1e-4)
    assert readout.resistance(655, 6, 1.0) == pytest.approx(99945, rel=1e-4)


def test_correct_range():
    assert readout.is_correct_range(9e6, 0, 1.0)
    assert not readout.is_correct_range(9e6, 1, 1.0)
    assert readout.is_correct_range(1e4, 8, 1.0)
    assert not readout.is_correct_range(1e4, 7, 1.0)
    assert readout.is_correct_range(1e5, 6, 1.0)
    assert not readout.is_correct_range(1e5, 5, 1.0)


def test_record_gives_both_conversions_in_order():
    columns = readout.load_record(os.path.join(CASES, "channel_two_conversions.txt"))
    found = readout.conversions(columns, 1.8)
    assert [(c.range, c.code, c.over) for c in found] == [(8, 1023, True), (0, 922, False)]
    assert found[0].time < found[1].time
    assert readout.settle_conversions(found, 9e6, 1.0) == 2
    assert readout.read_error_pct(found[-1], 9e6, 1.0) == pytest.approx(0.0434, abs=1e-3)


def test_settle_counts_first_correct_range_either_order():
    at = lambda rng, code: readout.Conversion(0.0, code, rng, False)
    assert readout.settle_conversions([at(0, 1), at(8, 262)], 1e4, 1.0) == 2
    assert readout.settle_conversions([at(8, 262), at(8, 262)], 1e4, 1.0) == 1
    with pytest.raises(readout.RecordError):
        readout.settle_conversions([at(8, 262), at(7, 131)], 1e4, 1.0)
    with pytest.raises(readout.RecordError):
        readout.settle_conversions([at(0, 1), at(7, 131)], 1e4, 1.0)


def test_read_error_sign_and_over_range():
    low = readout.Conversion(0.0, 250, 8, False)
    high = readout.Conversion(0.0, 275, 8, False)
    assert readout.read_error_pct(low, 1e4, 1.0) == pytest.approx(4.63, abs=0.01)
    assert readout.read_error_pct(high, 1e4, 1.0) == pytest.approx(4.90, abs=0.01)
    with pytest.raises(readout.RecordError):
        readout.read_error_pct(readout.Conversion(0.0, 1023, 0, True), 9e6, 1.0)


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(readout.RecordError):
        readout.load_record(str(tmp_path / "absent.txt"))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(done)\n0 1.8\n")
    with pytest.raises(readout.RecordError):
        readout.load_record(str(garbled))
    source = open(os.path.join(CASES, "channel_two_conversions.txt")).read().splitlines()
    broken = tmp_path / "broken.txt"
    broken.write_text("\n".join(source[:3] + ["1e-6 x"] + source[4:]) + "\n")
    with pytest.raises(readout.RecordError):
        readout.load_record(str(broken))
    with pytest.raises(readout.RecordError):
        readout.settle_conversions([], 1e4, 1.0)
