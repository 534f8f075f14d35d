# ============================================================================
# model.py                Channel model bench with the host calibration
# ============================================================================
"""Simulates the blocks at the corner that signoff gives, builds the channel
model from those runs and prints its figures, among them the calibrated
error, the ENOB and the agreement with two whole-channel conversions.

Every conversion of the model samples its pin at the end of the range's
settling window. A newly selected pin starts between 0 V, where its sensor
holds it while unselected, and the charge that the force bus and ADCIN bring
from the last pin (PIN_START_HIGH). The settling error is linear in the
start, so the range checks run from both ends. The calibrated error starts
from 0 V, the farther end for every reading that holds its range: a held
code is at least 450 (about 0.44 V), which lies farther from 0 V than from
PIN_START_HIGH."""

import dataclasses
import itertools
import os
import sys
import time

import numpy as np

from fuksa import adc as adc_model
from fuksa import calibration, levels, ranging, readout, settling, spice
from fuksa.channel import Channel
from fuksa.records import RecordError, environment, load_columns

COMPARATOR_OFFSET = 12e-3
SWEEP_POINTS      = 300
LOWEST            = 10e3
HIGHEST           = 9e6
NOISE_SEEDS       = {1: 2, -1: 3}
ENOB_SEED         = 2
EDGE_STEP         = 1e-7
ADC_CONVERSIONS   = 8

# The specification's calibrated error and its stretch, which set the
# reference tolerance that the host needs
CALIBRATED_LIMIT  = 2.0
STRETCH_LIMIT     = 1.0

# The model reads its references within 0.1%, drawn once and seeded
REFERENCE_CLASS   = 1e-3
REFERENCE_SEED    = 5
TOLERANCE_SEARCH  = (0.0, 0.05, 20)

LEVEL_PATTERNS = {
    "model": np.zeros(settling.RANGES),
    "high": np.full(settling.RANGES, 0.03),
    "low": np.full(settling.RANGES, -0.03),
    "alternate": 0.03 * (-1.0) ** np.arange(settling.RANGES),
    "alternate_inverse": -0.03 * (-1.0) ** np.arange(settling.RANGES),
}
CHANGE_POINTS = 40

# Start of a newly selected pin. The mux bench prints the pin's voltage just
# after a switch from a pin at 0.9 V, 0.449 V at tt_27C_1v80 (about half of
# it, the share of the bus and ADCIN against the pin). A pin read in range
# holds the force bus at most 1.05 V (mux bench), so its half, 0.53 V,
# bounds the start after every in-range reading. After an over-range
# reading the bus stands near VDD, and the logic settles for its recovery
# floor of 128 cycles.
PIN_START_HIGH = 0.55
PIN_STARTS     = (0.0, PIN_START_HIGH)

# Settle multipliers of the logic's settle input, for the settling error at
# the operating condition
MULTIPLIERS = (1, 2, 4, 8)

# A scan of the sensor pins, each at its own resistance and range
SCAN_PINS     = 24
SCAN_DEALINGS = 4
SCAN_SEED     = 7
AGREEMENT = ((1e4, 8), (9e6, 0))

DAC_RECORDS = (["model_off_outs.txt", "model_off_outr.txt"]
               + ["model_%s_%d.txt" % (output, k) for output in ("outs", "outr") for k in range(9)]
               + ["model_admittance_outs.txt", "model_admittance_outr.txt"])
INPUT_RECORDS = ["model_load_sensor.txt", "model_load_refres.txt", "model_noise_sampling.txt",
                 "model_noise_comparator.txt", "model_gain_comparator.txt",
                 "model_admittance_sensor.txt", "model_admittance_refres.txt"]
INPUT_PINS = ("sensor", "refres")
COMPARATOR_NODE = "vm(xcn.p2,xcn.n2)"


# ----------------------------------------------------------------------------
# Host calibration and the calibrated error
# ----------------------------------------------------------------------------
def nominal_references():
    return np.array([calibration.references(k) for k in range(settling.RANGES)])


def drawn_references(tolerance=REFERENCE_CLASS, seed=REFERENCE_SEED):
    """Reference values of one draw within the tolerance class, one row a range."""
    spread = np.random.default_rng(seed).uniform(-1.0, 1.0, (settling.RANGES, 2))
    return nominal_references() * (1 + tolerance * spread)


