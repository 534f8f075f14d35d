# ============================================================================
# test_rtl.py             Logic builds and Icarus testbench
# ============================================================================
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field

import pytest

from fuksa import ranging

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CTRL = os.path.join(ROOT, "rtl", "fuksa_ctrl.sv")
COSIM = os.path.join(ROOT, "rtl", "fuksa_ctrl_cosim.sv")
BENCH = os.path.join(ROOT, "tests", "rtl", "fuksa_ctrl_tb.sv")

OFFSET_12MV = 12.288
REFERENCE = 35e3
PLUS_MINUS = [0.03 * (-1) ** index for index in range(9)]
MINUS_PLUS = [-0.03 * (-1) ** index for index in range(9)]
PATTERNS = [(levels, offset) for levels in (0.0, 0.03, -0.03, PLUS_MINUS, MINUS_PLUS)
            for offset in (0.0, OFFSET_12MV, -OFFSET_12MV)]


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
@dataclass
class Step:
    """One conversion: the pins, the inputs before START and force_range at done."""
    sensor: float
    force: int = 0
    range_in: int = 0
    release: int = 0
    select: int = 0
    reference: float = REFERENCE
    settle: int = 0
    extra: int = 0

    def resistance(self):
        return self.reference if self.select else self.sensor


@dataclass
class Case:
    name: str
    steps: list = field(default_factory=list)
    offset: float = 0.0
    levels: object = 0.0

    def level_errors(self):
        if isinstance(self.levels, float):
            return [self.levels] * 9
        return list(self.levels)

    def expected(self):
        """Readings that the range rule gives for the bench's sequence."""
        errors = self.level_errors()
        range_index, found = 0, []
        for step in self.steps:
            if step.force:
                range_index = min(step.range_in, ranging.TOP_RANGE)
            code = ranging.reading(step.resistance(), range_index, errors, self.offset)
            found.append(ranging.Reading(range_index, code, code >= ranging.OVER_RANGE_CODE))

            # force_range still high at done holds the forced range
            if step.force and not step.release:
                range_index = min(step.range_in, ranging.TOP_RANGE)
            else:
                range_index = ranging.next_range(code, range_index)
        return found

    def lines(self, number):
        factors = " ".join(repr(1 + error) for error in self.level_errors())
        return "".join("%d %d %d %d %d %d %d %r %r %r %s\n" % (
            number, step.force, step.range_in, step.release, step.settle, step.select,
            step.extra, step.sensor, step.reference, self.offset, factors) for step in self.steps)


def sequence(name, sensors, start, forced=1, free=0, release=1, offset=0.0, levels=0.0,
             **options):
    """free conversions from reset, then forced ones at start, the last released."""
    steps = []
    for number, sensor in enumerate(sensors, start=1):
        force = free < number <= free + forced
        release_now = force and release and number == free + forced
        steps.append(Step(sensor, int(force), start, int(release_now), **options))
    return Case(name, steps, offset, levels)


def at_code(code, range_index):
    """Resistance that reads code on range_index, away from ties on every range."""
    return (code + 0.3) / 1024 / (100e-9 * 2 ** range_index)


def every_code_on_every_range():
    """One run in which every code is read on every range, each followed by a
    free conversion that shows the next range.

    Where the present range has no code left, a code already read moves on to
    the range with most codes left, or else a forced conversion jumps there."""
    left = {range_index: set(range(1024)) for range_index in range(9)}
    steps, range_index, force = [], 0, 0
    while any(left.values()):
        if left[range_index]:
            code = min(left[range_index])
            left[range_index].discard(code)
            following = ranging.next_range(code, range_index)
        else:
            following = max(range(9), key=lambda index: (len(left[index]), -index))
            moves = [code for code in range(1024)
                     if ranging.next_range(code, range_index) == following]
            code = moves[0] if moves else 700
        steps.append(Step(at_code(code, range_index), force, range_index, force))
        force = int(ranging.next_range(code, range_index) != following)
        range_index = following
    steps.append(Step(at_code(700, range_index)))
    return Case("every_code_on_every_range", steps)


