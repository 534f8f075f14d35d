# ============================================================================
# test_model.py           Model bench from records, without ngspice
# ============================================================================
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from fuksa import adc, calibration, levels, model
from fuksa.channel import Channel
from fuksa.records import RecordError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VOLTAGES = np.linspace(0, 1.0, 11)
UNIT = 100e-9
VDD = 1.8


def flat_output(unit=UNIT, scale=None, capacitance=0.0):
    scale = np.ones(9) if scale is None else scale
    cells = 2 ** np.arange(9)
    return levels.Output(VOLTAGES, np.outer(cells * scale, np.full(11, unit)), np.zeros(11), capacitance)


def flat_channel(reference_scale=None, capacitance=0.0):
    """Ideal levels, with the given capacitance on each pin beside the 3.1 pF
    of sensor and wire."""
    load = levels.InputLoad(VOLTAGES, np.zeros(11), np.zeros(11), 0.0)
    return Channel({"sensor": flat_output(capacitance=capacitance),
                    "refres": flat_output(scale=reference_scale, capacitance=capacitance)},
                   {"sensor": load, "refres": load}, adc.Adc(1.0), VDD)


# ----------------------------------------------------------------------------
# Calibrated error
# ----------------------------------------------------------------------------
def test_an_ideal_channel_calibrates_to_quantization():
    # Range 8 reads its references as codes 262 and 921, and the worst sensor
    # lies just below the edge of code 263, where code 262 is still read.
    fitted = calibration.calibrate(8, 262, 921, 1.0)
    edge = 263 / 1024 / (UNIT * 256)
    expected = 100 * (1 - fitted.resistance(262, 1.0) / edge)
    error, where, range_index = model.calibrated_error(flat_channel(), 0.0)
    assert error == pytest.approx(expected, abs=1e-4)
    assert expected == pytest.approx(0.3255, abs=1e-4)
    assert where == pytest.approx(edge, rel=1e-6)
    assert range_index == 8


@pytest.mark.parametrize("capacitance", [0.0, 9e-12])
def test_dense_sweep_finds_no_worse_point_than_the_edges(capacitance):
    # A 300-point sweep steps 2.3 %, wider than a code, and misses the edge.
    # With 12.1 pF on the pin a range's top samples 0.9 % low, so edges
    # placed on the settled voltage would miss the ones that the codes have.
    channel = flat_channel(capacitance=capacitance)
    for offset in (-12e-3, 12e-3):
        error, _, _ = model.calibrated_error(channel, offset)
        found = model.calibrate(channel, offset)
        for points in (300, 20000):
            resistances = np.geomspace(model.LOWEST, model.HIGHEST, points)
            pairs = model.settled_ranges(channel, resistances, offset)
            chosen, ranges = resistances[pairs[:, 0]], pairs[:, 1]
            codes = channel.code(chosen, ranges, "sensor", comparator_offset=offset)
            swept = np.max(np.abs(model.signed_errors(channel, found, (chosen, ranges, codes))))
            assert swept <= error + 1e-9
            if points == 300 and capacitance == 0:
                assert swept < error - 0.03
            elif capacitance == 0:
                assert swept > error - 0.02
            else:
                # within one sweep step (0.034 %) of the edge's error
                step = 100 * (resistances[1] / resistances[0] - 1)
                assert error - step < swept


def test_edge_points_sit_on_both_sides_of_every_held_code_edge():
    resistances, ranges = model.edge_points(flat_channel(), 0.0)
    on_8 = np.sort(resistances[ranges == 8])
    codes = flat_channel().code(on_8, 8)
    assert on_8[0] == model.LOWEST and codes[0] == 262
    assert set(range(262, 1001)) <= set(codes.tolist())
    assert set(ranges.tolist()) == set(range(9))
    assert np.all((resistances >= model.LOWEST) & (resistances <= model.HIGHEST))


def test_offset_is_calibrated_out():
    low, _, _ = model.calibrated_error(flat_channel(), -12e-3, None)
    high, _, _ = model.calibrated_error(flat_channel(), 12e-3, None)
    assert low < 0.34 and high < 0.34


