# ============================================================================
# test_dac.py             DAC level ratio arithmetic
# ============================================================================
import os

import pytest

from fuksa import dac
from fuksa.readout import RecordError
from post_step import figures, run_module

CASES = os.path.join(os.path.dirname(__file__), "cases")
VOLTAGES = [0.0, 0.5, 1.0]
UNIT = 100e-9


def write_sweeps(folder, output, errors):
    """Range k at 2^k x 100 nA, with errors[k] as a fraction at 1.0 V."""
    for range_index in range(9):
        rows = []
        for voltage in VOLTAGES:
            error = errors.get(range_index, 0.0) if voltage == 1.0 else 0.0
            rows.append("%.6e %.12e" % (voltage, UNIT * 2 ** range_index * (1 + error)))
        path = os.path.join(folder, "dac_%s_%d.txt" % (output, range_index))
        with open(path, "w") as record:
            record.write(" v-sweep i(v%s)\n" % output + "\n".join(rows) + "\n")


def run_main(folder):
    return run_module("fuksa.dac", SIGNOFF_DIR=folder)


def test_ratio_error_known_answer():
    levels = [[UNIT * 2 ** k] * 3 for k in range(9)]
    assert max(dac.ratio_errors(levels)) == pytest.approx(0.0, abs=1e-9)
    levels[5][2] *= 1.02
    assert dac.ratio_errors(levels)[4] == pytest.approx(2.0, rel=1e-6)
    levels[5][2] = UNIT * 32 * 0.97
    errors = dac.ratio_errors(levels)
    assert errors[4] == pytest.approx(3.0, rel=1e-6)
    assert max(errors[:4] + errors[5:]) == pytest.approx(0.0, abs=1e-9)


def test_ratio_is_taken_against_range_zero_at_each_voltage():
    levels = [[UNIT * (1 + 0.1 * n) * 2 ** k for n in range(3)] for k in range(9)]
    assert max(dac.ratio_errors(levels)) == pytest.approx(0.0, abs=1e-9)
    assert dac.unit_current(levels) == pytest.approx(110e-9)
    with pytest.raises(RecordError):
        dac.ratio_errors([[0.0, UNIT, UNIT]] + levels[1:])


@pytest.mark.parametrize("worse", ["outs", "outr"])
def test_worst_output_either_order(tmp_path, worse):
    other = "outr" if worse == "outs" else "outs"
    write_sweeps(tmp_path, worse, {7: -0.015})
    write_sweeps(tmp_path, other, {3: 0.007})
    with open(os.path.join(CASES, "dac_bias.txt")) as source:
        (tmp_path / "dac_bias.txt").write_text(source.read())
    result = run_main(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["ratio_error_pct"] == [pytest.approx(1.5, rel=1e-6)]
    assert found["unit_current_na"] == [pytest.approx(100.0), pytest.approx(100.0)]
    assert found["vb_v"] == [pytest.approx(0.85067)]
    assert found["vc_v"] == [pytest.approx(0.50942)]


def test_bias_from_operating_point():
    bias = dac.load_bias(CASES)
    assert bias["vb"] == pytest.approx(0.8506707)
    assert bias["vc"] == pytest.approx(0.5094198)
    assert bias["x"] == pytest.approx(1.3553888)


def test_missing_and_garbled_sweeps_fail(tmp_path):
    write_sweeps(tmp_path, "outs", {})
    write_sweeps(tmp_path, "outr", {})
    (tmp_path / "dac_bias.txt").write_text(open(os.path.join(CASES, "dac_bias.txt")).read())
    assert run_main(tmp_path).returncode == 0

    os.remove(tmp_path / "dac_outr_8.txt")
    with pytest.raises(RecordError):
        dac.load_sweeps(str(tmp_path), "outr")
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "ratio_error_pct" not in result.stdout

    (tmp_path / "dac_outs_4.txt").write_text(" v-sweep i(vouts)\n0 1e-6\n0.5 nan\n1.0 1e-6\n")
    with pytest.raises(RecordError):
        dac.load_sweeps(str(tmp_path), "outs")
    (tmp_path / "dac_outs_4.txt").write_text(" v-sweep i(vouts)\n0 1e-6\n0.5 x\n1.0 1e-6\n")
    with pytest.raises(RecordError):
        dac.load_sweeps(str(tmp_path), "outs")
    (tmp_path / "dac_outs_4.txt").write_text(" v-sweep i(vouts)\n0 1e-6\n0.6 1e-6\n1.0 1e-6\n")
    with pytest.raises(RecordError):
        dac.load_sweeps(str(tmp_path), "outs")
    (tmp_path / "dac_bias.txt").write_text(" vouts#branch v(vdd) v(vb)\n0 1.8 0.85\n")
    with pytest.raises(RecordError):
        dac.load_bias(str(tmp_path))
