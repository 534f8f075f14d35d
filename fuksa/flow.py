# ============================================================================
# flow.py                 Stock OpenROAD flow of fuksa_ctrl and its figures
# ============================================================================
"""Runs OpenROAD-flow-scripts on fuksa_ctrl in build/flow, times the routed
design in OpenSTA at the slow and the fast library, one at a time, and
prints route_violations, antenna_violations, setup_slack_ns, hold_slack_ns,
the max slew, capacitance and fanout violators, area_um2 and power_uw."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time

from fuksa.records import RecordError, run_post, tool

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
TIMING = os.path.join(ROOT, "flow", "timing.tcl")
WORK = os.path.join(ROOT, "build", "flow")
CORES = 2
CORNERS = ("slow", "fast")
POWER_CORNER = "slow"

# Any slack this large means that no path was timed
SLACK_BOUND_NS = 1e4


def base(folder, kind):
    return os.path.join(folder, kind, "sky130hd", "fuksa_ctrl", "base")


# ----------------------------------------------------------------------------
# Detailed router
# ----------------------------------------------------------------------------
VIOLATION = re.compile(r"^violation type: \S.*$")
SOURCES = re.compile(r"^\s+srcs:.*$")
BOX = re.compile(r"^\s+bbox = \(-?[\d.]+, -?[\d.]+\) - \(-?[\d.]+, -?[\d.]+\) on Layer \S+$")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


def read_text(path, what):
    if not os.path.isfile(path):
        raise RecordError("no %s at %s" % (what, path))
    with open(path) as handle:
        return handle.read()


def report_violations(text):
    """Violations listed in a detailed router's DRC report, each a type, its
    sources and its box."""
    count, expect = 0, VIOLATION
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        if expect is VIOLATION and VIOLATION.match(line):
            count, expect = count + 1, SOURCES
        elif expect is SOURCES and SOURCES.match(line):
            expect = BOX
        elif expect is BOX and BOX.match(line):
            expect = VIOLATION
        else:
            raise RecordError("DRC report line %d is not a violation's part: %r" % (number, line))
    if expect is not VIOLATION:
        raise RecordError("DRC report ends inside a violation")
    return count


def route_violations(report_path, log_path):
    """Violations of the routed design. The report and the router's last
    count in its log must agree."""
    listed = report_violations(read_text(report_path, "DRC report"))
    counts = ROUTER_COUNT.findall(read_text(log_path, "router log"))
    if not counts:
        raise RecordError("the router log gives no violation count")
    if int(counts[-1]) != listed:
        raise RecordError("the router counted %s violations, its report lists %d"
                          % (counts[-1], listed))
    return listed


# ----------------------------------------------------------------------------
# Antenna check
# ----------------------------------------------------------------------------
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")
ANTENNA_LINES = [
    ("net", re.compile(r"^Net: \S+$")),
    ("pin", re.compile(r"^  Pin: +\S+ \(\S+\)$")),
    ("layer", re.compile(r"^    Layer: \S+$")),
    ("ratio", re.compile(r"^      (Partial|Cumulative) area ratio: +-?[\d.]+$")),
    ("required", re.compile(r"^      Required ratio: +-?[\d.]+ \([A-Za-z ]+\) ?(\(VIOLATED\))?$")),
]
ANTENNA_FOLLOWS = {None: {"net"}, "net": {"pin"}, "pin": {"layer"}, "layer": {"ratio"},
                   "ratio": {"required"}, "required": {"ratio", "layer", "pin", "net"}}


def antenna_report(text):
    """Violating nets and pins listed in the antenna checker's report. A
    net is listed with every gate pin that it reaches, and a pin violates
    when one of its required ratios is marked."""
    nets, pins, violated, last = 0, 0, False, None
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        kind = next((name for name, pattern in ANTENNA_LINES if pattern.match(line)), None)
        if kind is None or kind not in ANTENNA_FOLLOWS[last]:
            raise RecordError("antenna report line %d is out of place: %r" % (number, line))
        if kind in ("net", "pin"):
            pins += violated
            violated = False
            nets += kind == "net"
        elif kind == "required" and line.endswith("(VIOLATED)"):
            violated = True
        last = kind
    if last not in (None, "required"):
        raise RecordError("the antenna report ends inside a net")
    return nets, pins + violated


def antenna_violations(report_path, log_path):
    """Violating nets and pins of the routed design. The report and the
    checker's last counts in the router log must agree."""
    nets, pins = antenna_report(read_text(report_path, "antenna report"))
    log = read_text(log_path, "router log")
    counted = [pattern.findall(log) for pattern in (ANTENNA_NETS, ANTENNA_PINS)]
    if not all(counted):
        raise RecordError("the router log gives no antenna count")
    if (int(counted[0][-1]), int(counted[1][-1])) != (nets, pins):
        raise RecordError("the antenna checker counted %s nets and %s pins, its report lists %d and %d"
                          % (counted[0][-1], counted[1][-1], nets, pins))
    return nets, pins