def calibrate(channel, offset, rng=None, references=None):
    """One calibration a range, from the reference readings with the sensor
    pin unselected. references holds the true values, while the host
    calibrates with the nominal ones."""
    actual = nominal_references() if references is None else np.asarray(references)
    ranges = np.repeat(np.arange(settling.RANGES), 2)
    codes = channel.code(actual.ravel(), ranges, pin="refres", comparator_offset=offset,
                         rng=rng).reshape(actual.shape)
    return [calibration.calibrate(range_index, int(low), int(high), channel.adc.vref)
            for range_index, (low, high) in enumerate(codes)]


def code_table(channel, resistances, offset=0.0, level_error=0.0, start=0.0):
    """Noiseless sensor codes, one row a resistance and one column a range,
    each conversion starting its pin at start volts."""
    ranges = np.arange(settling.RANGES)
    return channel.code(np.asarray(resistances)[:, None], ranges[None, :], "sensor",
                        np.broadcast_to(level_error, (settling.RANGES,))[None, :], offset,
                        start=start)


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


def edge_points(channel, offset):
    """Sensor resistances just below and just above every code edge of every
    range, with both ends of the span, each on a range that its noiseless
    code holds.

    The error of a reading is largest at the ends of a code's span, and the
    ADC's transitions can only lie where the sampled input meets the sum of
    the weights of some code, so these points hold the noiseless worst."""
    converter = channel.adc
    codes = np.arange(1, adc_model.CODES)
    bits = (codes[:, None] >> np.arange(adc_model.BITS)) & 1
    voltages = (bits @ converter.weights - converter.offset * converter.lsb - offset) / converter.gain
    voltages = voltages[(voltages > 0) & (voltages < channel.vdd)]

    output, load = channel.outputs["sensor"], channel.loads["sensor"]
    resistances, ranges = [], []
    for range_index in range(settling.RANGES):
        current = output.current(range_index, voltages) - load.current(voltages)
        edges = channel.resistance_at(voltages[current > 0], range_index)
        found = np.concatenate([edges * (1 - EDGE_STEP), edges * (1 + EDGE_STEP), [LOWEST, HIGHEST]])
        found = found[(found >= LOWEST) & (found <= HIGHEST)]
        resistances.append(found)
        ranges.append(np.full(len(found), range_index))
    resistances, ranges = np.concatenate(resistances), np.concatenate(ranges)

    noiseless = channel.code(resistances, ranges, "sensor", comparator_offset=offset)
    holding = settling.HOLDS[noiseless, ranges]
    if not holding.any():
        raise RecordError("no code edge holds its range")
    return resistances[holding], ranges[holding]


def sensor_readings(channel, offset, rng=None):
    """Edge resistances, their ranges and the codes read there."""
    resistances, ranges = edge_points(channel, offset)
    codes = channel.code(resistances, ranges, "sensor", comparator_offset=offset, rng=rng)
    return resistances, ranges, codes


def signed_errors(channel, calibrations, readings):
    """Error in percent of each calibrated reading, signed."""
    resistances, ranges, codes = readings
    slopes = np.array([found.slope for found in calibrations])
    intercepts = np.array([found.intercept for found in calibrations])
    read = slopes[ranges] * calibration.reading(codes, ranges, channel.adc.vref) + intercepts[ranges]
    return 100 * (read / resistances - 1)


def calibrated_points(channel, offset, rng=None, references=None):
    """Resistances, ranges and signed calibrated errors at every edge point.
    The references are read before the sensor, as the host does."""
    found = calibrate(channel, offset, rng, references)
    readings = sensor_readings(channel, offset, rng)
    return readings[0], readings[1], signed_errors(channel, found, readings)


def calibrated_error(channel, offset, rng=None, references=None):
    """Worst error in percent after calibration, and where."""
    resistances, ranges, errors = calibrated_points(channel, offset, rng, references)
    worst = int(np.argmax(np.abs(errors)))
    return abs(errors[worst]), resistances[worst], int(ranges[worst])


def noise_generator(sign):
    """The seeded generator of one offset sign."""
    return np.random.default_rng(NOISE_SEEDS[sign])


def calibrated_errors(channel, references=None, noise=True):
    """Worst calibrated error at each offset sign, each sign with its own
    generator, as {sign: (error, resistance, range)}."""
    return {sign: calibrated_error(channel, sign * COMPARATOR_OFFSET,
                                   noise_generator(sign) if noise else None, references)
            for sign in (1, -1)}


def worst_of(found):
    """The largest error of {sign: (error, resistance, range)}."""
    return max(error for error, _, _ in found.values())


