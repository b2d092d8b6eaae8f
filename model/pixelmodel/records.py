"""Long records of the channel from its model: threshold scan, count rate, linearity and trim."""
import math

import numpy as np

from . import channel as channel_model, shaping
from .spectrum import ELECTRON


class OutOfRange(ValueError):
    pass


def train(channel, voltage, current, electrons, spacing, pulses, step=2e-9):
    """Shaped output (V) of a train of equal charges, with Rf's measured discharge.

    The restorer is not part of the model, so the baseline does not shift with rate.
    """
    tail = 12 * max(channel.tau_f, channel.tau_s, channel.tau_p)
    times = np.arange(0.0, (pulses - 1) * spacing + tail, step)
    arrivals = set(int(round(k * spacing / step)) for k in range(pulses))
    jump = electrons * ELECTRON / channel.cf

    slope = channel_model.discharge(channel, voltage, current)
    x = np.zeros(3)
    output = np.zeros(times.size)
    for index in range(times.size):
        if index in arrivals:
            x[0] += jump
        if x[0] > voltage[-1]:
            raise OutOfRange(f"a swing of {x[0]:.3f} V is outside the feedback device's sweep")
        output[index] = x[2]
        x = shaping.runge_kutta(slope, x, step)
    return times, output * channel.shaper_gain


def counts(output, low, high):
    """Counts of the window logic: a crossing of low that falls back without reaching high."""
    total, armed, above = 0, False, False
    for value in output:
        if not armed and value > low:
            armed, above = True, False
        if armed and value > high:
            above = True
        if armed and value < low:
            total += 0 if above else 1
            armed = False
    return total


def s_curve(thresholds, peak, sigma):
    """Fraction of pulses of one peak that cross each threshold, with gaussian noise of sigma."""
    return np.array([0.5 * math.erfc((threshold - peak) / (math.sqrt(2) * sigma)) for threshold in thresholds])


def sigma(values):
    """Sample standard deviation, as the sign-off states a dispersion over samples."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("a dispersion needs at least two finite samples")
    return float(np.std(values, ddof=1))
