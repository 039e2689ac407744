"""Input-referred current noise of the receive TIA."""

import math
from dataclasses import dataclass

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


class NoiseError(Exception):
    pass


@dataclass(frozen=True)
class Noise:
    """Densities in A/rtHz at one frequency. The three terms add as powers."""
    resistor: float
    amplifier: float
    reference: float

    @property
    def total(self):
        return math.sqrt(self.resistor ** 2 + self.amplifier ** 2 + self.reference ** 2)


def _finite(value, label, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise NoiseError(f"{label} must be a finite number, not {value!r}")
    if value < 0 or (positive and value == 0):
        raise NoiseError(f"{label} must be above 0, not {value}")
    return float(value)


def resistor(rf, temp):
    """Current noise of the feedback resistor rf (Ohm) at temp (degrees C)."""
    kelvin = _finite(temp + KELVIN, "absolute temperature")
    return math.sqrt(4 * BOLTZMANN * kelvin / _finite(rf, "rf"))


def admittance(frequency, rf, ct):
    """|1/rf + j 2 pi f ct|, through which a voltage at the input pair or on vref reaches
    the input as a current. ct is the whole capacitance at in, the feedback capacitor
    included."""
    return abs(1 / _finite(rf, "rf") + 2j * math.pi * _finite(frequency, "frequency") * _finite(ct, "ct"))


def amplifier(gm, drain_noise):
    """Input-referred voltage noise (V/rtHz) of a differential stage with input devices of
    transconductance gm (S). drain_noise lists the drain current noise powers (A^2/Hz)
    of one side: the input device and every device that adds its current to that
    side's output, each counted once. Both sides add."""
    if not drain_noise:
        raise NoiseError("no drain noise given")
    power = sum(_finite(value, "drain noise", positive=False) for value in drain_noise)
    return math.sqrt(2 * power) / _finite(gm, "gm")


def input_current(frequency, *, rf, ct, temp, amplifier_voltage, reference_voltage):
    """Input-referred current noise (A/rtHz) at frequency, term by term."""
    through = admittance(frequency, rf, ct)
    return Noise(
        resistor=resistor(rf, temp),
        amplifier=_finite(amplifier_voltage, "amplifier noise", positive=False) * through,
        reference=_finite(reference_voltage, "reference noise", positive=False) * through)