def tolerance_limit(channel, limit_pct, search=TOLERANCE_SEARCH):
    """Largest reference tolerance at which the calibrated error stays within
    limit_pct, with each range's two references at the worst of the four
    sign pairs and the noise draws of the calibrated error.

    The sensor readings do not depend on the references, so they are drawn
    once, and each calibration starts a generator of the same seed, whose
    reference draws then equal those of the calibrated error."""
    nominal = nominal_references()
    readings = {}
    for sign in (1, -1):
        rng = noise_generator(sign)
        calibrate(channel, sign * COMPARATOR_OFFSET, rng)
        readings[sign] = sensor_readings(channel, sign * COMPARATOR_OFFSET, rng)

    def worst(tolerance):
        found = 0.0
        for sign, reading in readings.items():
            for pair in ((1, 1), (1, -1), (-1, 1), (-1, -1)):
                references = nominal * (1 + tolerance * np.array(pair))
                try:
                    calibrations = calibrate(channel, sign * COMPARATOR_OFFSET, noise_generator(sign),
                                             references)
                except calibration.CalibrationError:
                    return np.inf
                errors = np.abs(signed_errors(channel, calibrations, reading))
                found = max(found, float(errors.max()))
        return found

    low, high, steps = search
    if worst(low) > limit_pct:
        return low
    if worst(high) <= limit_pct:
        raise RecordError("the calibrated error stays within %g %% up to a tolerance of %g %%"
                          % (limit_pct, 100 * high))
    for _ in range(steps):
        middle = (low + high) / 2
        low, high = (middle, high) if worst(middle) <= limit_pct else (low, middle)
    return low


# ----------------------------------------------------------------------------
# Range settling through the logic's rule
# ----------------------------------------------------------------------------
def ranging_check(channel):
    """Worst settling count and the count of cases that enter a range twice,
    over every resistance, start range, pin start voltage, level pattern and
    offset, and over a change of resistance after one to three conversions."""
    resistances = np.geomspace(LOWEST, HIGHEST, SWEEP_POINTS)
    changes = np.geomspace(LOWEST, HIGHEST, CHANGE_POINTS)
    worst, revisits = 0, 0
    for pattern, offset, start in itertools.product(
            LEVEL_PATTERNS.values(), (-COMPARATOR_OFFSET, 0.0, COMPARATOR_OFFSET), PIN_STARTS):
        result = settling.from_every_start(code_table(channel, resistances, offset, pattern, start))
        worst = max(worst, int(result.conversions.max()))
        revisits += int(result.revisited.sum())

        table = code_table(channel, changes, offset, pattern, start)
        for change_after in (1, 2, 3):
            counts, revisited = settling.after_change(table, table, change_after)
            worst = max(worst, int(counts.max()))
            revisits += int(revisited.sum())
    return worst, revisits


def scan_check(channel):
    """Worst settling count of a pin and the count of pins that enter a
    range twice, in scans of 24 pins that each hold their own resistance
    from 10 kOhm to 9 MOhm. Every dealing draws the resistances and the scan
    order afresh, the two ends of the span always among them, and runs from
    every common start range, pin start voltage, level pattern and offset."""
    rng = np.random.default_rng(SCAN_SEED)
    worst, revisits = 0, 0
    for _ in range(SCAN_DEALINGS):
        inner = LOWEST * (HIGHEST / LOWEST) ** rng.random(SCAN_PINS - 2)
        resistances = rng.permutation(np.concatenate([[LOWEST, HIGHEST], inner]))
        order = rng.permutation(SCAN_PINS)
        for pattern, offset, pin_start in itertools.product(
                LEVEL_PATTERNS.values(), (-COMPARATOR_OFFSET, 0.0, COMPARATOR_OFFSET), PIN_STARTS):
            table = code_table(channel, resistances, offset, pattern, pin_start)
            for start in range(settling.RANGES):
                result = settling.settling(*settling.scan(table, order, start=start))
                worst = max(worst, int(result.conversions.max()))
                revisits += int(result.revisited.sum())
    return worst, revisits


def settle_errors(channel):
    """Worst settling error in LSB of a reading that holds its range, for
    each settle multiplier, from either pin start, with the sensor
    capacitance of the operating conditions on the pin.

    The error is what the window leaves of the step from the start to the
    settled voltage, |V_dc - V_start| x exp(-T / tau), over the sweep's
    resistances on every range whose settled code lies in the hold band."""
    resistances = np.geomspace(LOWEST, HIGHEST, SWEEP_POINTS)[:, None]
    ranges = np.arange(settling.RANGES)[None, :]
    lsb = channel.adc.vref / (ranging.TOP_CODE + 1)
    settled = channel.pin_voltage(resistances, ranges)
    held = (settled >= ranging.HOLD_LOW * lsb) & (settled <= ranging.HOLD_HIGH * lsb)
    if not np.any(held):
        raise RecordError("no resistance of the sweep holds a range")
    found = {}
    for multiplier in MULTIPLIERS:
        windowed = dataclasses.replace(channel, multiplier=multiplier)
        error = max(float(np.abs(windowed.sampled_voltage(resistances, ranges, start=start)
                                 - settled)[held].max()) for start in PIN_STARTS)
        found[multiplier] = error / lsb
    return found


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


