# ============================================================================
# test_ranging.py         Reference range rule and settling sweep
# ============================================================================
import pytest

from fuksa import ranging

OFFSET_12MV = 12.288
OFFSETS = [0.0, OFFSET_12MV, -OFFSET_12MV]
PLUS_MINUS = [0.03 * (-1) ** index for index in range(9)]
MINUS_PLUS = [-0.03 * (-1) ** index for index in range(9)]
LEVELS = {
    "none":       0.0,
    "plus3":      0.03,
    "minus3":     -0.03,
    "plus_minus": PLUS_MINUS,
    "minus_plus": MINUS_PLUS,
}
PATTERNS = [(levels, offset) for levels in LEVELS.values() for offset in OFFSETS]


def triples(found):
    return [(reading.range, reading.code, reading.over) for reading in found]


def log_grid(points):
    resistances = [1e4 * 900 ** (index / (points - 1)) for index in range(points)]

    # Half an LSB above every band-edge code on every range
    for range_index in range(9):
        for code in (449, 450, 1000, 1001, 1019, 1020):
            resistance = (code + 0.5) / 1024 / (100e-9 * 2 ** range_index)
            if 1e4 <= resistance <= 9e6:
                resistances.append(resistance)
    return resistances


def settled_at(found):
    """Number of the first conversion whose reading holds its range, or None."""
    for number, reading in enumerate(found, start=1):
        if ranging.holds(reading.code, reading.range):
            return number
    return None


def check_settles(found, within, label):
    """Settled within so many conversions, on no range twice, and stays."""
    ranges = [reading.range for reading in found]
    count = settled_at(found)
    assert count is not None and count <= within, (label, triples(found))
    assert len(set(ranges[:count])) == count, (label, ranges)
    assert set(ranges[count - 1:]) == {ranges[count - 1]}, (label, ranges)
    return count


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
    (0, 5), (1, 5), (13, 5), (14, 4), (42, 4), (43, 3), (101, 3), (102, 2),
    (219, 2), (220, 1), (449, 1),
])
def test_step_size_edges(code, size):
    assert ranging.step_size(code) == size
    assert ranging.next_range(code, 0) == size
    assert ranging.next_range(code, 2) == 2 + size


@pytest.mark.parametrize("range_index, code, expected", [
    (0, 449, 1), (0, 450, 0), (0, 1000, 0), (0, 1001, 0), (0, 1019, 0), (0, 1020, 0),
    (4, 449, 5), (4, 450, 4), (4, 1000, 4), (4, 1001, 3), (4, 1019, 3), (4, 1020, 0),
    (8, 449, 8), (8, 450, 8), (8, 1000, 8), (8, 1001, 7), (8, 1019, 7), (8, 1020, 0),
])
def test_band_edges(range_index, code, expected):
    assert ranging.next_range(code, range_index) == expected


def test_clamps_and_over_range():
    assert ranging.next_range(0, 4) == 8
    assert ranging.next_range(262, 8) == 8
    assert ranging.next_range(0, 8) == 8
    assert ranging.next_range(1003, 0) == 0
    for range_index in range(9):
        assert ranging.next_range(1023, range_index) == 0


def test_holds_on_either_side_of_each_edge():
    assert ranging.holds(450, 4) and not ranging.holds(449, 4)
    assert ranging.holds(1000, 4) and not ranging.holds(1001, 4)
    assert ranging.holds(0, 8) and not ranging.holds(1001, 8)
    assert ranging.holds(1019, 0) and not ranging.holds(1020, 0)
    assert not ranging.holds(449, 0)


# ----------------------------------------------------------------------------
# Worked sequences
# ----------------------------------------------------------------------------
def test_10k_from_range_0():
    found = ranging.conversions(1e4, 0, 3)
    assert triples(found) == [(0, 1, False), (5, 32, False), (8, 262, False)]
    assert triples(ranging.conversions(1e4, 0, 3, offset=OFFSET_12MV)) == \
        [(0, 13, False), (5, 45, False), (8, 274, False)]
    assert triples(ranging.conversions(1e4, 0, 3, offset=-OFFSET_12MV)) == \
        [(0, 0, False), (5, 20, False), (8, 249, False)]


def test_9meg_from_range_8():
    found = ranging.conversions(9e6, 8, 3)
    assert triples(found) == [(8, 1023, True), (0, 921, False), (0, 921, False)]


def test_1meg_from_range_8_takes_four():
    found = ranging.conversions(1e6, 8, 5)
    assert triples(found) == [(8, 1023, True), (0, 102, False), (2, 409, False),
                              (3, 819, False), (3, 819, False)]


def test_opposite_ends_settle_within_three():
    for levels, offset in PATTERNS:
        label = (levels, offset)
        check_settles(ranging.conversions(1e4, 0, 6, levels, offset), 3, label)
        check_settles(ranging.conversions(9e6, 8, 6, levels, offset), 3, label)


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


def test_range_recovers_after_resistance_falls():
    found = ranging.conversions([9e6] + [1e4] * 6, 7, 7)
    ranges = [reading.range for reading in found]
    assert ranges[:4] == [7, 0, 5, 8]
    assert ranges[-2:] == [8, 8]


