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
ITERATIONS = 50
TOLERANCE = 1e-9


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
        """Settled voltage of the selected pin, held below VDD.

        The DAC's output impedance is far above any sensor, so the fixed
        point converges in a few steps."""
        resistance, range_index, level_error = np.broadcast_arrays(
            np.asarray(resistance, dtype=float), np.asarray(range_index),
            np.asarray(level_error, dtype=float))
        output, load = self.outputs[pin], self.loads[pin]
        voltage = np.zeros(resistance.shape)
        for _ in range(ITERATIONS):
            current = output.current(range_index, voltage, level_error) - load.current(voltage)
            settled = np.clip(resistance * current, 0.0, self.vdd)
            step = np.max(np.abs(settled - voltage), initial=0.0)
            voltage = settled
            if step < TOLERANCE:
                return voltage
        raise ArithmeticError("the pin voltage did not settle in %d steps" % ITERATIONS)

    def code(self, resistance, range_index, pin="sensor", level_error=0.0,
             comparator_offset=0.0, rng=None, adc=None):
        voltage = self.pin_voltage(resistance, range_index, pin, level_error)
        return (adc or self.adc).convert(voltage, comparator_offset, rng)
