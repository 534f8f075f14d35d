# ============================================================================
# test_spice.py           Model decks and the failures of their runs
# ============================================================================
import os
import shutil
import subprocess

import numpy as np
import pytest

from fuksa import spice

NETLIST = """* cells
.subckt cell_a A B
R1 A B 1k
.ends cell_a
"""


def write_project(root):
    (root / "benches").mkdir()
    (root / "circuits").mkdir()
    (root / "circuits" / "top.spice").write_text(
        ".subckt cell_a A B\nR1 A B 2k\n.ends cell_a\n"
        ".subckt top A\nX1 A 0 cell_a\n.ends top\n"
        ".model core d_cosim sim_args=[\"$ROOT/build/core.vvp\"]\n")
    (root / "header.spice").write_text(".param vdd=1.8\n")
    (root / "cells.spice").write_text(NETLIST)


def test_deck_takes_the_netlist_cells_first(tmp_path):
    write_project(tmp_path)
    bench = tmp_path / "benches" / "trial.sp"
    bench.write_text("trial deck\n.include circuits/top.spice\nV1 a 0 1\nX1 a top\n.end\n")
    header, netlist = str(tmp_path / "header.spice"), str(tmp_path / "cells.spice")
    text = spice.deck_text(str(bench), header, netlist, str(tmp_path))
    lines = text.splitlines()
    assert lines[:3] == ["trial deck", ".include " + header, ".include " + netlist]
    assert "R1 A B 2k" not in text
    assert ".subckt top A" in text
    assert str(tmp_path) + "/build/core.vvp" in text
    assert "$ROOT" not in text


def test_deck_with_a_missing_include_fails(tmp_path):
    write_project(tmp_path)
    bench = tmp_path / "benches" / "trial.sp"
    bench.write_text("trial deck\n.include circuits/none.spice\n.end\n")
    with pytest.raises(spice.SimulationError):
        spice.deck_text(str(bench), str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"),
                        str(tmp_path))


def test_unterminated_subcircuit_fails():
    with pytest.raises(spice.SimulationError):
        spice.without_subcircuits(".subckt cell_a A B\nR1 A B 1k\n", {"cell_a"})


def test_log_failures():
    log = "Circuit: x\nWarning: redefinition of .subckt a, ignored\nError: no such vector v(x)\n"
    assert spice.failures(log) == ["Error: no such vector v(x)"]
    assert spice.failures("doAnalyses: TRAN:  Timestep too small; time = 1e-6\n")
    assert spice.failures("Note: Starting dynamic gmin stepping\n") == []


def test_runs_that_fail_or_write_nothing(tmp_path):
    write_project(tmp_path)
    folder = tmp_path / "run"
    folder.mkdir()
    header, netlist = str(tmp_path / "header.spice"), str(tmp_path / "cells.spice")

    (tmp_path / "benches" / "good.sp").write_text(
        "good\nV1 a 0 {vdd}\nX1 a 0 cell_a\n.control\nop\nwrdata good.txt v(a)\n.endc\n.end\n")
    assert spice.run("benches/good.sp", str(folder), ["good.txt"], header, netlist, str(tmp_path))

    with pytest.raises(spice.SimulationError, match="wrote no"):
        spice.run("benches/good.sp", str(folder), ["other.txt"], header, netlist, str(tmp_path))

    (tmp_path / "benches" / "bad.sp").write_text(
        "bad\nV1 a 0 {vdd}\nX1 a 0 cell_a\n.control\nop\nlet b = v(nothing)\n"
        "wrdata bad.txt v(a)\n.endc\n.end\n")
    with pytest.raises(spice.SimulationError):
        spice.run("benches/bad.sp", str(folder), ["bad.txt"], header, netlist, str(tmp_path))


# ----------------------------------------------------------------------------
# Logic images from any checkout path
# ----------------------------------------------------------------------------
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "cosim")


def capitalised_checkout(tmp_path):
    """A checkout and a run folder whose paths hold capitals, with the
    inverter's image built under a capitalised name."""
    root = tmp_path / "CheckOut"
    (root / "benches").mkdir(parents=True)
    (root / "build").mkdir()
    shutil.copy(os.path.join(CASES, "inverter.sp"), root / "benches" / "inverter.sp")
    subprocess.run(["iverilog", "-g2012", "-o", str(root / "build" / "Inverter.vvp"),
                    os.path.join(CASES, "inverter.sv")], check=True)
    (root / "header.spice").write_text("* no corner\n")
    (root / "cells.spice").write_text("* no cells\n")
    folder = tmp_path / "Run" / "Inverter"
    folder.mkdir(parents=True)
    return root, folder


def test_logic_answers_from_a_capitalised_checkout(tmp_path):
    root, folder = capitalised_checkout(tmp_path)
    spice.run("benches/inverter.sp", str(folder), ["inverter.txt"], str(root / "header.spice"),
              str(root / "cells.spice"), str(root))

    deck = (folder / "inverter.sp").read_text()
    assert 'sim_args=["./cosim0_inverter.vvp"]' in deck
    assert "set num_threads=1" in deck
    assert (folder / "cosim0_inverter.vvp").is_file()

    rows = np.loadtxt(folder / "inverter.txt", skiprows=1)
    time, given, answer = rows[:, 0], rows[:, 1], rows[:, 2]
    low = (time > 0.5e-6) & (time < 0.9e-6)
    high = (time > 1.5e-6) & (time < 2.9e-6)
    assert low.any() and high.any()
    assert np.all(given[low] < 0.1) and np.all(answer[low] > 0.9)
    assert np.all(given[high] > 0.9) and np.all(answer[high] < 0.1)


def test_missing_logic_image_fails(tmp_path):
    root, folder = capitalised_checkout(tmp_path)
    (root / "build" / "Inverter.vvp").unlink()
    with pytest.raises(spice.SimulationError, match="logic image"):
        spice.run("benches/inverter.sp", str(folder), ["inverter.txt"], str(root / "header.spice"),
                  str(root / "cells.spice"), str(root))


def test_unopened_image_stops_the_run(tmp_path):
    root, folder = capitalised_checkout(tmp_path)
    deck = spice.deck_text(str(root / "benches" / "inverter.sp"), str(root / "header.spice"),
                           str(root / "cells.spice"), str(root))
    (folder / "inverter.sp").write_text(spice.with_one_thread(deck))
    returncode, found = spice.watch(["ngspice", "-b", "inverter.sp"], str(folder),
                                    str(folder / "inverter.log"))
    assert any("Unable to open input file" in line for line in found)


def test_log_names_a_missing_image():
    log = ("/tmp/checkout/build/core.vvp: Unable to open input file.\n"
           "Instance: actrl   Message: Warning: mismatched XSPICE/co-simulator input counts: 11/0.\n")
    assert len(spice.failures(log)) == 2


def test_deck_without_control_fails():
    with pytest.raises(spice.SimulationError, match="control"):
        spice.with_one_thread("title\nV1 a 0 1\n.end\n")
