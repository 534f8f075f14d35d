# ============================================================================
# test_plot_datasheet.py  Figures behind the datasheet's plots
# ============================================================================
import importlib.util
import os
import subprocess
import sys

import numpy as np
import pytest

from fuksa.records import RecordError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "tools", "plot_datasheet.py")
VOLTAGES = [0.0, 0.5, 1.0]
UNIT = 100e-9

specification = importlib.util.spec_from_file_location("plot_datasheet", SCRIPT)
plots = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plots)


def ideal_levels():
    return [[UNIT * 2 ** k] * len(VOLTAGES) for k in range(9)]


def write_sweeps(folder, output, levels):
    os.makedirs(folder, exist_ok=True)
    for range_index, currents in enumerate(levels):
        rows = ["%.6e %.12e" % (voltage, current) for voltage, current in zip(VOLTAGES, currents)]
        with open(os.path.join(folder, "dac_%s_%d.txt" % (output, range_index)), "w") as record:
            record.write(" v-sweep i(v%s)\n" % output + "\n".join(rows) + "\n")


def write_run(run, corners=plots.CORNERS):
    for corner in corners:
        for output in plots.OUTPUTS:
            write_sweeps(os.path.join(run, "spec", "dac", corner), output, ideal_levels())


def run_script(*arguments, name=("--name", "test run")):
    return subprocess.run([sys.executable, SCRIPT] + list(arguments) + list(name),
                          capture_output=True, text=True, cwd=ROOT)


# ----------------------------------------------------------------------------
# Level ratio error
# ----------------------------------------------------------------------------
def test_ideal_levels_give_no_error():
    assert np.abs(plots.ratio_error_curves(ideal_levels())).max() == pytest.approx(0.0, abs=1e-9)


def test_factor_of_two_shows():
    levels = ideal_levels()
    levels[3] = [2 * current for current in levels[3]]
    curves = plots.ratio_error_curves(levels)
    assert curves[2] == pytest.approx([100.0] * 3)
    assert np.abs(np.delete(curves, 2, axis=0)).max() == pytest.approx(0.0, abs=1e-9)


def test_sign_follows_the_level():
    levels = ideal_levels()
    levels[6][2] *= 0.98
    levels[2][0] *= 1.01
    curves = plots.ratio_error_curves(levels)
    assert curves[5][2] == pytest.approx(-2.0, rel=1e-9)
    assert curves[1][0] == pytest.approx(1.0, rel=1e-9)

    # a high range 0 reads every other level low
    levels = ideal_levels()
    levels[0] = [UNIT * 1.01] * 3
    assert plots.ratio_error_curves(levels)[7] == pytest.approx([100 * (1 / 1.01 - 1)] * 3)


def test_error_is_taken_at_each_voltage():
    levels = [[UNIT * (1 + 0.1 * n) * 2 ** k for n in range(3)] for k in range(9)]
    assert np.abs(plots.ratio_error_curves(levels)).max() == pytest.approx(0.0, abs=1e-9)
    levels[8][1] = UNIT * 256
    assert plots.ratio_error_curves(levels)[7][1] == pytest.approx(100 * (1 / 1.1 - 1))


def test_short_or_empty_levels_fail():
    with pytest.raises(RecordError):
        plots.ratio_error_curves(ideal_levels()[:8])
    with pytest.raises(RecordError):
        plots.ratio_error_curves([[0.0, UNIT, UNIT]] + ideal_levels()[1:])


def test_curves_from_records(tmp_path):
    levels = ideal_levels()
    levels[5] = [current * 1.03 for current in levels[5]]
    write_sweeps(tmp_path, "outr", levels)
    voltages, curves = plots.dac_curves(str(tmp_path), "outr")
    assert list(voltages) == VOLTAGES
    assert curves[4] == pytest.approx([3.0] * 3)