def bench_cases():
    cases = [
        sequence("10k_from_0", [1e4] * 3, 0),
        sequence("10k_from_0_offset_high", [1e4] * 4, 0, offset=OFFSET_12MV),
        sequence("9meg_from_8", [9e6] * 3, 8),
        sequence("1meg_from_8", [1e6] * 5, 8),
        sequence("100k_from_0_offset_low", [1e5] * 4, 0, offset=-OFFSET_12MV),
        sequence("41k_from_8_offset_low", [4.1e4] * 4, 8, offset=-OFFSET_12MV),
        sequence("300k_levels_4_low_5_high", [3e5] * 4, 5,
                 levels=[0, 0, 0, 0, -0.03, 0.03, 0, 0, 0]),
        sequence("9.8meg_on_0", [9.8e6] * 2, 0),
        sequence("12meg_from_3", [1.2e7] * 3, 3),
        sequence("10k_on_8", [1e4] * 2, 8),
        sequence("1meg_forced_three", [1e6] * 4, 2, forced=3),
        sequence("1meg_after_reset", [1e6] * 3, 0, forced=0),
        sequence("9meg_held_on_8", [9e6] * 3, 8, release=0),
        sequence("100k_forced_after_step", [1e5] * 3, 8, free=1, offset=-OFFSET_12MV),
        sequence("1meg_reference_input", [1e4] * 2, 3, select=1, reference=1e6),
        sequence("10k_then_9meg", [1e4] * 2 + [9e6] * 3, 0),
        sequence("100k_then_10k_offset_low", [1e5] * 4 + [1e4] * 3, 0, offset=-OFFSET_12MV),
    ]

    # Review findings R11 and R12
    for suffix, levels, offset in (("", 0.0, 0.0), ("_plus_minus_offset_high", PLUS_MINUS, OFFSET_12MV),
                                   ("_minus_plus_offset_low", MINUS_PLUS, -OFFSET_12MV)):
        r11 = sequence("r11_10k_on_8_reads_9meg_reference" + suffix, [1e4] * 8, 8,
                       offset=offset, levels=levels)
        r11.steps[3].select, r11.steps[3].reference = 1, 9e6
        r12 = sequence("r12_10k_on_0_then_9meg_reference" + suffix, [1e4] * 4, 0,
                       offset=offset, levels=levels)
        for step in r12.steps[1:]:
            step.select, step.reference = 1, 9e6
        cases += [r11, r12,
                  sequence("r11_lock_forced_7_9meg_then_10k" + suffix, [9e6] + [1e4] * 5, 7,
                           offset=offset, levels=levels),
                  sequence("r12_10k_on_0_then_9meg_sensor" + suffix, [1e4] + [9e6] * 3, 0,
                           offset=offset, levels=levels)]

    # range_in above 8
    for range_in in range(9, 16):
        cases.append(sequence("range_in_%d" % range_in, [1e4] * 2, range_in, forced=2))

    # Band edges
    for range_index in (0, 4, 8):
        for code in (449, 450, 1000, 1001, 1019, 1020):
            cases.append(sequence("code_%d_on_%d" % (code, range_index),
                                  [at_code(code, range_index)] * 2, range_index))

    # Settling time on every range and multiplier
    for range_index in range(9):
        cases.append(sequence("settle_on_%d" % range_index, [at_code(700, range_index)],
                              range_index))
    for settle in (1, 2, 3):
        cases.append(sequence("settle_x%d_on_8" % 2 ** settle, [1e4] * 2, 8, forced=2,
                              settle=settle))
        cases.append(sequence("settle_x%d_on_5" % 2 ** settle, [at_code(700, 5)], 5,
                              settle=settle))
    cases.append(sequence("settle_x8_on_0", [9e6], 0, settle=3))

    # START while busy
    cases.append(sequence("start_busy_x2_on_0", [9e6] * 2, 0, settle=1, extra=1))
    cases.append(sequence("start_busy_on_8", [1e4] * 3, 8, extra=1))
    cases.append(sequence("start_busy_100k_from_0", [1e5] * 3, 0, extra=1, offset=-OFFSET_12MV))

    # Level errors and offsets across the span
    for index, resistance in enumerate((1.3e4, 3.1e4, 7.7e4, 2.2e5, 6.3e5, 1.7e6, 4.6e6, 8.9e6)):
        for start in (0, 8):
            levels, offset = PATTERNS[(2 * index + start) % len(PATTERNS)]
            cases.append(sequence("%g_from_%d_pattern_%d" % (resistance, start, index), [resistance] * 6,
                                  start, offset=offset, levels=levels))

    # Changes of resistance and of sel_ref between conversions
    pairs = [(1e4, 9e6), (9e6, 1e4), (1e6, 2e4), (3e4, 3e6), (1.5e5, 7e5), (6e6, 1.2e5),
             (2.2e4, 4.4e4), (8e5, 9e6)]
    for index, (first, second) in enumerate(pairs):
        levels, offset = PATTERNS[(3 * index + 1) % len(PATTERNS)]
        change = 2 + index % 3
        start = (0, 4, 8)[index % 3]
        cases.append(sequence("%g_to_%g_at_%d" % (first, second, change),
                              [first] * (change - 1) + [second] * 6, start,
                              offset=offset, levels=levels))
        selected = sequence("%g_selects_%g_at_%d" % (first, second, change),
                            [first] * (change + 6), start, offset=offset, levels=levels)
        for step in selected.steps[change - 1:change + 1]:
            step.select, step.reference = 1, second
        cases.append(selected)

    cases.append(every_code_on_every_range())
    return cases


