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
        if found is None:
            continue
        scale = step.resistance() * 100e-9 * 2 ** found.range * 1024
        yield scale * (1 + errors[found.range]) + case.offset


def revealed_pairs(case):
    """(code, range) of every conversion that a free conversion follows."""
    found = case.expected()
    return {(found[index].code, found[index].range) for index in range(len(found) - 1)
            if found[index] is not None and not case.steps[index + 1].force}


def test_cases_avoid_code_ties():
    for case in CASES:
        for raw in raw_codes(case):
            assert raw < 0 or raw > 1024 or abs(raw - round(raw)) > 1e-6, (case.name, raw)


def test_expected_sequence_follows_reference_helper():
    compared = 0
    for case in CASES:
        steps = case.steps
        simple = steps[0].force and steps[0].release and not any(step.force for step in steps[1:])
        if simple and not any(step.address != logic.PIN or step.reset for step in steps):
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
               for step, found in zip(case.steps, case.expected()) if found is not None}
    assert {range_index for range_index, settle in visited if settle == 0} == set(range(9))
    assert {settle for range_index, settle in visited} == {0, 1, 2, 3}
    assert len({case.name for case in CASES}) == len(CASES)
    assert {step.reset for case in CASES for step in case.steps} == {0} | set(logic.RESET_PHASES)

    # Bound on the bench's clock cycles, which set its run time
    cycles = sum(window + 30 for case in CASES for window in case.windows()
                 if window is not None)
    assert cycles < 2.2e6


def test_settle_cycles_known_answers():
    assert logic.settle_cycles(0, 0) == 512
    assert logic.settle_cycles(4, 0) == 32
    assert logic.settle_cycles(5, 0) == 16
    assert logic.settle_cycles(8, 3) == 128
    assert logic.settle_cycles(2, 1) == 256
    # after an over-range reading the floor is 128 cycles, times the multiplier
    assert logic.settle_cycles(8, 0, after_over=True) == 128
    assert logic.settle_cycles(8, 2, after_over=True) == 512
    assert logic.settle_cycles(1, 0, after_over=True) == 256
    assert logic.settle_cycles(0, 1, after_over=True) == 1024


def test_windows_follow_the_last_over_range_reading():
    # 9 MOhm forced to range 8 reads over range, so the next conversion,
    # forced to range 8 again on another pin, settles 128 cycles; the one
    # after it, which read a code in range, gives 16 again.
    case = logic.Case("recovery", [logic.Step(9e6, 1, 8), logic.Step(1e4, 1, 8, address=6),
                                   logic.Step(1e4, 1, 8, address=6)])
    assert [reading.over for reading in case.expected()] == [True, False, False]
    assert case.windows() == [16, 128, 16]
    # a refused START between them leaves the floor in place
    refused = logic.Case("recovery_refused", [logic.Step(9e6, 1, 8), logic.Step(1e4, address=40),
                                              logic.Step(1e4, 1, 8, address=6)])
    assert refused.windows() == [16, None, 128]


def test_release_is_a_drop_of_force_range_while_settling():
    step = logic.Step(1e5, force=1, range_in=9, release=1, settle=2, address=63)
    assert (step.change, step.after()) == (1, (0, 9, 2, 63))
    assert logic.Step(1e5, force=1, range_in=3).after() == (1, 3, 0, logic.PIN)
    with pytest.raises(ValueError):
        logic.Step(1e5, force=1, release=1, change=3)
    with pytest.raises(ValueError):
        logic.Step(1e5, change=4)
    with pytest.raises(ValueError):
        logic.Step(1e5, change=2, reset=3)
    for options in ({"change": 1}, {"reset": 2}, {"extra": 1}):
        with pytest.raises(ValueError):
            logic.Step(1e5, address=40, **options)
    with pytest.raises(ValueError):
        logic.Step(1e5, address=64)


def test_bench_line_holds_the_inputs_before_and_after_the_change():
    case = logic.changed(logic.sequence("moves", [1e6] * 2, 3, release=0), 0, 2, range=7,
                         address=63)
    case.steps.append(logic.Step(1e6, address=49))
    lines = case.lines(4).splitlines()
    words = lines[0].split()
    assert len(words) == 29
    assert words[:12] == ["4", "1", "3", "0", "5", "0", "0", "2", "1", "7", "0", "63"]
    assert words[-5:] == ["3", "819", "0", "64", "0"]
    assert lines[2].split()[4] == "49" and lines[2].split()[-5:] == ["0", "0", "0", "0", "1"]