def test_calibrated_error_is_the_larger_sign_in_either_order(monkeypatch, capsys):
    for positive, negative in ((0.61, 0.47), (0.47, 0.61)):
        monkeypatch.setattr(model, "calibrated_error", lambda channel, offset, rng=None, references=None:
                            (positive if offset > 0 else negative, 1e4, 8))
        found = model.calibrated_errors(flat_channel())
        assert found[1][0] == positive and found[-1][0] == negative
        assert model.worst_of(found) == 0.61


def test_each_sign_draws_from_its_own_generator():
    channel = flat_channel()
    channel.adc.sampling_noise = 0.5e-3
    both = model.calibrated_errors(channel)
    alone = model.calibrated_error(channel, -model.COMPARATOR_OFFSET, model.noise_generator(-1))
    assert both[-1] == alone
    assert model.noise_generator(1).random() != model.noise_generator(-1).random()
    noiseless = model.calibrated_errors(channel, noise=False)
    assert model.worst_of(noiseless) < model.worst_of(both)


def test_worst_is_found_on_the_range_whose_reference_output_is_off():
    # OUTR 2 % high on one range puts every sensor of that range 2 % low
    for faulty in (0, 8):
        scale = np.ones(9)
        scale[faulty] = 1.02
        error, where, range_index = model.calibrated_error(flat_channel(scale), 0.0, None)
        assert range_index == faulty
        assert error == pytest.approx(100 * (1 - 1 / 1.02), abs=0.25)


def test_reference_draws_stay_within_their_class():
    nominal = model.nominal_references()
    drawn = model.drawn_references()
    spread = drawn / nominal - 1
    assert np.all(np.abs(spread) <= model.REFERENCE_CLASS)
    assert np.max(spread) > 0.5 * model.REFERENCE_CLASS and np.min(spread) < -0.5 * model.REFERENCE_CLASS
    assert np.array_equal(drawn, model.drawn_references())
    assert np.array_equal(model.drawn_references(0.0), nominal)


def test_references_off_move_the_calibrated_error():
    # The lowest sensor is range 8's lower reference, so a reference 1 % high
    # reads every sensor near it about 1 % low
    channel = flat_channel()
    references = model.nominal_references()
    references[8, 0] *= 1.01
    error, where, range_index = model.calibrated_error(channel, 0.0, references=references)
    assert range_index == 8 and where < 11e3
    assert error == pytest.approx(1.0, abs=0.4)


def test_tolerance_limit_is_where_the_worst_pair_meets_the_limit():
    channel = flat_channel()
    nominal = model.nominal_references()
    limit = model.tolerance_limit(channel, 2.0)
    stretch = model.tolerance_limit(channel, 1.0)
    assert 0.003 < stretch < limit < 0.015

    def worst(tolerance):
        return max(model.calibrated_error(channel, sign * model.COMPARATOR_OFFSET, None,
                                          nominal * (1 + tolerance * np.array(pair)))[0]
                   for sign in (1, -1) for pair in ((1, 1), (1, -1), (-1, 1), (-1, -1)))
    assert worst(limit) <= 2.0 < worst(limit + 2e-4)
    assert worst(stretch) <= 1.0 < worst(stretch + 2e-4)


def test_calibration_refuses_a_high_reference():
    scale = np.full(9, 1.13)
    with pytest.raises(calibration.CalibrationError):
        model.calibrate(flat_channel(scale), 12e-3)


# ----------------------------------------------------------------------------
# Agreement and ranging
# ----------------------------------------------------------------------------
def test_agreement_known_answer_and_worst_in_both_orders():
    assert model.agreement_pct(262, 261) == pytest.approx(0.3831, abs=1e-4)
    assert model.agreement_pct(261, 262) == pytest.approx(0.3817, abs=1e-4)
    codes, differences = model.agreement(flat_channel(), [261, 921])
    assert codes == [262, 921]
    assert max(differences) == pytest.approx(differences[0])
    codes, differences = model.agreement(flat_channel(), [262, 925])
    assert max(differences) == pytest.approx(differences[1])
    assert differences[1] == pytest.approx(100 * 4 / 925)
    with pytest.raises(RecordError):
        model.agreement_pct(262, 0)


