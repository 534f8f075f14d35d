# ============================================================================
# test_rtl.py             Logic builds and Icarus testbench
# ============================================================================
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, replace

import pytest

from fuksa import ranging

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CTRL = os.path.join(ROOT, "rtl", "fuksa_ctrl.sv")
COSIM = os.path.join(ROOT, "rtl", "fuksa_ctrl_cosim.sv")
BENCH = os.path.join(ROOT, "tests", "rtl", "fuksa_ctrl_tb.sv")

OFFSET_12MV = 12.288
PLUS_MINUS = [0.03 * (-1) ** index for index in range(9)]
MINUS_PLUS = [-0.03 * (-1) ** index for index in range(9)]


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
class Case:
    name: str
    resistance: float
    start: int
    count: int
    free: int = 0
    forced: int = 1
    release: int = 1
    second: float = 0.0
    change_at: int = 0
    settle: int = 0
    select: int = 0
    extra: int = 0
    offset: float = 0.0
    levels: object = 0.0

    def level_errors(self):
        if isinstance(self.levels, float):
            return [self.levels] * 9
        return list(self.levels)

    def resistance_at(self, number):
        return self.second if 0 < self.change_at <= number else self.resistance

    def expected(self):
        """Readings that the range rules give for the bench's sequence."""
        range_index, state = 0, ranging.RangeState()
        last_forced = self.free + self.forced
        found = []
        for number in range(1, self.count + 1):
            forced = self.free < number <= last_forced
            if forced:
                range_index = min(self.start, ranging.TOP_RANGE)
                state = replace(state, forced=True)
            code = ranging.reading(self.resistance_at(number), range_index, self.level_errors(),
                                   self.offset)
            found.append(ranging.Reading(range_index, code, code >= ranging.OVER_RANGE_CODE))

            # force_range still high at done holds the forced range
            if forced and not (self.release and number == last_forced):
                state = ranging.RangeState()
                continue
            range_index, state = ranging.next_range(code, range_index, state)
        return found

    def line(self):
        factors = " ".join(repr(1 + error) for error in self.level_errors())
        return "%r %r %d %d %d %d %d %d %d %d %d %r %s\n" % (
            self.resistance, self.second, self.change_at, self.start, self.free, self.forced,
            self.release, self.settle, self.select, self.extra, self.count, self.offset, factors)


def at_code(code, range_index):
    """Resistance that reads code on range_index, away from ties on every range."""
    return (code + 0.3) / 1024 / (100e-9 * 2 ** range_index)


def bench_cases():
    cases = [
        Case("10k_from_0", 1e4, 0, 3),
        Case("10k_from_0_offset_high", 1e4, 0, 4, offset=OFFSET_12MV),
        Case("9meg_from_8", 9e6, 8, 3),
        Case("100k_from_0_offset_low", 1e5, 0, 5, offset=-OFFSET_12MV),
        Case("41k_from_8_offset_low", 4.1e4, 8, 4, offset=-OFFSET_12MV),
        Case("300k_levels_4_low_5_high", 3e5, 5, 4, levels=[0, 0, 0, 0, -0.03, 0.03, 0, 0, 0]),
        Case("9.8meg_on_0", 9.8e6, 0, 2),
        Case("12meg_from_3", 1.2e7, 3, 3),
        Case("10k_on_8", 1e4, 8, 2),
        Case("1meg_forced_three", 1e6, 2, 4, forced=3),
        Case("1meg_after_reset", 1e6, 0, 3, forced=0),
        Case("9meg_held_on_8", 9e6, 8, 3, release=0),
        Case("100k_forced_after_step", 1e5, 8, 3, free=1, offset=-OFFSET_12MV),
        Case("10k_then_9meg", 1e4, 0, 5, second=9e6, change_at=3),
        Case("100k_then_10k_offset_low", 1e5, 0, 6, second=1e4, change_at=5, offset=-OFFSET_12MV),
        Case("9meg_on_7_then_10k", 9e6, 7, 5, second=1e4, change_at=2),
        Case("1meg_reference_input", 1e6, 3, 2, select=1),
    ]

    # range_in above 8
    for range_in in range(9, 16):
        cases.append(Case("range_in_%d" % range_in, 1e4, range_in, 2, forced=2))

    # Code thresholds
    for range_index, codes in [
            (0, [0, 1, 2, 3, 6, 7, 13, 14, 27, 28, 55, 56, 111, 112, 224, 225,
                 449, 450, 1000, 1001, 1019, 1020]),
            (4, [449, 450, 1000, 1001, 1019, 1020]),
            (8, [262, 449, 450, 1000, 1001, 1019, 1020])]:
        for code in codes:
            cases.append(Case("code_%d_on_%d" % (code, range_index), at_code(code, range_index),
                              range_index, 2))

    # Settling time on every range and multiplier
    for range_index in range(9):
        cases.append(Case("settle_on_%d" % range_index, at_code(700, range_index), range_index, 1))
    for settle in (1, 2, 3):
        cases.append(Case("settle_x%d_on_8" % 2 ** settle, 1e4, 8, 2, forced=2, settle=settle))
        cases.append(Case("settle_x%d_on_5" % 2 ** settle, at_code(700, 5), 5, 1, settle=settle))
    cases.append(Case("settle_x8_on_0", 9e6, 0, 1, settle=3))

    # START while busy
    cases.append(Case("start_busy_x2_on_0", 9e6, 0, 2, settle=1, extra=1))
    cases.append(Case("start_busy_on_8", 1e4, 8, 3, extra=1))
    cases.append(Case("start_busy_100k_from_0", 1e5, 0, 3, extra=1, offset=-OFFSET_12MV))

    # Level errors and offsets across the span
    for resistance in (1.3e4, 3.1e4, 7.7e4, 2.2e5, 6.3e5, 1.7e6, 4.6e6, 8.9e6):
        for start in (0, 8):
            for name, levels in (("plus_minus", PLUS_MINUS), ("minus_plus", MINUS_PLUS)):
                cases.append(Case("%g_from_%d_%s" % (resistance, start, name), resistance, start, 4,
                                  levels=levels))
        cases.append(Case("%g_from_4_plus3_offset_high" % resistance, resistance, 4, 4,
                          levels=0.03, offset=OFFSET_12MV))
        cases.append(Case("%g_from_4_minus3_offset_low" % resistance, resistance, 4, 4,
                          levels=-0.03, offset=-OFFSET_12MV))
    return cases


