# ============================================================================
# test_gate_lines.py      Gate line loads from an extracted netlist
# ============================================================================
import os
import subprocess
import sys

import pytest

from fuksa import gate_lines
from fuksa.records import RecordError

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KNOWN = os.path.join(CASES, "array_lines.spice")


def run_main(netlist):
    environment = dict(os.environ, PYTHONPATH=ROOT)
    environment.pop("SIGNOFF_NETLIST", None)
    if netlist is not None:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    return subprocess.run([sys.executable, "-m", "fuksa.gate_lines"], capture_output=True,
                          text=True, env=environment, cwd=ROOT)


def edited(tmp_path, old, new):
    with open(KNOWN) as source:
        text = source.read()
    assert old in text
    path = tmp_path / "edited.spice"
    path.write_text(text.replace(old, new))
    return path


def test_spice_numbers():
    assert gate_lines.spice_number("2.5f") == pytest.approx(2.5e-15)
    assert gate_lines.spice_number("3.1pF") == pytest.approx(3.1e-12)
    assert gate_lines.spice_number("1e-15") == pytest.approx(1e-15)
    assert gate_lines.spice_number("4.7m") == pytest.approx(4.7e-3)
    assert gate_lines.spice_number("1Meg") == pytest.approx(1e6)
    for word in ["abc", "1.2.3", "f1", "nan"]:
        with pytest.raises(RecordError):
            gate_lines.spice_number(word)


def test_known_sums():
    loads = gate_lines.line_set_loads(gate_lines.read_capacitors(KNOWN))
    assert loads["GS"] == pytest.approx(100e-15)
    assert loads["GR"] == pytest.approx(187e-15)
    assert loads["GD"] == pytest.approx(47e-15)


@pytest.mark.parametrize("order", [("GS[0]", "GR[0]"), ("GR[0]", "GS[0]")])
def test_coupling_counts_for_both_sets_in_either_order(order):
    capacitors = [("%s[%d]" % (name, group), "VSS", 1e-15)
                  for name in gate_lines.LINE_SETS for group in range(gate_lines.GROUPS)]
    capacitors.append((order[0], order[1], 5e-15))
    capacitors.append(("gd[3]", "GD[4]", 2e-15))
    loads = gate_lines.line_set_loads(capacitors)
    assert loads["GS"] == pytest.approx(14e-15)
    assert loads["GR"] == pytest.approx(14e-15)
    assert loads["GD"] == pytest.approx(11e-15)


def test_known_vc_output_coupling():
    capacitors = gate_lines.read_capacitors(KNOWN)
    assert gate_lines.vc_output_coupling(capacitors) == pytest.approx(52.5e-15)


@pytest.mark.parametrize("order", [("VC", "OUTS"), ("OUTS", "VC"), ("vc", "outr"), ("OUTR", "VC")])
def test_vc_output_coupling_in_either_order(order):
    capacitors = [("VC", "VDD", 1e-12), ("OUTS", "OUTR", 4e-15), ("OUTS", "VSS", 2e-15),
                  ("OUTR", "VSS", 2e-15), ("GS[0]", "VC", 3e-15)]
    capacitors.append((order[0], order[1], 7e-15))
    assert gate_lines.vc_output_coupling(capacitors) == pytest.approx(7e-15)


@pytest.mark.parametrize("net", ["VC", "OUTS", "OUTR"])
def test_vc_output_coupling_without_a_net_fails(net):
    capacitors = [("VC", "VDD", 1e-12), ("OUTS", "VSS", 2e-15), ("OUTR", "VSS", 2e-15),
                  ("VC", "OUTS", 1e-15)]
    kept = [capacitor for capacitor in capacitors if net not in capacitor]
    with pytest.raises(RecordError, match=net):
        gate_lines.vc_output_coupling(kept)


def test_line_with_no_capacitor_fails(tmp_path):
    path = edited(tmp_path, "C25 GD[7] VSS 0.005p\n", "")
    with pytest.raises(RecordError, match=r"GD\[7\]"):
        gate_lines.line_set_loads(gate_lines.read_capacitors(path))


@pytest.mark.parametrize("old, new", [
    ("Cw3 VC OUTS 40f", "Cw3 VC OUTS forty"),
    ("Cw4 OUTR VC 0.0125p", "Cw4 OUTR VC"),
    ("C3 GS[3] VSS 10f", "C3 GS[3] VSS ten"),
    ("C3 GS[3] VSS 10f", "C3 GS[3] VSS"),
    ("C3 GS[3] VSS 10f", "C3 GS[3] VSS -10f"),
    (".ends fuksa_dac_array", ""),
    (".subckt fuksa_dac_array", ".subckt fuksa_dac_other"),
])
def test_garbled_netlist_fails(tmp_path, old, new):
    path = edited(tmp_path, old, new)
    with pytest.raises(RecordError):
        gate_lines.read_capacitors(path)
    assert run_main(path).returncode != 0


def test_main_prints_each_set():
    result = run_main(KNOWN)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split("\n")[:4] == ["gs_pf = 0.1000", "gr_pf = 0.1870", "gd_pf = 0.0470",
                                             "vc_output_ff = 52.50"]


def test_main_without_outr_fails(tmp_path):
    path = edited(tmp_path, "Cw4 OUTR VC 0.0125p\nCw5 OUTS OUTR 5f\n", "")
    result = run_main(path)
    assert result.returncode != 0
    assert "OUTR" in result.stderr


def test_main_without_netlist_fails(tmp_path):
    assert run_main(None).returncode != 0
    assert run_main(tmp_path / "absent.spice").returncode != 0
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    assert run_main(empty).returncode != 0
