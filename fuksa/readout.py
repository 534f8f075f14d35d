# ============================================================================
# readout.py              Channel readings from a transient record
# ============================================================================
"""Conversions of the channel bench, taken from the logic outputs that the
deck writes with wrdata, and the figures read_error_pct, settle_conversions,
vb_kick_v and drift_pct of the conversion that holds its range."""

import bisect
import os
from dataclasses import dataclass

from fuksa import ranging
from fuksa.records import RecordError, crossings, environment, load_columns, run_post, value_at

UNIT_CURRENT = 100e-9
FULL_SCALE_CODES = 1024
HOLD_LOW = 450
HOLD_HIGH = 1000
TOP_RANGE = 8
OVER_RANGE_CODE = 1020
MAX_CONVERSIONS = 6
READ_DELAY = 0.3e-6
DRIFT_WINDOW = 4e-6

# The trial bits hold the code while done is high, and the level enables
# give the range while TRACK is high.
CODE_NODES = ["bit%d" % bit for bit in range(10)]
EN_NODES = ["en%d" % group for group in range(TOP_RANGE + 1)]
NODES = ["done"] + EN_NODES + CODE_NODES + ["track", "sample", "sensor", "vb"]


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


def range_at(columns, time, vdd):
    """Range given by the level enables at time, which TRACK must hold high.
    The enables must form a thermometer code from en0."""
    threshold = vdd / 2
    times = columns["time"]
    if value_at(times, columns["track"], time) < threshold:
        raise RecordError("TRACK is low at %.4g s, where the range is read" % time)
    levels = [value_at(times, columns[node], time) >= threshold for node in EN_NODES]
    count = sum(levels)
    if count == 0 or levels != [True] * count + [False] * (len(levels) - count):
        raise RecordError("the enables at %.4g s are no thermometer code: %s"
                          % (time, "".join("1" if level else "0" for level in levels)))
    return count - 1


def conversions(columns, vdd):
    """One Conversion for each rising edge of done, its code read 0.3 us
    after the edge and its range from the enables where SAMPLE last fell."""
    threshold = vdd / 2
    times = columns["time"]
    sample_falls = crossings(times, columns["sample"], threshold, rising=False)
    found = []
    previous = times[0]
    for edge in crossings(times, columns["done"], threshold):
        sample = bisect.bisect_left(times, edge + READ_DELAY)
        if sample == len(times):
            raise RecordError("record ends within %.1f us of DONE at %.4g s"
                              % (READ_DELAY * 1e6, edge))
        if columns["done"][sample] < threshold:
            raise RecordError("done pulse at %.4g s is too short to read" % edge)

        falls = [fall for fall in sample_falls if previous < fall < edge]
        if not falls:
            raise RecordError("no SAMPLE fall before DONE at %.4g s" % edge)
        previous = edge

        code = sum(1 << bit for bit, node in enumerate(CODE_NODES)
                   if columns[node][sample] >= threshold)
        found.append(Conversion(edge, code, range_at(columns, falls[-1], vdd),
                                code >= OVER_RANGE_CODE))
    return found


def settled(found):
    """The last conversion, which must hold its range within six conversions."""
    if not found:
        raise RecordError("no conversion in the record")
    if len(found) > MAX_CONVERSIONS:
        raise RecordError("%d conversions, the bench stops after %d" % (len(found), MAX_CONVERSIONS))
    last = found[-1]
    if not ranging.holds(last.code, last.range):
        raise RecordError("no conversion held its range in %d conversions" % len(found))
    return last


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
# Tracking phase of the settled conversion
# ----------------------------------------------------------------------------
def tracking_window(columns, conversion, vdd):
    """TRACK rising and SAMPLE falling of the conversion that ends at its DONE."""
    times = columns["time"]
    sample_falls = [edge for edge in crossings(times, columns["sample"], vdd / 2, rising=False)
                    if edge < conversion.time]
    if not sample_falls:
        raise RecordError("no SAMPLE fall before DONE at %.4g s" % conversion.time)
    sample_fall = sample_falls[-1]
    track_rises = [edge for edge in crossings(times, columns["track"], vdd / 2)
                   if edge < sample_fall]
    if not track_rises:
        raise RecordError("no TRACK rise before SAMPLE fell at %.4g s" % sample_fall)
    track_rise = track_rises[-1]
    if sample_fall - track_rise < DRIFT_WINDOW:
        raise RecordError("tracking lasted %.2f us, less than the drift window"
                          % ((sample_fall - track_rise) * 1e6))
    return track_rise, sample_fall


def vb_kick_v(columns, track_rise, sample_fall):
    """Largest rise of VB above its value at TRACK rising, up to SAMPLE falling."""
    times, vb = columns["time"], columns["vb"]
    start = value_at(times, vb, track_rise)
    inside = [value for when, value in zip(times, vb) if track_rise <= when <= sample_fall]
    return max([start] + inside) - start


def drift_pct(columns, sample_fall):
    """Change of the sensor voltage over the 4 us before SAMPLE falls, in percent."""
    times, sensor = columns["time"], columns["sensor"]
    final = value_at(times, sensor, sample_fall)
    if final <= 0:
        raise RecordError("sensor voltage at SAMPLE falling is %.4g V" % final)
    earlier = value_at(times, sensor, sample_fall - DRIFT_WINDOW)
    return 100 * abs(final - earlier) / final


# ----------------------------------------------------------------------------
# Bench post step
# ----------------------------------------------------------------------------
def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    rsensor = environment("SIGNOFF_RSENSOR")
    vref = environment("SIGNOFF_VREF")
    vdd = environment("SIGNOFF_VDD")

    columns = load_record(os.path.join(folder, "channel.txt"))
    found = conversions(columns, vdd)
    for number, conversion in enumerate(found, start=1):
        print("conversion %d at %.1f us: range %d code %d%s" % (
            number, conversion.time * 1e6, conversion.range, conversion.code,
            " over" if conversion.over else ""))

    last = settled(found)
    track_rise, sample_fall = tracking_window(columns, last, vdd)
    print("read_error_pct = %.4f" % read_error_pct(last, rsensor, vref))
    print("settle_conversions = %d" % settle_conversions(found, rsensor, vref))
    print("vb_kick_v = %.4g" % vb_kick_v(columns, track_rise, sample_fall))
    print("drift_pct = %.4g" % drift_pct(columns, sample_fall))


if __name__ == "__main__":
    run_post("readout", main)
