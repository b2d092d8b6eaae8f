"""Parameters of the channel's blocks from their .ac, .noise and .dc tables."""
import math

import numpy as np

from .spectrum import BOLTZMANN, SpectrumError, complex_column

KELVIN = 273.15


def at(frequency, values, target):
    """A column's value at one frequency, linear in log f."""
    if not frequency[0] <= target <= frequency[-1]:
        raise SpectrumError(f"{target:g} Hz is outside the table's {frequency[0]:g} to {frequency[-1]:g} Hz")
    return np.interp(math.log(target), np.log(frequency), values)


def capacitance(path, vector, target):
    """Capacitance seen by a unit ac voltage source, from the imaginary part of its current."""
    frequency, current = complex_column(path, vector)
    return abs(at(frequency, current.imag, target)) / (2 * math.pi * target)


def conductance(path, vector, target):
    frequency, current = complex_column(path, vector)
    return abs(at(frequency, current.real, target))


def transconductance(path, vector, target):
    frequency, current = complex_column(path, vector)
    return abs(at(frequency, current.real + 1j * current.imag, target))


def feedback(path, vector, target):
    """Cf and the feedback conductance from the loop's transimpedance, Y = 1/Z = g + jωCf."""
    frequency, impedance = complex_column(path, vector)
    z = at(frequency, impedance.real, target) + 1j * at(frequency, impedance.imag, target)
    admittance = 1 / z
    return abs(admittance.imag) / (2 * math.pi * target), abs(admittance.real)


def white_and_flicker(frequency, density, low, high):
    """Fit of a noise density squared to a + b/f between two frequencies, by relative error."""
    band = (frequency >= low) & (frequency <= high)
    if band.sum() < 4:
        raise SpectrumError(f"fewer than four points between {low:g} and {high:g} Hz")
    f, density = frequency[band], density[band]
    weights = 1 / density ** 2
    design = np.stack([weights, weights / f], axis=1)
    solution, *_ = np.linalg.lstsq(design, np.ones_like(f), rcond=None)
    white, flicker = float(solution[0]), float(solution[1])
    if white <= 0 or flicker < 0:
        raise SpectrumError(f"no white and flicker fit (a = {white:g}, b = {flicker:g})")
    return white, flicker


def pole(frequency, transfer, gain):
    """Time constant of a stage of known mid-band gain, from where it falls 3 dB below that gain.

    The crossing is sought above the transfer's largest value, so that a restorer's peaking at
    low frequency does not count as the stage's pole.
    """
    magnitude = np.abs(transfer)
    top = int(np.argmax(magnitude))
    below = np.nonzero(magnitude[top:] < gain / math.sqrt(2))[0]
    if below.size == 0 or top + below[0] == 0:
        raise SpectrumError("the transfer does not fall 3 dB below its mid-band gain within the table")
    index = top + int(below[0])
    f0, f1 = math.log(frequency[index - 1]), math.log(frequency[index])
    m0, m1 = magnitude[index - 1], magnitude[index]
    corner = math.exp(f0 + (f1 - f0) * (m0 - gain / math.sqrt(2)) / (m0 - m1))
    return 1 / (2 * math.pi * corner)


def excess_noise(current_squared, conductance_value, celsius):
    """Ratio of a device's current noise to the thermal noise 4kTg of its conductance."""
    return current_squared / (4 * BOLTZMANN * (celsius + KELVIN) * conductance_value)
