# ============================================================================
# adc.py                  SAR ADC transfer, mismatch and noise
# ============================================================================
"""The ADC of the model. A conversion compares x = G x V + O x LSB with the
bit weights of the cdac, so that ideal weights give code = floor(x / LSB).
G and O come from the transient conversions of the model bench, the weights
from a draw of the kit's MIM mismatch, and the noise from its .noise runs."""

import math
import os
import re
from dataclasses import dataclass

import numpy as np

from fuksa import readout
from fuksa.records import RecordError, crossings, load_columns, value_at

BITS = 10
CODES = 2 ** BITS
UNITS = CODES
TOP_CODE = CODES - 1
MIM_SEED = 1
NODES = readout.CODE_NODES + readout.EN_NODES + ["done", "track", "sample", "sensor"]


def ideal_weights(vref):
    return vref * 2.0 ** np.arange(BITS) / CODES


# ----------------------------------------------------------------------------
# Conversions
# ----------------------------------------------------------------------------
@dataclass
class Adc:
    vref: float
    gain: float = 1.0
    offset: float = 0.0            # LSB
    weights: np.ndarray = None     # V, bit 0 first
    sampling_noise: float = 0.0    # V rms, one draw a conversion
    comparator_noise: float = 0.0  # V rms, one draw a decision

    def __post_init__(self):
        if self.weights is None:
            self.weights = ideal_weights(self.vref)
        self.weights = np.asarray(self.weights, dtype=float)

    @property
    def lsb(self):
        return self.vref / CODES

    def ideal(self):
        """The same transfer with ideal weights and no noise."""
        return Adc(self.vref, self.gain, self.offset)

    def convert(self, voltage, comparator_offset=0.0, rng=None):
        """Codes for input voltages, a positive offset reading high."""
        voltage = np.asarray(voltage, dtype=float)
        x = self.gain * voltage + self.offset * self.lsb + comparator_offset
        if rng is not None and self.sampling_noise > 0:
            x = x + rng.normal(0.0, self.sampling_noise, x.shape)
        level = np.zeros(x.shape)
        code = np.zeros(x.shape, dtype=int)
        for bit in reversed(range(BITS)):
            trial = level + self.weights[bit]
            decision = x
            if rng is not None and self.comparator_noise > 0:
                decision = x + rng.normal(0.0, self.comparator_noise, x.shape)
            high = decision >= trial
            level = np.where(high, trial, level)
            code = code + high * (1 << bit)
        return code


def enob(adc, samples=4096, cycles=401, rng=None):
    """Effective bits of a sine 0.1 dB below full scale, from its spectrum.

    The sine is applied to x, so gain and offset do not enter, and the
    figure is scaled up to a full-scale sine."""
    amplitude = adc.vref / 2 * 10 ** (-0.1 / 20)
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    x = adc.vref / 2 + amplitude * np.sin(phase)
    plain = Adc(adc.vref, 1.0, 0.0, adc.weights, adc.sampling_noise, adc.comparator_noise)
    codes = plain.convert(x, rng=rng).astype(float)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if rest <= 0:
        raise RecordError("the sine gives no noise or distortion")
    sinad = 10 * math.log10(signal / rest)
    return (sinad - 1.76 + 20 * math.log10(adc.vref / 2 / amplitude)) / 6.02


