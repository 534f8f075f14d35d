# ============================================================================
# readout.py              Channel readings from a transient record
# ============================================================================
"""Conversions of the channel bench, taken from the logic outputs that the
deck writes with wrdata, and the figures read_error_pct and
settle_conversions."""

import os
import sys
from dataclasses import dataclass

from fuksa.records import RecordError, environment, load_columns

UNIT_CURRENT = 100e-9
FULL_SCALE_CODES = 1024
HOLD_LOW = 450
HOLD_HIGH = 1000
TOP_RANGE = 8
OVER_RANGE_CODE = 1020

# The trial bits hold the code while done is high.
CODE_NODES = ["bit%d" % bit for bit in range(10)]
RANGE_NODES = ["range%d" % bit for bit in range(4)]
NODES = ["done", "over"] + RANGE_NODES + CODE_NODES


@dataclass
class Conversion:
    time: float
    code: int
    range: int
    over: bool


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------
def load_record(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    return load_columns(path, NODES, rows=1)


def conversions(columns, vdd):
    """One Conversion for each rising edge of done, read one sample after it."""
    threshold = vdd / 2
    done = columns["done"]
    found = []
    for index in range(1, len(done) - 1):
        if done[index - 1] < threshold <= done[index]:
            sample = index + 1
            if done[sample] < threshold:
                raise RecordError("done pulse at %.3g s is one sample long" % columns["time"][index])
            bits = lambda nodes: sum(1 << n for n, node in enumerate(nodes) if columns[node][sample] >= threshold)
            found.append(Conversion(columns["time"][index], bits(CODE_NODES), bits(RANGE_NODES),
                                    columns["over"][sample] >= threshold))
    return found


# ----------------------------------------------------------------------------
# Readings
# ----------------------------------------------------------------------------
def resistance(code, range_index, vref):
    """Uncalibrated reading R = code x VREF / 1024 / (100 nA x 2^k)."""
    return code * vref / FULL_SCALE_CODES / (UNIT_CURRENT * 2 ** range_index)


def ideal_code(rsensor, range_index, vref):
    return rsensor * UNIT_CURRENT * 2 ** range_index * FULL_SCALE_CODES / vref


def is_correct_range(rsensor, range_index, vref):
    """The ideal code lies in the hold band, or at or below its top on range 8."""
    code = ideal_code(rsensor, range_index, vref)
    if range_index == TOP_RANGE:
        return code <= HOLD_HIGH
    return HOLD_LOW <= code <= HOLD_HIGH


def read_error_pct(conversion, rsensor, vref):
    if conversion.over or conversion.code >= OVER_RANGE_CODE:
        raise RecordError("settled reading is over range")
    return 100 * abs(resistance(conversion.code, conversion.range, vref) / rsensor - 1)


def settle_conversions(found, rsensor, vref):
    """Conversions up to the first on a correct range, which every later one keeps."""
    if not found:
        raise RecordError("no conversion in the record")
    first = None
    for number, conversion in enumerate(found, start=1):
        correct = is_correct_range(rsensor, conversion.range, vref)
        if correct and first is None:
            first = number
        if not correct and first is not None:
            raise RecordError("left the correct range at conversion %d" % number)
    if first is None:
        raise RecordError("never reached a correct range in %d conversions" % len(found))
    return first


# ----------------------------------------------------------------------------
# Bench post step
# ----------------------------------------------------------------------------
def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    rsensor = environment("SIGNOFF_RSENSOR")
    vref = environment("SIGNOFF_VREF")
    vdd = environment("SIGNOFF_VDD")

    found = conversions(load_record(os.path.join(folder, "channel.txt")), vdd)
    for number, conversion in enumerate(found, start=1):
        print("conversion %d at %.1f us: range %d code %d%s" % (
            number, conversion.time * 1e6, conversion.range, conversion.code,
            " over" if conversion.over else ""))

    print("read_error_pct = %.4f" % read_error_pct(found[-1], rsensor, vref))
    print("settle_conversions = %d" % settle_conversions(found, rsensor, vref))


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        print("readout: " + str(error), file=sys.stderr)
        sys.exit(1)