def test_missing_and_garbled_records_fail(tmp_path):
    write_sweeps(tmp_path, "outs", ideal_levels())
    os.remove(tmp_path / "dac_outs_7.txt")
    with pytest.raises(RecordError):
        plots.dac_curves(str(tmp_path), "outs")

    write_sweeps(tmp_path, "outs", ideal_levels())
    (tmp_path / "dac_outs_2.txt").write_text(" v-sweep i(vouts)\n0 4e-7\n0.5 4e-7\n1.0 garbled\n")
    with pytest.raises(RecordError):
        plots.dac_curves(str(tmp_path), "outs")

    (tmp_path / "dac_outs_2.txt").write_text(" v-sweep i(vouts)\n0 4e-7\n0.5 4e-7\n")
    with pytest.raises(RecordError):
        plots.dac_curves(str(tmp_path), "outs")


def test_script_fails_on_a_missing_corner(tmp_path):
    write_run(str(tmp_path / "run"), plots.CORNERS[:2])
    result = run_script(str(tmp_path / "run"), "--only", "dac", "--out", str(tmp_path))
    assert result.returncode != 0
    assert "no dac run at ff_70C_1v98" in result.stderr
    assert not (tmp_path / plots.DAC_PNG).exists()


def test_script_fails_on_a_garbled_record(tmp_path):
    run = tmp_path / "run"
    write_run(str(run))
    (run / "spec" / "dac" / "ss_0C_1v62" / "dac_outr_4.txt").write_text(" v-sweep i(voutr)\n0 1e-6\n0.5 nan\n1.0 1e-6\n")
    result = run_script(str(run), "--only", "dac", "--out", str(tmp_path))
    assert result.returncode != 0
    assert "dac_outr_4.txt" in result.stderr


def test_first_run_folder_that_holds_a_corner_is_taken(tmp_path):
    first, second = str(tmp_path / "first"), str(tmp_path / "second")
    write_run(first, plots.CORNERS[:1])
    write_run(second)
    assert plots.bench_folder([first, second], "dac", plots.CORNERS[0]).startswith(first)
    assert plots.bench_folder([first, second], "dac", plots.CORNERS[2]).startswith(second)


# ----------------------------------------------------------------------------
# Corner header and the bench's printed figures
# ----------------------------------------------------------------------------
def test_header_parameters(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss_0C_1v62\n.param corner_factor=1\n.temp 0\n.param vdd=1.62\n.param vref=1.0\n")
    assert plots.header_parameter(str(header), "vdd") == 1.62
    assert plots.header_parameter(str(header), "vref") == 1.0

    header.write_text("* ss_0C_1v62\n.param vdd=1.62\n")
    with pytest.raises(RecordError):
        plots.header_parameter(str(header), "vref")
    header.write_text(".param vdd=1.62\n.param vdd=1.98\n")
    with pytest.raises(RecordError):
        plots.header_parameter(str(header), "vdd")
    with pytest.raises(RecordError):
        plots.header_parameter(str(tmp_path / "none.spice"), "vdd")


def test_recorded_figure(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("cal_error_pos_pct = 0.3087\ncal_error_neg_pct = 0.2545\ncal_error_pct = 0.3087\n")
    assert plots.recorded_figure(str(tmp_path), "cal_error_pct") == 0.3087

    log.write_text("cal_error_pos_pct = 0.3087\n")
    with pytest.raises(RecordError):
        plots.recorded_figure(str(tmp_path), "cal_error_pct")
    log.write_text("cal_error_pct = 0.3\ncal_error_pct = 0.4\n")
    with pytest.raises(RecordError):
        plots.recorded_figure(str(tmp_path), "cal_error_pct")
    os.remove(log)
    with pytest.raises(RecordError):
        plots.recorded_figure(str(tmp_path), "cal_error_pct")


def test_script_needs_the_run_name(tmp_path):
    write_run(str(tmp_path / "run"))
    result = run_script(str(tmp_path / "run"), "--only", "dac", "--out", str(tmp_path), name=())
    assert result.returncode != 0
    assert "--name" in result.stderr
    assert not (tmp_path / plots.DAC_PNG).exists()

