# ============================================================================
# test_levels.py          DAC levels and input load from their sweeps
# ============================================================================
import math

import numpy as np
import pytest

from fuksa import levels
from fuksa.records import RecordError

VOLTAGES = np.linspace(0, 1.0, 11)
UNIT = 100e-9
LEAKAGE = 1e-9 * VOLTAGES          # into the pin, rising with the pin voltage
ERRORS = 0.01 * np.arange(9)       # 1 % more error each range


def sweeps():
    cells = 2 ** np.arange(9)
    on = np.outer(cells * (1 + ERRORS), np.full(len(VOLTAGES), UNIT))
    return on + np.outer(1 - cells / 256, LEAKAGE)


def write_sweep(path, name, voltages, currents):
    lines = [" v-sweep  %s" % name] + [" %.10e  %.10e" % pair for pair in zip(voltages, currents)]
    path.write_text("\n".join(lines) + "\n")


def write_admittance(path, capacitance, frequency=1e3, conductance=3e-11):
    path.write_text(" frequency  re  im\n %.10e  %.10e  %.10e\n"
                    % (frequency, conductance, 2 * math.pi * frequency * capacitance))


def write_output(folder, output, currents=None, leakage=LEAKAGE):
    currents = sweeps() if currents is None else currents
    for k in range(9):
        write_sweep(folder / ("model_%s_%d.txt" % (output, k)), "i(v%s)" % output, VOLTAGES, currents[k])
    write_sweep(folder / ("model_off_%s.txt" % output), "i(v%s)" % output, VOLTAGES, leakage)
    write_admittance(folder / ("model_admittance_%s.txt" % output), 1.42e-12)


# ----------------------------------------------------------------------------
# Levels
# ----------------------------------------------------------------------------
def test_unit_ratio_and_leakage_come_apart():
    output = levels.Output(VOLTAGES, sweeps(), LEAKAGE, 1e-12)
    assert output.unit() == pytest.approx(np.full(11, UNIT), rel=1e-12)
    assert output.ratio_errors()[:, 7] == pytest.approx(ERRORS, abs=1e-12)


def test_level_current_known_answers():
    output = levels.Output(VOLTAGES, sweeps(), LEAKAGE, 1e-12)
    assert output.current(8, 0.55) == pytest.approx(256 * UNIT * 1.08, rel=1e-12)
    assert output.current(0, 1.0) == pytest.approx(UNIT + 255 / 256 * 1e-9, rel=1e-12)
    assert output.current(3, 0.25, 0.03) == pytest.approx(
        8 * UNIT * 1.03 * 1.03 + 248 / 256 * 0.25e-9, rel=1e-12)


def test_leakage_into_the_pin_adds_to_the_level():
    output = levels.Output(VOLTAGES, sweeps(), LEAKAGE, 1e-12)
    outward = levels.Output(VOLTAGES, sweeps() - 2 * np.outer(1 - 2 ** np.arange(9) / 256, LEAKAGE),
                            -LEAKAGE, 1e-12)
    assert output.current(0, 0.9) > UNIT > outward.current(0, 0.9)
    assert output.current(0, 0.9) - UNIT == pytest.approx(UNIT - outward.current(0, 0.9), rel=1e-9)


def test_current_holds_its_end_value_beyond_the_sweep():
    output = levels.Output(VOLTAGES, sweeps(), LEAKAGE, 1e-12)
    assert output.current(2, 1.6) == pytest.approx(output.current(2, 1.0), rel=1e-12)


def test_load_output_and_its_failures(tmp_path):
    write_output(tmp_path, "outs")
    output = levels.load_output(tmp_path, "outs")
    assert output.current(5, 0.5) == pytest.approx(32 * UNIT * 1.05 + 224 / 256 * 0.5e-9, rel=1e-9)
    assert output.capacitance == pytest.approx(1.42e-12, rel=1e-9)

    (tmp_path / "model_admittance_outs.txt").unlink()
    with pytest.raises(RecordError):
        levels.load_output(tmp_path, "outs")

    (tmp_path / "model_outs_4.txt").unlink()
    with pytest.raises(RecordError):
        levels.load_output(tmp_path, "outs")

    write_output(tmp_path, "outs")
    (tmp_path / "model_outs_2.txt").write_text(" v-sweep  i(vouts)\n 0.0 1e-7\n 0.1 garbled\n")
    with pytest.raises(RecordError):
        levels.load_output(tmp_path, "outs")

    write_output(tmp_path, "outs")
    write_sweep(tmp_path / "model_off_outs.txt", "i(vouts)", VOLTAGES + 0.05, LEAKAGE)
    with pytest.raises(RecordError):
        levels.load_output(tmp_path, "outs")


def test_a_dead_range_0_fails():
    currents = sweeps()
    currents[0] = 0.0
    with pytest.raises(RecordError):
        levels.Output(VOLTAGES, currents, LEAKAGE, 1e-12)


