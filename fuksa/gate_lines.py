# ============================================================================
# gate_lines.py           Gate line loads of the extracted DAC array
# ============================================================================
"""Wiring capacitance of the GS, GR and GD line sets and between VC and the
outputs, read from the capacitors of the extracted array in
$SIGNOFF_NETLIST."""

import math
import os
import re

from fuksa.records import RecordError, run_post

CELL = "fuksa_dac_array"
LINE_SETS = ["GS", "GR", "GD"]
GROUPS = 9
VC = "VC"
OUTPUTS = ["OUTS", "OUTR"]

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.IGNORECASE)


def spice_number(word):
    """A SPICE value such as 2.5f, 1e-15 or 3.1pF, in SI units."""
    match = NUMBER.fullmatch(word)
    if match is None:
        raise RecordError("%s is not a number" % word)
    value = float(match.group(1))
    if match.group(2):
        value *= SCALES[match.group(2).lower()]
    if not math.isfinite(value):
        raise RecordError("%s is not finite" % word)
    return value


def statements(path):
    """Lines of a netlist with continuations joined and comments dropped."""
    if not os.path.isfile(path):
        raise RecordError("no netlist at %s" % path)
    joined = []
    with open(path) as netlist:
        for line in netlist:
            line = line.strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                if not joined:
                    raise RecordError("%s starts with a continuation" % path)
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
    return joined


def read_capacitors(path, cell=CELL):
    """Every capacitor of one subcircuit as (node, node, farads)."""
    capacitors = []
    inside = found = False
    for line in statements(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = found = True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and keyword.startswith("c"):
            if len(words) != 4:
                raise RecordError("capacitor line not understood: %s" % line)
            value = spice_number(words[3])
            if value < 0:
                raise RecordError("negative capacitor: %s" % line)
            capacitors.append((words[1], words[2], value))
    if not found:
        raise RecordError("%s holds no subcircuit %s" % (path, cell))
    if inside:
        raise RecordError("%s: subcircuit %s has no .ends" % (path, cell))
    return capacitors


def line_set_loads(capacitors):
    """Sum of every capacitor touching each set, in farads.

    A capacitor between two lines of one set counts once for that set, and
    one between two sets counts for both."""
    members = {name: {"%s[%d]" % (name, group) for group in range(GROUPS)} for name in LINE_SETS}
    loads = {name: 0.0 for name in LINE_SETS}
    seen = set()
    for first, second, value in capacitors:
        nodes = {first.upper(), second.upper()}
        seen |= nodes
        for name in LINE_SETS:
            if nodes & members[name]:
                loads[name] += value
    missing = sorted(net for name in LINE_SETS for net in members[name] if net not in seen)
    if missing:
        raise RecordError("no capacitor on %s" % " ".join(missing))
    return loads


def vc_output_coupling(capacitors):
    """Sum of the capacitors between VC and either output, in farads."""
    total = 0.0
    seen = set()
    for first, second, value in capacitors:
        nodes = {first.upper(), second.upper()}
        seen |= nodes
        if VC in nodes and nodes & set(OUTPUTS):
            total += value
    missing = [net for net in [VC] + OUTPUTS if net not in seen]
    if missing:
        raise RecordError("no capacitor on %s" % " ".join(missing))
    return total


def main():
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        raise RecordError("SIGNOFF_NETLIST is not set")
    capacitors = read_capacitors(path)
    loads = line_set_loads(capacitors)
    coupling = vc_output_coupling(capacitors)
    for name in LINE_SETS:
        print("%s_pf = %.4f" % (name.lower(), loads[name] * 1e12))
    print("vc_output_ff = %.2f" % (coupling * 1e15))


if __name__ == "__main__":
    run_post("gate_lines", main)
