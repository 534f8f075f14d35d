# ============================================================================
# model.py                Channel model bench with the host calibration
# ============================================================================
"""Simulates the blocks at the corner that signoff gives, builds the channel
model from those runs and prints its figures, among them the calibrated
error, the ENOB and the agreement with two whole-channel conversions."""

import os
import sys
import time

import numpy as np

from fuksa import adc as adc_model
from fuksa import calibration, levels, ranging, readout, settling, spice
from fuksa.channel import Channel
from fuksa.records import RecordError, environment, load_columns

COMPARATOR_OFFSET = 12e-3
SWEEP_POINTS = 300
LOWEST = 10e3
HIGHEST = 9e6
NOISE_SEED = 2
ADC_CONVERSIONS = 8
LEVEL_PATTERNS = {
    "model": np.zeros(settling.RANGES),
    "high": np.full(settling.RANGES, 0.03),
    "low": np.full(settling.RANGES, -0.03),
    "alternate": 0.03 * (-1.0) ** np.arange(settling.RANGES),
    "alternate_inverse": -0.03 * (-1.0) ** np.arange(settling.RANGES),
}
CHANGE_POINTS = 40
AGREEMENT = ((1e4, 8), (9e6, 0))

DAC_RECORDS = (["model_off_outs.txt", "model_off_outr.txt"]
               + ["model_%s_%d.txt" % (output, k) for output in ("outs", "outr") for k in range(9)])
INPUT_RECORDS = ["model_load_sensor.txt", "model_load_refres.txt", "model_noise_sampling.txt",
                 "model_noise_comparator.txt", "model_gain_comparator.txt"]
COMPARATOR_NODE = "vm(xcn.p2,xcn.n2)"


# ----------------------------------------------------------------------------
# Host calibration and the calibrated error
# ----------------------------------------------------------------------------
def calibrate(channel, offset, rng=None):
    """One calibration a range, from the reference readings with the sensor
    pin unselected."""
    found = []
    for range_index in range(settling.RANGES):
        low, high = calibration.references(range_index)
        codes = channel.code([low, high], range_index, pin="refres", comparator_offset=offset, rng=rng)
        found.append(calibration.calibrate(range_index, int(codes[0]), int(codes[1]), channel.adc.vref))
    return found


def code_table(channel, resistances, offset=0.0, level_error=0.0):
    """Noiseless sensor codes, one row a resistance and one column a range."""
    ranges = np.arange(settling.RANGES)
    return channel.code(np.asarray(resistances)[:, None], ranges[None, :], "sensor",
                        np.broadcast_to(level_error, (settling.RANGES,))[None, :], offset)


def settled_ranges(channel, resistances, offset, starts=(0, ranging.TOP_RANGE)):
    """Every range that the rule settles on for each resistance, from the
    given start ranges, as (resistance index, range) pairs."""
    table = code_table(channel, resistances, offset)
    pairs = set()
    for start in starts:
        result = settling.settling(*settling.run(table, start))
        if np.any(result.ranges < 0):
            worst = resistances[int(np.argmax(result.ranges < 0))]
            raise RecordError("%.4g Ohm never holds a range from range %d" % (worst, start))
        pairs.update(zip(range(len(resistances)), result.ranges.tolist()))
    return np.array(sorted(pairs))


def calibrated_error(channel, offset, rng):
    """Worst error in percent after calibration over the sweep, and where."""
    resistances = np.geomspace(LOWEST, HIGHEST, SWEEP_POINTS)
    found = calibrate(channel, offset, rng)
    pairs = settled_ranges(channel, resistances, offset)
    chosen = resistances[pairs[:, 0]]
    codes = channel.code(chosen, pairs[:, 1], "sensor", comparator_offset=offset, rng=rng)
    read = np.array([found[k].resistance(code, channel.adc.vref) for code, k in zip(codes, pairs[:, 1])])
    errors = 100 * np.abs(read / chosen - 1)
    worst = int(np.argmax(errors))
    return errors[worst], chosen[worst], int(pairs[worst, 1])


