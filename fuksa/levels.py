# ============================================================================
# levels.py               DAC levels and pin loads against the pin voltage
# ============================================================================
"""Currents into a pin from the DC sweeps of the model bench.

A level is I(k, V) = 2^k x Iu(V) x (1 + e_k(V)) + (1 - 2^k / 256) x L(V),
where Iu is the unit current of range 0 less the leakage of its 255 off
cells, e_k the ratio error of range k and L the leakage of all 256 cells
off. While tracking, the ADC input draws D(V) from the selected pin, most of
it through the off sense switch into the unselected pin at 0 V.

Each block also holds the capacitance that it puts on the pin, from one AC
point of the model bench at 0.9 V and 1 kHz."""

import math
import os
from dataclasses import dataclass

import numpy as np

from fuksa import dac
from fuksa.records import RecordError, load_columns

RANGES = len(dac.RANGES)
CELLS = 256
SCALE = dac.SCALE

# Half the span of the difference that gives a small-signal conductance.
# The sweeps step 0.1 V or 0.2 V, so this takes the slope of one segment.
SLOPE_STEP = 5e-3


def range_cells(range_index):
    return 2 ** np.asarray(range_index)


def slope(function, voltage, voltages):
    """dF/dV of a current interpolated in a sweep, 0 beyond the sweep.

    The difference is kept inside the sweep, so the slope at its ends is
    that of the end segment and not half of it."""
    voltage = np.asarray(voltage, dtype=float)
    lower = np.clip(voltage - SLOPE_STEP, voltages[0], voltages[-1])
    upper = np.clip(voltage + SLOPE_STEP, voltages[0], voltages[-1])
    span = np.where(upper > lower, upper - lower, 1.0)
    return np.where(upper > lower, (function(upper) - function(lower)) / span, 0.0)


# ----------------------------------------------------------------------------
# DAC levels
# ----------------------------------------------------------------------------
@dataclass
class Output:
    """Level currents into one output, swept over its pin voltage."""
    voltages: np.ndarray  # sweep points, V
    levels: np.ndarray    # current of ranges 0 to 8 at each point, A
    leakage: np.ndarray   # current with every group off, A
    capacitance: float    # on the output at range 0, F

    def __post_init__(self):
        check_capacitance(self.capacitance)
        self.voltages = np.asarray(self.voltages, dtype=float)
        self.levels = np.asarray(self.levels, dtype=float)
        self.leakage = np.asarray(self.leakage, dtype=float)
        if self.levels.shape != (RANGES, len(self.voltages)) or self.leakage.shape != self.voltages.shape:
            raise RecordError("level sweeps do not share their voltages")
        if len(self.voltages) < 2 or np.any(np.diff(self.voltages) <= 0):
            raise RecordError("level sweep voltages do not rise")
        if np.any(self.unit() <= 0):
            raise RecordError("range 0 gives no current")

    def off_share(self, range_index):
        return 1 - range_cells(range_index) / CELLS

    def unit(self):
        """Unit current Iu at each sweep point."""
        return self.levels[0] - self.off_share(0) * self.leakage

    def ratio_errors(self):
        """e_k at each sweep point, one row a range."""
        on = self.levels - np.outer(self.off_share(np.arange(RANGES)), self.leakage)
        return on / np.outer(range_cells(np.arange(RANGES)), self.unit()) - 1

    def current(self, range_index, voltage, level_error=0.0):
        """I(k, V), with the on part scaled by (1 + level_error).

        Beyond the sweep the current holds its end value."""
        range_index, voltage, level_error = np.broadcast_arrays(
            np.asarray(range_index), np.asarray(voltage, dtype=float),
            np.asarray(level_error, dtype=float))
        unit = np.interp(voltage, self.voltages, self.unit())
        errors = self.ratio_errors()
        ratio = np.zeros(voltage.shape)
        for k in range(RANGES):
            chosen = range_index == k
            ratio[chosen] = np.interp(voltage[chosen], self.voltages, errors[k])
        if np.any((range_index < 0) | (range_index >= RANGES)):
            raise ValueError("range outside 0 to 8")
        on = range_cells(range_index) * unit * (1 + ratio) * (1 + level_error)
        return on + self.off_share(range_index) * np.interp(voltage, self.voltages, self.leakage)

    def conductance(self, range_index, voltage, level_error=0.0):
        """Output conductance -dI/dV that the level puts on the pin."""
        return -slope(lambda point: self.current(range_index, point, level_error), voltage, self.voltages)