def pin_agreement_pct(model_volts, transistor_volts):
    """Difference of the sampled pin voltages, which the codes quantize."""
    if not transistor_volts > 0:
        raise RecordError("the transistors sampled %.4g V on the pin" % transistor_volts)
    return 100 * abs(model_volts / transistor_volts - 1)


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


def input_loads(folder):
    """The tracking load of each pin, from the records of model_input.sp."""
    return {pin: levels.load_input(folder, pin) for pin in INPUT_PINS}


def build(folder, header, vref, vdd, runs):
    """The channel model of this corner, and the residual of its ADC fit."""
    runs("benches/model_input.sp", INPUT_RECORDS)
    loads = input_loads(folder)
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
    pin_differences = []
    for (resistance, range_index), model_code, code, pin, difference in zip(
            AGREEMENT, model_codes, transistor_codes, transistor_pins, differences):
        label = "10k" if resistance < 1e5 else "9m"
        model_pin = float(channel.sampled_voltage(resistance, range_index))
        pin_differences.append(pin_agreement_pct(model_pin, pin))
        figures += [
            ("code_%s_model" % label, "%d", model_code),
            ("code_%s_transistor" % label, "%d", code),
            ("pin_%s_model_mv" % label, "%.3f", model_pin * 1e3),
            ("pin_%s_transistor_mv" % label, "%.3f", pin * 1e3),
            ("agreement_%s_pct" % label, "%.4f", difference),
            ("pin_agreement_%s_pct" % label, "%.4f", pin_differences[-1]),
        ]
    figures.append(("agreement_pct", "%.4f", max(differences)))
    figures.append(("pin_agreement_pct", "%.4f", max(pin_differences)))

    # settling of the pin at 9 MOhm on range 0
    resistance, range_index = AGREEMENT[1]
    settled = float(channel.pin_voltage(resistance, range_index))
    figures += [
        ("pin_capacitance_pf", "%.4f", channel.pin_capacitance("sensor") * 1e12),
        ("refres_capacitance_pf", "%.4f", channel.pin_capacitance("refres") * 1e12),
        ("tau_9m_us", "%.3f", float(channel.time_constant(resistance, range_index)) * 1e6),
        ("pin_9m_remaining_pct", "%.4f",
         100 * (1 - float(channel.sampled_voltage(resistance, range_index)) / settled)),
    ]

    # calibrated error, comparator offset at plus and minus 3 sigma
    references = drawn_references()
    found = calibrated_errors(channel, references)
    for sign, label in ((1, "pos"), (-1, "neg")):
        error, where, range_index = found[sign]
        print("worst calibrated error at %+.0f mV is at %.5g Ohm on range %d"
              % (sign * COMPARATOR_OFFSET * 1e3, where, range_index))
        figures.append(("cal_error_%s_pct" % label, "%.4f", error))
    figures.append(("cal_error_pct", "%.4f", worst_of(found)))
    figures.append(("cal_error_noiseless_pct", "%.4f", worst_of(calibrated_errors(channel, references, noise=False))))
    figures.append(("cal_points", "%d", sum(len(edge_points(channel, sign * COMPARATOR_OFFSET)[0])
                                            for sign in (1, -1))))
    figures.append(("reference_class_pct", "%.3g", 100 * REFERENCE_CLASS))
    figures.append(("reference_tolerance_pct", "%.3f", 100 * tolerance_limit(channel, CALIBRATED_LIMIT)))
    figures.append(("reference_tolerance_stretch_pct", "%.3f", 100 * tolerance_limit(channel, STRETCH_LIMIT)))
    figures.append(("enob", "%.3f", adc_model.enob(converter, rng=np.random.default_rng(ENOB_SEED))))

    for multiplier, error in settle_errors(channel).items():
        figures.append(("settle_error_x%d_lsb" % multiplier, "%.3g", error))

    worst_count, revisits = ranging_check(channel)
    scan_worst, scan_revisits = scan_check(channel)
    figures += [("scan_settle_worst", "%d", scan_worst), ("scan_ranges_revisited", "%d", scan_revisits),
                ("settle_worst", "%d", max(worst_count, scan_worst)),
                ("ranges_revisited", "%d", revisits + scan_revisits)]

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