# ----------------------------------------------------------------------------
# Range settling through the logic's rule
# ----------------------------------------------------------------------------
def ranging_check(channel):
    """Worst settling count and the count of cases that enter a range twice,
    over every resistance, start range, level pattern and offset, and over
    a change of resistance after one to three conversions."""
    resistances = np.geomspace(LOWEST, HIGHEST, SWEEP_POINTS)
    changes = np.geomspace(LOWEST, HIGHEST, CHANGE_POINTS)
    worst, revisits = 0, 0
    for pattern in LEVEL_PATTERNS.values():
        for offset in (-COMPARATOR_OFFSET, 0.0, COMPARATOR_OFFSET):
            result = settling.from_every_start(code_table(channel, resistances, offset, pattern))
            worst = max(worst, int(result.conversions.max()))
            revisits += int(result.revisited.sum())

            table = code_table(channel, changes, offset, pattern)
            for change_after in (1, 2, 3):
                counts, revisited = settling.after_change(table, table, change_after)
                worst = max(worst, int(counts.max()))
                revisits += int(revisited.sum())
    return worst, revisits


# ----------------------------------------------------------------------------
# Agreement with the whole channel
# ----------------------------------------------------------------------------
def transistor_conversions(path, vdd):
    """Codes and sampled pin voltages of the two forced conversions."""
    columns = load_columns(path, adc_model.NODES, rows=1)
    found = readout.conversions(columns, vdd)
    ranges = [conversion.range for conversion in found]
    if ranges != [k for _, k in AGREEMENT]:
        raise RecordError("the channel ran ranges %s, not %s" % (ranges, [k for _, k in AGREEMENT]))
    return [conversion.code for conversion in found], adc_model.sampled_inputs(columns, found, vdd)


def agreement_pct(model_code, transistor_code):
    """Difference of the uncalibrated readings, which share their range."""
    if transistor_code <= 0:
        raise RecordError("the transistors read code %d" % transistor_code)
    return 100 * abs(model_code / transistor_code - 1)


def agreement(channel, transistor_codes):
    """Model codes of the forced conversions, with ideal cdac weights and no
    noise as in the transient, and their differences in percent."""
    ideal = channel.adc.ideal()
    model_codes = [int(channel.code(resistance, range_index, adc=ideal))
                   for resistance, range_index in AGREEMENT]
    return model_codes, [agreement_pct(model, transistor)
                         for model, transistor in zip(model_codes, transistor_codes)]


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def required(name):
    """A path that signoff gives the command, which must exist."""
    value = os.environ.get(name)
    if not value:
        raise RecordError(name + " is not set")
    if name != "SIGNOFF_DIR" and not os.path.isfile(value):
        raise RecordError("%s names no file: %s" % (name, value))
    return value


def build(folder, header, vref, vdd, runs):
    """The channel model of this corner, and the residual of its ADC fit."""
    runs("benches/model_input.sp", INPUT_RECORDS)
    loads = {pin: levels.load_input(folder, pin) for pin in ("sensor", "refres")}
    sampling = adc_model.load_total(os.path.join(folder, "model_noise_sampling.txt"))
    comparator = (adc_model.load_total(os.path.join(folder, "model_noise_comparator.txt"))
                  / adc_model.load_gain(os.path.join(folder, "model_gain_comparator.txt"), COMPARATOR_NODE))

    runs("benches/model_adc.sp", ["model_adc.txt"])
    inputs, codes = adc_model.load_conversions(os.path.join(folder, "model_adc.txt"), vdd, ADC_CONVERSIONS)
    gain, offset, residual = adc_model.fit_transfer(inputs, codes, vref)
    weights = adc_model.mismatched_weights(adc_model.mim_unit_sigma(header), vref)
    converter = adc_model.Adc(vref, gain, offset, weights, sampling, comparator)

    runs("benches/model_dac.sp", DAC_RECORDS)
    outputs = {"sensor": levels.load_output(folder, "outs"), "refres": levels.load_output(folder, "outr")}
    return Channel(outputs, loads, converter, vdd), residual


