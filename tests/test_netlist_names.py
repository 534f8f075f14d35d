# ============================================================================
# test_netlist_names.py   Node names that ngspice reads as ground
# ============================================================================
"""ngspice takes a node named gnd, in any case and inside any subcircuit,
as the global ground node 0. A cell that names an internal node gnd ties
that node to ground: the bottom-plate switch once did, and every zero bit of
the cdac floated."""

import glob
import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GROUND_NAME = re.compile(r"^gnd$", re.IGNORECASE)


def ground_named_nodes(text):
    """(line number, line) of each element line that names a node gnd."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith(("*", ".", "+")):
            continue
        if words[0][0].upper() in "XMRCVIDLEGFH" and any(GROUND_NAME.match(word) for word in words[1:]):
            found.append((number, line))
    return found


def test_known_answer():
    assert ground_named_nodes("Xn TRACK BIT VSS VSS VDD VDD gnd nor2\n") == [
        (1, "Xn TRACK BIT VSS VSS VDD VDD gnd nor2")]
    assert ground_named_nodes("M1 d GND s b nfet\n") == [(1, "M1 d GND s b nfet")]
    assert ground_named_nodes("Xn a b gnd9 nor2\n* gnd in a comment\n.ends gnd\n") == []


def test_no_circuit_names_a_node_gnd():
    files = sorted(glob.glob(os.path.join(ROOT, "circuits", "*.spice")))
    assert files, "no circuits found"
    found = {os.path.basename(path): ground_named_nodes(open(path).read()) for path in files}
    assert {name: lines for name, lines in found.items() if lines} == {}
