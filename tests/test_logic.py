# ============================================================================
# test_logic.py           Logic testbench output and its figures
# ============================================================================
import os
import subprocess
import sys

import pytest

from fuksa import logic
from fuksa.records import RecordError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "tests", "cases", "logic_bench_output.txt")


def cases():
    first = logic.sequence("10k_from_0", [1e4] * 3, 0)
    second = logic.sequence("reset_in_trials_100k_from_6", [1e5] * 3, 6)
    second.steps[1].reset = 4
    third = logic.scan("two_pins_refres_and_refusal", {5: 1e4, 17: 9e6}, [5, 17, 5])
    third.steps.insert(2, logic.Step(1e4, address=40))
    third.steps.insert(3, logic.Step(1e4, range_in=8, address=63))
    return [first, second, third]


def output_lines():
    with open(OUTPUT) as handle:
        return [line.rstrip("\n") for line in handle if not line.startswith("#")]


def parsed(lines):
    return logic.parse_output("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_captured_output_gives_no_failure():
    output = parsed(output_lines())
    assert [(item["range"], item["code"]) for item in output.conversions] == \
        [(0, 1), (5, 32), (8, 262), (6, 655), (0, 10), (0, 1), (0, 921), (8, 917), (5, 32)]
    assert [(item["selref"], item["pin"]) for item in output.conversions[-4:]] == \
        [(0, 5), (0, 17), (1, 31), (0, 5)]
    assert output.aborts == [{"case": 2, "index": 2, "phase": 4}]
    assert output.refusals == [{"case": 3, "index": 3, "error": 1}]
    assert output.result == {"errors": 0, "cases": 3, "conversions": 9, "resets": 1,
                             "refusals": 1, "edges": 4777}
    assert logic.failures(output, cases()) == 0


def test_expected_readings_of_the_captured_cases():
    # pin 5 keeps range 5 across pin 17, the refusal and REFRES on range 8
    readings = [reading and (reading.range, reading.code) for case in cases()
                for reading in case.expected()]
    assert readings == [(0, 1), (5, 32), (8, 262), (6, 655), (6, 655), (0, 10),
                        (0, 1), (0, 921), None, (8, 917), (5, 32)]


def test_refusal_without_address_error_fails():
    lines = [line.replace("error=1", "error=0") for line in output_lines()]
    assert logic.failures(parsed(lines), cases()) == 1


def test_refusal_in_place_of_a_conversion_fails():
    lines = output_lines()
    number = next(index for index, line in enumerate(lines) if line.startswith("refusal"))
    lines[number] = "refusal case=3 index=4 error=1"
    with pytest.raises(RecordError):
        logic.failures(parsed(lines), cases())
    lines = [line for line in output_lines() if not line.startswith("refusal")]
    with pytest.raises(RecordError):
        logic.failures(parsed(lines), cases())


def test_bench_errors_count_as_failures():
    lines = output_lines()
    lines.insert(2, "error case=1 index=2 SAMPLE high 32 and TRACK high 33 cycles for 16 of settling")
    lines[-1] = lines[-1].replace("errors=0", "errors=1")
    assert logic.failures(parsed(lines), cases()) == 1


@pytest.mark.parametrize("field, value", [("code=262", "code=263"), ("range=5", "range=6"),
                                          ("over=0 en=511", "over=1 en=511")])
def test_reading_that_differs_from_reference_fails(field, value):
    lines = output_lines()
    number = next(index for index, line in enumerate(lines) if field in line)
    lines[number] = lines[number].replace(field, value)
    assert logic.failures(parsed(lines), cases()) == 1


# ----------------------------------------------------------------------------
# Garbled and missing output
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("line", [
    "conversion case=1 index=1 range=0 code=one over=0 en=1 selref=0 pin=5 settle=512 track=513 latches=10",
    "conversion case=1 index=1 range=0 code=1 over=0 en=1 selref=0 pin=5 settle=512 track=513",
    "conversion case=1 index=1 range=0 code=1 over=0 en=1 selref=0 settle=512 track=513 latches=10",
    "conversion case=1 index=1 range=0 code=1 code=1 over=0 en=1 selref=0 pin=5 settle=512 track=513 latches=10",
    "refusal case=3 index=3",
    "refusal case=3 index=3 error=yes",
    "fuksa_ctrl_tb.sv:200: $finish called at 10 (1ns)",
    "error without a case",
    "result errors=0 cases=3 conversions=9",
    "result errors=0 cases=3 conversions=9 resets=1 edges=4777",
    "result errors=0 cases=3 conversions=9 resets=1 refusals=1 edges=many",
])
def test_garbled_line_fails(line):
    lines = output_lines()
    lines.insert(1, line)
    with pytest.raises(RecordError):
        logic.failures(parsed(lines), cases())


def test_line_after_result_fails():
    with pytest.raises(RecordError):
        parsed(output_lines() + output_lines()[:1])


def test_run_that_ends_early_fails():
    with pytest.raises(RecordError):
        logic.failures(parsed(output_lines()[:-1]), cases())
    with pytest.raises(RecordError):
        logic.failures(parsed(output_lines()[:2] + output_lines()[-1:]), cases())
    with pytest.raises(RecordError):
        logic.failures(parsed([]), cases())


def test_result_that_disagrees_with_the_lines_fails():
    for old, new in (("errors=0", "errors=1"), ("conversions=9", "conversions=10"),
                     ("resets=1", "resets=0"), ("refusals=1", "refusals=0"), ("cases=3", "cases=4"),
                     ("edges=4777", "edges=4525")):
        lines = output_lines()
        lines[-1] = lines[-1].replace(old, new)
        with pytest.raises(RecordError):
            logic.failures(parsed(lines), cases())


def test_edge_bound_is_twice_the_cycles_of_the_conversions():
    # 512, 16, 16, 16, 512, 512, 512, 16 and 16 cycles of settling, 15 more
    # for each conversion, and none for the conversion that reset cuts short
    # or the refused START
    assert sum(case.cycles() for case in cases()) == 2263
    lines = output_lines()
    lines[-1] = lines[-1].replace("edges=4777", "edges=4526")
    assert logic.failures(parsed(lines), cases()) == 0


def test_conversion_outside_the_cases_fails():
    lines = output_lines()
    lines[0] = lines[0].replace("case=1 index=1", "case=4 index=1")
    with pytest.raises(RecordError):
        logic.failures(parsed(lines), cases())


# ----------------------------------------------------------------------------
# Bench command
# ----------------------------------------------------------------------------
def test_command_fails_without_icarus(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "fuksa.logic"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "iverilog is not installed" in result.stderr
    assert "failures" not in result.stdout


def test_command_fails_when_the_build_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module fuksa_ctrl_tb; initial begin\nendmodule\n")
    with pytest.raises(RecordError, match="iverilog failed"):
        logic.simulate(str(tmp_path), "", bench=str(broken))
