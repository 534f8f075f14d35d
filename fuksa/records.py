# ============================================================================
# records.py              Columns of an ngspice wrdata file
# ============================================================================
"""Reader for files written by wrdata with wr_singlescale and wr_vecnames."""

import bisect
import math
import os
import shutil
import sys


class RecordError(ValueError):
    """The record cannot give a figure."""


def tool(name):
    """The path of a program on PATH, which must be installed."""
    path = shutil.which(name)
    if path is None:
        raise RecordError(name + " is not installed")
    return path


def environment(name):
    """A number that signoff passes to a post step, such as SIGNOFF_VDD."""
    value = os.environ.get(name)
    if value in (None, ""):
        raise RecordError(name + " is not set")
    return float(value)


def column_name(word):
    """v(xdut.p2) becomes p2, and i(vouts) keeps its form."""
    name = word.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1].rsplit(".", 1)[-1]
    return name


def load_columns(path, names, scale="time", rows=2):
    """The scale column and the named columns, each a list of floats.

    An operating point has no scale of its own, so scale=None takes any
    first column there."""
    if not os.path.isfile(path):
        raise RecordError("no record at " + path)
    with open(path) as record:
        lines = [line.split() for line in record if line.strip()]
    if len(lines) < rows + 1:
        raise RecordError("record is too short: " + path)

    header = [column_name(word) for word in lines[0]]
    if scale is not None and header[0] != scale:
        raise RecordError("%s: first column is %s, not %s" % (path, lines[0][0], scale))
    missing = [name for name in names if name not in header]
    if missing:
        raise RecordError("%s lacks %s" % (path, " ".join(missing)))

    columns = {name: [] for name in header}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise RecordError("%s line %d has %d values, not %d" % (path, number, len(words), len(header)))
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise RecordError("%s line %d is not numeric" % (path, number)) from None
        if not all(math.isfinite(value) for value in values):
            raise RecordError("%s line %d is not finite" % (path, number))
        for name, value in zip(header, values):
            columns[name].append(value)

    # ngspice can repeat a time point at a breakpoint, so only a step back fails
    steps = columns[header[0]]
    if scale is not None and any(later < earlier for earlier, later in zip(steps, steps[1:])):
        raise RecordError("%s: %s steps back" % (path, scale))
    return columns


def crossings(times, values, level, rising=True):
    """Interpolated times at which values pass level in one direction."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            fraction = (level - before) / (after - before)
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return found


def value_at(times, values, time):
    """Linear interpolation of values at a time inside the record."""
    if time < times[0] or time > times[-1]:
        raise RecordError("%.4g s lies outside the record" % time)
    high = min(max(bisect.bisect_right(times, time), 1), len(times) - 1)
    low = high - 1
    span = times[high] - times[low]
    if span <= 0:
        return values[high]
    return values[low] + (values[high] - values[low]) * (time - times[low]) / span


def run_post(name, main):
    """Runs a bench post step, which exits 1 with its reason when a record
    cannot give a figure."""
    try:
        main()
    except RecordError as error:
        print(name + ": " + str(error), file=sys.stderr)
        sys.exit(1)
