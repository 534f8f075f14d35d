# ============================================================================
# channel.py              Channel model from pin to code
# ============================================================================
"""A conversion of the model. The selected pin heads for the voltage where
the sensor takes what the DAC level gives less what the tracking ADC input
draws, V_dc = R x (I(k, V) - D(V)). It gets there with the time constant of
the pin's capacitance and its small-signal conductance, and the ADC
converts what it reaches at the end of the range's settling window,

    V(T) = V_dc - (V_dc - V_start) x exp(-T / tau)."""

from dataclasses import dataclass

import numpy as np

from fuksa import settling
from fuksa.adc import Adc
from fuksa.levels import InputLoad, Output
from fuksa.records import RecordError

PINS = ("sensor", "refres")
ITERATIONS = 48

# Sensor and wire on each pin, as every bench puts them there
SENSOR_CAPACITANCE = 3e-12
WIRE_CAPACITANCE   = 100e-15

# Resistance search for a sampled voltage
INVERSE_ITERATIONS = 30
INVERSE_TOLERANCE  = 1e-10


@dataclass
class Channel:
    outputs: dict  # pin name to its DAC output, OUTS for sensor, OUTR for refres
    loads: dict    # pin name to the input load while that pin is selected
    adc: Adc
    vdd: float
    multiplier: int = 1  # settling window multiplier of the logic's settle input

    def __post_init__(self):
        for pin in PINS:
            if not isinstance(self.outputs.get(pin), Output) or not isinstance(self.loads.get(pin), InputLoad):
                raise ValueError("the model lacks the %s pin" % pin)

    # ------------------------------------------------------------------------
    # Settled voltage
    # ------------------------------------------------------------------------
    def pin_voltage(self, resistance, range_index, pin="sensor", level_error=0.0):
        """Settled voltage of the selected pin, between 0 V and VDD.

        The excess R x (I - D) - V falls as V rises, so the voltage is found
        by bisection. A fixed point would not converge where the input load
        is steep against the sensor's own conductance."""
        resistance, range_index, level_error = np.broadcast_arrays(
            np.asarray(resistance, dtype=float), np.asarray(range_index),
            np.asarray(level_error, dtype=float))
        output, load = self.outputs[pin], self.loads[pin]

        def excess(voltage):
            current = output.current(range_index, voltage, level_error) - load.current(voltage)
            return resistance * current - voltage

        low = np.zeros(resistance.shape)
        high = np.full(resistance.shape, self.vdd)
        for _ in range(ITERATIONS):
            middle = (low + high) / 2
            above = excess(middle) > 0
            low = np.where(above, middle, low)
            high = np.where(above, high, middle)
        voltage = (low + high) / 2
        voltage = np.where(excess(np.zeros(voltage.shape)) <= 0, 0.0, voltage)
        return np.where(excess(np.full(voltage.shape, self.vdd)) >= 0, self.vdd, voltage)

    # ------------------------------------------------------------------------
    # Settling
    # ------------------------------------------------------------------------
    def pin_capacitance(self, pin="sensor"):
        """Sensor, wire, DAC output and tracking ADC input on the pin, in F."""
        return (SENSOR_CAPACITANCE + WIRE_CAPACITANCE
                + self.outputs[pin].capacitance + self.loads[pin].capacitance)

    def time_constant(self, resistance, range_index, pin="sensor", level_error=0.0, voltage=None):
        """Time constant of the pin at its settled voltage, in seconds.

        The sensor, the DAC output and the input load are in parallel on the
        pin, so their small-signal conductances add."""
        resistance = np.asarray(resistance, dtype=float)
        if voltage is None:
            voltage = self.pin_voltage(resistance, range_index, pin, level_error)
        conductance = (1 / resistance
                       + self.outputs[pin].conductance(range_index, voltage, level_error)
                       + self.loads[pin].conductance(voltage))
        if np.any(conductance <= 0):
            raise RecordError("the %s pin has no restoring conductance" % pin)
        return self.pin_capacitance(pin) / conductance

    def sampled_voltage(self, resistance, range_index, pin="sensor", level_error=0.0, start=0.0):
        """Pin voltage when SAMPLE falls, from start when the DAC turns on.

        A pin that the DAC has left off starts at 0 V. A level that the
        sensor cannot take drives the pin to VDD, which is no small-signal
        settling. Such a pin passes the full scale within a fifth of the
        window, so it is taken as held at VDD."""
        settled = self.pin_voltage(resistance, range_index, pin, level_error)
        tau = self.time_constant(resistance, range_index, pin, level_error, settled)
        window = settling.window(range_index, self.multiplier)
        with np.errstate(divide="ignore"):
            remaining = np.exp(-window / tau)
        sampled = settled - (settled - start) * remaining
        return np.where(settled >= self.vdd, settled, sampled)

    def resistance_at(self, voltage, range_index, pin="sensor"):
        """Resistance whose sampled pin voltage is the given voltage, from 0 V.

        The remaining step of the last pass gives the settled voltage that
        the pin must head for, V / (1 - exp(-T / tau)), and the settled
        inverse V_dc / (I - D) the resistance. The time constant moves
        little with the resistance there, so the passes converge fast even
        where a steep input load holds the pin voltage nearly fixed."""
        voltage, range_index = np.broadcast_arrays(np.asarray(voltage, dtype=float),
                                                   np.asarray(range_index))
        output, load = self.outputs[pin], self.loads[pin]
        if np.any(voltage <= 0):
            raise RecordError("no resistance samples 0 V or less on the %s pin" % pin)
        window = settling.window(range_index, self.multiplier)

        settled = voltage
        for _ in range(INVERSE_ITERATIONS):
            current = output.current(range_index, settled) - load.current(settled)
            if np.any(current <= 0) or np.any(settled >= self.vdd):
                raise RecordError("no resistance reaches every voltage asked on the %s pin" % pin)
            resistance = settled / current
            error = np.abs(self.sampled_voltage(resistance, range_index, pin) / voltage - 1)
            if np.all(error <= INVERSE_TOLERANCE):
                return resistance
            with np.errstate(divide="ignore"):
                remaining = np.exp(-window / self.time_constant(resistance, range_index, pin))
            settled = voltage / (1 - remaining)
        raise RecordError("the %s pin's resistance search stopped %.3g away from its voltage"
                          % (pin, float(error.max())))

    # ------------------------------------------------------------------------
    # Conversion
    # ------------------------------------------------------------------------
    def code(self, resistance, range_index, pin="sensor", level_error=0.0,
             comparator_offset=0.0, rng=None, adc=None, start=0.0):
        voltage = self.sampled_voltage(resistance, range_index, pin, level_error, start)
        return (adc or self.adc).convert(voltage, comparator_offset, rng)
