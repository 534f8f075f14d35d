# ============================================================================
# dac.py                  DAC level ratios from the output sweeps
# ============================================================================
"""Ratio error of every DAC level against the lowest one, from the output
sweeps that the dac bench writes with wrdata, and the bias voltages."""

import os

from fuksa.records import RecordError, load_columns, run_post

OUTPUTS = ["outs", "outr"]
RANGES = range(9)
SCALE = "v-sweep"


def load_sweep_set(folder, names, output):
    """The common sweep voltages and the current into one output of each
    named record, which must all be swept over the same voltages."""
    current = "i(v%s)" % output
    voltages, levels = None, []
    for name in names:
        path = os.path.join(folder, name)
        columns = load_columns(path, [current], scale=SCALE)
        if voltages is None:
            voltages = columns[SCALE]
        elif columns[SCALE] != voltages:
            raise RecordError("%s is swept over other voltages than %s" % (path, names[0]))
        levels.append(columns[current])
    return voltages, levels


def sweep_names(output, prefix="dac"):
    return ["%s_%s_%d.txt" % (prefix, output, range_index) for range_index in RANGES]


def load_sweeps(folder, output):
    """The current of each range into one output, over the common sweep."""
    return load_sweep_set(folder, sweep_names(output), output)[1]


def unit_current(levels):
    """Mean current of range 0 over the sweep, in amperes."""
    return sum(levels[0]) / len(levels[0])


def ratio_errors(levels):
    """Worst |I_k / (2^k I_0) - 1| in percent for k = 1 to 8, over the sweep."""
    if any(current == 0 for current in levels[0]):
        raise RecordError("range 0 gives no current")
    worst = []
    for range_index in range(1, len(levels)):
        errors = [abs(current / (2 ** range_index * lowest) - 1) * 100
                  for current, lowest in zip(levels[range_index], levels[0])]
        worst.append(max(errors))
    return worst


def load_bias(folder):
    """VB, VC and the replica node X from the operating point."""
    names = ["vb", "vc", "x"]
    columns = load_columns(os.path.join(folder, "dac_bias.txt"), names, scale=None, rows=1)
    return {name: columns[name][0] for name in names}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    bias = load_bias(folder)
    sweeps = {output: load_sweeps(folder, output) for output in OUTPUTS}
    errors = {output: ratio_errors(levels) for output, levels in sweeps.items()}

    print("vb_v = %.5f" % bias["vb"])
    print("vc_v = %.5f" % bias["vc"])
    print("x_v = %.5f" % bias["x"])
    for output in OUTPUTS:
        print("unit_current_na = %.4f" % (unit_current(sweeps[output]) * 1e9))
        for range_index, error in enumerate(errors[output], start=1):
            print("%s range %d error %.6g %%" % (output, range_index, error))
    print("ratio_error_pct = %.6g" % max(max(values) for values in errors.values()))


if __name__ == "__main__":
    run_post("dac", main)
