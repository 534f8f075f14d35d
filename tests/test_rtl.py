# ============================================================================
# test_rtl.py             Logic builds and Icarus testbench
# ============================================================================
import os
import shutil
import subprocess

import pytest

from fuksa import logic, ranging
from fuksa.records import RecordError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CTRL = os.path.join(ROOT, "rtl", "fuksa_ctrl.sv")
COSIM = os.path.join(ROOT, "rtl", "fuksa_ctrl_cosim.sv")


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(name + " is not installed")
    return path


def run(command, timeout=120):
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout)


# ----------------------------------------------------------------------------
# Builds
# ----------------------------------------------------------------------------
def test_icarus_builds_logic_and_cosim_wrapper(tmp_path):
    result = run([tool("iverilog"), "-g2012", "-o", str(tmp_path / "ctrl.vvp"), CTRL, COSIM])
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "ctrl.vvp").is_file()


def test_yosys_elaborates_logic():
    script = "read_slang %s; hierarchy -top fuksa_ctrl; proc; check -assert" % CTRL
    result = run([tool("yosys"), "-p", script])
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    assert "Found and reported 0 problems" in result.stdout


# ----------------------------------------------------------------------------
# Bench cases
# ----------------------------------------------------------------------------
CASES = logic.bench_cases()


def raw_codes(case):
    errors = case.level_errors()
    for step, found in zip(case.steps, case.expected()):
        scale = step.resistance() * 100e-9 * 2 ** found.range * 1024
        yield scale * (1 + errors[found.range]) + case.offset


def revealed_pairs(case):
    """(code, range) of every conversion that a free conversion follows."""
    found = case.expected()
    return {(found[index].code, found[index].range) for index in range(len(found) - 1)
            if not case.steps[index + 1].force}


def test_cases_avoid_code_ties():
    for case in CASES:
        for raw in raw_codes(case):
            assert raw < 0 or raw > 1024 or abs(raw - round(raw)) > 1e-6, (case.name, raw)


def test_expected_sequence_follows_reference_helper():
    compared = 0
    for case in CASES:
        steps = case.steps
        simple = steps[0].force and steps[0].release and not any(step.force for step in steps[1:])
        if simple and not any(step.select or step.reset for step in steps):
            sensors = [step.sensor for step in steps]
            assert case.expected() == ranging.conversions(sensors, steps[0].range_in, len(steps),
                                                          case.level_errors(), case.offset)
            compared += 1
    assert compared >= 40


def test_every_code_is_followed_on_every_range():
    chain = CASES[-1]
    assert chain.name == "every_code_on_every_range"
    assert revealed_pairs(chain) == {(code, range_index) for code in range(1024)
                                     for range_index in range(9)}


def test_cases_cover_ranges_multipliers_and_resets():
    visited = {(found.range, step.settle) for case in CASES
               for step, found in zip(case.steps, case.expected())}
    assert {range_index for range_index, settle in visited if settle == 0} == set(range(9))
    assert {settle for range_index, settle in visited} == {0, 1, 2, 3}
    assert len({case.name for case in CASES}) == len(CASES)
    assert {step.reset for case in CASES for step in case.steps} == {0} | set(logic.RESET_PHASES)

    # Bound on the bench's clock cycles, which set its run time
    cycles = sum(logic.settle_cycles(found.range, step.settle) + 30
                 for case in CASES for step, found in zip(case.steps, case.expected()))
    assert cycles < 1.6e6


def test_settle_cycles_known_answers():
    assert logic.settle_cycles(0, 0) == 512
    assert logic.settle_cycles(4, 0) == 32
    assert logic.settle_cycles(5, 0) == 16
    assert logic.settle_cycles(8, 3) == 128
    assert logic.settle_cycles(2, 1) == 256


def test_reset_returns_the_expected_range_to_zero():
    case = logic.sequence("reset", [1e5] * 4, 6)
    case.steps[1].reset = 1
    assert [found.range for found in case.expected()] == [6, 6, 0, 5]
    assert case.conversions() == 3


# ----------------------------------------------------------------------------
# Bench run
# ----------------------------------------------------------------------------
def conversions_by_case(output):
    found = {}
    for conversion in output.conversions:
        found.setdefault(conversion["case"], []).append(conversion)
    return found


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = str(tmp_path_factory.mktemp("fuksa_ctrl_tb"))
    return logic.parse_output(logic.simulate(folder, logic.case_text(CASES)))


def test_bench_runs_every_case(bench):
    assert bench.errors == []
    assert bench.result == {"errors": 0, "cases": len(CASES),
                            "conversions": sum(case.conversions() for case in CASES),
                            "resets": sum(len(case.steps) - case.conversions() for case in CASES)}
    assert logic.failures(bench, CASES) == 0


@pytest.mark.parametrize("number, case", [pytest.param(number, case, id=case.name)
                                          for number, case in enumerate(CASES, start=1)])
def test_case_against_reference(bench, number, case):
    found = conversions_by_case(bench).get(number, [])
    kept = [(index, step, reading) for index, (step, reading)
            in enumerate(zip(case.steps, case.expected()), start=1) if not step.reset]
    assert len(found) == len(kept)
    for conversion, (index, step, reading) in zip(found, kept):
        range_index = conversion["range"]
        assert conversion["index"] == index
        assert (range_index, conversion["code"], conversion["over"]) == \
            (reading.range, reading.code, int(reading.over)), "conversion %d" % index
        assert conversion["en"] == (1 << (range_index + 1)) - 1
        assert conversion["settle"] == logic.settle_cycles(range_index, step.settle)
        assert conversion["track"] == conversion["settle"] + 1
        assert conversion["latches"] == 10
        assert conversion["selref"] == step.select
    aborted = [abort["index"] for abort in bench.aborts if abort["case"] == number]
    assert aborted == [index for index, step in enumerate(case.steps, start=1) if step.reset]


def test_bench_fails_on_garbled_and_missing_cases(tmp_path):
    folder = str(tmp_path)
    garbled = logic.parse_output(logic.simulate(
        folder, "1 1 8 1 0 0 0 0 1e4 35e3 two 1 1 1 1 1 1 1 1 1 8 262 0 16\n"))
    assert len(garbled.errors) == 1
    assert garbled.conversions == []
    with pytest.raises(RecordError):
        logic.failures(garbled, [logic.sequence("10k_on_8", [1e4], 8)])

    image = os.path.join(folder, "fuksa_ctrl_tb.vvp")
    missing = run([tool("vvp"), "-n", image, "+cases=" + os.path.join(folder, "absent.txt")])
    assert "cannot open" in missing.stdout
    found = logic.parse_output(missing.stdout)
    assert found.result is None
    with pytest.raises(RecordError):
        logic.failures(found, CASES)


def test_wrong_expectation_is_caught_by_the_bench(tmp_path):
    case = logic.sequence("10k_from_0", [1e4] * 3, 0)
    lines = case.lines(1).splitlines()
    words = lines[2].split()
    words[-3] = str(int(words[-3]) + 1)
    lines[2] = " ".join(words)
    output = logic.parse_output(logic.simulate(str(tmp_path), "\n".join(lines) + "\n"))
    assert [error[:2] for error in output.errors] == [(1, 3)]
    assert logic.failures(output, [case]) == 1
