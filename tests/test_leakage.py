# ============================================================================
# test_leakage.py         DAC output leakage arithmetic
# ============================================================================
import os

import pytest

from fuksa import leakage
from fuksa.readout import RecordError
from post_step import run_module

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write_sweep(folder, output, currents):
    rows = ["%.3f %.6e" % (0.5 * index, current) for index, current in enumerate(currents)]
    (folder / ("leakage_%s.txt" % output)).write_text(" v-sweep i(v%s)\n" % output + "\n".join(rows) + "\n")


def run_main(folder):
    return run_module("fuksa.leakage", SIGNOFF_DIR=folder)


def test_worst_current_known_answer_and_sign():
    assert leakage.worst_current([1e-12, -2.5e-9, 3e-10]) == pytest.approx(2.5e-9)
    assert leakage.worst_current([1.234e-9, -0.2e-9]) == pytest.approx(1.234e-9)


def test_recorded_sweep():
    currents = leakage.load_leakage(CASES, "outs")
    assert len(currents) == 21
    assert leakage.worst_current(currents) == pytest.approx(5.0247e-13, rel=1e-4)


@pytest.mark.parametrize("worse", ["outs", "outr"])
def test_worst_output_either_order(tmp_path, worse):
    other = "outr" if worse == "outs" else "outs"
    write_sweep(tmp_path, worse, [0.1e-9, -1.1e-9, 0.4e-9])
    write_sweep(tmp_path, other, [0.3e-9, 0.2e-9, -0.1e-9])
    result = run_main(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "leakage_na = 1.1\n" in result.stdout
    assert "leakage_%s_na = 0.3\n" % other in result.stdout


def test_missing_and_garbled_sweeps_fail(tmp_path):
    write_sweep(tmp_path, "outs", [0.1e-9, 0.2e-9])
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "leakage_na" not in result.stdout

    write_sweep(tmp_path, "outr", [0.1e-9, 0.2e-9])
    assert run_main(tmp_path).returncode == 0
    (tmp_path / "leakage_outr.txt").write_text(" v-sweep i(voutr)\n0 1e-10\n0.5\n")
    with pytest.raises(RecordError):
        leakage.load_leakage(str(tmp_path), "outr")
    (tmp_path / "leakage_outr.txt").write_text(" v-sweep i(vouts)\n0 1e-10\n0.5 1e-10\n")
    with pytest.raises(RecordError):
        leakage.load_leakage(str(tmp_path), "outr")
    assert run_main(tmp_path).returncode != 0
