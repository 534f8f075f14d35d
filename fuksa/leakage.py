# ============================================================================
# leakage.py              DAC output leakage with every cell off
# ============================================================================
"""Worst output current of the leakage bench, from the two output sweeps
that the deck writes with wrdata."""

import os

from fuksa.records import RecordError, load_columns, run_post

OUTPUTS = ["outs", "outr"]


def load_leakage(folder, output):
    current = "i(v%s)" % output
    path = os.path.join(folder, "leakage_%s.txt" % output)
    return load_columns(path, [current], scale="v-sweep")[current]


def worst_current(currents):
    """Largest magnitude over the sweep, in amperes."""
    if not currents:
        raise RecordError("no current in the sweep")
    return max(abs(current) for current in currents)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    worst = {output: worst_current(load_leakage(folder, output)) for output in OUTPUTS}
    for output in OUTPUTS:
        print("leakage_%s_na = %.5g" % (output, worst[output] * 1e9))
    print("leakage_na = %.5g" % (max(worst.values()) * 1e9))


if __name__ == "__main__":
    run_post("leakage", main)