def test_r11_reference_reading_on_range_8():
    # 10 kOhm held on range 8, one reading of a 9 MOhm reference, then the sensor
    for levels, offset in PATTERNS:
        found = ranging.conversions([1e4] * 3 + [9e6] + [1e4] * 5, 8, 9, levels, offset)
        assert [reading.range for reading in found[:4]] == [8, 8, 8, 8]
        assert found[3].over
        back = [reading.range for reading in found[4:]]
        assert 8 in back[:3] and set(back[back.index(8):]) == {8}, (levels, offset, back)


def test_r12_9meg_selected_after_a_step_up_from_range_0():
    for levels, offset in PATTERNS:
        found = ranging.conversions([1e4] + [9e6] * 5, 0, 6, levels, offset)
        assert found[0].code <= 13
        assert found[1].range == 5 and found[1].over
        after = found[1:]
        assert check_settles(after, 2, (levels, offset)) == 2
        assert after[1].range == 0


# ----------------------------------------------------------------------------
# Settling sweep
# ----------------------------------------------------------------------------
def test_check_settles_catches_a_revisit_and_a_late_hold():
    def at(*pairs):
        return [ranging.Reading(rng, code, code >= 1020) for rng, code in pairs]
    assert check_settles(at((0, 1), (5, 32), (8, 262), (8, 262)), 3, "10k") == 3
    with pytest.raises(AssertionError):
        check_settles(at((8, 1023), (7, 1023), (8, 262), (8, 262)), 5, "revisit")
    with pytest.raises(AssertionError):
        check_settles(at((0, 1), (5, 32), (8, 262)), 2, "late")
    with pytest.raises(AssertionError):
        check_settles(at((4, 476), (5, 1012)), 5, "moves after a hold")


@pytest.mark.parametrize("offset", OFFSETS, ids=["no_offset", "offset_high", "offset_low"])
@pytest.mark.parametrize("levels", LEVELS, ids=list(LEVELS))
def test_every_resistance_settles_within_five(levels, offset):
    level_error = LEVELS[levels]
    worst = 0
    for resistance in log_grid(400):
        for start in range(9):
            found = ranging.conversions(resistance, start, 7, level_error, offset)
            count = check_settles(found, 5, (resistance, start))
            worst = max(worst, count)

            # A step up never lands above the hold band
            for before, after in zip(found, found[1:]):
                if after.range > before.range:
                    assert after.code <= ranging.HOLD_HIGH, (resistance, start, triples(found))
    assert worst >= 4


def test_change_between_conversions_settles_within_five():
    grid = [1e4 * 900 ** (index / 15) for index in range(16)]
    for levels, offset in PATTERNS:
        for first in grid:
            for start in (0, 4, 8):
                for change in range(2, 6):
                    for second in grid:
                        values = [first] * (change - 1) + [second] * 7
                        found = ranging.conversions(values, start, len(values), levels, offset)
                        check_settles(found[change - 1:], 5, (first, second, start, change))


# ----------------------------------------------------------------------------
# Addresses and the range of each pin
# ----------------------------------------------------------------------------
def test_addresses():
    assert [address for address in range(64) if ranging.is_address(address)] == \
        list(range(24)) + [63]
    for address in (24, 31, 32, 49, 50, 62, -1, 64):
        assert not ranging.is_address(address)


def test_conversion_range_of_pins_and_refres():
    ranges = list(range(9)) * 2 + [3] * 6
    assert ranging.conversion_range(ranges, 7) == 7
    assert ranging.conversion_range(ranges, 7, force=1, range_in=2) == 2
    assert ranging.conversion_range(ranges, 7, force=1, range_in=13) == 8
    assert ranging.conversion_range(ranges, 63, range_in=4) == 4
    assert ranging.conversion_range(ranges, 63, force=1, range_in=12) == 8
    with pytest.raises(ValueError):
        ranging.conversion_range(ranges, 40)


def test_a_conversion_moves_only_its_own_pin():
    ranges = [2] * 24
    moved = ranging.stored_ranges(ranges, 6, 10, 2)
    assert moved[6] == 7 and moved[:6] + moved[7:] == [2] * 23
    assert ranging.stored_ranges(ranges, 6, 1023, 2)[6] == 0
    assert ranging.stored_ranges(ranges, 6, 10, 2, force=1, range_in=11)[6] == 8
    assert ranging.stored_ranges(ranges, 63, 1023, 8) == ranges
    assert ranging.stored_ranges(ranges, 63, 10, 2, force=1, range_in=5) == ranges


@pytest.mark.parametrize("levels, offset", PATTERNS)
def test_24_pin_scan_settles_each_pin_within_five(levels, offset):
    values = log_grid(24)[:24]
    resistances = {pin: values[(7 * pin) % 24] for pin in range(24)}
    order = [(5 * pin) % 24 for pin in range(24)]
    found = ranging.scan(resistances, order, 7, levels, offset)
    for pin, readings in found.items():
        check_settles(readings, 5, (pin, resistances[pin]))
        alone = ranging.conversions(resistances[pin], 0, 7, levels, offset, forced=0)
        assert readings == alone