# ----------------------------------------------------------------------------
# Gain and offset from the transient conversions
# ----------------------------------------------------------------------------
def fit_transfer(voltages, codes, vref):
    """G and O of code = floor(G x V / LSB + O), fitted through the middles of
    the code bins, and the largest distance of a code from the line in LSB."""
    voltages = np.asarray(voltages, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if len(voltages) < 3:
        raise RecordError("%d conversions, at least 3 are needed for the ADC fit" % len(voltages))
    if np.any((codes <= 0) | (codes >= TOP_CODE)):
        raise RecordError("an ADC fit conversion reads code 0 or 1023")
    ideal = voltages * CODES / vref
    matrix = np.column_stack([ideal, np.ones(len(ideal))])
    (gain, offset), *_ = np.linalg.lstsq(matrix, codes + 0.5, rcond=None)
    residual = np.max(np.abs(codes + 0.5 - (gain * ideal + offset)))
    return gain, offset, residual


def sampled_inputs(columns, found, vdd):
    """Input voltage at the SAMPLE fall of each conversion."""
    times = columns["time"]
    falls = crossings(times, columns["sample"], vdd / 2, rising=False)
    inputs = []
    for conversion in found:
        before = [edge for edge in falls if edge < conversion.time]
        if not before:
            raise RecordError("no SAMPLE fall before DONE at %.4g s" % conversion.time)
        inputs.append(value_at(times, columns["sensor"], before[-1]))
    return inputs


def load_conversions(path, vdd, count):
    """Input voltages and codes of the ADC transient, which must hold count
    conversions on range 8."""
    columns = load_columns(path, NODES, rows=1)
    found = readout.conversions(columns, vdd)
    if len(found) != count:
        raise RecordError("%s holds %d conversions, not %d" % (path, len(found), count))
    if any(conversion.range != 8 for conversion in found):
        raise RecordError("an ADC conversion left range 8")
    return sampled_inputs(columns, found, vdd), [conversion.code for conversion in found]


# ----------------------------------------------------------------------------
# MIM mismatch from the kit
# ----------------------------------------------------------------------------
def kit_file(header, part):
    """The kit model file that the corner header includes, by part of its name."""
    with open(header) as source:
        for line in source:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".include" and part in os.path.basename(words[1]):
                return words[1].strip("\"'")
    raise RecordError("the header %s includes no %s file" % (header, part))


def kit_parameter(path, pattern):
    with open(path) as source:
        found = re.search(pattern, source.read())
    if not found:
        raise RecordError("%s holds no %s" % (path, pattern.split("\\")[0]))
    return found


def mim_unit_sigma(header, side=1.0):
    """Relative sigma of one sky130_fd_pr__cap_mim_m3_1 unit of side x side um.

    The kit's model (continuous/models_capacitors.spice) scales the area by
    1 + AGAUSS x sw_mm_cmim / sqrt(wc x lc), where wc = w + sw_cap_mim_dw and
    sw_mm_cmim is given in continuous/models_global.spice."""
    coefficient = float(kit_parameter(kit_file(header, "models_global"),
                                      r"sw_mm_cmim\s*=\s*([-+0-9.eE]+)").group(1))
    growth = kit_parameter(kit_file(header, "parameters_cap"),
                           r"sw_cap_mim_dw\s*=\s*\{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}")
    corner_factor = float(kit_parameter(header, r"corner_factor\s*=\s*([-+0-9.eE]+)").group(1))
    width = side + (float(growth.group(1)) + corner_factor * float(growth.group(2))) * 1e6
    if not 0 < coefficient < 1 or width <= 0:
        raise RecordError("MIM mismatch of %g on %g um is not a usable figure" % (coefficient, width))
    return coefficient / width


def mismatched_weights(sigma, vref, seed=MIM_SEED):
    """Bit weights of one draw of the 1024 units and the terminating unit."""
    units = 1 + sigma * np.random.default_rng(seed).standard_normal(UNITS)
    bounds = np.concatenate([[0], np.cumsum(2 ** np.arange(BITS))])
    bits = np.array([units[bounds[bit]:bounds[bit + 1]].sum() for bit in range(BITS)])
    return vref * bits / units.sum()


def linearity(weights, vref):
    """Worst DNL and INL in LSB, from the code edges of the weights."""
    codes = np.arange(CODES)
    bits = (codes[:, None] >> np.arange(BITS)) & 1
    edges = bits @ weights / (vref / CODES)
    widths = np.diff(edges)
    return np.max(np.abs(widths - 1)), np.max(np.abs(edges - codes))


# ----------------------------------------------------------------------------
# Noise estimates from .noise
# ----------------------------------------------------------------------------
def load_total(path):
    """onoise_total of a noise run, V rms."""
    value = load_columns(path, ["onoise_total"], scale=None, rows=1)["onoise_total"][0]
    if not value > 0:
        raise RecordError("%s gives no noise" % path)
    return value


def load_gain(path, node):
    columns = load_columns(path, [node], scale="frequency", rows=1)
    gain = columns[node][0]
    if not gain > 1:
        raise RecordError("%s gives a gain of %g" % (path, gain))
    return gain
