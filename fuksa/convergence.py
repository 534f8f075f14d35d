# ============================================================================
# convergence.py          Channel codes under two sets of solver settings
# ============================================================================
"""Compares the conversions of two channel run folders of signoff sim, one
with the settings of CI and one with tightened solver settings, case by
case, and writes the table of their codes. A code that moves fails."""

import glob
import os
import re
import sys

from fuksa import readout
from fuksa.records import RecordError, run_post

CASE = re.compile(r"(?P<corner>\w+?)_rsensor_(?P<rsensor>[0-9.e+-]+)$")
STEPS = re.compile(r"^steps\s*=\s*(\d+)\s*$", re.M)


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------
def cases(folder):
    """{case folder name: its path} of the channel runs under a signoff sim folder."""
    found = {}
    for path in sorted(glob.glob(os.path.join(folder, "spec", "channel", "*"))):
        if os.path.isdir(path):
            name = os.path.basename(path)
            if not CASE.match(name):
                raise RecordError("%s is no channel case folder" % path)
            found[name] = path
    if not found:
        raise RecordError("no channel runs under " + folder)
    return found


def text_of(path):
    if not os.path.isfile(path):
        raise RecordError("no file at " + path)
    with open(path) as source:
        return source.read()


def parameter(path, name):
    """A .param line of the deck that signoff ran, such as vdd or vref."""
    found = set(re.findall(r"^\.param\s+%s\s*=\s*(\S+)\s*$" % name, text_of(path), re.M))
    if len(found) != 1:
        raise RecordError("%s sets %s to %d values" % (path, name, len(found)))
    value = found.pop()
    try:
        return float(value)
    except ValueError:
        raise RecordError("%s sets %s to %s" % (path, name, value)) from None


def steps(path):
    """The accepted step count that the deck printed."""
    found = STEPS.findall(text_of(os.path.join(path, "run.log")))
    if not found:
        raise RecordError("no step count in " + os.path.join(path, "run.log"))
    return int(found[-1])


def reading(path):
    """Conversions as (range, code), the read error in percent and the steps."""
    rsensor = float(CASE.match(os.path.basename(path))["rsensor"])
    deck = os.path.join(path, "run.sp")
    vdd, vref = parameter(deck, "vdd"), parameter(deck, "vref")
    columns = readout.load_record(os.path.join(path, "channel.txt"))
    found = readout.conversions(columns, vdd)
    last = readout.settled(found)
    return ([(conversion.range, conversion.code) for conversion in found],
            readout.read_error_pct(last, rsensor, vref), steps(path))


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------
def compare(reference, tightened):
    """Table rows for every case of the reference folder, and the cases whose
    conversions differ. Each case must be in both folders."""
    ours, theirs = cases(reference), cases(tightened)
    if set(ours) != set(theirs):
        raise RecordError("the folders hold different cases: %s against %s"
                          % (" ".join(sorted(ours)), " ".join(sorted(theirs))))
    rows, moved = [], []
    for name in ours:
        first, second = reading(ours[name]), reading(theirs[name])
        rows.append((name, first, second))
        if first[0] != second[0]:
            moved.append(name)
    return rows, moved


def codes(conversions):
    return ", ".join("%d:%d" % pair for pair in conversions)


def table(rows):
    lines = ["| Case | CI settings | Error | Steps | Tightened | Error | Steps |",
             "|---|---|---|---|---|---|---|"]
    for name, (ci_codes, ci_error, ci_steps), (tight_codes, tight_error, tight_steps) in rows:
        lines.append("| %s | %s | %.4f %% | %d | %s | %.4f %% | %d |" % (
            name, codes(ci_codes), ci_error, ci_steps, codes(tight_codes), tight_error, tight_steps))
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) != 4:
        raise RecordError("usage: python3 -m fuksa.convergence CI_FOLDER TIGHT_FOLDER TABLE")
    reference, tightened, output = sys.argv[1:]
    rows, moved = compare(reference, tightened)
    text = table(rows)
    with open(output, "w") as written:
        written.write(text)
    print(text, end="")
    if moved:
        raise RecordError("codes moved in " + " ".join(moved))


if __name__ == "__main__":
    run_post("convergence", main)