def report(channel, residual, transistor_codes, transistor_pins):
    """Prints the figures of the model as name = value."""
    sensor, refres = channel.outputs["sensor"], channel.outputs["refres"]
    converter = channel.adc
    dnl, inl = adc_model.linearity(converter.weights, converter.vref)
    figures = [
        ("unit_current_na", "%.4f", np.interp(0.5, sensor.voltages, sensor.unit()) * 1e9),
        ("ratio_error_pct", "%.4g", 100 * max(np.abs(output.ratio_errors()).max() for output in (sensor, refres))),
        ("dac_leakage_na", "%.4g", 1e9 * max(np.abs(output.leakage).max() for output in (sensor, refres))),
        ("switch_leakage_na", "%.4g", 1e9 * max(np.abs(load.unselected).max() for load in channel.loads.values())),
        ("input_load_na", "%.4g", 1e9 * max(np.abs(load.drawn).max() for load in channel.loads.values())),
        ("adc_gain", "%.6f", converter.gain),
        ("adc_offset_lsb", "%.3f", converter.offset),
        ("adc_fit_residual_lsb", "%.3f", residual),
        ("mim_dnl_lsb", "%.3f", dnl),
        ("mim_inl_lsb", "%.3f", inl),
        ("ktc_noise_uv", "%.1f", converter.sampling_noise * 1e6),
        ("comparator_noise_uv", "%.1f", converter.comparator_noise * 1e6),
    ]

    # agreement with the forced whole-channel conversions
    model_codes, differences = agreement(channel, transistor_codes)
    for (resistance, range_index), model_code, code, pin, difference in zip(
            AGREEMENT, model_codes, transistor_codes, transistor_pins, differences):
        label = "10k" if resistance < 1e5 else "9m"
        figures += [
            ("code_%s_model" % label, "%d", model_code),
            ("code_%s_transistor" % label, "%d", code),
            ("pin_%s_model_mv" % label, "%.3f", channel.pin_voltage(resistance, range_index) * 1e3),
            ("pin_%s_transistor_mv" % label, "%.3f", pin * 1e3),
            ("agreement_%s_pct" % label, "%.4f", difference),
        ]
    figures.append(("agreement_pct", "%.4f", max(differences)))

    # calibrated error, comparator offset at plus and minus 3 sigma
    rng = np.random.default_rng(NOISE_SEED)
    errors = []
    for sign, label in ((1, "pos"), (-1, "neg")):
        error, where, range_index = calibrated_error(channel, sign * COMPARATOR_OFFSET, rng)
        print("worst calibrated error at %+.0f mV is at %.5g Ohm on range %d"
              % (sign * COMPARATOR_OFFSET * 1e3, where, range_index))
        figures.append(("cal_error_%s_pct" % label, "%.4f", error))
        errors.append(error)
    figures.append(("cal_error_pct", "%.4f", max(errors)))
    figures.append(("enob", "%.3f", adc_model.enob(converter, rng=np.random.default_rng(NOISE_SEED))))

    worst_count, revisits = ranging_check(channel)
    figures += [("settle_worst", "%d", worst_count), ("ranges_revisited", "%d", revisits)]

    for name, form, value in figures:
        print(("%s = " + form) % (name, value))


def main():
    folder = required("SIGNOFF_DIR")
    header = required("SIGNOFF_HEADER")
    netlist = required("SIGNOFF_NETLIST")
    vref = environment("SIGNOFF_VREF")
    vdd = environment("SIGNOFF_VDD")

    def runs(bench, records):
        began = time.time()
        spice.run(bench, folder, records, header, netlist)
        print("%s ran in %.0f s" % (bench, time.time() - began), flush=True)

    channel, residual = build(folder, header, vref, vdd, runs)
    runs("benches/model_channel.sp", ["model_channel.txt"])
    codes, pins = transistor_conversions(os.path.join(folder, "model_channel.txt"), vdd)
    report(channel, residual, codes, pins)


if __name__ == "__main__":
    try:
        main()
    except (RecordError, calibration.CalibrationError) as error:
        print("model: " + str(error), file=sys.stderr)
        sys.exit(1)
