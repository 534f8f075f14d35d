# ============================================================================
# test_readout.py         Channel reading arithmetic and post step
# ============================================================================
import os
import subprocess
import sys

import pytest

from fuksa import readout

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RECORD = os.path.join(ROOT, "tests", "cases", "channel_10k_from_0.txt")


def at(range_index, code):
    return readout.Conversion(0.0, code, range_index, code >= 1020)


def ramp(times, start, slope):
    return [start + slope * time for time in times]


def record_lines():
    with open(RECORD) as record:
        return record.read().splitlines()


def post_step(folder, lines, rsensor="1e4"):
    (folder / "channel.txt").write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_RSENSOR=rsensor,
                       SIGNOFF_VREF="1.0", SIGNOFF_VDD="1.8")
    return subprocess.run([sys.executable, "-m", "fuksa.readout"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


# ----------------------------------------------------------------------------
# Readings
# ----------------------------------------------------------------------------
def test_resistance_known_answers():
    assert readout.resistance(922, 0, 1.0) == pytest.approx(9.0039e6, rel=1e-4)
    assert readout.resistance(262, 8, 1.0) == pytest.approx(9994.7, rel=1e-4)
    assert readout.resistance(655, 6, 1.0) == pytest.approx(99945, rel=1e-4)


def test_correct_range():
    assert readout.is_correct_range(9e6, 0, 1.0)
    assert not readout.is_correct_range(9e6, 1, 1.0)
    assert readout.is_correct_range(1e4, 8, 1.0)
    assert not readout.is_correct_range(1e4, 7, 1.0)
    assert readout.is_correct_range(1e5, 6, 1.0)
    assert not readout.is_correct_range(1e5, 5, 1.0)


def test_settle_counts_first_correct_range_either_order():
    assert readout.settle_conversions([at(0, 1), at(8, 262)], 1e4, 1.0) == 2
    assert readout.settle_conversions([at(8, 262), at(8, 262)], 1e4, 1.0) == 1
    with pytest.raises(readout.RecordError):
        readout.settle_conversions([at(8, 262), at(7, 131)], 1e4, 1.0)
    with pytest.raises(readout.RecordError):
        readout.settle_conversions([at(0, 1), at(7, 131)], 1e4, 1.0)


def test_read_error_sign_and_over_range():
    assert readout.read_error_pct(at(8, 250), 1e4, 1.0) == pytest.approx(4.63, abs=0.01)
    assert readout.read_error_pct(at(8, 275), 1e4, 1.0) == pytest.approx(4.90, abs=0.01)
    with pytest.raises(readout.RecordError):
        readout.read_error_pct(at(0, 1023), 9e6, 1.0)


def test_settled_needs_a_hold_within_six():
    assert readout.settled([at(8, 1023), at(0, 102), at(2, 409), at(3, 819)]).range == 3
    assert readout.settled([at(0, 1), at(5, 32), at(8, 262)]).code == 262
    for found in ([], [at(0, 1)], [at(8, 1023), at(0, 102), at(2, 409)], [at(0, 1020)],
                  [at(4, 1001)], [at(3, 600)] * 7):
        with pytest.raises(readout.RecordError):
            readout.settled(found)


# ----------------------------------------------------------------------------
# Record of 10 kOhm from range 0
# ----------------------------------------------------------------------------
def test_record_gives_three_conversions_read_after_done():
    columns = readout.load_record(RECORD)
    found = readout.conversions(columns, 1.8)

    # The third result is read 0.3 us after DONE, past the sample where the bits still move
    assert [(c.range, c.code, c.over) for c in found] == [(0, 1, False), (5, 32, False),
                                                          (8, 262, False)]
    assert [c.time for c in found] == pytest.approx([530.5e-6, 570.5e-6, 610.5015e-6], abs=1e-10)
    assert readout.settled(found) is found[-1]
    assert readout.settle_conversions(found, 1e4, 1.0) == 3
    assert readout.read_error_pct(found[-1], 1e4, 1.0) == pytest.approx(0.05493, abs=1e-4)


def test_record_gives_kick_and_drift_of_the_settled_conversion():
    columns = readout.load_record(RECORD)
    last = readout.conversions(columns, 1.8)[-1]
    track_rise, sample_fall = readout.tracking_window(columns, last, 1.8)
    assert (track_rise, sample_fall) == pytest.approx((580.5e-6, 597.5e-6), abs=1e-10)

    # VB rises 0.08 V in the second conversion and 0.1 V after SAMPLE falls, both outside
    assert readout.vb_kick_v(columns, track_rise, sample_fall) == pytest.approx(0.030, abs=1e-9)
    assert readout.drift_pct(columns, sample_fall) == pytest.approx(0.0195313, rel=1e-5)


def test_post_step_prints_every_figure(tmp_path):
    result = post_step(tmp_path, record_lines())
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert figures == {"read_error_pct": "0.0549", "settle_conversions": "3",
                       "vb_kick_v": "0.03", "drift_pct": "0.01953"}


# ----------------------------------------------------------------------------
# Kick and drift
# ----------------------------------------------------------------------------
def test_vb_kick_takes_the_largest_rise_in_either_order():
    times = [0.0, 1e-6, 2e-6, 3e-6, 4e-6, 5e-6]
    for vb, kick in (([0.5, 0.5, 0.52, 0.5, 0.55, 0.5], 0.05),
                     ([0.5, 0.5, 0.55, 0.5, 0.52, 0.5], 0.05),
                     ([0.5, 0.5, 0.45, 0.48, 0.49, 0.5], 0.0)):
        columns = {"time": times, "vb": vb}
        assert readout.vb_kick_v(columns, 0.5e-6, 4.5e-6) == pytest.approx(kick, abs=1e-12)


def test_drift_known_answer_either_sign():
    times = [index * 1e-6 for index in range(12)]
    rising = {"time": times, "sensor": ramp(times, 0.2, 100.0)}
    falling = {"time": times, "sensor": ramp(times, 0.202, -100.0)}
    for columns in (rising, falling):
        assert readout.drift_pct(columns, 10e-6) == pytest.approx(0.4e-3 / 0.201 * 100, rel=1e-9)


def test_tracking_window_must_cover_the_drift_window():
    times = [0.0, 1e-6, 2e-6, 3e-6, 4e-6, 5e-6, 6e-6]
    columns = {"time": times, "track": [0, 1.8, 1.8, 1.8, 1.8, 0, 0],
               "sample": [0, 1.8, 1.8, 1.8, 0, 0, 0]}
    with pytest.raises(readout.RecordError):
        readout.tracking_window(columns, readout.Conversion(5.5e-6, 262, 8, False), 1.8)
    with pytest.raises(readout.RecordError):
        readout.tracking_window(columns, readout.Conversion(0.5e-6, 262, 8, False), 1.8)
    with pytest.raises(readout.RecordError):
        readout.drift_pct({"time": times, "sensor": [0.0] * 7}, 5e-6)


# ----------------------------------------------------------------------------
# Missing and garbled records
# ----------------------------------------------------------------------------
def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(readout.RecordError):
        readout.load_record(str(tmp_path / "absent.txt"))

    lines = record_lines()
    no_vb = tmp_path / "no_vb.txt"
    no_vb.write_text("\n".join(line.rsplit(None, 1)[0] for line in lines) + "\n")
    with pytest.raises(readout.RecordError):
        readout.load_record(str(no_vb))

    broken = tmp_path / "broken.txt"
    broken.write_text("\n".join(lines[:3] + [lines[3].replace("0.600", "x")] + lines[4:]) + "\n")
    with pytest.raises(readout.RecordError):
        readout.load_record(str(broken))


def test_record_that_ends_at_done_fails(tmp_path):
    columns = readout.load_record(RECORD)
    cut = {name: values[:-2] for name, values in columns.items()}
    with pytest.raises(readout.RecordError):
        readout.conversions(cut, 1.8)


def test_post_step_fails_without_a_hold_or_record(tmp_path):
    lines = record_lines()

    # Up to the second conversion, which reads code 32 on range 5
    second = post_step(tmp_path, lines[:19])
    assert second.returncode == 1
    assert "no conversion held its range" in second.stderr
    assert " = " not in second.stdout

    (tmp_path / "channel.txt").unlink()
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_RSENSOR="1e4",
                       SIGNOFF_VREF="1.0", SIGNOFF_VDD="1.8")
    missing = subprocess.run([sys.executable, "-m", "fuksa.readout"], cwd=ROOT, env=environment,
                             capture_output=True, text=True, timeout=60)
    assert missing.returncode == 1
    assert "no record" in missing.stderr


# ----------------------------------------------------------------------------
# Range from the level enables
# ----------------------------------------------------------------------------
def enable_columns(levels, track=1.8):
    columns = {"time": [0.0, 1e-6], "track": [track, track]}
    for group in range(9):
        value = 1.8 if group < len(levels) and levels[group] == "1" else 0.0
        columns["en%d" % group] = [value, value]
    return columns


def test_range_is_the_count_of_enables_less_one():
    assert readout.range_at(enable_columns("1"), 0.5e-6, 1.8) == 0
    assert readout.range_at(enable_columns("111111"), 0.5e-6, 1.8) == 5
    assert readout.range_at(enable_columns("111111111"), 0.5e-6, 1.8) == 8


@pytest.mark.parametrize("levels, track", [("", 1.8), ("011", 1.8), ("1101", 1.8), ("111", 0.0)])
def test_range_needs_a_thermometer_code_while_tracking(levels, track):
    with pytest.raises(readout.RecordError):
        readout.range_at(enable_columns(levels, track), 0.5e-6, 1.8)


def test_over_range_follows_the_code(tmp_path):
    lines = record_lines()
    # every bit of the third result set where done is high
    for number in (-3, -2, -1):
        words = lines[number].split()
        words[11:21] = ["1.8"] * 10
        lines[number] = " ".join(words)
    record = tmp_path / "channel.txt"
    record.write_text("\n".join(lines) + "\n")
    found = readout.conversions(readout.load_record(str(record)), 1.8)
    assert [(c.range, c.code, c.over) for c in found] == [(0, 1, False), (5, 32, False),
                                                          (8, 1023, True)]


def test_conversion_without_its_own_sample_fall_fails(tmp_path):
    lines = record_lines()
    # SAMPLE held high through the second conversion
    for number, line in enumerate(lines[1:], start=1):
        words = line.split()
        if 541e-6 <= float(words[0]) < 570e-6:
            words[-3] = "1.8"
            lines[number] = " ".join(words)
    record = tmp_path / "channel.txt"
    record.write_text("\n".join(lines) + "\n")
    with pytest.raises(readout.RecordError):
        readout.conversions(readout.load_record(str(record)), 1.8)
