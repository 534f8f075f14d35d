# ============================================================================
# test_ranging.py         Reference range rules and settling sweep
# ============================================================================
import pytest

from fuksa import ranging
from fuksa.ranging import DOWN, HOLD, UP, RangeState

OFFSET_12MV = 12.288
HELD = RangeState(HOLD)
AFTER_UP = RangeState(UP)
AFTER_DOWN = RangeState(DOWN)


def triples(found):
    return [(reading.range, reading.code, reading.over) for reading in found]


def log_grid(points):
    resistances = [1e4 * 900 ** (index / (points - 1)) for index in range(points)]

    # Half an LSB above every threshold code on every range
    for range_index in range(9):
        for code in (449, 450, 1000, 1001, 1019, 1020):
            resistance = (code + 0.5) / 1024 / (100e-9 * 2 ** range_index)
            if 1e4 <= resistance <= 9e6:
                resistances.append(resistance)
    return resistances


# ----------------------------------------------------------------------------
# Readings
# ----------------------------------------------------------------------------
def test_ideal_code_known_answers():
    assert ranging.ideal_code(1e4, 0) == 1
    assert ranging.ideal_code(1e4, 8) == 262
    assert ranging.ideal_code(1e5, 6) == 655
    assert ranging.ideal_code(9e6, 0) == 921
    assert ranging.ideal_code(9e6, 1) == 1023
    assert ranging.ideal_code(9e6, 0, vref=2.0) == 460
    assert ranging.ideal_code(3e5, 4) == 491


def test_reading_level_error_and_offset_signs():
    assert ranging.reading(1e4, 8, level_error=0.03) == 270
    assert ranging.reading(1e4, 8, level_error=-0.03) == 254
    assert ranging.reading(1e4, 8, offset=OFFSET_12MV) == 274
    assert ranging.reading(1e4, 8, offset=-OFFSET_12MV) == 249
    assert ranging.reading(1e4, 0, offset=-OFFSET_12MV) == 0

    levels = [0.0] * 8 + [0.03]
    assert ranging.reading(1e4, 8, level_error=levels) == 270
    assert ranging.reading(1e4, 7, level_error=levels) == 131


# ----------------------------------------------------------------------------
# Single decisions
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("code, size", [
    (0, 9), (1, 8), (2, 8), (3, 7), (6, 7), (7, 6), (13, 6), (14, 5), (27, 5),
    (28, 4), (55, 4), (56, 3), (111, 3), (112, 2), (224, 2), (225, 1), (449, 1),
])
def test_step_size_edges(code, size):
    assert ranging.step_size(code) == size
    expected = min(size, 8)
    assert ranging.next_range(code, 0, HELD) == (expected, RangeState(UP))


@pytest.mark.parametrize("code, expected", [
    (0,    (8, RangeState(UP))),
    (224,  (6, RangeState(UP))),
    (225,  (5, RangeState(UP))),
    (449,  (5, RangeState(UP))),
    (450,  (4, RangeState(HOLD))),
    (1000, (4, RangeState(HOLD))),
    (1001, (3, RangeState(DOWN))),
    (1019, (3, RangeState(DOWN))),
    (1020, (0, RangeState(DOWN, over=frozenset({4})))),
    (1023, (0, RangeState(DOWN, over=frozenset({4})))),
])
def test_thresholds_on_held_range(code, expected):
    assert ranging.next_range(code, 4, HELD) == expected


@pytest.mark.parametrize("code, expected", [
    (0,    (8, RangeState(HOLD))),
    (262,  (8, RangeState(HOLD))),
    (449,  (8, RangeState(HOLD))),
    (450,  (8, RangeState(HOLD))),
    (1000, (8, RangeState(HOLD))),
    (1001, (7, RangeState(DOWN))),
    (1019, (7, RangeState(DOWN))),
    (1020, (0, RangeState(DOWN, over=frozenset({8})))),
])
def test_thresholds_on_range_8(code, expected):
    assert ranging.next_range(code, 8, HELD) == expected


@pytest.mark.parametrize("code, expected", [
    (0,    (8, RangeState(UP))),
    (449,  (1, RangeState(UP))),
    (450,  (0, RangeState(HOLD))),
    (1000, (0, RangeState(HOLD))),
    (1001, (0, RangeState(HOLD))),
    (1003, (0, RangeState(HOLD))),
    (1019, (0, RangeState(HOLD))),
    (1020, (0, RangeState(HOLD))),
    (1023, (0, RangeState(HOLD))),
])
def test_thresholds_on_range_0(code, expected):
    assert ranging.next_range(code, 0, AFTER_DOWN) == expected


def test_over_range_after_a_step_moves_down_one_more():
    assert ranging.next_range(1020, 8, AFTER_UP) == (7, RangeState(DOWN, over=frozenset({8})))
    after_8 = RangeState(DOWN, over=frozenset({8}))
    assert ranging.next_range(1023, 7, after_8) == (6, RangeState(DOWN, over=frozenset({7, 8})))
    assert ranging.next_range(1020, 1, AFTER_UP) == (0, RangeState(DOWN, over=frozenset({1})))
    assert ranging.next_range(1019, 6, after_8) == (5, after_8)


def test_forced_range_restarts_like_a_held_one():
    forced = RangeState(UP, forced=True)
    assert ranging.next_range(1020, 5, forced) == (0, RangeState(DOWN, over=frozenset({5})))
    assert ranging.next_range(700, 5, forced) == (5, RangeState(HOLD))
    assert ranging.next_range(200, 5, forced) == (7, RangeState(UP))


