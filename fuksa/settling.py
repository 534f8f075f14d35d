# ============================================================================
# settling.py             Range settling of the model through the logic's rule
# ============================================================================
"""Runs the range rule of the logic (fuksa.ranging) on tables of codes, one
row a case and one column a range, for many cases at once, and gives the
settling window that the logic allows each range."""

from dataclasses import dataclass

import numpy as np

from fuksa import ranging

RANGES = ranging.TOP_RANGE + 1
CODES = ranging.TOP_CODE + 1
MAX_CONVERSIONS = 10

CLOCK_PERIOD   = 1e-6
FLOOR_CYCLES   = 16
RANGE_0_CYCLES = 512

NEXT_RANGE = np.array([[ranging.next_range(code, k) for k in range(RANGES)] for code in range(CODES)])
HOLDS = NEXT_RANGE == np.arange(RANGES)
HOLDS[ranging.OVER_RANGE_CODE:] = False


def window(range_index, multiplier=1):
    """Time from the DAC turning on to SAMPLE falling, in seconds.

    The logic counts max(16, 512 / 2^k) clock cycles on range k, times the
    multiplier that its settle input selects (1, 2, 4 or 8)."""
    range_index = np.asarray(range_index)
    if np.any((range_index < 0) | (range_index >= RANGES)):
        raise ValueError("range outside 0 to 8")
    if multiplier not in (1, 2, 4, 8):
        raise ValueError("settling multiplier %r is not 1, 2, 4 or 8" % (multiplier,))
    cycles = np.maximum(FLOOR_CYCLES, RANGE_0_CYCLES / 2.0 ** range_index)
    return cycles * multiplier * CLOCK_PERIOD


# ----------------------------------------------------------------------------
# Range rule on code tables
# ----------------------------------------------------------------------------
@dataclass
class Settling:
    conversions: np.ndarray  # to the first that holds its range, MAX_CONVERSIONS + 1 if none
    revisited: np.ndarray    # a range was entered again after it was left
    ranges: np.ndarray       # range of the first conversion that holds, -1 if none


def run(first, start, then=None, change_after=0, count=MAX_CONVERSIONS):
    """Ranges and codes of count conversions from start.

    first[case, k] is the code of range k. With then, the resistance
    changes after change_after conversions and then[case, k] applies."""
    first = np.asarray(first)
    then = first if then is None else np.asarray(then)
    cases = np.arange(first.shape[0])
    present = np.broadcast_to(np.asarray(start), cases.shape).copy()
    ranges = np.empty((count, len(cases)), dtype=int)
    codes = np.empty((count, len(cases)), dtype=int)
    for number in range(count):
        table = first if number < change_after else then
        ranges[number] = present
        codes[number] = table[cases, present]
        present = NEXT_RANGE[codes[number], present]
    return ranges, codes


def settling(ranges, codes):
    """Conversions until a range holds, and whether one was entered twice."""
    holding = HOLDS[codes, ranges]
    settled = holding.any(axis=0)
    first = np.argmax(holding, axis=0)
    conversions = np.where(settled, first + 1, len(ranges) + 1)

    within = np.arange(len(ranges))[:, None] <= np.where(settled, first, len(ranges) - 1)
    revisited = np.zeros(ranges.shape[1], dtype=bool)
    for k in range(RANGES):
        on = (ranges == k) & within
        entries = on[0].astype(int) + (on[1:] & ~on[:-1]).sum(axis=0)
        revisited |= entries > 1
    landed = np.where(settled, ranges[first, np.arange(ranges.shape[1])], -1)
    return Settling(conversions, revisited, landed)


def from_every_start(table):
    """Settling of every case from every start range, one row a start."""
    results = [settling(*run(table, start)) for start in range(RANGES)]
    return Settling(np.array([result.conversions for result in results]),
                    np.array([result.revisited for result in results]),
                    np.array([result.ranges for result in results]))


def scan(table, order, rounds=MAX_CONVERSIONS, start=0):
    """Ranges and codes of every pin through rounds of a scan, one row a
    round and one column a pin.

    table[pin, k] is the code of the pin on range k, and order the pins of
    one round. Every pin starts at start, and each keeps its own range,
    which only its own conversions move."""
    table = np.asarray(table)
    present = np.full(table.shape[0], start)
    ranges = np.empty((rounds, table.shape[0]), dtype=int)
    codes = np.empty((rounds, table.shape[0]), dtype=int)
    for number in range(rounds):
        for pin in order:
            ranges[number, pin] = present[pin]
            codes[number, pin] = table[pin, present[pin]]
            present[pin] = NEXT_RANGE[codes[number, pin], present[pin]]
    return ranges, codes


def after_change(before, after, change_after):
    """Settling counted from a change of resistance, every start range.

    before[i, k] and after[j, k] are codes of two resistances, and every
    pair i, j is run."""
    pairs = np.array([(i, j) for i in range(len(before)) for j in range(len(after))])
    first, then = np.asarray(before)[pairs[:, 0]], np.asarray(after)[pairs[:, 1]]
    worst = np.zeros(len(pairs), dtype=int)
    revisited = np.zeros(len(pairs), dtype=bool)
    for start in range(RANGES):
        ranges, codes = run(first, start, then, change_after, change_after + MAX_CONVERSIONS)
        result = settling(ranges[change_after:], codes[change_after:])
        worst = np.maximum(worst, result.conversions)
        revisited |= result.revisited
    return worst, revisited
