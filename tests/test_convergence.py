# ============================================================================
# test_convergence.py     Channel codes under two solver settings
# ============================================================================
import os
import subprocess
import sys

import pytest

from fuksa import convergence
from fuksa.records import RecordError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RECORD = os.path.join(ROOT, "tests", "cases", "channel_10k_from_0.txt")
CASE = "tt_27C_1v80_rsensor_10000.0"
DECK = ".param vdd=1.8\n.param vref=1.0\n.param rsensor=10000.0\n"


def record_lines():
    with open(RECORD) as record:
        return record.read().splitlines()


def with_bit(lines, rows, column, value):
    """The record with one bit column set in the given rows, which moves a code."""
    changed = list(lines)
    for row in rows:
        words = changed[row].split()
        words[column] = value
        changed[row] = " ".join(words)
    return changed


def write_case(folder, name=CASE, lines=None, steps="steps = 6767", deck=DECK):
    path = folder / "spec" / "channel" / name
    path.mkdir(parents=True)
    (path / "channel.txt").write_text("\n".join(lines or record_lines()) + "\n")
    (path / "run.log").write_text("conversion 1 range 0 code 1\n%s\n" % steps)
    (path / "run.sp").write_text(deck)
    return path


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "fuksa.convergence", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_reading_gives_conversions_error_and_steps(tmp_path):
    path = write_case(tmp_path)
    conversions, error, steps = convergence.reading(str(path))
    assert conversions == [(0, 1), (5, 32), (8, 262)]
    assert error == pytest.approx(0.05493, abs=1e-4)
    assert steps == 6767


def test_equal_codes_pass_and_write_the_table(tmp_path):
    write_case(tmp_path / "ci")
    write_case(tmp_path / "tight", steps="steps = 9001")
    result = run(tmp_path / "ci", tmp_path / "tight", tmp_path / "table.md")
    assert result.returncode == 0, result.stderr
    table = (tmp_path / "table.md").read_text()
    assert "| %s | 0:1, 5:32, 8:262 | 0.0549 %% | 6767 | 0:1, 5:32, 8:262 | 0.0549 %% | 9001 |" % CASE in table


def test_a_moved_code_fails_in_either_folder(tmp_path):
    # bit 3 in the rows after the last DONE turns code 262 into 270
    lines = record_lines()
    moved = with_bit(lines, [len(lines) - 2, len(lines) - 1], 14, "1.8")
    for first, second in ((lines, moved), (moved, lines)):
        folder = tmp_path / str(len(list(tmp_path.iterdir())))
        write_case(folder / "ci", lines=first)
        write_case(folder / "tight", lines=second)
        rows, changed = convergence.compare(str(folder / "ci"), str(folder / "tight"))
        assert changed == [CASE]
        result = run(folder / "ci", folder / "tight", folder / "table.md")
        assert result.returncode == 1
        assert "codes moved in " + CASE in result.stderr


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------
def test_missing_case_or_folder_fails(tmp_path):
    write_case(tmp_path / "ci")
    write_case(tmp_path / "ci", name="ff_70C_1v98_rsensor_9000000.0")
    write_case(tmp_path / "tight")
    with pytest.raises(RecordError):
        convergence.compare(str(tmp_path / "ci"), str(tmp_path / "tight"))
    with pytest.raises(RecordError):
        convergence.cases(str(tmp_path / "absent"))


def test_missing_steps_record_or_parameter_fails(tmp_path):
    with pytest.raises(RecordError):
        convergence.reading(str(write_case(tmp_path / "a", steps="steps = lots")))
    with pytest.raises(RecordError):
        convergence.reading(str(write_case(tmp_path / "b", deck=".param vdd=1.8\n")))
    with pytest.raises(RecordError):
        convergence.reading(str(write_case(tmp_path / "c", deck=DECK + ".param vdd=1.62\n")))
    path = write_case(tmp_path / "d")
    (path / "channel.txt").unlink()
    with pytest.raises(RecordError):
        convergence.reading(str(path))


def test_wrong_arguments_fail(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 1
    assert "usage" in result.stderr