CASES = bench_cases()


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
        if simple and not any(step.select for step in steps):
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


def test_cases_cover_ranges_and_multipliers():
    visited = {(found.range, step.settle) for case in CASES
               for step, found in zip(case.steps, case.expected())}
    assert {range_index for range_index, settle in visited if settle == 0} == set(range(9))
    assert {settle for range_index, settle in visited} == {0, 1, 2, 3}
    assert len({case.name for case in CASES}) == len(CASES)

    # Bound on the bench's clock cycles, which set its run time
    cycles = sum(max(16, 2 ** (9 - found.range)) * 2 ** step.settle + 30
                 for case in CASES for step, found in zip(case.steps, case.expected()))
    assert cycles < 1.6e6


# ----------------------------------------------------------------------------
# Bench run
# ----------------------------------------------------------------------------
LINE = re.compile(r"^(conversion|error|result) (.*)$")


@dataclass
class BenchRun:
    conversions: dict
    errors: dict
    result: dict
    output: str


def simulate(folder, cases_text):
    cases_file = folder / "cases.txt"
    cases_file.write_text(cases_text)
    image = folder / "fuksa_ctrl_tb.vvp"
    build = run([tool("iverilog"), "-g2012", "-o", str(image), BENCH, CTRL])
    assert build.returncode == 0, build.stderr
    result = run([tool("vvp"), "-n", str(image), "+cases=" + str(cases_file)], timeout=600)
    assert result.returncode == 0, result.stderr

    found = BenchRun({}, {}, {}, result.stdout)
    for text in result.stdout.splitlines():
        match = LINE.match(text)
        if not match:
            continue
        kind, rest = match.groups()
        if kind == "error":
            number = int(re.match(r"case=(\d+)", rest).group(1))
            found.errors.setdefault(number, []).append(rest)
            continue
        fields = dict(word.split("=", 1) for word in rest.split())
        if kind == "result":
            found.result = {key: int(value) for key, value in fields.items()}
        else:
            values = {key: int(value) for key, value in fields.items()}
            found.conversions.setdefault(values["case"], []).append(values)
    return found


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fuksa_ctrl_tb")
    text = "".join(case.lines(number) for number, case in enumerate(CASES, start=1))
    return simulate(folder, text)


def test_bench_runs_every_case(bench):
    assert bench.result == {"errors": sum(len(lines) for lines in bench.errors.values()),
                            "cases": len(CASES),
                            "conversions": sum(len(case.steps) for case in CASES)}, \
        bench.output[-2000:]
    assert 0 not in bench.errors


@pytest.mark.parametrize("number, case", [pytest.param(number, case, id=case.name)
                                          for number, case in enumerate(CASES, start=1)])
def test_case_against_reference(bench, number, case):
    assert bench.errors.get(number, [])[:5] == []
    found = bench.conversions.get(number, [])
    assert len(found) == len(case.steps)
    for index, (conversion, reading, step) in enumerate(zip(found, case.expected(), case.steps)):
        range_index = conversion["range"]
        assert (range_index, conversion["code"], conversion["over"]) == \
            (reading.range, reading.code, int(reading.over)), "conversion %d" % (index + 1)
        assert conversion["en"] == (1 << (range_index + 1)) - 1
        assert conversion["settle"] == max(16, 2 ** (9 - range_index)) * 2 ** step.settle
        assert conversion["latches"] == 10
        assert conversion["selref"] == step.select


def test_bench_fails_on_garbled_and_missing_cases(tmp_path):
    garbled = simulate(tmp_path, "1 1 8 1 0 0 0 1e4 35e3 two 1 1 1 1 1 1 1 1 1\n")
    assert garbled.result["errors"] >= 1
    assert garbled.conversions == {}

    image = tmp_path / "fuksa_ctrl_tb.vvp"
    missing = run([tool("vvp"), "-n", str(image), "+cases=" + str(tmp_path / "absent.txt")])
    assert "cannot open" in missing.stdout
    assert "result" not in missing.stdout
