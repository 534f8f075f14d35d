# ============================================================================
# comparator.py           Comparator trip points from a ramp record
# ============================================================================
"""Offset, hysteresis and decision time of the comparator bench, which ramps
the input difference up and back down while LATCH runs and writes LATCH,
COMP and the two source nodes with wrdata."""

import os
from dataclasses import dataclass

from fuksa.records import RecordError, crossings, environment, load_columns, run_post, value_at

NODES = ["latch", "comp", "rp", "rn"]


@dataclass
class Decision:
    edge: float        # LATCH rising through VDD/2, s
    difference: float  # v(rp) - v(rn) at the edge, V
    high: bool         # COMP at the end of the LATCH phase
    settled: float     # last COMP crossing inside the phase, s, or None


# ----------------------------------------------------------------------------
# Decisions
# ----------------------------------------------------------------------------
def decisions(columns, vdd):
    """One Decision for every LATCH pulse that ends inside the record."""
    times = columns["time"]
    level = vdd / 2
    rises = crossings(times, columns["latch"], level, True)
    falls = crossings(times, columns["latch"], level, False)
    comp_edges = sorted(crossings(times, columns["comp"], level, True)
                        + crossings(times, columns["comp"], level, False))

    found = []
    for edge in rises:
        end = next((fall for fall in falls if fall > edge), None)
        if end is None:
            break
        inside = [time for time in comp_edges if edge < time < end]
        difference = value_at(times, columns["rp"], edge) - value_at(times, columns["rn"], edge)
        high = value_at(times, columns["comp"], end) >= level
        found.append(Decision(edge, difference, high, inside[-1] if inside else None))
    if not found:
        raise RecordError("no complete LATCH pulse in the record")
    return found


def trip_points(found):
    """The first decision that flips on the way up and on the way down.

    The record must start low and reach its peak difference between the
    two, which splits the rising ramp from the falling one."""
    peak = max(range(len(found)), key=lambda index: found[index].difference)
    rising, falling = found[:peak + 1], found[peak + 1:]
    if not falling:
        raise RecordError("the record has no falling ramp")
    if found[0].high:
        raise RecordError("COMP is high at the first decision, %.2f mV" % (found[0].difference * 1e3))

    up = next((decision for decision in rising if decision.high), None)
    if up is None:
        raise RecordError("COMP never rose on the rising ramp")
    if not rising[-1].high:
        raise RecordError("COMP is low at the peak of the ramp")
    down = next((decision for decision in falling if not decision.high), None)
    if down is None:
        raise RecordError("COMP never fell on the falling ramp")
    if falling[-1].high:
        raise RecordError("COMP is high at the end of the falling ramp")
    for decision in (up, down):
        if decision.settled is None:
            raise RecordError("COMP did not cross VDD/2 after the edge at %.4g s" % decision.edge)
    return up, down


def figures(up, down):
    """Offset and hysteresis in mV and the slower decision in ns."""
    return {
        "trip_up_mv": up.difference * 1e3,
        "trip_down_mv": down.difference * 1e3,
        "offset_mv": (up.difference + down.difference) / 2 * 1e3,
        "hysteresis_mv": (up.difference - down.difference) / 2 * 1e3,
        "decide_ns": max(up.settled - up.edge, down.settled - down.edge) * 1e9,
    }


# ----------------------------------------------------------------------------
# Bench post step
# ----------------------------------------------------------------------------
def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    columns = load_columns(os.path.join(folder, "comparator.txt"), NODES)
    up, down = trip_points(decisions(columns, environment("SIGNOFF_VDD")))
    for name, value in figures(up, down).items():
        print("%s = %.4f" % (name, value))


if __name__ == "__main__":
    run_post("comparator", main)
