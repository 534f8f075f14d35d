# ============================================================================
# power.py                Average supply power over whole frames
# ============================================================================
"""Average power of the channel bench from the supply currents that the deck
writes with wrdata, over a whole number of START frames."""

import os
import sys

from fuksa.records import RecordError, environment

FRAME = 1e-3
FRAMES = 1


def load_currents(path):
    """Time and the currents into VDD and VREF, in amperes, drawn from the supplies."""
    if not os.path.isfile(path):
        raise RecordError("no record at " + path)
    with open(path) as record:
        lines = [line.split() for line in record if line.strip()]
    if len(lines) < 3:
        raise RecordError("record is too short: " + path)
    header = [word.lower() for word in lines[0]]
    if header != ["time", "i(vdd)", "i(vvref)"]:
        raise RecordError("unexpected columns: " + " ".join(lines[0]))
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise RecordError("line %d is not numeric" % number) from None
        if len(words) != 3:
            raise RecordError("line %d has %d values" % (number, len(words)))
    # ngspice gives the current into the source's positive node, negative when it supplies
    return [row[0] for row in rows], [-row[1] for row in rows], [-row[2] for row in rows]


def average(times, values, start, stop):
    """Trapezoidal mean of values over [start, stop], which the record must span."""
    if stop <= start:
        raise RecordError("empty window")
    if times[0] > start or times[-1] < stop:
        raise RecordError("record spans %.4g s to %.4g s, not %.4g s to %.4g s" % (times[0], times[-1], start, stop))
    total = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], stop)
        if right <= left:
            continue
        span = times[index] - times[index - 1]
        at = lambda t: values[index - 1] + (values[index] - values[index - 1]) * (t - times[index - 1]) / span
        total += (at(left) + at(right)) / 2 * (right - left)
    return total / (stop - start)


def channel_power(times, vdd_current, vref_current, vdd, vref, start):
    """VDD and VREF power over FRAMES frames.

    The bench takes IBIAS from VDD, so the VDD current already holds it."""
    stop = start + FRAMES * FRAME
    return (vdd * average(times, vdd_current, start, stop)
            + vref * average(times, vref_current, start, stop))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    times, vdd_current, vref_current = load_currents(os.path.join(folder, "power.txt"))
    watts = channel_power(times, vdd_current, vref_current,
                          environment("SIGNOFF_VDD"), environment("SIGNOFF_VREF"),
                          start=5e-6)
    print("power_uw = %.3f" % (watts * 1e6))


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        print("power: " + str(error), file=sys.stderr)
        sys.exit(1)