# ----------------------------------------------------------------------------
# OpenSTA
# ----------------------------------------------------------------------------
SLACK = re.compile(r"^(setup|hold)_slack_ns (\S+)$")
ELECTRICAL = ("slew", "capacitance", "fanout")
COUNT = re.compile(r"^max_(slew|capacitance|fanout)_(limit|violations) (\S+)$")
SECTION = re.compile(r"^max (slew|capacitance|fanout)$")
VIOLATOR = re.compile(r"^\S+\s+-?[\d.]+\s+-?[\d.]+\s+-?[\d.]+ \(VIOLATED\)$")

# A limit this large is OpenSTA's way of saying that none is set
LIMIT_BOUND = 1e29


def number(word, what):
    try:
        value = float(word)
    except ValueError:
        raise RecordError("OpenSTA %s is %r" % (what, word)) from None
    if not math.isfinite(value):
        raise RecordError("OpenSTA %s is %s" % (what, word))
    return value


def listed_violators(lines):
    """Rows of each max slew, capacitance and fanout table in the log."""
    found = {kind: 0 for kind in ELECTRICAL}
    section = None
    for line in lines:
        match = SECTION.match(line)
        if match:
            section = match.group(1)
        elif section and VIOLATOR.match(line):
            found[section] += 1
        elif section and not line.strip() and found[section]:
            section = None
    return found


def corner_timing(text):
    """Setup and hold slack in ns, and the max slew, capacitance and fanout
    violators, from one corner's OpenSTA log."""
    found, counts, limits = {}, {}, {}
    lines = text.splitlines()
    for line in lines:
        if re.match(r"^(Error|Warning)\b", line):
            raise RecordError("OpenSTA: " + line)
        match = SLACK.match(line)
        if match:
            kind, word = match.groups()
            if kind in found:
                raise RecordError("OpenSTA gives %s slack twice" % kind)
            value = number(word, kind + " slack")
            if abs(value) >= SLACK_BOUND_NS:
                raise RecordError("OpenSTA %s slack is %s, so no path was timed" % (kind, word))
            found[kind] = value
            continue
        match = COUNT.match(line)
        if match:
            kind, what, word = match.groups()
            table = limits if what == "limit" else counts
            if kind in table:
                raise RecordError("OpenSTA gives the max %s %s twice" % (kind, what))
            table[kind] = number(word, "max %s %s" % (kind, what))
    if set(found) != {"setup", "hold"}:
        raise RecordError("OpenSTA gives no %s slack" % " or ".join(
            kind for kind in ("setup", "hold") if kind not in found))
    for kind in ELECTRICAL:
        if kind not in counts or kind not in limits:
            raise RecordError("OpenSTA gives no max %s count and limit" % kind)
        if not 0 < limits[kind] < LIMIT_BOUND:
            raise RecordError("OpenSTA has no max %s limit, so its count judges nothing" % kind)
        if counts[kind] < 0 or counts[kind] != int(counts[kind]):
            raise RecordError("OpenSTA counts %s max %s violators" % (counts[kind], kind))
    listed = listed_violators(lines)
    for kind in ELECTRICAL:
        if listed[kind] != counts[kind]:
            raise RecordError("OpenSTA counts %d max %s violators and lists %d"
                              % (counts[kind], kind, listed[kind]))
    return dict(found, **{kind: int(counts[kind]) for kind in ELECTRICAL})