CASES = bench_cases()


def raw_codes(case):
    errors = case.level_errors()
    for number, found in enumerate(case.expected(), start=1):
        scale = case.resistance_at(number) * 100e-9 * 2 ** found.range * 1024
        yield scale * (1 + errors[found.range]) + case.offset


def test_cases_avoid_code_ties():
    for case in CASES:
        for raw in raw_codes(case):
            assert raw < 0 or raw > 1024 or abs(raw - round(raw)) > 1e-6, (case.name, raw)


def test_expected_sequence_follows_reference_helper():
    for case in CASES:
        if case.free == 0 and case.forced == 1 and case.release and not case.change_at:
            assert case.expected() == ranging.conversions(case.resistance, case.start, case.count,
                                                          case.level_errors(), case.offset)


def test_cases_cover_ranges_and_multipliers():
    visited = {(found.range, case.settle) for case in CASES for found in case.expected()}
    assert {range_index for range_index, settle in visited if settle == 0} == set(range(9))
    assert {settle for range_index, settle in visited} == {0, 1, 2, 3}
    assert len({case.name for case in CASES}) == len(CASES)
    assert sum(case.count for case in CASES) <= 400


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
    return simulate(folder, "".join(case.line() for case in CASES))


def test_bench_runs_every_case(bench):
    assert bench.result == {"errors": sum(len(lines) for lines in bench.errors.values()),
                            "cases": len(CASES)}, bench.output[-2000:]
    assert 0 not in bench.errors


@pytest.mark.parametrize("number, case", [pytest.param(number, case, id=case.name)
                                          for number, case in enumerate(CASES, start=1)])
def test_case_against_reference(bench, number, case):
    assert bench.errors.get(number, []) == []
    found = bench.conversions.get(number, [])
    assert [(c["range"], c["code"], c["over"]) for c in found] == \
        [(r.range, r.code, int(r.over)) for r in case.expected()]

    for conversion in found:
        range_index = conversion["range"]
        assert conversion["en"] == (1 << (range_index + 1)) - 1
        assert conversion["settle"] == max(16, 2 ** (9 - range_index)) * 2 ** case.settle
        assert conversion["latches"] == 10
        assert conversion["selref"] == case.select


def test_bench_fails_on_garbled_and_missing_cases(tmp_path):
    garbled = simulate(tmp_path, "1e4 0.0 0 8 0 1 1 0 0 0 two 0.0 1 1 1 1 1 1 1 1 1\n")
    assert garbled.result["errors"] >= 1
    assert garbled.conversions == {}

    image = tmp_path / "fuksa_ctrl_tb.vvp"
    missing = run([tool("vvp"), "-n", str(image), "+cases=" + str(tmp_path / "absent.txt")])
    assert "cannot open" in missing.stdout
    assert "result" not in missing.stdout
