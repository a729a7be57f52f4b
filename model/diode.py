from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

CENTRE = 85.0
DEGREE = 4
# temperatures are scaled by this before the fit to keep the normal equations well conditioned
SCALE = 100.0


@dataclass(frozen=True)
class Diode:
    """VBE(T) = v85 + s1 (T - 85) + s2 (T - 85)^2 + s3 (T - 85)^3 + s4 (T - 85)^4, from low to high."""

    coefficients: tuple
    low: float
    high: float
    residual: float = 0.0

    def voltage(self, temperature):
        return np.polynomial.polynomial.polyval(np.asarray(temperature) - CENTRE, self.coefficients)

    def slope(self, temperature):
        derivative = np.polynomial.polynomial.polyder(self.coefficients)
        return np.polynomial.polynomial.polyval(np.asarray(temperature) - CENTRE, derivative)

    def temperature(self, volts, excess=lambda temperature: 0.0):
        """Temperature where VBE(T) equals volts + excess(T)."""
        def difference(temperature):
            return float(self.voltage(temperature)) - volts - excess(temperature)
        if difference(self.low) * difference(self.high) > 0:
            raise ValueError(f"{volts:.4f} V is not reached between {self.low:g} and {self.high:g} C")
        return brentq(difference, self.low, self.high, xtol=1e-6)


def fit(temperature, volts):
    temperature = np.asarray(temperature, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if len(temperature) < 2 * DEGREE + 2:
        raise ValueError("too few diode points to fit")
    if np.any(np.diff(volts[np.argsort(temperature)]) >= 0):
        raise ValueError("diode voltage does not fall with temperature")
    scaled = np.polynomial.polynomial.polyfit((temperature - CENTRE) / SCALE, volts, DEGREE)
    coefficients = tuple(float(value / SCALE ** power) for power, value in enumerate(scaled))
    diode = Diode(coefficients, float(temperature.min()), float(temperature.max()))
    residual = float(np.max(np.abs(diode.voltage(temperature) - volts)))
    return Diode(coefficients, diode.low, diode.high, residual)
