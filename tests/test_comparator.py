# ============================================================================
# test_comparator.py      Comparator trip point arithmetic
# ============================================================================
import os
import subprocess
import sys

import pytest

from fuksa import comparator
from fuksa.readout import RecordError
from fuksa.records import load_columns

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD = 1.8
PERIOD = 1e-6
STEP = 0.1e-3


def write_ramp(path, offset, hysteresis, delay_up=0.4e-9, delay_down=0.4e-9,
               span=5e-3, falling=True, glitch=False):
    """LATCH every 1 us, input difference up from -span to +span and back,
    COMP from a comparator with the given offset and hysteresis."""
    rise = span * 2 / STEP * PERIOD
    stop = 2 * rise if falling else rise

    def difference(time):
        if time <= rise:
            return -span + 2 * span * time / rise
        return span - 2 * span * (time - rise) / rise

    rows, comp, high = [], 0.0, False
    edge = PERIOD / 2
    while edge + PERIOD / 2 < stop:
        threshold = offset - hysteresis if high else offset + hysteresis
        decision = difference(edge) > threshold
        delay = delay_up if decision else delay_down
        points = [(edge - 50e-12, 0.0, comp), (edge + 50e-12, VDD, comp)]
        if decision != high:
            new = VDD if decision else 0.0
            points += [(edge + delay - 10e-12, VDD, comp), (edge + delay + 10e-12, VDD, new)]
            comp, high = new, decision
        elif glitch and not high:
            points += [(edge + 0.2e-9, VDD, 0.0), (edge + 0.3e-9, VDD, VDD), (edge + 0.4e-9, VDD, 0.0)]
        points += [(edge + PERIOD / 2 - 50e-12, VDD, comp), (edge + PERIOD / 2 + 50e-12, 0.0, comp)]
        for time, latch, level in points:
            half = difference(time) / 2
            rows.append("%.12e %.6f %.6f %.12e %.12e" % (time, latch, level, 0.9 + half, 0.9 - half))
        edge += PERIOD
    with open(path, "w") as record:
        record.write(" time v(latch) v(comp) v(rp) v(rn)\n" + "\n".join(rows) + "\n")


def measure(path):
    columns = load_columns(str(path), comparator.NODES)
    return comparator.figures(*comparator.trip_points(comparator.decisions(columns, VDD)))


def test_known_offset_and_hysteresis(tmp_path):
    path = tmp_path / "comparator.txt"
    write_ramp(path, offset=1.02e-3, hysteresis=0.3e-3)
    found = measure(path)
    assert found["trip_up_mv"] == pytest.approx(1.35, abs=1e-6)
    assert found["trip_down_mv"] == pytest.approx(0.65, abs=1e-6)
    assert found["offset_mv"] == pytest.approx(1.00, abs=1e-6)
    assert found["hysteresis_mv"] == pytest.approx(0.35, abs=1e-6)
    assert found["decide_ns"] == pytest.approx(0.4, abs=1e-3)


def test_negative_offset_without_hysteresis(tmp_path):
    path = tmp_path / "comparator.txt"
    write_ramp(path, offset=-2.02e-3, hysteresis=0.0)
    found = measure(path)
    assert found["offset_mv"] == pytest.approx(-2.00, abs=1e-6)
    assert found["hysteresis_mv"] == pytest.approx(0.05, abs=1e-6)


@pytest.mark.parametrize("delays", [(0.4e-9, 0.7e-9), (0.7e-9, 0.4e-9)])
def test_slower_decision_either_order(tmp_path, delays):
    path = tmp_path / "comparator.txt"
    write_ramp(path, offset=0.0, hysteresis=0.0, delay_up=delays[0], delay_down=delays[1])
    assert measure(path)["decide_ns"] == pytest.approx(0.7, abs=1e-3)


def test_glitch_inside_a_phase_is_no_decision(tmp_path):
    path = tmp_path / "comparator.txt"
    write_ramp(path, offset=0.52e-3, hysteresis=0.0, glitch=True)
    found = measure(path)
    assert found["trip_up_mv"] == pytest.approx(0.55, abs=1e-6)
    assert found["decide_ns"] == pytest.approx(0.4, abs=1e-3)


def test_repeated_time_point_is_accepted(tmp_path):
    path = tmp_path / "comparator.txt"
    write_ramp(path, offset=1.02e-3, hysteresis=0.0)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:40] + [lines[39]] + lines[40:]) + "\n")
    assert measure(path)["offset_mv"] == pytest.approx(1.0, abs=1e-6)


def test_post_step_prints_figures(tmp_path):
    write_ramp(tmp_path / "comparator.txt", offset=1.02e-3, hysteresis=0.3e-3)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD), PYTHONPATH=ROOT)
    result = subprocess.run([sys.executable, "-m", "fuksa.comparator"], capture_output=True,
                            text=True, env=environment, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert "offset_mv = 1.0000\n" in result.stdout
    assert "hysteresis_mv = 0.3500\n" in result.stdout


def test_records_that_give_no_trip_point_fail(tmp_path):
    path = tmp_path / "comparator.txt"
    write_ramp(path, offset=0.0, hysteresis=0.0, falling=False)
    with pytest.raises(RecordError):
        measure(path)
    write_ramp(path, offset=6e-3, hysteresis=0.0)
    with pytest.raises(RecordError):
        measure(path)
    write_ramp(path, offset=-6e-3, hysteresis=0.0)
    with pytest.raises(RecordError):
        measure(path)


def test_missing_and_garbled_records_fail(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD), PYTHONPATH=ROOT)
    run = lambda: subprocess.run([sys.executable, "-m", "fuksa.comparator"], capture_output=True,
                                 text=True, env=environment, cwd=ROOT)
    result = run()
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout

    path = tmp_path / "comparator.txt"
    write_ramp(path, offset=0.0, hysteresis=0.0)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:40] + ["1.0e-5 1.8 x 0.9 0.9"] + lines[41:]) + "\n")
    with pytest.raises(RecordError):
        measure(path)
    assert run().returncode != 0
    path.write_text("\n".join([" time v(latch) v(comp) v(inp)"] + [line.rsplit(" ", 1)[0] for line in lines[1:]]) + "\n")
    with pytest.raises(RecordError):
        measure(path)
    path.write_text("\n".join(lines[:40] + [lines[38]] + lines[40:]) + "\n")
    with pytest.raises(RecordError):
        measure(path)
    environment.pop("SIGNOFF_VDD")
    write_ramp(path, offset=0.0, hysteresis=0.0)
    assert run().returncode != 0
