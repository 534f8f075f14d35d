# ============================================================================
# input.py                Tracking load of the ADC input on each pin
# ============================================================================
"""Runs the model's input deck and prints the load that the tracking ADC
input puts on each pin while that pin is read, the leakage into the
unselected pin and the pin capacitance, which the model takes as its input
parameters."""

import os
import sys

import numpy as np

from fuksa import model, spice
from fuksa.records import RecordError


def figures(loads):
    """name, format and value of each figure, the worst load last."""
    found = []
    for pin, load in loads.items():
        found += [
            ("%s_load_na" % pin, "%.4g", 1e9 * float(np.abs(load.drawn).max())),
            ("%s_leakage_na" % pin, "%.4g", 1e9 * float(np.abs(load.unselected).max())),
            ("%s_capacitance_pf" % pin, "%.4f", 1e12 * load.capacitance),
        ]
    if not loads:
        raise RecordError("no pin load was recorded")
    found.append(("load_na", "%.4g", max(value for name, _, value in found if name.endswith("_load_na"))))
    return found


def main():
    folder = model.required("SIGNOFF_DIR")
    header = model.required("SIGNOFF_HEADER")
    netlist = model.required("SIGNOFF_NETLIST")
    spice.run("benches/model_input.sp", folder, model.INPUT_RECORDS, header, netlist)
    for name, form, value in figures(model.input_loads(folder)):
        print(("%s = " + form) % (name, value))


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        print("input: " + str(error), file=sys.stderr)
        sys.exit(1)