def test_pin_agreement_known_answer():
    assert model.pin_agreement_pct(0.2561, 0.2560) == pytest.approx(0.0390625, abs=1e-6)
    assert model.pin_agreement_pct(0.2560, 0.2561) == pytest.approx(0.0390472, abs=1e-6)
    with pytest.raises(RecordError):
        model.pin_agreement_pct(0.2561, 0.0)


def test_agreement_takes_ideal_weights_without_noise():
    channel = flat_channel()
    weights = adc.ideal_weights(1.0)
    weights[9] *= 0.98
    weights[8] *= 1.02
    channel.adc.weights = weights
    channel.adc.sampling_noise = channel.adc.comparator_noise = 2e-3
    mismatched = int(channel.code(1e4, 8))
    codes, differences = model.agreement(channel, [262, 921])
    assert codes == [262, 921] and max(differences) == 0.0
    assert mismatched != 262


def test_ranging_check_of_an_ideal_channel():
    worst, revisits = model.ranging_check(flat_channel())
    assert 4 <= worst <= 5
    assert revisits == 0


def test_scan_check_of_an_ideal_channel():
    worst, revisits = model.scan_check(flat_channel())
    assert 3 <= worst <= 5
    assert revisits == 0


def expected_settle_error(capacitance, multiplier):
    """The settle error of the flat channel from its equations: every held
    reading leaves |V - V_start| x exp(-T / RC) of its step."""
    lsb = 1.0 / 1024
    worst = 0.0
    for resistance in np.geomspace(1e4, 9e6, 300):
        for k in range(9):
            voltage = resistance * UNIT * 2 ** k
            if not 450 * lsb <= voltage <= 1000 * lsb:
                continue
            window = max(16, 512 / 2 ** k) * multiplier * 1e-6
            remaining = math.exp(-window / (resistance * (3.1e-12 + capacitance)))
            worst = max(worst, max(voltage, abs(voltage - 0.55)) * remaining)
    return worst / lsb


def test_settle_errors_known_answer():
    # With 12.1 pF on the pin the longest window leaves about 13 LSB at
    # multiplier 1, and each doubling of the window squares the remainder.
    found = model.settle_errors(flat_channel(capacitance=9e-12))
    for multiplier in (1, 2, 4, 8):
        assert found[multiplier] == pytest.approx(expected_settle_error(9e-12, multiplier), rel=1e-3)
    assert 5 < found[1] < 30
    assert found[2] < found[1] ** 2 / 5


def test_settle_errors_take_the_worse_start_in_either_order(monkeypatch):
    channel = flat_channel(capacitance=9e-12)
    forward = model.settle_errors(channel)
    monkeypatch.setattr(model, "PIN_STARTS", (model.PIN_START_HIGH, 0.0))
    assert model.settle_errors(channel) == forward
    # From 0.55 V alone the step is shorter for every held reading.
    monkeypatch.setattr(model, "PIN_STARTS", (model.PIN_START_HIGH,))
    assert model.settle_errors(channel)[1] < forward[1]


def test_settle_errors_need_a_held_reading():
    dead = Channel({"sensor": flat_output(unit=1e-15), "refres": flat_output()},
                   flat_channel().loads, adc.Adc(1.0), VDD)
    with pytest.raises(RecordError):
        model.settle_errors(dead)


def test_a_start_at_half_scale_changes_the_code_of_a_slow_pin():
    # 12.1 pF at 9 MOhm on range 0 leaves exp(-4.7) of the step: from 0 V the
    # pin reads low, from 0.55 V less low.
    channel = flat_channel(capacitance=9e-12)
    low = int(channel.code(9e6, 0))
    high = int(channel.code(9e6, 0, start=0.55))
    assert low < high <= 922


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------
def conversion_record(path, conversions, period=32e-6):
    """A record of conversions, each (range, code, sampled input)."""
    names = ["done"] + ["en%d" % group for group in range(9)]
    names += ["bit%d" % bit for bit in range(10)] + ["track", "sample", "sensor"]
    rows = []
    for number, (range_index, code, volts) in enumerate(conversions):
        start = number * period
        fall, done = start + 18e-6, start + 30e-6
        for time, sample, finished in ((start, VDD, 0), (fall - 1e-8, VDD, 0), (fall + 1e-8, 0, 0),
                                       (done - 1e-8, 0, 0), (done + 1e-8, 0, VDD), (done + 1e-6, 0, VDD)):
            values = [finished]
            values += [VDD * (group <= range_index) for group in range(9)]
            values += [VDD * ((code >> bit) & 1) if finished else 0 for bit in range(10)]
            values += [VDD, sample, volts]
            rows.append(" ".join(["%.9e" % time] + ["%.6g" % value for value in values]))
    path.write_text(" time " + " ".join(names) + "\n" + "\n".join(rows) + "\n")


