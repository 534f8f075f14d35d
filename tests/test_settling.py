# ============================================================================
# test_settling.py        Vectorised range settling against the logic's rule
# ============================================================================
import numpy as np
import pytest

from fuksa import logic, ranging, settling


def table(resistances, level_error=0.0, offset=0.0):
    return np.array([[ranging.reading(value, k, level_error, offset) for k in range(9)]
                     for value in resistances])


def test_next_range_table_is_the_rule():
    for code, k in ((0, 0), (262, 8), (102, 0), (1003, 0), (1010, 5), (1020, 3), (449, 4), (450, 4)):
        assert settling.NEXT_RANGE[code, k] == ranging.next_range(code, k)
        assert settling.HOLDS[code, k] == ranging.holds(code, k)


def test_known_counts_from_the_opposite_end():
    resistances = [1e4, 9e6, 1.07e6]
    ideal = table(resistances)
    from_zero = settling.settling(*settling.run(ideal, 0))
    from_eight = settling.settling(*settling.run(ideal, 8))
    assert from_zero.conversions[0] == 3 and from_zero.ranges[0] == 8
    assert from_eight.conversions[1] == 2 and from_eight.ranges[1] == 0
    assert from_eight.conversions[2] == 4 and from_eight.ranges[2] == 3
    assert not from_zero.revisited.any() and not from_eight.revisited.any()


def test_counts_agree_with_the_reference_sequence():
    resistances = np.geomspace(1e4, 9e6, 60)
    ideal = table(resistances, 0.03, -12.3)
    for start in (0, 4, 8):
        found = settling.settling(*settling.run(ideal, start))
        for index, value in enumerate(resistances):
            visited = ranging.conversions(value, start, 10, 0.03, -12.3)
            first = next(number for number, reading in enumerate(visited, start=1)
                         if ranging.holds(reading.code, reading.range))
            assert found.conversions[index] == first


def test_alternation_is_a_revisit_and_never_settles():
    # range 4 reads 440 and steps up, range 5 reads 1012 and steps down
    codes = np.zeros((1, 9), dtype=int)
    codes[0, 4], codes[0, 5] = 440, 1012
    found = settling.settling(*settling.run(codes, 4))
    assert found.revisited[0]
    assert found.conversions[0] == settling.MAX_CONVERSIONS + 1
    assert found.ranges[0] == -1


def test_worst_is_taken_over_every_start():
    result = settling.from_every_start(table([1e4, 1.07e6]))
    assert result.conversions.shape == (9, 2)
    assert result.conversions[:, 0].max() == 3
    assert result.conversions[:, 1].max() == 4
    assert result.conversions[8, 1] == 4 and result.conversions[3, 1] == 1


def test_change_of_resistance_counts_from_the_change():
    codes = table([1e4, 9e6])
    counts, revisited = settling.after_change(codes, codes, 2)
    # 10k to 10k, 10k to 9M, 9M to 10k and 9M to 9M, two conversions after
    # any start, which leave 10k on range 8 and 9M on range 0
    assert counts.tolist() == [1, 2, 3, 1]
    assert not revisited.any()


# ----------------------------------------------------------------------------
# Settling window
# ----------------------------------------------------------------------------
def test_window_known_answers():
    assert settling.window(0) == pytest.approx(512e-6, rel=1e-12)
    assert settling.window(4) == pytest.approx(32e-6, rel=1e-12)
    assert settling.window([5, 8]) == pytest.approx([16e-6, 16e-6], rel=1e-12)
    assert settling.window(0, 8) == pytest.approx(4096e-6, rel=1e-12)
    assert settling.window(8, 2) == pytest.approx(32e-6, rel=1e-12)


def test_window_is_the_logic_count():
    for range_index in range(9):
        for settle in range(4):
            assert settling.window(range_index, 2 ** settle) == pytest.approx(
                logic.settle_cycles(range_index, settle) * 1e-6, rel=1e-12)


def test_window_refuses_what_the_logic_cannot_count():
    for range_index, multiplier in ((9, 1), (-1, 1), (0, 3), (0, 16)):
        with pytest.raises(ValueError):
            settling.window(range_index, multiplier)


# ----------------------------------------------------------------------------
# Scan of the sensor pins
# ----------------------------------------------------------------------------
SCAN = [1e4, 9e6, 1.07e6, 1e5, 3e5, 4.1e4]


def test_scan_runs_each_pin_on_its_own_range():
    codes = table(SCAN)
    for order in ([0, 1, 2, 3, 4, 5], [5, 3, 1, 0, 2, 4]):
        ranges, found = settling.scan(codes, order, rounds=6)
        alone_ranges, alone_codes = settling.run(codes, 0, count=6)
        assert (ranges == alone_ranges).all() and (found == alone_codes).all()
    result = settling.settling(*settling.scan(codes, range(6)))
    assert result.conversions[:3].tolist() == [3, 1, 3]
    assert result.ranges[:3].tolist() == [8, 0, 3]


def test_scan_agrees_with_the_reference_scan():
    resistances = {pin: value for pin, value in enumerate(SCAN)}
    order = [2, 0, 5, 1, 4, 3]
    reference = ranging.scan(resistances, order, 6, 0.03, -12.3)
    ranges, codes = settling.scan(table(SCAN, 0.03, -12.3), order, rounds=6)
    for pin, readings in reference.items():
        assert [reading.range for reading in readings] == ranges[:, pin].tolist()
        assert [reading.code for reading in readings] == codes[:, pin].tolist()


def test_scan_worst_is_the_slowest_pin_in_either_order():
    # 10 kOhm takes three conversions from range 0 and 9 MOhm one
    for values in ([1e4, 9e6], [9e6, 1e4]):
        result = settling.settling(*settling.scan(table(values), [1, 0]))
        assert result.conversions.max() == 3
        assert sorted(result.conversions.tolist()) == [1, 3]


def test_scan_starts_every_pin_at_the_start_range():
    ranges, _ = settling.scan(table(SCAN), range(6), rounds=2, start=8)
    assert ranges[0].tolist() == [8] * 6
