# ============================================================================
# test_flow.py            Router, OpenSTA and report readers of the flow
# ============================================================================
import json
import os

import pytest

from fuksa import flow
from fuksa.records import RecordError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def case_text(name):
    """A captured file without its header lines."""
    with open(os.path.join(CASES, name)) as handle:
        return "".join(line for line in handle if not line.startswith("#"))


def written(folder, name, text):
    path = os.path.join(str(folder), name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


# ----------------------------------------------------------------------------
# Detailed router
# ----------------------------------------------------------------------------
def test_router_report_known_answer(tmp_path):
    report = written(tmp_path, "drc.rpt", case_text("route_drc_126.rpt"))
    log = written(tmp_path, "route.log", case_text("route_126.log"))
    assert flow.report_violations(case_text("route_drc_126.rpt")) == 126
    assert flow.route_violations(report, log) == 126


def test_clean_route_is_an_empty_report_and_a_zero_count(tmp_path):
    report = written(tmp_path, "drc.rpt", "")
    log = written(tmp_path, "route.log", "[INFO DRT-0199]   Number of violations = 99.\n"
                                         "[INFO DRT-0199]   Number of violations = 0.\n")
    assert flow.route_violations(report, log) == 0


def test_router_count_is_the_last_one(tmp_path):
    # The log counts 163 after the first iteration and 126 after the last
    report = written(tmp_path, "drc.rpt", case_text("route_drc_126.rpt"))
    text = case_text("route_126.log")
    last = text.rindex("Number of violations = 126.")
    log = written(tmp_path, "route.log", text[:last] + "Number of violations = 163.\n")
    with pytest.raises(RecordError, match="163"):
        flow.route_violations(report, log)


def test_router_count_and_report_must_agree(tmp_path):
    text = case_text("route_drc_126.rpt").splitlines(keepends=True)
    report = written(tmp_path, "drc.rpt", "".join(text[3:]))
    log = written(tmp_path, "route.log", case_text("route_126.log"))
    with pytest.raises(RecordError):
        flow.route_violations(report, log)


@pytest.mark.parametrize("text", [
    "violation type: Short\n\tsrcs: net:a net:b\n",
    "violation type: Short\n\tbbox = (1.0, 2.0) - (3.0, 4.0) on Layer met1\n",
    "violation type: Short\n\tsrcs: net:a net:b\n\tbbox = (1.0, 2.0) - (3.0, 4.0)\n",
    "Short at (1.0, 2.0)\n",
    "violation type: Short\n\tsrcs: net:a\n\tbbox = (1.0, 2.0) - (3.0, 4.0) on Layer met1\njunk\n",
])
def test_garbled_router_report_fails(text):
    with pytest.raises(RecordError):
        flow.report_violations(text)


def test_missing_router_files_fail(tmp_path):
    report = written(tmp_path, "drc.rpt", "")
    log = written(tmp_path, "route.log", "[INFO DRT-0149] Reading tech and libs.\n")
    with pytest.raises(RecordError, match="no violation count"):
        flow.route_violations(report, log)
    with pytest.raises(RecordError, match="no DRC report"):
        flow.route_violations(str(tmp_path / "absent.rpt"), log)
    with pytest.raises(RecordError, match="no router log"):
        flow.route_violations(report, str(tmp_path / "absent.log"))


# ----------------------------------------------------------------------------
# Antenna check
# ----------------------------------------------------------------------------
def antenna_log(nets, pins):
    return ("[INFO ANT-0002] Found 7 net violations.\n[INFO ANT-0001] Found 9 pin violations.\n"
            "[INFO ANT-0002] Found %d net violations.\n[INFO ANT-0001] Found %d pin violations.\n"
            % (nets, pins))


def test_antenna_report_known_answer(tmp_path):
    # Three nets, one of whose pins violates on two layers
    text = case_text("antenna_3_nets.rpt")
    assert text.count("(VIOLATED)") == 4
    assert flow.antenna_report(text) == (3, 3)
    report = written(tmp_path, "drt_antennas.log", text)
    assert flow.antenna_violations(report, written(tmp_path, "route.log", antenna_log(3, 3))) == (3, 3)


def test_clean_antenna_check_is_an_empty_report_and_zero_counts(tmp_path):
    report = written(tmp_path, "drt_antennas.log", "")
    assert flow.antenna_violations(report, written(tmp_path, "route.log", antenna_log(0, 0))) == (0, 0)


@pytest.mark.parametrize("nets, pins", [(2, 3), (3, 2), (0, 0), (4, 3)])
def test_antenna_counts_and_report_must_agree(tmp_path, nets, pins):
    report = written(tmp_path, "drt_antennas.log", case_text("antenna_3_nets.rpt"))
    with pytest.raises(RecordError):
        flow.antenna_violations(report, written(tmp_path, "route.log", antenna_log(nets, pins)))


def test_pin_that_violates_nowhere_is_not_counted():
    text = case_text("antenna_3_nets.rpt").replace("(VIOLATED)", "")
    assert flow.antenna_report(text) == (3, 0)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("Net: force_range", "Net force_range"),
    lambda text: text.replace("Net: clk\n", ""),
    lambda text: "Antenna report\n" + text,
    lambda text: text.replace("Required ratio:    3.00", "Required ratio:    three", 1),
    lambda text: text.replace("(VIOLATED)", "(VIOLATED", 1),
    lambda text: text + "Net: extra\n",
    lambda text: text[:text.rindex("      Required ratio")],
])
def test_garbled_antenna_report_fails(change):
    with pytest.raises(RecordError):
        flow.antenna_report(change(case_text("antenna_3_nets.rpt")))


