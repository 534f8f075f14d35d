# ============================================================================
# ranging.py              Reference range rules of the logic
# ============================================================================
import math
from dataclasses import dataclass

UNIT_CURRENT = 100e-9
FULL_SCALE_CODES = 1024
TOP_CODE = 1023
OVER_RANGE_CODE = 1020
HOLD_HIGH = 1000
HOLD_LOW = 450
STEP_LIMIT = 900
TOP_RANGE = 8

HOLD = "hold"
UP = "up"
DOWN = "down"


@dataclass(frozen=True)
class RangeState:
    """What the next range depends on besides the code and the range."""
    move: str = HOLD
    forced: bool = False
    over: frozenset = frozenset()


@dataclass(frozen=True)
class Reading:
    range: int
    code: int
    over: bool


# ----------------------------------------------------------------------------
# Range rules
# ----------------------------------------------------------------------------
def step_size(code):
    """Largest j with (code + 1) x 2^j <= 900, and at least 1."""
    sizes = [size for size in range(2, 10) if (code + 1) * 2 ** size <= STEP_LIMIT]
    return max(sizes, default=1)


def next_range(code, range_index, state):
    """Range and state for the conversion after one that read code."""
    held = state.forced or state.move == HOLD

    # Range 0 keeps every code, and the logic raises over above 1019
    if range_index == 0 and code > HOLD_HIGH:
        return 0, RangeState(HOLD)

    if code >= OVER_RANGE_CODE:
        over = state.over | {range_index}
        if held:
            return 0, RangeState(DOWN, over=over)
        return range_index - 1, RangeState(DOWN, over=over)

    if code > HOLD_HIGH:
        return range_index - 1, RangeState(DOWN, over=state.over)

    if code < HOLD_LOW and range_index < TOP_RANGE:
        target = min(range_index + step_size(code), TOP_RANGE)
        blocked = [index for index in state.over if range_index < index <= target]
        if blocked:
            target = min(blocked) - 1

        # A step that is blocked outright is no hold, so the set stays and
        # the blocked range is not tried on the next conversion either.
        if target == range_index:
            return range_index, RangeState(state.move, over=state.over)
        return target, RangeState(UP, over=state.over)

    return range_index, RangeState(HOLD)


# ----------------------------------------------------------------------------
# Channel readings
# ----------------------------------------------------------------------------
def _level_error(level_error, range_index):
    if isinstance(level_error, (int, float)):
        return level_error
    return level_error[range_index]


def reading(resistance, range_index, level_error=0.0, offset=0.0, vref=1.0):
    """Code for a level error (fraction, or one per range) and an offset in LSB."""
    scale = resistance * UNIT_CURRENT * 2 ** range_index * FULL_SCALE_CODES / vref
    code = math.floor(scale * (1 + _level_error(level_error, range_index)) + offset)
    return min(max(code, 0), TOP_CODE)


def ideal_code(resistance, range_index, vref=1.0):
    return reading(resistance, range_index, vref=vref)


def conversions(resistance, start_range, count, level_error=0.0, offset=0.0,
                vref=1.0, forced=1):
    """Readings of count conversions of one resistance from start_range.

    The range is forced to start_range for the first conversions, as many as
    forced, and the rules act on the code of the last of them. A start range
    above 8 is taken as 8, as range_in is."""
    range_index = min(start_range, TOP_RANGE)
    state = RangeState(HOLD, forced=forced > 0)
    found = []
    for number in range(1, count + 1):
        code = reading(resistance, range_index, level_error, offset, vref)
        found.append(Reading(range_index, code, code >= OVER_RANGE_CODE))
        if number < forced:
            continue
        range_index, state = next_range(code, range_index, state)
    return found


def visited_ranges(resistance, start_range, count=8, level_error=0.0, offset=0.0, vref=1.0):
    return [found.range for found in conversions(resistance, start_range, count,
                                                 level_error, offset, vref)]