def worst_slacks(by_corner):
    """Worst setup and hold slack over the corners, each from its own corner."""
    if set(by_corner) != set(CORNERS):
        raise RecordError("slack of corners %s, not %s" % (sorted(by_corner), list(CORNERS)))
    return (min(setup for setup, hold in by_corner.values()),
            min(hold for setup, hold in by_corner.values()))


def electrical_violations(by_corner):
    """Max slew, capacitance and fanout violators, each the larger count of
    the two corners."""
    if set(by_corner) != set(CORNERS):
        raise RecordError("violators of corners %s, not %s" % (sorted(by_corner), list(CORNERS)))
    return {kind: max(timing[kind] for timing in by_corner.values()) for kind in ELECTRICAL}


TIMING_NETLIST_SCRIPT = """read_db %s
set pinless {}
foreach library [[ord::get_db] getLibs] {
    foreach master [$library getMasters] {
        set signal 0
        foreach terminal [$master getMTerms] {
            if {[lsearch {POWER GROUND} [$terminal getSigType]] < 0} { set signal 1 }
        }
        if {!$signal} { lappend pinless [$master getName] }
    }
}
write_verilog -remove_cells $pinless %s
"""


def timing_netlist(results, openroad):
    """The routed netlist with every instance of the final database.

    The flow's 6_final.v leaves out physical-only cells, among them the
    antenna diodes that routing inserts, while 6_final.spef keeps their pins,
    so OpenSTA would time without the diodes' load and warn of each. The
    netlist written here from 6_final.odb holds them, and leaves out only
    the cells without a signal pin (fill and tap cells), which the Liberty
    does not hold."""
    netlist = os.path.join(WORK, "6_final_timing.v")
    script = os.path.join(WORK, "timing_netlist.tcl")
    with open(script, "w") as handle:
        handle.write(TIMING_NETLIST_SCRIPT % (os.path.join(results, "6_final.odb"), netlist))
    run = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", script],
                         capture_output=True, text=True, timeout=600)
    if run.returncode != 0 or not os.path.isfile(netlist):
        raise RecordError("OpenROAD wrote no timing netlist:\n" + (run.stdout + run.stderr)[-2000:])
    return netlist


def time_corner(corner, library, results, sta, netlist):
    environment = dict(os.environ, TIMING_LIB=library,
                       TIMING_NETLIST=netlist,
                       TIMING_SDC=os.path.join(results, "6_final.sdc"),
                       TIMING_SPEF=os.path.join(results, "6_final.spef"))
    run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", TIMING], env=environment,
                         capture_output=True, text=True, timeout=600)
    with open(os.path.join(WORK, "timing_%s.log" % corner), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RecordError("OpenSTA exited with %d at the %s corner:\n%s"
                          % (run.returncode, corner, (run.stdout + run.stderr)[-2000:]))
    return corner_timing(run.stdout + run.stderr)


# ----------------------------------------------------------------------------
# Area and power
# ----------------------------------------------------------------------------
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%$")


def power_uw(text, corner=POWER_CORNER):
    """Total power in uW of one corner in the flow's final report."""
    lines = text.splitlines()
    try:
        section = next(number for number, line in enumerate(lines)
                       if line.strip().endswith("report_power"))
        start = lines.index("Corner: " + corner, section)
    except (StopIteration, ValueError):
        raise RecordError("the final report has no power at corner " + corner) from None
    for line in lines[start + 1:]:
        if line.startswith("Corner: "):
            break
        match = POWER_TOTAL.match(line)
        if match:
            try:
                total = float(match.group(4))
            except ValueError:
                break
            if not math.isfinite(total) or total <= 0:
                break
            return total * 1e6
    raise RecordError("the final report gives no total power at corner " + corner)


def areas_um2(text):
    """Standard-cell and die area from the flow's final metrics."""
    try:
        metrics = json.loads(text)
        cells = float(metrics["finish__design__instance__area"])
        die = float(metrics["finish__design__die__area"])
    except (ValueError, KeyError, TypeError) as error:
        raise RecordError("final metrics give no area: %s" % error) from None
    if not (0 < cells <= die and math.isfinite(die)):
        raise RecordError("final metrics give cell area %g and die area %g" % (cells, die))
    return cells, die


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
def environment_path(name):
    value = os.environ.get(name, "")
    if not value or not os.path.isdir(value):
        raise RecordError("%s does not name a folder" % name)
    return value


def make_command(flow_home, *targets):
    return [tool("make"), "-f", os.path.join(flow_home, "Makefile"),
            "DESIGN_CONFIG=" + CONFIG, "WORK_HOME=" + WORK, "NUM_CORES=%d" % CORES] + list(targets)


def libraries(flow_home):
    """The slow and fast Liberty of the configuration, as the flow expands them."""
    names = ["%s_LIB_FILES" % corner.upper() for corner in CORNERS]
    run = subprocess.run(make_command(flow_home, *["print-" + name for name in names]),
                         cwd=WORK, capture_output=True, text=True, timeout=120)
    found = {}
    for line in run.stdout.splitlines():
        for corner, name in zip(CORNERS, names):
            if line.startswith(name + ": "):
                files = line.split(": ", 1)[1].split()
                if len(files) != 1 or not os.path.isfile(files[0]):
                    raise RecordError("%s is %r" % (name, line))
                found[corner] = files[0]
    if run.returncode != 0 or set(found) != set(CORNERS):
        raise RecordError("the flow does not name both libraries:\n" + run.stdout + run.stderr)
    return found


def run_flow(flow_home):
    """Runs the whole flow from a clean folder, and returns its wall and CPU
    seconds."""
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)
    before, started = os.times(), time.monotonic()
    with open(os.path.join(WORK, "flow.log"), "w") as log:
        run = subprocess.run(make_command(flow_home), cwd=WORK, stdout=log,
                             stderr=subprocess.STDOUT, timeout=1800)
    after, wall = os.times(), time.monotonic() - started
    if run.returncode != 0:
        raise RecordError("the flow stopped with %d, see %s"
                          % (run.returncode, os.path.join(WORK, "flow.log")))
    return wall, (after.children_user - before.children_user
                  + after.children_system - before.children_system)


