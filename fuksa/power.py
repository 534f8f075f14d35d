# ============================================================================
# power.py                Average supply power over whole frames
# ============================================================================
"""Average power of the channel bench from the supply currents that the deck
writes with wrdata, over a whole number of START frames."""

import os

from fuksa.records import RecordError, environment, load_columns, run_post

FRAME = 1e-3
FRAMES = 1
CURRENTS = ["i(vdd)", "i(vvref)"]


def load_currents(path):
    """Time and the currents into VDD and VREF, in amperes, drawn from the supplies."""
    columns = load_columns(path, CURRENTS)
    if list(columns) != ["time"] + CURRENTS:
        raise RecordError("unexpected columns: " + " ".join(columns))
    # ngspice gives the current into the source's positive node, negative when it supplies
    return (columns["time"],
            [-current for current in columns["i(vdd)"]],
            [-current for current in columns["i(vvref)"]])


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
    start = 5e-6
    watts = channel_power(times, vdd_current, vref_current,
                          environment("SIGNOFF_VDD"), environment("SIGNOFF_VREF"), start)
    print("power_uw = %.3f" % (watts * 1e6))
    print("vref_current_na = %.4g" % (1e9 * average(times, vref_current, start, start + FRAMES * FRAME)))


if __name__ == "__main__":
    run_post("power", main)
