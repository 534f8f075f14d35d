# ============================================================================
# test_switching.py       DAC current recovery after switching
# ============================================================================
import os

import pytest

from fuksa import switching
from fuksa.records import RecordError
from post_step import figures, run_module

VDD = 1.8
STEP = 0.1e-6
END = 700e-6
SETTLED = 25.6e-6
VB = 0.85
RAMP = 32e-6
PIN_RAMP = 256e-6
KICK_SPAN = 2e-6
DRIFT = 0.01

HEADER = " time i(vms) i(vmr) v(sensor5) v(outr) v(force) v(vb) v(vc) v(en8_b) v(sel_b) v(pin0_b)\n"
OPEN_BUS = 1.2


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------
def edge(time, at, rising):
    """A control edge from 0 to VDD over the two grid steps around at."""
    share = min(max((time - at + STEP) / (2 * STEP), 0.0), 1.0)
    return VDD * (share if rising else 1 - share)


def fading(time, at, span):
    """1 at the change, falling linearly to 0 over span."""
    return max(0.0, 1 - (time - at) / span) if time >= at else 0.0


def write_record(folder, changes, end=END, name="switching.txt", spoil=None):
    """changes: (time, kind, error at the change in percent, VB kick in V).
    The selected output's current falls linearly from its error to the
    settled value over 32 us, so it is error / 2 at 16 us, and after the
    return from the open pin over 256 us, so it is error / 2 at 128 us. VB
    steps 10 mV after each kick, so every change starts from its own
    baseline."""
    rows = []
    count = int(round(end / STEP))
    for index in range(count + 1):
        time = index * STEP
        range_high, selected, pin0 = 0.0, 0.0, VDD
        current_scale, vb = 1.0, VB
        for at, kind, error, kick in changes:
            if time < at - STEP:
                pass
            elif kind == "range":
                range_high = edge(time, at, True)
            elif kind == "up":
                selected = edge(time, at, True)
            elif kind == "down":
                selected = edge(time, at, False)
            elif kind == "open":
                pin0 = edge(time, at, False)
            else:
                pin0 = edge(time, at, True)
            if time >= at:
                ramp = PIN_RAMP if kind == "back" else RAMP
                current_scale = 1 + error / 100 * fading(time, at, ramp)
            vb += kick * min(1.0, 1.25 * fading(time, at, KICK_SPAN))
            if time >= at + KICK_SPAN:
                vb += DRIFT
        on = SETTLED * current_scale if range_high > 0 else SETTLED / 256
        sensor, reference = (0.0, on) if selected > VDD / 2 else (on, 0.0)
        force = OPEN_BUS if pin0 < VDD / 2 else 0.75
        values = [time, sensor, reference, sensor * 1e4, reference * 35e3, force, vb, 0.5,
                  range_high, selected, pin0]
        rows.append(" ".join("%.12e" % value for value in values))
    if spoil is not None:
        rows[spoil[0]] = spoil[1]
    path = os.path.join(folder, name)
    with open(path, "w") as record:
        record.write(HEADER + "\n".join(rows) + "\n")
    return path


PIN_CHANGES = [(305e-6, "open", 0.5, 0.010), (405e-6, "back", 0.04, 0.030)]
STANDARD = [(5e-6, "range", 0.02, 0.040), (105e-6, "up", 0.06, 0.064),
            (205e-6, "down", -0.03, 0.050)] + PIN_CHANGES


def run_main(folder, vdd="1.8"):
    return run_module("fuksa.switching", SIGNOFF_DIR=folder, SIGNOFF_VDD=vdd)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_changes_in_time_order(tmp_path):
    columns = switching.load_record(write_record(tmp_path, STANDARD))
    found = switching.changes(columns, VDD)
    assert [(change.kind, change.label) for change in found] == [
        ("range", "range 0 to 8"), ("selref", "SELREF to the reference"),
        ("selref", "SELREF to the sensor"), ("open", "pin 5 to the open pin 4"),
        ("pin", "open pin 4 to pin 5")]
    assert [change.time for change in found] == pytest.approx(
        [5e-6, 105e-6, 205e-6, 305e-6, 405e-6], abs=1e-12)