def main():
    flow_home = environment_path("FLOW_HOME")
    environment_path("PDK_ROOT")
    tool("yosys")
    openroad = tool("openroad")
    sta = tool("sta")

    wall, cpu = run_flow(flow_home)
    results, reports, logs = (base(WORK, kind) for kind in ("results", "reports", "logs"))

    violations = route_violations(os.path.join(reports, "5_route_drc.rpt"),
                                  os.path.join(logs, "5_2_route.log"))
    antenna_nets, antenna_pins = antenna_violations(os.path.join(reports, "drt_antennas.log"),
                                                    os.path.join(logs, "5_2_route.log"))
    netlist = timing_netlist(results, openroad)
    by_corner = {corner: time_corner(corner, library, results, sta, netlist)
                 for corner, library in libraries(flow_home).items()}
    setup, hold = worst_slacks({corner: (timing["setup"], timing["hold"])
                                for corner, timing in by_corner.items()})
    electrical = electrical_violations(by_corner)
    cells, die = areas_um2(read_text(os.path.join(logs, "6_report.json"), "final metrics"))
    report = read_text(os.path.join(reports, "6_finish.rpt"), "final report")
    power, power_fast = power_uw(report), power_uw(report, "fast")

    print("route_violations = %d" % violations)
    print("antenna_violations = %d" % antenna_nets)
    print("antenna_pin_violations = %d" % antenna_pins)
    print("setup_slack_ns = %.4f" % setup)
    print("hold_slack_ns = %.4f" % hold)
    for kind in ELECTRICAL:
        print("max_%s_violations = %d" % (kind, electrical[kind]))
    for corner, timing in by_corner.items():
        print("setup_slack_%s_ns = %.4f" % (corner, timing["setup"]))
        print("hold_slack_%s_ns = %.4f" % (corner, timing["hold"]))
        for kind in ELECTRICAL:
            print("max_%s_violations_%s = %d" % (kind, corner, timing[kind]))
    print("area_um2 = %.1f" % cells)
    print("die_area_um2 = %.1f" % die)
    print("power_uw = %.3g" % power)
    print("power_fast_uw = %.3g" % power_fast)
    print("wall_s = %.0f" % wall)
    print("cpu_s = %.0f" % cpu)
    sys.stdout.flush()


if __name__ == "__main__":
    run_post("flow", main)
