# ============================================================================
# plot_datasheet.py       Generates the datasheet's plots from a run folder
# ============================================================================
"""Usage: python3 tools/plot_datasheet.py [RUN ...] --name NAME [--only dac|error]
[--out doc]  (make plots)

Writes doc/fuksa_dac_ratio.png from the dac bench's records and
doc/fuksa_read_error.png from the model bench's records, at the three
corners, each taken from the first RUN folder that holds it. NAME names the
run in each picture's PNG description."""

import argparse
import io
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from fuksa import dac  # noqa: E402
from fuksa.records import RecordError  # noqa: E402

CORNERS = ["tt_27C_1v80", "ss_0C_1v62", "ff_70C_1v98"]
OUTPUTS = {"outs": "OUTS", "outr": "OUTR"}
DEFAULT_RUN = os.path.join("build", "signoff", "fuksa")
DAC_PNG = "fuksa_dac_ratio.png"
ERROR_PNG = "fuksa_read_error.png"
SIZE_INCHES = (8.0, 5.0)
DPI = 100


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------
def bench_folder(runs, bench, corner):
    """spec/<bench>/<corner> of the first run folder that holds it."""
    for run in runs:
        folder = os.path.join(run, "spec", bench, corner)
        if os.path.isdir(folder):
            return folder
    raise RecordError("no %s run at %s in %s" % (bench, corner, ", ".join(runs)))


def header_parameter(path, name):
    """A .param of the corner header that signoff writes into a command run."""
    if not os.path.isfile(path):
        raise RecordError("no corner header at " + path)
    with open(path) as header:
        found = re.findall(r"^\.param\s+%s\s*=\s*([-+0-9.eE]+)\s*$" % name, header.read(),
                           re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise RecordError("%s sets %s %d times" % (path, name, len(found)))
    return float(found[0])


# ----------------------------------------------------------------------------
# Level ratio error
# ----------------------------------------------------------------------------
def ratio_error_curves(levels):
    """100 x (I_k / (2^k I_0) - 1) at each sweep point, one row for each of
    ranges 1 to 8, with its sign."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 2 or levels.shape[0] != len(dac.RANGES):
        raise RecordError("expected %d levels, got %d" % (len(dac.RANGES), len(levels)))
    if np.any(levels[0] == 0):
        raise RecordError("range 0 gives no current")
    ranges = np.arange(1, len(dac.RANGES))
    return 100 * (levels[1:] / (2.0 ** ranges[:, None] * levels[0]) - 1)


def dac_curves(folder, output):
    """Sweep voltages and the signed ratio error curves of one output."""
    voltages, levels = dac.load_sweep_set(folder, dac.sweep_names(output), output)
    return np.asarray(voltages), ratio_error_curves(levels)


# ----------------------------------------------------------------------------
# Reading error of the model
# ----------------------------------------------------------------------------
def present_records(folder):
    """Stands in for the model bench's ngspice runs: the records must be there."""
    def runs(bench, records):
        missing = [name for name in records if not os.path.isfile(os.path.join(folder, name))]
        if missing:
            raise RecordError("%s lacks %s of %s" % (folder, " ".join(missing), bench))
    return runs


def rebuild_channel(folder):
    """The channel model of one corner, built from the model bench's records."""
    from fuksa import model

    header = os.path.join(folder, "header.spice")
    vref = header_parameter(header, "vref")
    vdd = header_parameter(header, "vdd")
    channel, _ = model.build(folder, header, vref, vdd, present_records(folder))
    return channel


def uncalibrated_errors(channel, resistances):
    """Resistance and signed error in percent of the uncalibrated reading on
    every range that the rule settles on, with no added comparator offset."""
    from fuksa import calibration, model

    pairs = model.settled_ranges(channel, resistances, 0.0)
    chosen, ranges = resistances[pairs[:, 0]], pairs[:, 1]
    codes = channel.code(chosen, ranges, "sensor")
    read = calibration.reading(codes, ranges, channel.adc.vref)
    return chosen, 100 * (read / chosen - 1)


def calibrated_errors(channel):
    """Resistance and signed error in percent after calibration at every code
    edge that the model bench searches, with the comparator offset at plus
    and then minus 3 sigma, one pair of arrays for each.

    The references and noise draws are the model bench's own, so that the
    worst magnitude equals its cal_error_pct."""
    from fuksa import model

    references = model.drawn_references()
    found = []
    for sign in (1, -1):
        resistances, _, errors = model.calibrated_points(channel, sign * model.COMPARATOR_OFFSET,
                                                         model.noise_generator(sign), references)
        order = np.argsort(resistances)
        found.append((resistances[order], errors[order]))
    return found


def recorded_figure(folder, name):
    """A figure that the model bench printed into its command log."""
    path = os.path.join(folder, "command.log")
    if not os.path.isfile(path):
        raise RecordError("no command log at " + path)
    with open(path) as log:
        found = re.findall(r"^%s = ([-+0-9.eE]+)$" % name, log.read(), re.MULTILINE)
    if len(found) != 1:
        raise RecordError("%s prints %s %d times" % (path, name, len(found)))
    return float(found[0])


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------
def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def save(figure, path, name):
    from PIL import Image, PngImagePlugin

    # 256 colours keep each picture near 40 kB, against 140 kB in full colour
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=256)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", "tools/plot_datasheet.py")
    info.add_text("Description", "Generated by tools/plot_datasheet.py from the records of " + name)
    image.save(path, optimize=True, pnginfo=info)


