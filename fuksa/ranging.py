# ============================================================================
# ranging.py              Reference range rule of the logic
# ============================================================================
import math
from dataclasses import dataclass

UNIT_CURRENT = 100e-9
FULL_SCALE_CODES = 1024
TOP_CODE = 1023
OVER_RANGE_CODE = 1020
HOLD_HIGH = 1000
HOLD_LOW = 450
STEP_MARGIN = 16
STEP_LIMIT = 940
TOP_RANGE = 8
PINS = 24
REFRES = 63


@dataclass(frozen=True)
class Reading:
    range: int
    code: int
    over: bool


# ----------------------------------------------------------------------------
# Range rule
# ----------------------------------------------------------------------------
def step_size(code):
    """Largest j with (code + 16) x 2^j <= 940, and at least 1."""
    size = 1
    while (code + STEP_MARGIN) * 2 ** (size + 1) <= STEP_LIMIT:
        size += 1
    return size


def next_range(code, range_index):
    """Range of the conversion after one that read code on range_index."""
    if code >= OVER_RANGE_CODE:
        return 0
    if code > HOLD_HIGH:
        target = range_index - 1
    elif code < HOLD_LOW:
        target = range_index + step_size(code)
    else:
        target = range_index
    return min(max(target, 0), TOP_RANGE)


def is_address(address):
    """A sensor pin (0 to 23) or REFRES (63). The logic refuses any other."""
    return 0 <= address < PINS or address == REFRES


def conversion_range(ranges, address, force=0, range_in=0):
    """Range on which address is read, with ranges holding each pin's.

    REFRES is read on range_in, and so is a pin while force_range is high.
    A range_in above 8 is taken as 8."""
    if not is_address(address):
        raise ValueError("address %r is refused" % (address,))
    if force or address == REFRES:
        return min(range_in, TOP_RANGE)
    return ranges[address]


def stored_ranges(ranges, address, code, range_index, force=0, range_in=0):
    """Ranges of the pins after a conversion of address, with force_range and
    range_in as they stand at its end. Only the converted pin moves, and a
    reading of REFRES moves none."""
    found = list(ranges)
    if address != REFRES:
        found[address] = min(range_in, TOP_RANGE) if force else next_range(code, range_index)
    return found


def holds(code, range_index):
    """The code keeps its range and is a reading, not over range."""
    return code < OVER_RANGE_CODE and next_range(code, range_index) == range_index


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
    """Readings of count conversions from start_range.

    resistance is one value, or one for each conversion. The range is forced
    to start_range for the first conversions, as many as forced, and the rule
    acts on the code of the last of them. A start range above 8 is taken as
    8, as range_in is."""
    if isinstance(resistance, (int, float)):
        resistance = [resistance] * count
    range_index = min(start_range, TOP_RANGE)
    found = []
    for number, value in enumerate(resistance[:count], start=1):
        code = reading(value, range_index, level_error, offset, vref)
        found.append(Reading(range_index, code, code >= OVER_RANGE_CODE))
        if number >= forced:
            range_index = next_range(code, range_index)
    return found


def scan(resistances, order, rounds, level_error=0.0, offset=0.0, vref=1.0):
    """Readings of each pin through rounds of a scan from reset.

    resistances[pin] is the pin's resistance, and order the pins of one
    round. Each pin keeps its own range, which only its own conversions
    move, so the result is a dict of each pin's readings in turn."""
    ranges, found = [0] * PINS, {pin: [] for pin in order}
    for _ in range(rounds):
        for pin in order:
            range_index = conversion_range(ranges, pin)
            code = reading(resistances[pin], range_index, level_error, offset, vref)
            found[pin].append(Reading(range_index, code, code >= OVER_RANGE_CODE))
            ranges = stored_ranges(ranges, pin, code, range_index)
    return found


def visited_ranges(resistance, start_range, count=8, level_error=0.0, offset=0.0, vref=1.0):
    return [found.range for found in conversions(resistance, start_range, count,
                                                 level_error, offset, vref)]
