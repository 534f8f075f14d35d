# ============================================================================
# test_reset.py           Reset test output and its figure
# ============================================================================
import os
import shutil
import subprocess

import pytest

from fuksa import reset
from fuksa.records import RecordError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CODE_NOT_RESET = os.path.join(ROOT, "tests", "cases", "reset_code_not_reset.txt")
CLEAN = "result unknown=0 checks=54484 resets=19 conversions=69 errors=0"


def captured_lines():
    with open(CODE_NOT_RESET) as handle:
        return [line.rstrip("\n") for line in handle if not line.startswith("#")]


def parsed(lines):
    return reset.parse_output("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_clean_run_has_no_unknown_output():
    output = parsed([CLEAN])
    assert reset.unknown_outputs(output) == 0
    reset.check_sequence(output)


def test_code_left_out_of_reset_counts_its_ten_bits():
    output = parsed(captured_lines())
    assert output.unknown[:3] == [10, 10, 10]
    assert reset.unknown_outputs(output) == 690
    with pytest.raises(RecordError, match="failed 35 steps"):
        reset.check_sequence(output)


def test_unknown_line_must_agree_with_its_bits():
    line = "unknown phase=settling at=rise time=5 bits=2 outputs=" + "0" * 45 + "x"
    with pytest.raises(RecordError):
        parsed([line, CLEAN])
    line = "unknown phase=settling at=rise time=5 bits=2 outputs=" + "0" * 44 + "zx"
    assert parsed([line, CLEAN.replace("unknown=0", "unknown=2")]).unknown == [2]


# ----------------------------------------------------------------------------
# Garbled and missing output
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("line", [
    "unknown phase=settling at=rise time=5 bits=1 outputs=0x",
    "unknown phase=settling at=rise bits=1 outputs=" + "0" * 45 + "x",
    "VVP ERROR: %cmp/u operand width mismatch",
    "result unknown=0 checks=54484 resets=19 conversions=69",
])
def test_garbled_line_fails(line):
    with pytest.raises(RecordError):
        reset.unknown_outputs(parsed([line, CLEAN]))


def test_run_that_ends_early_fails():
    with pytest.raises(RecordError):
        reset.unknown_outputs(parsed(captured_lines()[:-1]))
    with pytest.raises(RecordError):
        reset.unknown_outputs(parsed([]))


def test_line_after_result_fails():
    with pytest.raises(RecordError):
        parsed([CLEAN, CLEAN])


@pytest.mark.parametrize("old, new", [("unknown=0", "unknown=3"), ("errors=0", "errors=1"),
                                      ("resets=19", "resets=18"), ("conversions=69", "conversions=2"),
                                      ("checks=54484", "checks=12")])
def test_result_that_disagrees_with_the_sequence_fails(old, new):
    with pytest.raises(RecordError):
        reset.unknown_outputs(parsed([CLEAN.replace(old, new)]))


def test_reset_test_runs_clean(tmp_path):
    output = reset.parse_output(reset.simulate(str(tmp_path)))
    assert reset.unknown_outputs(output) == 0
    reset.check_sequence(output)


def test_pin_ranges_left_out_of_reset_are_caught(tmp_path):
    os.makedirs(str(tmp_path / "rtl"))
    shutil.copy(reset.CTRL, str(tmp_path / "rtl"))
    with open(os.path.join(ROOT, "tests", "cases", "slips", "pin_ranges_not_reset.patch")) as source:
        applied = subprocess.run(["patch", "-p1", "-d", str(tmp_path)], stdin=source,
                                 capture_output=True, text=True, timeout=60)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    output = reset.parse_output(reset.simulate(str(tmp_path / "run"),
                                               ctrl=str(tmp_path / "rtl" / "fuksa_ctrl.sv")))
    assert reset.unknown_outputs(output) > 0
