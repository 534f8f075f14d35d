# ============================================================================
# mux.py                  Force bus, delivered current and mux leakage
# ============================================================================
"""Figures of the mux bench: the force bus voltage and the delivered current
over the pin sweep on range 8, the off leakage of the mux on the force bus
and ADCIN, and the start voltage of a newly selected pin."""

import os

from fuksa.records import RecordError, crossings, load_columns, run_post, value_at, environment

SWEEP_SPAN = (0.0, 1.0)
SWEEP_TOLERANCE = 1e-3
LEAKAGE_BIAS = 0.9
START_WINDOW = 1e-6
START_LEAD = 0.1e-6
PREVIOUS_PIN = (0.8, 1.0)


# ----------------------------------------------------------------------------
# Pin sweep
# ----------------------------------------------------------------------------
def load_sweep(path):
    columns = load_columns(path, ["sensor5", "force", "i(vpin)"], scale=None, rows=2)
    pin = columns["sensor5"]
    if abs(pin[0] - SWEEP_SPAN[0]) > SWEEP_TOLERANCE or abs(pin[-1] - SWEEP_SPAN[1]) > SWEEP_TOLERANCE:
        raise RecordError("%s: the pin runs from %.4g V to %.4g V, not %g V to %g V"
                          % (path, pin[0], pin[-1], SWEEP_SPAN[0], SWEEP_SPAN[1]))
    if any(later <= earlier for earlier, later in zip(pin, pin[1:])):
        raise RecordError("%s: the pin voltage does not rise through the sweep" % path)
    return columns


def bus_maximum(columns):
    """Highest force bus voltage in V over the sweep, and the pin voltage
    where it lies."""
    index = max(range(len(columns["force"])), key=lambda point: columns["force"][point])
    return columns["force"][index], columns["sensor5"][index]


def current_error(columns):
    """Largest departure in % of the current into the pin from its value
    into 0 V, with the pin voltage where it lies. ngspice reads the current
    into Vpin's positive node, which is the current that the pin takes."""
    currents = columns["i(vpin)"]
    if any(current <= 0 for current in currents):
        raise RecordError("the DAC current into the pin is not positive at every point")
    reference = currents[0]
    errors = [(current / reference - 1) * 100 for current in currents]
    index = max(range(len(errors)), key=lambda point: abs(errors[point]))
    return errors[index], columns["sensor5"][index], reference


# ----------------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------------
def leakage(path):
    """Current in A that the 0.9 V force bus and ADCIN lose into the mux,
    each node's magnitude added so that no direction hides another."""
    columns = load_columns(path, ["i(vlbus)", "i(vladc)"], scale=None, rows=1)
    if len(columns["i(vlbus)"]) != 1:
        raise RecordError("%s holds %d operating points, not 1" % (path, len(columns["i(vlbus)"])))
    bus = abs(columns["i(vlbus)"][0])
    adcin = abs(columns["i(vladc)"][0])
    return bus + adcin, bus, adcin


# ----------------------------------------------------------------------------
# Newly selected pin
# ----------------------------------------------------------------------------
def start_voltage(path, vdd):
    """Peak voltage of pin 4 in the microsecond after PIN0 falls, which moves
    the selection from pin 5, and pin 5's voltage just before."""
    columns = load_columns(path, ["sensor4", "sensor5", "pin0"], rows=2)
    times = columns["time"]
    changes = crossings(times, columns["pin0"], vdd / 2, rising=False)
    if len(changes) != 1:
        raise RecordError("%s: PIN0 falls %d times, not once" % (path, len(changes)))
    change = changes[0]
    if change + START_WINDOW > times[-1]:
        raise RecordError("%s ends %.3g us after the change" % (path, (times[-1] - change) * 1e6))

    previous = value_at(times, columns["sensor5"], change - START_LEAD)
    if not PREVIOUS_PIN[0] <= previous <= PREVIOUS_PIN[1]:
        raise RecordError("%s: the previous pin holds %.4g V, not about 0.9 V" % (path, previous))
    inside = [value for time, value in zip(times, columns["sensor4"])
              if change <= time <= change + START_WINDOW]
    before = value_at(times, columns["sensor4"], change - START_LEAD)
    return max(inside), before, previous


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = environment("SIGNOFF_VDD")

    sweep = load_sweep(os.path.join(folder, "mux_sweep.txt"))
    bus, bus_pin = bus_maximum(sweep)
    error, error_pin, reference = current_error(sweep)
    print("bus %.4f V at most, with %.3f V on the pin" % (bus, bus_pin))
    print("current into 0 V %.4f uA, worst %+.4f %% at %.3f V" % (reference * 1e6, error, error_pin))
    print("bus_max_v = %.5g" % bus)
    print("current_error_pct = %.5g" % abs(error))

    total, bus_leak, adcin_leak = leakage(os.path.join(folder, "mux_leakage.txt"))
    print("leakage at %.1f V: force bus %.4g nA, ADCIN %.4g nA"
          % (LEAKAGE_BIAS, bus_leak * 1e9, adcin_leak * 1e9))
    print("leakage_na = %.5g" % (total * 1e9))

    start, before, previous = start_voltage(os.path.join(folder, "mux_start.txt"), vdd)
    print("pin 4 from %.4f V to %.4f V after the switch from pin 5 at %.4f V"
          % (before, start, previous))
    print("start_v = %.5g" % start)


if __name__ == "__main__":
    run_post("mux", main)