# ----------------------------------------------------------------------------
# Input load
# ----------------------------------------------------------------------------
def test_input_load_sign(tmp_path):
    lines = [" v-sweep  v(sensor)  i(vsen)  i(vref)"]
    for volts in VOLTAGES:
        lines.append(" %.4f  %.6f  %.6e  %.6e" % (volts, volts, -2e-12 * volts, 1.5e-12 * volts))
    (tmp_path / "model_load_sensor.txt").write_text("\n".join(lines) + "\n")
    write_admittance(tmp_path / "model_admittance_sensor.txt", 3.0e-12)
    load = levels.load_input(tmp_path, "sensor")
    assert load.current(0.9) == pytest.approx(1.8e-12, rel=1e-9)
    assert load.unselected[-1] == pytest.approx(1.5e-12, rel=1e-9)
    assert load.capacitance == pytest.approx(3.0e-12, rel=1e-9)
    assert load.conductance(0.45) == pytest.approx(2e-12, rel=1e-9)

    (tmp_path / "model_admittance_sensor.txt").write_text(" frequency  re  im\n 1e3  3e-11\n")
    with pytest.raises(RecordError):
        levels.load_input(tmp_path, "sensor")
    write_admittance(tmp_path / "model_admittance_sensor.txt", 3.0e-12)

    with pytest.raises(RecordError):
        levels.load_input(tmp_path, "refres")
    (tmp_path / "model_load_sensor.txt").write_text("\n".join(lines[:1]) + "\n")
    with pytest.raises(RecordError):
        levels.load_input(tmp_path, "sensor")


# ----------------------------------------------------------------------------
# Conductance and capacitance on the pin
# ----------------------------------------------------------------------------
def test_output_conductance_sign_and_size():
    # a level that falls 5 % a volt gives 5 nS a range-0 cell, 1.28 uS on range 8
    falling = np.outer(2 ** np.arange(9), UNIT * (1 - 0.05 * VOLTAGES))
    output = levels.Output(VOLTAGES, falling, np.zeros(11), 1e-12)
    assert output.conductance(0, 0.55) == pytest.approx(5e-9, rel=1e-9)
    assert output.conductance(8, [0.3, 0.9]) == pytest.approx([1.28e-6] * 2, rel=1e-9)
    # the whole slope at both ends of the sweep, none beyond it
    assert output.conductance(0, [0.001, 1.0, 1.5]) == pytest.approx([5e-9, 5e-9, 0.0], rel=1e-9, abs=1e-18)
    rising = levels.Output(VOLTAGES, np.outer(2 ** np.arange(9), UNIT * (1 + 0.05 * VOLTAGES)),
                           np.zeros(11), 1e-12)
    assert rising.conductance(0, 0.55) == pytest.approx(-5e-9, rel=1e-9)


def test_capacitance_known_answer_and_frequency(tmp_path):
    path = tmp_path / "model_admittance_sensor.txt"
    write_admittance(path, 3.0e-12)
    assert levels.load_capacitance(str(path)) == pytest.approx(3.0e-12, rel=1e-9)

    # the same susceptance at twice the frequency is half the capacitance
    path.write_text(" frequency  re  im\n 2e3  3e-11  %.10e\n" % (2 * math.pi * 1e3 * 3.0e-12))
    assert levels.load_capacitance(str(path)) == pytest.approx(1.5e-12, rel=1e-9)


@pytest.mark.parametrize("text", [
    " frequency  re  im\n 1e3  3e-11  -1.9e-8\n",                  # inductive
    " frequency  re  im\n 0  3e-11  1.9e-8\n",                     # no frequency
    " frequency  re  im\n 1e3  3e-11  1.9e-8\n 2e3  3e-11  3.8e-8\n",  # two points
    " frequency  re\n 1e3  3e-11\n",                               # no imaginary part
    " frequency  re  im\n 1e3  3e-11  garbled\n",
    " v-sweep  re  im\n 0.9  3e-11  1.9e-8\n",                     # not an AC record
    "",
])
def test_a_garbled_admittance_record_fails(tmp_path, text):
    path = tmp_path / "model_admittance_outs.txt"
    path.write_text(text)
    with pytest.raises(RecordError):
        levels.load_capacitance(str(path))


def test_a_missing_admittance_record_or_capacitance_fails(tmp_path):
    with pytest.raises(RecordError):
        levels.load_capacitance(str(tmp_path / "model_admittance_outs.txt"))
    for capacitance in (-1e-12, float("nan"), None):
        with pytest.raises(RecordError):
            levels.Output(VOLTAGES, sweeps(), LEAKAGE, capacitance)
        with pytest.raises(RecordError):
            levels.InputLoad(VOLTAGES, np.zeros(11), np.zeros(11), capacitance)
