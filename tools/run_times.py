# ============================================================================
# run_times.py            Run time of each bench of a signoff run
# ============================================================================
"""Usage: python3 tools/run_times.py RUN_FOLDER  (for example build/signoff/fuksa)

signoff writes NAME.cmd when it starts a tool and NAME as the tool's log,
so each pair spans one run. Every run of ngspice, Icarus or a command bench
takes one thread, and its span is its share of the CPU time."""

import os
import sys
from collections import defaultdict


class RunTimeError(Exception):
    """A run folder without runs, or a run without its log."""


def runs(root):
    """(group, seconds) of every tool run under root."""
    if not os.path.isdir(root):
        raise RunTimeError("%s is not a folder" % root)
    found = []
    for folder, _, files in os.walk(root):
        for name in files:
            if not name.endswith(".cmd"):
                continue
            log = os.path.join(folder, name[:-len(".cmd")])
            if not os.path.isfile(log):
                raise RunTimeError("%s has no log %s" % (os.path.join(folder, name), os.path.basename(log)))
            seconds = os.path.getmtime(log) - os.path.getmtime(os.path.join(folder, name))
            if seconds < 0:
                raise RunTimeError("%s ends before it starts" % log)
            found.append((group(os.path.relpath(folder, root)), seconds))
    if not found:
        raise RunTimeError("no tool run under %s" % root)
    return found


def group(relative):
    """Bench of a run folder: spec/BENCH/..., faults/NAME/... or another check."""
    parts = relative.split(os.sep)
    if parts[0] == "spec" and len(parts) > 1:
        return parts[1]
    if parts[0] == "faults" and len(parts) > 1:
        return "fault " + parts[1]
    return "/".join(parts[:2])


def table(found):
    totals, counts, longest = defaultdict(float), defaultdict(int), defaultdict(float)
    for name, seconds in found:
        totals[name] += seconds
        counts[name] += 1
        longest[name] = max(longest[name], seconds)
    lines = ["| Bench | Runs | Minutes | Longest run |", "|---|---|---|---|"]
    for name in sorted(totals, key=lambda name: -totals[name]):
        lines.append("| %s | %d | %.1f | %.1f min |" % (name, counts[name], totals[name] / 60, longest[name] / 60))
    lines.append("| all | %d | %.1f | |" % (len(found), sum(totals.values()) / 60))
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        raise RunTimeError("usage: run_times.py RUN_FOLDER")
    print(table(runs(argv[1])))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except RunTimeError as error:
        sys.exit("run_times: %s" % error)
