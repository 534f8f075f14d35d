# ============================================================================
# channel.py              Channel model from pin to code
# ============================================================================
"""A conversion of the model. The selected pin settles where the sensor
takes what the DAC level gives less what the tracking ADC input draws,
V = R x (I(k, V) - D(V)), and the ADC converts V."""

from dataclasses import dataclass

import numpy as np

from fuksa.adc import Adc
from fuksa.levels import InputLoad, Output

PINS = ("sensor", "refres")
ITERATIONS = 48


@dataclass
class Channel:
    outputs: dict  # pin name to its DAC output, OUTS for sensor, OUTR for refres
    loads: dict    # pin name to the input load while that pin is selected
    adc: Adc
    vdd: float

    def __post_init__(self):
        for pin in PINS:
            if not isinstance(self.outputs.get(pin), Output) or not isinstance(self.loads.get(pin), InputLoad):
                raise ValueError("the model lacks the %s pin" % pin)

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

    def code(self, resistance, range_index, pin="sensor", level_error=0.0,
             comparator_offset=0.0, rng=None, adc=None):
        voltage = self.pin_voltage(resistance, range_index, pin, level_error)
        return (adc or self.adc).convert(voltage, comparator_offset, rng)