def write_kit(folder):
    (folder / "models_global.spice").write_text(".param\n+ sw_mm_cmim = 4.700e-03\n")
    (folder / "parameters_cap_nom.spice").write_text(
        ".param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0} + 0\n")
    header = folder / "header.spice"
    header.write_text(".param corner_factor=1\n.include %s\n.include %s\n"
                      % (folder / "parameters_cap_nom.spice", folder / "models_global.spice"))
    return str(header)


# DAC outputs and front end on each pin, 7.5 pF on SENSOR and 7.7 pF on REFRES
ADMITTANCES = {"outs": 1.4e-12, "outr": 1.5e-12, "sensor": 3.0e-12, "refres": 3.1e-12}


def write_records(folder):
    """Every record of the bench for a channel with 1 % of ADC gain error."""
    cells = 2 ** np.arange(9)
    for output in ("outs", "outr"):
        for k in range(9):
            lines = [" v-sweep  i(v%s)" % output] + [" %.3f  %.10e" % (volts, cells[k] * UNIT)
                                                     for volts in VOLTAGES]
            (folder / ("model_%s_%d.txt" % (output, k))).write_text("\n".join(lines) + "\n")
        lines = [" v-sweep  i(v%s)" % output] + [" %.3f  %.4e" % (volts, 1e-12) for volts in VOLTAGES]
        (folder / ("model_off_%s.txt" % output)).write_text("\n".join(lines) + "\n")
    for pin, columns in (("sensor", "v(sensor) i(vsen) i(vref)"), ("refres", "v(refres) i(vref) i(vsen)")):
        lines = [" v-sweep  " + columns] + [" %.3f  %.3f  %.4e  %.4e" % (volts, volts, -2e-12, 1e-12)
                                            for volts in VOLTAGES]
        (folder / ("model_load_%s.txt" % pin)).write_text("\n".join(lines) + "\n")
    for name, capacitance in ADMITTANCES.items():
        (folder / ("model_admittance_%s.txt" % name)).write_text(
            " frequency  re  im\n 1e3  3e-11  %.10e\n" % (2 * math.pi * 1e3 * capacitance))
    (folder / "model_noise_sampling.txt").write_text(" onoise_total onoise_total\n 5.4e-05 5.4e-05\n")
    (folder / "model_noise_comparator.txt").write_text(" onoise_total onoise_total\n 9.6e-03 9.6e-03\n")
    (folder / "model_gain_comparator.txt").write_text(
        " frequency vm(xcn.p2,xcn.n2)\n 1e3 120\n 2e3 120\n")
    targets = [261.125, 512.375, 921.625, 262.375, 513.625, 922.875, 263.625, 514.875]
    transfer = adc.Adc(1.0, gain=1.01)
    conversion_record(folder / "model_adc.txt",
                      [(8, int(transfer.convert(code / 1024)), code / 1024) for code in targets])


