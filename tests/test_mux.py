# ============================================================================
# test_mux.py             Force bus, delivered current and mux leakage
# ============================================================================
import math

import pytest

from fuksa import mux
from fuksa.records import RecordError
from post_step import figures, run_module


def sweep_record(path, pins, buses, currents):
    lines = [" v-sweep v(sensor5) v(xchannel.force) i(vpin)"]
    lines += ["%g %g %g %g" % (pin, pin, bus, current) for pin, bus, current in zip(pins, buses, currents)]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def start_record(path, previous=0.9, peak=0.4, falls=True):
    lines = [" time v(sensor4) v(sensor5) v(pin0)"]
    for step in range(301):
        time = step * 10e-9
        after = time - 1e-6
        pin0 = 1.8 if after < 0 or not falls else 0.0
        sensor4 = 0.0 if after < 0 else peak * math.exp(-after / 0.3e-6)
        sensor5 = previous if after < 0 else 0.5 * previous
        lines.append("%g %g %g %g" % (time, sensor4, sensor5, pin0))
    path.write_text("\n".join(lines) + "\n")
    return str(path)


PINS = [0.0, 0.25, 0.5, 0.75, 1.0]


# ----------------------------------------------------------------------------
# Pin sweep
# ----------------------------------------------------------------------------
def test_bus_maximum_and_its_pin(tmp_path):
    columns = mux.load_sweep(sweep_record(tmp_path / "sweep.txt", PINS,
                                          [0.75, 0.78, 1.04, 0.90, 0.95], [25.6e-6] * 5))
    assert mux.bus_maximum(columns) == pytest.approx((1.04, 0.5))


def test_current_error_against_the_current_into_0_v(tmp_path):
    # 25.6 uA into 0 V, 0.2 % low at 1.0 V
    currents = [25.6e-6, 25.6e-6, 25.59e-6, 25.58e-6, 25.6e-6 * 0.998]
    columns = mux.load_sweep(sweep_record(tmp_path / "sweep.txt", PINS, [0.8] * 5, currents))
    error, pin, reference = mux.current_error(columns)
    assert error == pytest.approx(-0.2)
    assert pin == 1.0
    assert reference == pytest.approx(25.6e-6)


def test_current_error_picks_the_larger_departure_in_either_order(tmp_path):
    high_first = [10e-6, 10.03e-6, 10e-6, 9.99e-6, 10e-6]
    low_first = [10e-6, 9.99e-6, 10e-6, 10.03e-6, 10e-6]
    first = mux.current_error(mux.load_sweep(sweep_record(tmp_path / "a.txt", PINS, [0.8] * 5, high_first)))
    second = mux.current_error(mux.load_sweep(sweep_record(tmp_path / "b.txt", PINS, [0.8] * 5, low_first)))
    assert first[:2] == pytest.approx((0.3, 0.25))
    assert second[:2] == pytest.approx((0.3, 0.75))


def test_current_out_of_the_pin_is_refused(tmp_path):
    columns = mux.load_sweep(sweep_record(tmp_path / "sweep.txt", PINS, [0.8] * 5, [-25.6e-6] * 5))
    with pytest.raises(RecordError, match="not positive"):
        mux.current_error(columns)


def test_short_or_reversed_sweep_is_refused(tmp_path):
    with pytest.raises(RecordError, match="runs from"):
        mux.load_sweep(sweep_record(tmp_path / "short.txt", [0.0, 0.5, 0.9], [0.8] * 3, [1e-6] * 3))
    with pytest.raises(RecordError, match="does not rise"):
        mux.load_sweep(sweep_record(tmp_path / "back.txt", [0.0, 0.5, 0.4, 1.0], [0.8] * 4, [1e-6] * 4))


# ----------------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------------
def test_leakage_adds_both_nodes_whatever_their_signs(tmp_path):
    path = tmp_path / "leak.txt"
    path.write_text(" i(vlbus) i(vladc)\n 3e-10 -1e-10\n")
    assert mux.leakage(str(path)) == pytest.approx((4e-10, 3e-10, 1e-10))
    path.write_text(" i(vlbus) i(vladc)\n -1e-10 3e-10\n")
    assert mux.leakage(str(path)) == pytest.approx((4e-10, 1e-10, 3e-10))


def test_leakage_needs_one_operating_point(tmp_path):
    path = tmp_path / "leak.txt"
    path.write_text(" i(vlbus) i(vladc)\n 3e-10 1e-10\n 3e-10 1e-10\n")
    with pytest.raises(RecordError, match="2 operating points"):
        mux.leakage(str(path))
    path.write_text(" i(vlbus)\n 3e-10\n")
    with pytest.raises(RecordError, match="lacks"):
        mux.leakage(str(path))


# ----------------------------------------------------------------------------
# Newly selected pin
# ----------------------------------------------------------------------------
def test_start_voltage_is_the_peak_after_the_change(tmp_path):
    start, before, previous = mux.start_voltage(start_record(tmp_path / "start.txt", peak=0.4), 1.8)
    assert start == pytest.approx(0.4)
    assert before == 0.0
    assert previous == pytest.approx(0.9)
    doubled = mux.start_voltage(start_record(tmp_path / "double.txt", peak=0.8), 1.8)[0]
    assert doubled == pytest.approx(2 * start)


def test_start_needs_one_change_and_a_previous_pin_at_0_9_v(tmp_path):
    with pytest.raises(RecordError, match="0 times"):
        mux.start_voltage(start_record(tmp_path / "none.txt", falls=False), 1.8)
    with pytest.raises(RecordError, match="previous pin"):
        mux.start_voltage(start_record(tmp_path / "low.txt", previous=0.3), 1.8)


# ----------------------------------------------------------------------------
# Post step
# ----------------------------------------------------------------------------
def test_post_step_prints_every_figure(tmp_path):
    sweep_record(tmp_path / "mux_sweep.txt", PINS, [0.75, 0.8, 0.85, 0.95, 1.03],
                 [25.6e-6, 25.6e-6, 25.6e-6, 25.6e-6, 25.59e-6])
    (tmp_path / "mux_leakage.txt").write_text(" i(vlbus) i(vladc)\n 2e-10 -1e-11\n")
    start_record(tmp_path / "mux_start.txt", peak=0.35)
    result = run_module("fuksa.mux", SIGNOFF_DIR=tmp_path, SIGNOFF_VDD=1.8)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["bus_max_v"] == pytest.approx([1.03])
    assert found["current_error_pct"] == pytest.approx([0.0390625], rel=1e-3)
    assert found["leakage_na"] == pytest.approx([0.21])
    assert found["start_v"] == pytest.approx([0.35])


def test_post_step_fails_on_a_missing_or_garbled_record(tmp_path):
    sweep_record(tmp_path / "mux_sweep.txt", PINS, [0.8] * 5, [25.6e-6] * 5)
    start_record(tmp_path / "mux_start.txt")
    result = run_module("fuksa.mux", SIGNOFF_DIR=tmp_path, SIGNOFF_VDD=1.8)
    assert result.returncode == 1
    assert "mux_leakage.txt" in result.stderr
    (tmp_path / "mux_leakage.txt").write_text(" i(vlbus) i(vladc)\n 2e-10 nan?\n")
    result = run_module("fuksa.mux", SIGNOFF_DIR=tmp_path, SIGNOFF_VDD=1.8)
    assert result.returncode == 1
    assert "bus_max_v" in result.stdout
    assert "leakage_na" not in result.stdout