def load_output(folder, output):
    """Sweeps model_<output>_<k>.txt and model_off_<output>.txt of the bench,
    and the AC point model_admittance_<output>.txt."""
    names = dac.sweep_names(output, prefix="model") + ["model_off_%s.txt" % output]
    voltages, levels = dac.load_sweep_set(folder, names, output)
    capacitance = load_capacitance(os.path.join(folder, "model_admittance_%s.txt" % output))
    return Output(voltages, levels[:RANGES], levels[RANGES], capacitance)


# ----------------------------------------------------------------------------
# ADC input while tracking
# ----------------------------------------------------------------------------
@dataclass
class InputLoad:
    """Current that the tracking ADC input draws from the selected pin."""
    voltages: np.ndarray    # selected pin, V
    drawn: np.ndarray       # out of the selected pin, A
    unselected: np.ndarray  # of which into the unselected pin, A
    capacitance: float      # on the selected pin, F

    def __post_init__(self):
        check_capacitance(self.capacitance)
        self.voltages = np.asarray(self.voltages, dtype=float)
        self.drawn = np.asarray(self.drawn, dtype=float)
        self.unselected = np.asarray(self.unselected, dtype=float)
        if len(self.voltages) < 2 or np.any(np.diff(self.voltages) <= 0):
            raise RecordError("input load sweep voltages do not rise")

    def current(self, voltage):
        return np.interp(voltage, self.voltages, self.drawn)

    def conductance(self, voltage):
        """dD/dV, which loads the pin."""
        return slope(self.current, voltage, self.voltages)


def load_input(folder, pin):
    """Sweep model_load_<pin>.txt and AC point model_admittance_<pin>.txt,
    pin sensor or refres.

    Each pin sits behind a 0 V source, so the selected source carries the
    drawn current with a negative sign and the unselected one takes what
    the off sense switch passes."""
    other = {"sensor": "refres", "refres": "sensor"}[pin]
    sources = {"sensor": "i(vsen)", "refres": "i(vref)"}
    columns = load_columns(os.path.join(folder, "model_load_%s.txt" % pin),
                           [pin, sources[pin], sources[other]], scale=SCALE)
    capacitance = load_capacitance(os.path.join(folder, "model_admittance_%s.txt" % pin))
    return InputLoad(columns[pin], [-value for value in columns[sources[pin]]],
                     columns[sources[other]], capacitance)


# ----------------------------------------------------------------------------
# Capacitance on a pin
# ----------------------------------------------------------------------------
def check_capacitance(capacitance):
    if not (isinstance(capacitance, (int, float)) and math.isfinite(capacitance) and capacitance >= 0):
        raise RecordError("a pin capacitance of %r F is not a usable figure" % (capacitance,))


def load_capacitance(path):
    """Capacitance in F from one AC point, whose record holds the admittance
    into the block as re and im."""
    columns = load_columns(path, ["re", "im"], scale="frequency", rows=1)
    if len(columns["frequency"]) != 1:
        raise RecordError("%s holds %d frequencies, not 1" % (path, len(columns["frequency"])))
    frequency = columns["frequency"][0]
    if not frequency > 0:
        raise RecordError("%s: frequency %g" % (path, frequency))
    capacitance = columns["im"][0] / (2 * math.pi * frequency)
    if not capacitance > 0:
        raise RecordError("%s: the pin is not capacitive (%g F)" % (path, capacitance))
    return capacitance
