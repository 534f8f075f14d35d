# ============================================================================
# test_input.py           Tracking load figures of the input bench
# ============================================================================
import math

import numpy as np
import pytest

from fuksa import input as input_bench
from fuksa import model
from fuksa.records import RecordError
from tests.post_step import figures, run_module

VOLTAGES = np.linspace(0, 1.0, 11)


def write_pin(folder, pin, drawn, leakage, capacitance):
    """The sweep and AC records of one pin as model_input.sp writes them,
    with drawn and leakage in A per volt of the pin."""
    sources = {"sensor": "i(vsen)", "refres": "i(vref)"}
    other = {"sensor": "refres", "refres": "sensor"}[pin]
    lines = [" v-sweep  v(%s)  %s  %s" % (pin, sources[pin], sources[other])]
    for volts in VOLTAGES:
        lines.append(" %.4f  %.6f  %.6e  %.6e" % (volts, volts, -drawn * volts, leakage * volts))
    (folder / ("model_load_%s.txt" % pin)).write_text("\n".join(lines) + "\n")
    (folder / ("model_admittance_%s.txt" % pin)).write_text(
        " frequency  re  im\n %.10e  %.10e  %.10e\n" % (1e3, 3e-11, 2 * math.pi * 1e3 * capacitance))


def found(folder):
    return {name: value for name, _, value in input_bench.figures(model.input_loads(folder))}


def test_load_leakage_and_capacitance(tmp_path):
    write_pin(tmp_path, "sensor", 2e-12, 1e-12, 7.5e-12)
    write_pin(tmp_path, "refres", 6e-12, 3e-12, 7.4e-12)
    result = found(tmp_path)
    assert result["sensor_load_na"] == pytest.approx(0.002, rel=1e-4)
    assert result["refres_load_na"] == pytest.approx(0.006, rel=1e-4)
    assert result["sensor_leakage_na"] == pytest.approx(0.001, rel=1e-4)
    assert result["refres_capacitance_pf"] == pytest.approx(7.4, rel=1e-6)
    assert result["load_na"] == pytest.approx(0.006, rel=1e-4)


def test_worst_load_in_both_orders(tmp_path):
    write_pin(tmp_path, "sensor", 28e-6, 1e-12, 10.5e-12)
    write_pin(tmp_path, "refres", 2e-12, 1e-12, 7.4e-12)
    assert found(tmp_path)["load_na"] == pytest.approx(28000, rel=1e-4)
    write_pin(tmp_path, "sensor", 2e-12, 1e-12, 7.5e-12)
    write_pin(tmp_path, "refres", 28e-6, 1e-12, 10.5e-12)
    assert found(tmp_path)["load_na"] == pytest.approx(28000, rel=1e-4)


def test_missing_or_garbled_records_fail(tmp_path):
    write_pin(tmp_path, "sensor", 2e-12, 1e-12, 7.5e-12)
    with pytest.raises(RecordError):
        found(tmp_path)
    write_pin(tmp_path, "refres", 2e-12, 1e-12, 7.4e-12)
    (tmp_path / "model_load_refres.txt").write_text(" v-sweep  v(refres)  i(vref)\n 0 0 0\n 1 1 0\n")
    with pytest.raises(RecordError):
        found(tmp_path)
    with pytest.raises(RecordError):
        input_bench.figures({})


def test_bench_without_signoff_fails():
    run = run_module("fuksa.input", SIGNOFF_DIR=None)
    assert run.returncode != 0
    assert "SIGNOFF_DIR" in run.stderr
    assert not figures(run.stdout)