def test_changes_wait_for_the_next_conversion():
    # range_in at done sets the next range while force_range stays high
    forced = logic.changed(logic.sequence("forced", [1e6] * 3, 3, release=0), 0, 3, range=7)
    for step in forced.steps[1:]:
        step.force = 0
    assert [found.range for found in forced.expected()] == [3, 7, 0]

    # force_range that rises in a free conversion holds range_in from done on
    rises = logic.changed(logic.sequence("rises", [1e5] * 3, 2, forced=0), 1, 1, force=1)
    assert [found.range for found in rises.expected()] == [0, 5, 2]

    # force_range that falls in the trials leaves the next range to the rule
    falls = logic.changed(logic.sequence("falls", [1e5] * 2, 8, release=0), 0, 3, force=0)
    assert [found.range for found in falls.expected()] == [8, 0]

    # the address, settle and a free range_in move nothing of the running conversion
    quiet = logic.changed(logic.sequence("quiet", [1e5] * 2, 4), 0, 1, settle=3, address=63,
                          range=0)
    assert quiet.expected() == logic.sequence("plain", [1e5] * 2, 4).expected()


def test_cases_change_every_input_in_every_phase():
    changes = logic.changes_while_converting()
    moved = {(step.change, name) for case in changes for step in case.steps if step.change
             for name, before, after in zip(("force", "range", "settle", "address"),
                                            (step.force, step.range_in, step.settle, step.address),
                                            step.after()) if before != after}
    assert moved == {(phase, name) for phase in logic.CHANGE_PHASES
                     for name in ("force", "range", "settle", "address")}
    assert all(case in CASES for case in changes)


def test_reset_returns_the_expected_range_to_zero():
    case = logic.sequence("reset", [1e5] * 4, 6)
    case.steps[1].reset = 1
    assert [found.range for found in case.expected()] == [6, 6, 0, 5]
    assert case.conversions() == 3


def test_scans_return_to_each_pin_at_its_own_range():
    scans = [case for case in CASES if case.name.startswith("scan_24_pins")]
    assert len(scans) >= 6
    for case in scans:
        found = case.expected()
        last, before = found[-24:], found[-48:-24]
        assert {step.address for step in case.steps[-24:]} == set(range(24))
        assert all(ranging.holds(reading.code, reading.range) for reading in last), case.name
        assert [reading.range for reading in last] == [reading.range for reading in before]
        assert len({reading.range for reading in last}) == 9


def test_scan_resistances_span_the_sensor_range():
    values = sorted(logic.SCAN_RESISTANCES.values())
    assert values[0] == pytest.approx(1e4) and values[-1] == pytest.approx(9e6)
    assert len(set(round(value) for value in values)) == 24


def test_cases_refuse_every_invalid_address():
    refused = {step.address for case in CASES for step in case.steps if step.refused()}
    assert refused == set(logic.INVALID_ADDRESSES)
    assert set(range(32, 50)) <= refused
    assert {24, 31, 62} <= refused


def test_refres_reads_on_range_in_and_moves_no_pin():
    case = logic.scan("refres", {5: 1e5, 17: 9e6}, [5, 5, 17])
    case.steps.insert(2, logic.Step(1e5, range_in=12, address=63, reference=9e6))
    case.steps.insert(3, logic.Step(1e5, force=1, range_in=0, address=63, reference=9e6))
    case.steps.append(logic.Step(1e5, address=5))
    # REFRES reads over range on range 8 and 921 on range 0, and pin 5 steps
    # from range 5 to 6 on its own code
    found = case.expected()
    assert [reading.range for reading in found] == [0, 5, 8, 0, 0, 6]
    assert [reading.code for reading in found] == [10, 327, 1023, 921, 921, 655]


def test_address_change_stores_the_range_of_the_pin_read():
    case = logic.scan("moves", {5: 1e5, 17: 9e6}, [5, 5, 17, 5])
    logic.changed(case, 0, 2, address=17)
    # pin 5 reads range 0 then 5, pin 17 still starts on range 0
    assert [reading.range for reading in case.expected()] == [0, 5, 0, 6]