def dac_data(runs):
    """Signed ratio error curves of both outputs at every corner."""
    found = {}
    for corner in CORNERS:
        folder = bench_folder(runs, "dac", corner)
        found[corner] = {output: dac_curves(folder, output) for output in OUTPUTS}
        print("dac: %s from %s" % (corner, folder))
    return found


def error_data(runs):
    """Reading errors before and after calibration at every corner, after
    checking the rebuilt model against the calibrated error that the model
    bench printed."""
    from fuksa import model

    resistances = np.geomspace(model.LOWEST, model.HIGHEST, model.SWEEP_POINTS)
    found = {}
    for corner in CORNERS:
        folder = bench_folder(runs, "model", corner)
        channel = rebuild_channel(folder)
        before = uncalibrated_errors(channel, resistances)
        after = calibrated_errors(channel)

        worst = max(float(np.max(np.abs(errors))) for _, errors in after)
        recorded = recorded_figure(folder, "cal_error_pct")
        print("error: %s from %s, worst calibrated %.4f %%, worst uncalibrated %.4f %%"
              % (corner, folder, worst, float(np.max(np.abs(before[1])))))
        if abs(worst - recorded) > 0.5e-4 + 1e-9:
            raise RecordError("%s: the rebuilt model's worst calibrated error is %.4f %%, the bench printed %.4f %%"
                              % (corner, worst, recorded))
        found[corner] = before, after
    return found


def plot_dac(data, path, name):
    plt = pyplot()
    figure, axes = plt.subplots(len(OUTPUTS), len(CORNERS), figsize=SIZE_INCHES, sharex=True)
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(dac.RANGES) - 1))
    for column, corner in enumerate(CORNERS):
        for row, (output, label) in enumerate(OUTPUTS.items()):
            voltages, curves = data[corner][output]
            axis = axes[row][column]
            for range_index, (curve, colour) in enumerate(zip(curves, colours), start=1):
                axis.plot(voltages, curve, color=colour, marker=".", markersize=3,
                          linewidth=1, label="range %d" % range_index)
            axis.set_title("%s, %s" % (label, corner))
            axis.ticklabel_format(axis="y", style="sci", scilimits=(-2, 2))
            if row == len(OUTPUTS) - 1:
                axis.set_xlabel("output voltage (V)")
            if column == 0:
                axis.set_ylabel("ratio error (%)")

    handles, labels = axes[0][0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=len(labels), fontsize=7, frameon=False)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(figure, path, name)
    plt.close(figure)


def plot_error(data, path, name):
    plt = pyplot()
    figure, (before_axis, after_axis) = plt.subplots(1, 2, figsize=SIZE_INCHES, sharex=True)
    colours = dict(zip(CORNERS, ["tab:blue", "tab:orange", "tab:green"]))
    for corner in CORNERS:
        before, after = data[corner]
        before_axis.plot(*before, ".", markersize=2, color=colours[corner], label=corner)
        for (chosen, errors), marker in zip(after, ("^", "v")):
            after_axis.plot(chosen, errors, marker, markersize=2, color=colours[corner])

    for axis, title in ((before_axis, "before calibration"),
                        (after_axis, "after calibration, offset +12 mV (up), -12 mV (down)")):
        axis.set_xscale("log")
        axis.set_xlabel("sensor resistance (Ohm)")
        axis.set_title(title)
    before_axis.set_ylabel("reading error (%)")

    handles, labels = before_axis.get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=len(labels), fontsize=7,
                  markerscale=4, frameon=False)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(figure, path, name)
    plt.close(figure)


def main(arguments):
    parser = argparse.ArgumentParser(description="Plots of the FUKSA datasheet.")
    parser.add_argument("runs", nargs="*", default=[DEFAULT_RUN], metavar="RUN")
    parser.add_argument("--name", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--only", choices=["dac", "error"])
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    options = parser.parse_args(arguments)

    # every record is read before the first picture is drawn
    dac_found = dac_data(options.runs) if options.only in (None, "dac") else None
    error_found = error_data(options.runs) if options.only in (None, "error") else None

    if dac_found is not None:
        plot_dac(dac_found, os.path.join(options.out, DAC_PNG), options.name)
    if error_found is not None:
        plot_error(error_found, os.path.join(options.out, ERROR_PNG), options.name)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (RecordError, ValueError) as error:
        sys.exit("plot_datasheet: " + str(error))
