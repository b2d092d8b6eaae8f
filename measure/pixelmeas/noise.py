"""Equivalent noise charge from an output noise spectrum."""
import math

ELECTRON = 1.602176634e-19


def integrate(frequency, density):
    """Integral of a noise density (V/rtHz) squared over frequency, trapezoid in linear frequency."""
    if len(frequency) != len(density) or len(frequency) < 2:
        raise ValueError("spectrum needs at least two matching points")
    if any(f1 <= f0 for f0, f1 in zip(frequency, frequency[1:])):
        raise ValueError("frequency does not increase")
    total = 0.0
    for f0, f1, d0, d1 in zip(frequency, frequency[1:], density, density[1:]):
        total += (f1 - f0) * (d0 * d0 + d1 * d1) / 2
    return total


def enc(frequency, density, gain_v_per_e):
    """Rms noise at the output divided by the charge gain, in electrons."""
    if gain_v_per_e <= 0:
        raise ValueError("charge gain must be positive")
    return math.sqrt(integrate(frequency, density)) / gain_v_per_e