def test_reset_returns_every_pin_to_range_zero():
    case = logic.scan("reset", {5: 1e5, 17: 1e4}, [5, 17, 5, 17, 5, 17])
    case.steps[3].reset = 2
    assert [reading.range for reading in case.expected()] == [0, 0, 5, 5, 0, 0]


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
    result = dict(bench.result)
    assert result.pop("edges") >= 2 * sum(case.cycles() for case in CASES)
    assert result == {"errors": 0, "cases": len(CASES),
                      "conversions": sum(case.conversions() for case in CASES),
                      "resets": sum(1 for case in CASES for step in case.steps if step.reset),
        "refusals": sum(case.refusals() for case in CASES)}
    assert logic.failures(bench, CASES) == 0


@pytest.mark.parametrize("number, case", [pytest.param(number, case, id=case.name)
                                          for number, case in enumerate(CASES, start=1)])
def test_case_against_reference(bench, number, case):
    found = conversions_by_case(bench).get(number, [])
    kept = [(index, step, reading) for index, (step, reading)
            in enumerate(zip(case.steps, case.expected()), start=1)
            if not step.reset and not step.refused()]
    assert len(found) == len(kept)
    windows = case.windows()
    for conversion, (index, step, reading) in zip(found, kept):
        range_index = conversion["range"]
        assert conversion["index"] == index
        assert (range_index, conversion["code"], conversion["over"]) == \
            (reading.range, reading.code, int(reading.over)), "conversion %d" % index
        assert conversion["en"] == (1 << (range_index + 1)) - 1
        assert conversion["settle"] == windows[index - 1]
        assert conversion["track"] == conversion["settle"] + 1
        assert conversion["latches"] == 10
        assert conversion["selref"] == int(step.address == 63)
        assert conversion["pin"] == (31 if step.address == 63 else step.address)
    refused = [refusal["index"] for refusal in bench.refusals if refusal["case"] == number]
    assert refused == [index for index, step in enumerate(case.steps, start=1) if step.refused()]
    assert all(refusal["error"] == 1 for refusal in bench.refusals)
    aborted = [abort["index"] for abort in bench.aborts if abort["case"] == number]
    assert aborted == [index for index, step in enumerate(case.steps, start=1) if step.reset]


def test_bench_fails_on_garbled_and_missing_cases(tmp_path):
    folder = str(tmp_path)
    garbled = logic.parse_output(logic.simulate(
        folder, "1 1 8 0 5 0 0 1 0 8 0 5 1e4 35e3 two 1 1 1 1 1 1 1 1 1 8 262 0 16 0\n"))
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


SLIPS = os.path.join(ROOT, "tests", "cases", "slips")


@pytest.mark.parametrize("slip", ["groups_on_in_trials", "select_follows_address", "extra_warmup"])
def test_bench_catches_a_sequencing_slip(tmp_path, slip):
    os.makedirs(str(tmp_path / "rtl"))
    shutil.copy(CTRL, str(tmp_path / "rtl"))
    with open(os.path.join(SLIPS, slip + ".patch")) as source:
        applied = subprocess.run([tool("patch"), "-p1", "-d", str(tmp_path)], stdin=source,
                                 capture_output=True, text=True, timeout=60)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    cases = logic.changes_while_converting()
    text = logic.case_text(cases)
    plain = logic.parse_output(logic.simulate(str(tmp_path / "plain"), text))
    assert logic.failures(plain, cases) == 0
    slipped = logic.parse_output(logic.simulate(str(tmp_path / "slipped"), text,
                                                ctrl=str(tmp_path / "rtl" / "fuksa_ctrl.sv")))
    # A slip that moves the ranges can shorten the run, which fails it outright
    try:
        assert logic.failures(slipped, cases) > 0
    except RecordError:
        pass
    assert any("left the reference sequence" in error[2] for error in slipped.errors)


def test_wrong_expectation_is_caught_by_the_bench(tmp_path):
    case = logic.sequence("10k_from_0", [1e4] * 3, 0)
    lines = case.lines(1).splitlines()
    words = lines[2].split()
    words[-4] = str(int(words[-4]) + 1)
    lines[2] = " ".join(words)
    output = logic.parse_output(logic.simulate(str(tmp_path), "\n".join(lines) + "\n"))
    assert [error[:2] for error in output.errors] == [(1, 3)]
    assert logic.failures(output, [case]) == 1
