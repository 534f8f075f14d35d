# ============================================================================
# pins.py                 Pin capacitance and bias pin figures
# ============================================================================
"""Figures of the pin bench: the capacitance and conductance of SENSOR and
REFRES from one AC point each, and the IBIAS pin voltage."""

import math
import os

from fuksa.records import RecordError, load_columns, run_post

PROBES = ("sensor_track", "refres_track", "sensor_idle")


def admittance(path):
    """Conductance in S and capacitance in F into the pin that the probe
    source drives, at the record's one frequency."""
    columns = load_columns(path, ["re", "im"], scale="frequency", rows=1)
    if len(columns["frequency"]) != 1:
        raise RecordError("%s holds %d frequencies, not 1" % (path, len(columns["frequency"])))
    frequency = columns["frequency"][0]
    if frequency <= 0:
        raise RecordError("%s: frequency %g" % (path, frequency))
    # ngspice gives the current into the source's positive node, so the pin
    # takes its negative
    conductance = -columns["re"][0]
    capacitance = -columns["im"][0] / (2 * math.pi * frequency)
    if capacitance <= 0:
        raise RecordError("%s: the pin is not capacitive (%g F)" % (path, capacitance))
    return conductance, capacitance


def ibias_voltage(path):
    """IBIAS pin voltage in V at the operating point."""
    columns = load_columns(path, ["ibias"], scale=None, rows=1)
    return columns["ibias"][0]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    for probe in PROBES:
        conductance, capacitance = admittance(os.path.join(folder, "pins_%s.txt" % probe))
        print("%s_pf = %.4f" % (probe, capacitance * 1e12))
        print("%s_ns = %.4g" % (probe, conductance * 1e9))
    print("ibias_v = %.4f" % ibias_voltage(os.path.join(folder, "pins_bias.txt")))


if __name__ == "__main__":
    run_post("pins", main)