def test_missing_antenna_files_fail(tmp_path):
    report = written(tmp_path, "drt_antennas.log", "")
    with pytest.raises(RecordError, match="no antenna count"):
        flow.antenna_violations(report, written(tmp_path, "route.log", "[INFO DRT-0199] Number of violations = 0.\n"))
    with pytest.raises(RecordError, match="no antenna report"):
        flow.antenna_violations(str(tmp_path / "absent.log"), written(tmp_path, "route.log", antenna_log(0, 0)))


# ----------------------------------------------------------------------------
# OpenSTA
# ----------------------------------------------------------------------------
def slacks(name):
    timing = flow.corner_timing(case_text(name))
    return timing["setup"], timing["hold"]


def test_corner_timing_known_answers():
    assert flow.corner_timing(case_text("timing_slow.log")) == {
        "setup": 296.8162, "hold": 0.6576, "slew": 0, "capacitance": 0, "fanout": 0}
    assert flow.corner_timing(case_text("timing_fast.log")) == {
        "setup": 298.6676, "hold": 0.1626, "slew": 0, "capacitance": 0, "fanout": 0}


def test_fanout_violator_is_counted():
    # With a limit of 10 the clock tree's root, which drives 16, violates
    timing = flow.corner_timing(case_text("timing_fanout_10.log"))
    assert (timing["slew"], timing["capacitance"], timing["fanout"]) == (0, 0, 1)


def test_worst_slack_takes_each_kind_from_its_own_corner():
    slow, fast = slacks("timing_slow.log"), slacks("timing_fast.log")
    assert flow.worst_slacks({"slow": slow, "fast": fast}) == (296.8162, 0.1626)
    assert flow.worst_slacks({"fast": fast, "slow": slow}) == (296.8162, 0.1626)
    swapped = {"slow": (fast[0], slow[1]), "fast": (slow[0], fast[1])}
    assert flow.worst_slacks(swapped) == (296.8162, 0.1626)


def test_negative_slack_is_the_worst():
    assert flow.worst_slacks({"slow": (-0.25, 0.3), "fast": (1.5, -0.02)}) == (-0.25, -0.02)
    assert flow.worst_slacks({"slow": (1.5, -0.02), "fast": (-0.25, 0.3)}) == (-0.25, -0.02)


def test_worst_slack_needs_both_corners():
    with pytest.raises(RecordError):
        flow.worst_slacks({"slow": (1.0, 1.0)})


def test_electrical_violators_are_the_larger_count_of_either_corner():
    low = {"slew": 0, "capacitance": 2, "fanout": 1}
    high = {"slew": 3, "capacitance": 0, "fanout": 1}
    for first, second in ((low, high), (high, low)):
        assert flow.electrical_violations({"slow": first, "fast": second}) == \
            {"slew": 3, "capacitance": 2, "fanout": 1}
    with pytest.raises(RecordError):
        flow.electrical_violations({"fast": low})


