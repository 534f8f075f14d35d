# ============================================================================
# switching.py            DAC current recovery after a switching change
# ============================================================================
"""Output current 16 us after each range step and SELREF change of the
switching bench, and 128 us after the change from an open pin to a loaded
one, against its settled value, the rise of VB, and the force bus voltage
that an open pin reaches.

A pin change is the only change whose conversion follows an over-range
reading (the open pin), and the logic settles that conversion for at least
its recovery floor of 128 cycles."""

import os
from dataclasses import dataclass

from fuksa import logic, settling
from fuksa.records import RecordError, crossings, environment, load_columns, run_post, value_at

MEASURE_DELAY = 16e-6
RECOVERY_DELAY = logic.RECOVERY_CYCLES * settling.CLOCK_PERIOD
SETTLED_SPAN = 20e-6
SETTLED_MOVE_PCT = 0.005
END_GUARD = 0.5e-6
BASELINE_LEAD = 0.1e-6
LEAST_CURRENT = 1e-9

CURRENTS = {"outs": "i(vms)", "outr": "i(vmr)"}
NODES = list(CURRENTS.values()) + ["vb", "force", "en8_b", "sel_b", "pin0_b"]
KINDS = ("range", "selref", "pin")


@dataclass
class Change:
    time: float
    kind: str
    label: str


@dataclass
class Recovery:
    change: Change
    output: str
    settled: float
    moved_pct: float
    error_pct: float
    vb_kick: float


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------
def load_record(path):
    return load_columns(path, NODES, rows=2)


def changes(columns, vdd):
    """Every edge of the buffered EN[8], SELREF and PIN[0], in time order.
    PIN[0] falls onto the open pin 4 and rises back onto pin 5."""
    times = columns["time"]
    level = vdd / 2
    found = []
    for rising, label in ((True, "range 0 to 8"), (False, "range 8 to 0")):
        found += [Change(time, "range", label)
                  for time in crossings(times, columns["en8_b"], level, rising)]
    for rising, label in ((True, "SELREF to the reference"), (False, "SELREF to the sensor")):
        found += [Change(time, "selref", label)
                  for time in crossings(times, columns["sel_b"], level, rising)]
    for rising, kind, label in ((False, "open", "pin 5 to the open pin 4"),
                                (True, "pin", "open pin 4 to pin 5")):
        found += [Change(time, kind, label)
                  for time in crossings(times, columns["pin0_b"], level, rising)]
    return sorted(found, key=lambda change: change.time)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def delay(change):
    """Time after the change at which the logic samples: 16 us, or the
    recovery floor after the open pin's over-range reading."""
    return RECOVERY_DELAY if change.kind == "pin" else MEASURE_DELAY


def recovery(columns, change, end, vdd):
    """The selected output's current at the change's delay against its
    value at end, which must have held still over the 20 us before it."""
    times = columns["time"]
    measure = change.time + delay(change)
    if end - SETTLED_SPAN < measure:
        raise RecordError("%s at %.4g s: only %.3g us until the next change or the end"
                          % (change.label, change.time, (end - change.time) * 1e6))

    selected = value_at(times, columns["sel_b"], measure) > vdd / 2
    output = "outr" if selected else "outs"
    current = columns[CURRENTS[output]]
    settled = value_at(times, current, end)
    if settled < LEAST_CURRENT:
        raise RecordError("%s at %.4g s: %s carries %.3g A when settled"
                          % (change.label, change.time, output, settled))
    earlier = value_at(times, current, end - SETTLED_SPAN)
    moved_pct = abs(settled / earlier - 1) * 100
    if moved_pct > SETTLED_MOVE_PCT:
        raise RecordError("%s at %.4g s: %s still moves %.3g %% over the %.0f us before %.4g s"
                          % (change.label, change.time, output, moved_pct,
                             SETTLED_SPAN * 1e6, end))
    error_pct = (value_at(times, current, measure) / settled - 1) * 100

    baseline = value_at(times, columns["vb"], change.time - BASELINE_LEAD)
    inside = [value for time, value in zip(times, columns["vb"]) if change.time <= time <= measure]
    vb_kick = max(inside + [value_at(times, columns["vb"], measure)]) - baseline
    return Recovery(change, output, settled, moved_pct, error_pct, vb_kick)


def windows(columns, vdd):
    """Each change with the end of its window, at the next change or the
    end of the record."""
    found = changes(columns, vdd)
    kinds = {change.kind for change in found}
    for kind in KINDS + ("open",):
        if kind not in kinds:
            raise RecordError("the record holds no %s change" % kind)
    ends = [change.time - END_GUARD for change in found[1:]] + [columns["time"][-1]]
    return list(zip(found, ends))


def recoveries(columns, vdd):
    """One Recovery for each change onto a loaded output. An open pin takes
    no settled current, so its window gives only the bus voltage."""
    return [recovery(columns, change, end, vdd)
            for change, end in windows(columns, vdd) if change.kind != "open"]


def open_bus(columns, vdd):
    """Highest force bus voltage at the end of an open pin's window."""
    return max(value_at(columns["time"], columns["force"], end)
               for change, end in windows(columns, vdd) if change.kind == "open")


def worst(results, kind=None):
    chosen = [result for result in results if kind is None or result.change.kind == kind]
    return (max(abs(result.error_pct) for result in chosen),
            max(result.vb_kick for result in chosen))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = environment("SIGNOFF_VDD")
    columns = load_record(os.path.join(folder, "switching.txt"))
    results = recoveries(columns, vdd)

    for result in results:
        print("%s at %.1f us: %s settles at %.5f uA (moved %.2g %% in %.0f us), "
              "error %.4f %% at %.0f us, VB kick %.1f mV"
              % (result.change.label, result.change.time * 1e6, result.output,
                 result.settled * 1e6, result.moved_pct, SETTLED_SPAN * 1e6,
                 result.error_pct, delay(result.change) * 1e6, result.vb_kick * 1e3))
    for kind in KINDS:
        error, kick = worst(results, kind)
        print("%s_error_pct = %.5g" % (kind, error))
        print("%s_vb_kick_mv = %.4g" % (kind, kick * 1e3))
    print("open_bus_v = %.4g" % open_bus(columns, vdd))
    error, kick = worst(results)
    print("vb_kick_mv = %.4g" % (kick * 1e3))
    print("error_pct = %.5g" % error)


if __name__ == "__main__":
    run_post("switching", main)
