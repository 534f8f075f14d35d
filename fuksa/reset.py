# ============================================================================
# reset.py                Reset test of the logic and its figure
# ============================================================================
"""Runs the Icarus reset test of fuksa_ctrl and prints unknown_outputs, the
count of output bits found unknown after reset was first asserted."""

import os
import re
from dataclasses import dataclass, field

from fuksa.logic import CTRL, ROOT, icarus
from fuksa.records import RecordError, run_post

BENCH = os.path.join(ROOT, "tests", "rtl", "fuksa_ctrl_reset_tb.sv")

# Start-up, three sequencer states, ten trials, done, a short pulse, idle, one
# more and one in a scan of the pins, each reset followed by a conversion, and
# two scans of the 24 pins and REFRES
RESETS = 19
CONVERSIONS = 69

UNKNOWN = re.compile(r"^unknown phase=(\S+) at=(\S+) time=(\d+) bits=(\d+) outputs=([01xz]{46})$")
ERROR = re.compile(r"^error phase=(\S+) (\S.*)$")
RESULT = re.compile(r"^result unknown=(\d+) checks=(\d+) resets=(\d+) conversions=(\d+) errors=(\d+)$")


@dataclass
class ResetOutput:
    unknown: list = field(default_factory=list)
    errors: list = field(default_factory=list)
    result: dict = None


def parse_output(text):
    """The test's lines. Any other line, or a line after the result, is an error."""
    found = ResetOutput()
    for line in text.splitlines():
        if not line.strip():
            continue
        if found.result is not None:
            raise RecordError("line after the result: %r" % line)
        if UNKNOWN.match(line):
            match = UNKNOWN.match(line)
            bits = int(match.group(4))
            if bits != sum(1 for bit in match.group(5) if bit in "xz") or bits == 0:
                raise RecordError("unknown line counts %d bits: %r" % (bits, line))
            found.unknown.append(bits)
        elif ERROR.match(line):
            found.errors.append(line)
        elif RESULT.match(line):
            values = [int(value) for value in RESULT.match(line).groups()]
            found.result = dict(zip(("unknown", "checks", "resets", "conversions", "errors"), values))
        else:
            raise RecordError("unreadable reset test line: %r" % line)
    return found


def unknown_outputs(output):
    """Unknown output bits over every check. A run that ended early or
    checked less than its whole sequence raises."""
    result = output.result
    if result is None:
        raise RecordError("the reset test ended before its result line")
    if result["unknown"] != sum(output.unknown):
        raise RecordError("result gives %d unknown bits, the lines %d"
                          % (result["unknown"], sum(output.unknown)))
    if result["errors"] != len(output.errors):
        raise RecordError("result gives %d errors, the lines %d"
                          % (result["errors"], len(output.errors)))
    if result["resets"] != RESETS or result["conversions"] != CONVERSIONS or result["checks"] < 1000:
        raise RecordError("the reset test ran %d resets, %d conversions and %d checks"
                          % (result["resets"], result["conversions"], result["checks"]))
    return result["unknown"]


def check_sequence(output):
    """A step of the sequence that failed (a state not reached, an output
    that is known but not at its reset value) fails the test."""
    if output.errors:
        raise RecordError("the reset test failed %d steps: %s"
                          % (len(output.errors), "; ".join(output.errors[:3])))


def simulate(folder, bench=BENCH, ctrl=CTRL):
    """Builds and runs the reset test and returns its output."""
    return icarus(folder, "fuksa_ctrl_reset_tb.vvp", [bench, ctrl], "reset.log", timeout=600)


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "reset")
    output = parse_output(simulate(folder))
    print("unknown_outputs = %d" % unknown_outputs(output))
    print("checks = %d" % output.result["checks"])
    print("resets = %d" % output.result["resets"])
    check_sequence(output)


if __name__ == "__main__":
    run_post("reset", main)