@pytest.mark.parametrize("change", [
    lambda text: text.replace("hold_slack_ns 0.6576\n", ""),
    lambda text: text.replace("setup_slack_ns 296.8162\n", ""),
    lambda text: text.replace("hold_slack_ns 0.6576", "hold_slack_ns nan"),
    lambda text: text.replace("hold_slack_ns 0.6576", "hold_slack_ns 0.65.76"),
    lambda text: text.replace("setup_slack_ns 296.8162", "setup_slack_ns 1e+30"),
    lambda text: text + "setup_slack_ns 296.8162\n",
    lambda text: "Error: timing.tcl, 12 no paths\n" + text,
    lambda text: "Warning: 6_final.spef line 12, net n1 not found.\n" + text,
    lambda text: text.replace("max_fanout_violations 0\n", ""),
    lambda text: text.replace("max_slew_limit 1.5\n", ""),
    lambda text: text.replace("max_fanout_limit 16", "max_fanout_limit 1e+30"),
    lambda text: text.replace("max_capacitance_violations 0", "max_capacitance_violations 0.5"),
    lambda text: text.replace("max_slew_violations 0", "max_slew_violations 1"),
    lambda text: text + "max_fanout_violations 0\n",
    lambda text: "",
])
def test_garbled_or_missing_timing_fails(change):
    text = case_text("timing_slow.log")
    assert change(text) != text
    with pytest.raises(RecordError):
        flow.corner_timing(change(text))


@pytest.mark.parametrize("change", [
    lambda text: text.replace("max_fanout_violations 1", "max_fanout_violations 0"),
    lambda text: text.replace("max_fanout_violations 1", "max_fanout_violations 2"),
    lambda text: text.replace("-6 (VIOLATED)", "-6 (VIOLATED)\nclkbuf_1_clk/X   10   12   -2 (VIOLATED)"),
])
def test_violator_count_and_table_must_agree(change):
    with pytest.raises(RecordError):
        flow.corner_timing(change(case_text("timing_fanout_10.log")))


# ----------------------------------------------------------------------------
# Area and power
# ----------------------------------------------------------------------------
def test_power_known_answers():
    text = case_text("flow_finish.rpt")
    assert flow.power_uw(text) == pytest.approx(11.7)
    assert flow.power_uw(text, "fast") == pytest.approx(17.3)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("report_power", "report_energy"),
    lambda text: text[:text.index("report_power")],
    lambda text: text.replace("1.17e-05 100.0%", "1.1.7e-05 100.0%"),
    lambda text: text.replace("1.17e-05 100.0%", "0.00e+00 100.0%"),
])
def test_garbled_or_missing_power_fails(change):
    with pytest.raises(RecordError):
        flow.power_uw(change(case_text("flow_finish.rpt")))


def test_area_known_answers():
    assert flow.areas_um2(case_text("flow_metrics.json")) == (5046.09, 10675)


@pytest.mark.parametrize("change", [
    lambda metrics: metrics.pop("finish__design__instance__area"),
    lambda metrics: metrics.pop("finish__design__die__area"),
    lambda metrics: metrics.update({"finish__design__instance__area": "large"}),
    lambda metrics: metrics.update({"finish__design__instance__area": 20000.0}),
])
def test_garbled_or_missing_area_fails(change):
    metrics = json.loads(case_text("flow_metrics.json"))
    change(metrics)
    with pytest.raises(RecordError):
        flow.areas_um2(json.dumps(metrics))
    with pytest.raises(RecordError):
        flow.areas_um2("{\"finish__design__instance__area\": 5046.09,")


# ----------------------------------------------------------------------------
# Flow command
# ----------------------------------------------------------------------------
def test_flow_fails_without_its_folders(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(RecordError, match="FLOW_HOME"):
        flow.main()


def test_timing_netlist_fails_without_the_final_database(tmp_path, monkeypatch):
    # No 6_final.odb: OpenROAD writes no netlist, and the bench must stop.
    monkeypatch.setattr(flow, "WORK", str(tmp_path))
    with pytest.raises(RecordError, match="no timing netlist"):
        flow.timing_netlist(str(tmp_path / "results"), flow.tool("openroad"))


def test_timing_netlist_keeps_every_master_with_a_signal_pin():
    # The script drops a master only when none of its terminals carries a
    # signal, so the antenna diode (pin DIODE) stays for OpenSTA.
    script = flow.TIMING_NETLIST_SCRIPT
    assert "lsearch {POWER GROUND} [$terminal getSigType]" in script
    assert "write_verilog -remove_cells $pinless" in script