def test_error_at_16_us_and_kick(tmp_path):
    columns = switching.load_record(write_record(tmp_path, STANDARD))
    results = switching.recoveries(columns, VDD)
    assert [result.output for result in results] == ["outs", "outr", "outs", "outs"]
    assert [result.settled for result in results] == pytest.approx([SETTLED] * 4, rel=1e-9)
    assert [result.error_pct for result in results] == pytest.approx([0.01, 0.03, -0.015, 0.02], rel=1e-6)
    assert [result.vb_kick for result in results] == pytest.approx([0.040, 0.064, 0.050, 0.030], rel=1e-6)
    assert switching.open_bus(columns, VDD) == pytest.approx(OPEN_BUS)


def test_figures_from_the_record(tmp_path):
    write_record(tmp_path, STANDARD)
    result = run_main(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["error_pct"] == [pytest.approx(0.03, rel=1e-4)]
    assert found["range_error_pct"] == [pytest.approx(0.01, rel=1e-4)]
    assert found["selref_error_pct"] == [pytest.approx(0.03, rel=1e-4)]
    assert found["vb_kick_mv"] == [pytest.approx(64.0, rel=1e-3)]
    assert found["range_vb_kick_mv"] == [pytest.approx(40.0, rel=1e-3)]
    assert found["pin_error_pct"] == [pytest.approx(0.02, rel=1e-4)]
    assert found["open_bus_v"] == [pytest.approx(OPEN_BUS)]
    assert "error -0.0150 % at 16 us" in result.stdout


def test_settled_value_is_taken_after_the_change(tmp_path):
    # The reference settles 1 % below the sensor, which a settled value taken
    # before the change would turn into a 1 % error.
    columns = switching.load_record(write_record(tmp_path, STANDARD))
    columns["i(vmr)"] = [value * 0.99 for value in columns["i(vmr)"]]
    results = switching.recoveries(columns, VDD)
    assert results[1].settled == pytest.approx(SETTLED * 0.99, rel=1e-9)
    assert results[1].error_pct == pytest.approx(0.03, rel=1e-6)


@pytest.mark.parametrize("range_error, selref_error", [(0.045, 0.01), (0.01, 0.045)])
def test_worst_kind_in_either_order(tmp_path, range_error, selref_error):
    changes = [(5e-6, "range", range_error, 0.07), (105e-6, "up", selref_error, 0.03),
               (205e-6, "down", 0.002, 0.02)] + PIN_CHANGES
    write_record(tmp_path, changes)
    found = figures(run_main(tmp_path).stdout)
    assert found["error_pct"] == [pytest.approx(max(range_error, selref_error) / 2, rel=1e-4)]
    assert found["range_error_pct"] == [pytest.approx(range_error / 2, rel=1e-4)]
    assert found["selref_error_pct"] == [pytest.approx(selref_error / 2, rel=1e-4)]
    assert found["vb_kick_mv"] == [pytest.approx(70.0, rel=1e-3)]
    assert found["selref_vb_kick_mv"] == [pytest.approx(30.0, rel=1e-3)]


@pytest.mark.parametrize("first, second", [(0.02, -0.08), (-0.08, 0.02)])
def test_worst_selref_change_in_either_order(tmp_path, first, second):
    changes = [(5e-6, "range", 0.0, 0.04), (105e-6, "up", first, 0.05),
               (205e-6, "down", second, 0.06)] + PIN_CHANGES
    write_record(tmp_path, changes)
    found = figures(run_main(tmp_path).stdout)
    assert found["selref_error_pct"] == [pytest.approx(0.04, rel=1e-4)]
    assert found["error_pct"] == [pytest.approx(0.04, rel=1e-4)]
    assert found["selref_vb_kick_mv"] == [pytest.approx(60.0, rel=1e-3)]


@pytest.mark.parametrize("selref_error, pin_error", [(0.02, -0.09), (-0.09, 0.02)])
def test_worst_of_selref_and_pin_changes_in_either_order(tmp_path, selref_error, pin_error):
    changes = [(5e-6, "range", 0.0, 0.04), (105e-6, "up", selref_error, 0.05),
               (205e-6, "down", 0.0, 0.02), (305e-6, "open", 1.0, 0.0), (405e-6, "back", pin_error, 0.07)]
    write_record(tmp_path, changes)
    found = figures(run_main(tmp_path).stdout)
    assert found["error_pct"] == [pytest.approx(0.045, rel=1e-4)]
    assert found["pin_error_pct"] == [pytest.approx(abs(pin_error) / 2, rel=1e-4)]
    assert found["pin_vb_kick_mv"] == [pytest.approx(70.0, rel=1e-3)]


def test_open_pin_change_stays_out_of_the_error(tmp_path):
    # The open pin's own 4 % change would be the worst error if it counted.
    changes = STANDARD[:3] + [(305e-6, "open", 8.0, 0.0), PIN_CHANGES[1]]
    write_record(tmp_path, changes)
    found = figures(run_main(tmp_path).stdout)
    assert found["error_pct"] == [pytest.approx(0.03, rel=1e-4)]


# ----------------------------------------------------------------------------
# Records that cannot give a figure
# ----------------------------------------------------------------------------
def test_missing_record_fails(tmp_path):
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "error_pct" not in result.stdout


def test_missing_supply_fails(tmp_path):
    write_record(tmp_path, STANDARD)
    result = run_main(tmp_path, vdd=None)
    assert result.returncode != 0
    assert "SIGNOFF_VDD" in result.stderr


def test_missing_column_fails(tmp_path):
    path = write_record(tmp_path, STANDARD)
    text = open(path).read().replace(" v(sel_b)\n", "\n", 1)
    lines = text.splitlines()
    lines[1:] = [line.rsplit(" ", 1)[0] for line in lines[1:]]
    open(path, "w").write("\n".join(lines) + "\n")
    with pytest.raises(RecordError):
        switching.load_record(path)
    assert run_main(tmp_path).returncode != 0


@pytest.mark.parametrize("garbage", ["nan", "x"])
def test_garbled_line_fails(tmp_path, garbage):
    row = " ".join(["1.0e-6"] + [garbage] * 8)
    write_record(tmp_path, STANDARD, spoil=(10, row))
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "error_pct" not in result.stdout


def test_current_still_moving_fails(tmp_path):
    # A recovery as slow as the window never shows a settled value.
    columns = switching.load_record(write_record(tmp_path, STANDARD))
    times = columns["time"]
    columns["i(vmr)"] = [value * (1 + 0.001 * fading(time, 105e-6, 100e-6))
                         for time, value in zip(times, columns["i(vmr)"])]
    with pytest.raises(RecordError, match="still moves"):
        switching.recoveries(columns, VDD)


def test_short_window_fails(tmp_path):
    changes = [(5e-6, "range", 0.02, 0.04), (35e-6, "up", 0.02, 0.04),
               (205e-6, "down", 0.02, 0.04)] + PIN_CHANGES
    columns = switching.load_record(write_record(tmp_path, changes))
    with pytest.raises(RecordError, match="only"):
        switching.recoveries(columns, VDD)


@pytest.mark.parametrize("dropped", [("range",), ("up", "down"), ("open", "back"), ("back",)])
def test_missing_kind_of_change_fails(tmp_path, dropped):
    changes = [change for change in STANDARD if change[1] not in dropped]
    columns = switching.load_record(write_record(tmp_path, changes))
    with pytest.raises(RecordError, match="no"):
        switching.recoveries(columns, VDD)


def test_unselected_output_fails(tmp_path):
    columns = switching.load_record(write_record(tmp_path, STANDARD))
    columns["i(vmr)"] = [0.0] * len(columns["i(vmr)"])
    with pytest.raises(RecordError, match="outr carries"):
        switching.recoveries(columns, VDD)
