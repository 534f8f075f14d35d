# ============================================================================
# test_run_times.py       Run times of a signoff run folder
# ============================================================================
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import run_times  # noqa: E402


def tool_run(folder, name, start, seconds):
    folder.mkdir(parents=True, exist_ok=True)
    command, log = folder / (name + ".cmd"), folder / name
    command.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (start + seconds, start + seconds))


def test_runs_are_summed_by_bench_and_fault(tmp_path):
    tool_run(tmp_path / "spec" / "channel" / "tt_27C_1v80_rsensor_10000.0", "run.log", 1000, 600)
    tool_run(tmp_path / "spec" / "channel" / "tt_27C_1v80_rsensor_10000.0", "post.log", 1600, 6)
    tool_run(tmp_path / "spec" / "channel" / "ss_0C_1v62_rsensor_9000000.0", "run.log", 1000, 300)
    tool_run(tmp_path / "spec" / "model" / "tt_27C_1v80", "command.log", 500, 120)
    tool_run(tmp_path / "faults" / "step_limit_960" / "run" / "spec" / "logic" / "tt_27C_1v80",
             "command.log", 0, 30)
    tool_run(tmp_path / "cells" / "fuksa_dac_array", "netgen.log", 0, 12)

    found = dict()
    for name, seconds in run_times.runs(str(tmp_path)):
        found[name] = found.get(name, 0) + seconds
    assert found == {"channel": 906, "model": 120, "fault step_limit_960": 30,
                     "cells/fuksa_dac_array": 12}

    text = run_times.table(run_times.runs(str(tmp_path)))
    rows = text.splitlines()
    assert rows[2] == "| channel | 3 | 15.1 | 10.0 min |"
    assert rows[3].startswith("| model | 1 | 2.0 |")
    assert rows[-1] == "| all | 6 | 17.8 | |"


def test_the_order_follows_the_time_not_the_name(tmp_path):
    tool_run(tmp_path / "spec" / "alpha" / "tt", "run.log", 0, 60)
    tool_run(tmp_path / "spec" / "beta" / "tt", "run.log", 0, 120)
    assert run_times.table(run_times.runs(str(tmp_path))).splitlines()[2].startswith("| beta |")
    tool_run(tmp_path / "spec" / "alpha" / "ss", "run.log", 0, 120)
    assert run_times.table(run_times.runs(str(tmp_path))).splitlines()[2].startswith("| alpha |")


def test_a_run_without_its_log_fails(tmp_path):
    tool_run(tmp_path / "spec" / "dac" / "tt", "run.log", 0, 60)
    (tmp_path / "spec" / "dac" / "tt" / "post.log.cmd").write_text("python3 -m fuksa.dac\n")
    with pytest.raises(run_times.RunTimeError, match="no log post.log"):
        run_times.runs(str(tmp_path))


def test_a_log_older_than_its_command_fails(tmp_path):
    tool_run(tmp_path / "spec" / "dac" / "tt", "run.log", 100, -5)
    with pytest.raises(run_times.RunTimeError, match="ends before it starts"):
        run_times.runs(str(tmp_path))


def test_an_empty_or_missing_folder_fails(tmp_path):
    with pytest.raises(run_times.RunTimeError, match="no tool run"):
        run_times.runs(str(tmp_path))
    with pytest.raises(run_times.RunTimeError, match="is not a folder"):
        run_times.runs(str(tmp_path / "missing"))