def test_step_up_stops_below_an_over_range():
    masked = RangeState(DOWN, over=frozenset({5, 8}))
    assert ranging.next_range(10, 2, masked) == (4, RangeState(UP, over=frozenset({5, 8})))
    assert ranging.next_range(449, 3, masked) == (4, RangeState(UP, over=frozenset({5, 8})))
    assert ranging.next_range(449, 5, masked) == (6, RangeState(UP, over=frozenset({5, 8})))
    assert ranging.next_range(100, 4, masked) == (4, masked)
    assert ranging.next_range(700, 4, masked) == (4, RangeState(HOLD))


# ----------------------------------------------------------------------------
# Worked sequences
# ----------------------------------------------------------------------------
def test_10k_from_range_0():
    found = ranging.conversions(1e4, 0, 3)
    assert triples(found) == [(0, 1, False), (8, 262, False), (8, 262, False)]
    assert ranging.visited_ranges(1e4, 0, 4, offset=OFFSET_12MV) == [0, 6, 8, 8]
    assert ranging.visited_ranges(1e4, 0, 3, offset=-OFFSET_12MV) == [0, 8, 8]


def test_9meg_from_range_8():
    found = ranging.conversions(9e6, 8, 3)
    assert triples(found) == [(8, 1023, True), (0, 921, False), (0, 921, False)]


def test_100k_from_range_0_with_offset_low():
    found = ranging.conversions(1e5, 0, 5, offset=-OFFSET_12MV)
    assert [(r.range, r.over) for r in found] == [(0, False), (8, True), (7, True), (6, False),
                                                  (6, False)]


def test_300k_does_not_alternate_between_4_and_5():
    levels = [0.0] * 9
    levels[4], levels[5] = -0.03, 0.03
    assert ranging.conversions(3e5, 4, 1, level_error=levels)[0].code == 476
    assert ranging.conversions(3e5, 5, 1, level_error=levels)[0].code == 1012
    assert ranging.visited_ranges(3e5, 5, 4, level_error=levels) == [5, 4, 4, 4]
    assert ranging.visited_ranges(3e5, 0, 4, level_error=levels) == [0, 4, 4, 4]


def test_resistance_above_span_stays_on_range_0():
    assert ranging.visited_ranges(9.8e6, 0, 3) == [0, 0, 0]
    found = ranging.conversions(1.2e7, 3, 3)
    assert triples(found) == [(3, 1023, True), (0, 1023, True), (0, 1023, True)]


def test_forced_conversions_and_range_in_above_8():
    assert ranging.visited_ranges(1e4, 12, 3) == [8, 8, 8]
    assert [r.range for r in ranging.conversions(1e6, 2, 4, forced=3)] == [2, 2, 2, 3]


@pytest.mark.xfail(strict=True, reason="a step up that the over-range set blocks outright keeps "
                   "the set, and only a hold clears it, so a sensor that falls from 9 MOhm to "
                   "10 kOhm just after range 7 was over range stays on range 6 at code 65")
def test_range_recovers_after_resistance_falls():
    range_index, state = 7, RangeState(HOLD, forced=True)
    ranges = []
    for resistance in [9e6] + [1e4] * 6:
        ranges.append(range_index)
        code = ranging.reading(resistance, range_index)
        range_index, state = ranging.next_range(code, range_index, state)
    assert ranges[:3] == [7, 0, 6]
    assert ranges[-2:] == [8, 8]


# ----------------------------------------------------------------------------
# Settling sweep
# ----------------------------------------------------------------------------
PLUS_MINUS = [0.03 * (-1) ** index for index in range(9)]
MINUS_PLUS = [-0.03 * (-1) ** index for index in range(9)]
LEVELS = {
    "none":       0.0,
    "plus3":      0.03,
    "minus3":     -0.03,
    "plus_minus": PLUS_MINUS,
    "minus_plus": MINUS_PLUS,
}


def settling(ranges):
    """Conversions up to the first on the final range, or None if it moves again."""
    final = ranges[-1]
    first = ranges.index(final)
    if any(visited != final for visited in ranges[first:]):
        return None
    return first + 1


def test_settling_helper_catches_a_revisit():
    assert settling([0, 8, 8, 8]) == 2
    assert settling([8, 7, 8, 8]) is None
    assert settling([4, 5, 4, 5, 4]) is None


@pytest.mark.parametrize("offset", [0.0, OFFSET_12MV, -OFFSET_12MV],
                         ids=["no_offset", "offset_high", "offset_low"])
@pytest.mark.parametrize("levels", LEVELS, ids=list(LEVELS))
def test_every_resistance_settles_within_five(levels, offset):
    level_error = LEVELS[levels]
    worst = 0
    for resistance in log_grid(300):
        for start in range(9):
            found = ranging.conversions(resistance, start, 10, level_error, offset)
            ranges = [r.range for r in found]
            count = settling(ranges)
            assert count is not None, (resistance, start, ranges)
            assert count <= 5, (resistance, start, ranges)
            assert len(set(ranges[:count])) == count, (resistance, start, ranges)

            # Final range holds on its own reading
            final = found[-1]
            in_band = ranging.HOLD_LOW <= final.code <= ranging.HOLD_HIGH
            in_band |= final.range == 8 and final.code <= ranging.HOLD_HIGH
            in_band |= final.range == 0 and final.code < ranging.OVER_RANGE_CODE
            assert in_band, (resistance, start, found[-1])
            assert ranging.next_range(final.code, final.range, RangeState(UP))[1].move == HOLD
            worst = max(worst, count)
    assert worst >= 3