def test_build_and_report_from_records(tmp_path, capsys):
    write_records(tmp_path)
    header = write_kit(tmp_path)
    ran = []
    channel, residual = model.build(str(tmp_path), header, 1.0, VDD, lambda bench, records: ran.append(bench))
    assert ran == ["benches/model_input.sp", "benches/model_adc.sp", "benches/model_dac.sp"]
    assert channel.adc.gain == pytest.approx(1.01, abs=1e-3)
    assert channel.adc.comparator_noise == pytest.approx(80e-6)
    assert residual < 0.6

    model.report(channel, residual, [264, 930], [0.2561, 0.9])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert int(printed["code_10k_model"]) == 264
    assert int(printed["code_9m_model"]) in (929, 930)
    assert float(printed["agreement_pct"]) < 0.2
    assert float(printed["ktc_noise_uv"]) == pytest.approx(54.0)
    assert float(printed["pin_agreement_10k_pct"]) == pytest.approx(
        100 * abs(channel.sampled_voltage(1e4, 8) / 0.2561 - 1), abs=1e-4)

    # 9 MOhm and 7.5 pF leave exp(-512 / 67.5) of the step at SAMPLE
    assert float(printed["pin_capacitance_pf"]) == pytest.approx(7.5, abs=1e-4)
    assert float(printed["refres_capacitance_pf"]) == pytest.approx(7.7, abs=1e-4)
    assert float(printed["tau_9m_us"]) == pytest.approx(67.5, abs=1e-3)
    assert float(printed["pin_9m_remaining_pct"]) == pytest.approx(0.0508, abs=1e-4)
    settled = float(channel.pin_voltage(9e6, 0))
    assert float(printed["pin_9m_model_mv"]) == pytest.approx(1e3 * settled * (1 - 5.0792e-4), abs=1e-3)
    assert float(printed["pin_agreement_pct"]) == max(float(printed["pin_agreement_10k_pct"]),
                                                      float(printed["pin_agreement_9m_pct"]))
    assert float(printed["reference_class_pct"]) == 0.1
    assert float(printed["cal_error_pct"]) == max(float(printed["cal_error_pos_pct"]),
                                                  float(printed["cal_error_neg_pct"]))
    assert 0 < float(printed["reference_tolerance_stretch_pct"]) < float(printed["reference_tolerance_pct"])
    for name in ("enob", "settle_worst", "ranges_revisited", "cal_points"):
        assert name in printed


def test_missing_or_garbled_records_fail(tmp_path):
    header = write_kit(tmp_path)

    def build():
        return model.build(str(tmp_path), header, 1.0, VDD, lambda bench, records: None)

    write_records(tmp_path)
    (tmp_path / "model_noise_comparator.txt").unlink()
    with pytest.raises(RecordError):
        build()

    write_records(tmp_path)
    lines = (tmp_path / "model_adc.txt").read_text().splitlines()
    (tmp_path / "model_adc.txt").write_text("\n".join(lines[:-12]) + "\n")
    with pytest.raises(RecordError, match="conversions"):
        build()

    write_records(tmp_path)
    (tmp_path / "model_outr_6.txt").write_text(" v-sweep  i(voutr)\n 0.0  1e-7\n 0.1  nan\n")
    with pytest.raises(RecordError):
        build()

    for name in ADMITTANCES:
        write_records(tmp_path)
        (tmp_path / ("model_admittance_%s.txt" % name)).unlink()
        with pytest.raises(RecordError, match="admittance"):
            build()
        write_records(tmp_path)
        (tmp_path / ("model_admittance_%s.txt" % name)).write_text(" frequency  re  im\n 1e3  3e-11  1.9e-8 4\n")
        with pytest.raises(RecordError, match="admittance"):
            build()


def test_forced_conversions_must_be_the_two_ranges(tmp_path):
    conversion_record(tmp_path / "model_channel.txt", [(8, 262, 0.256), (0, 921, 0.9)])
    codes, pins = model.transistor_conversions(str(tmp_path / "model_channel.txt"), VDD)
    assert codes == [262, 921] and pins == pytest.approx([0.256, 0.9])
    conversion_record(tmp_path / "model_channel.txt", [(8, 262, 0.256), (1, 921, 0.9)])
    with pytest.raises(RecordError):
        model.transistor_conversions(str(tmp_path / "model_channel.txt"), VDD)


def test_bench_exits_non_zero_without_its_inputs(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "none.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "none.spice"), SIGNOFF_VREF="1.0", SIGNOFF_VDD="1.8")
    finished = subprocess.run([sys.executable, "-m", "fuksa.model"], cwd=ROOT, env=environment,
                              capture_output=True, text=True, timeout=60)
    assert finished.returncode == 1
    assert "SIGNOFF_HEADER" in finished.stderr
    assert " = " not in finished.stdout
