"""Noise and charge gain of the channel, as equivalent input current through the CR-RC² weighting."""
import dataclasses
import math

import numpy as np

from . import shaping
from .spectrum import BOLTZMANN, ELECTRON, enc, grid
from .blocks import KELVIN

BAND = (10.0, 1e9)


@dataclasses.dataclass
class Line:
    """A bias line's noise density (V/rtHz) and its transfer to the node it disturbs."""
    frequency: np.ndarray
    density: np.ndarray
    to_output: np.ndarray


@dataclasses.dataclass
class Channel:
    celsius: float
    leakage: float
    cf: float
    g_rf: float
    kappa_rf: float
    c_in: float
    c_gate: float
    series_white: float
    series_flicker: float
    lines: dict
    summing_lines: dict
    shaper_frequency: np.ndarray
    shaper_density: np.ndarray
    c_sum: float
    c_sum_gate: float
    cc: float
    tau_s: float
    tau_p: float
    shaper_gain: float

    @property
    def kt(self):
        return BOLTZMANN * (self.celsius + KELVIN)

    @property
    def tau_f(self):
        return self.cf / self.g_rf

    @property
    def c_total(self):
        return self.c_in + self.c_gate


def feedback_admittance(channel, frequency):
    return channel.g_rf + 2j * math.pi * frequency * channel.cf


def sources(channel, frequency):
    """Each generator as an input current power density (A²/Hz) at the given frequencies."""
    omega = 2 * math.pi * frequency
    y_f = np.abs(feedback_admittance(channel, frequency)) ** 2
    powers = {
        "leakage": np.full_like(frequency, 2 * ELECTRON * channel.leakage),
        "rf": np.full_like(frequency, 4 * channel.kt * channel.kappa_rf * channel.g_rf),
        "input": (omega * channel.c_total) ** 2 * (channel.series_white + channel.series_flicker / frequency),
    }
    for name, line in channel.lines.items():
        density = np.interp(np.log(frequency), np.log(line.frequency), line.density)
        to_output = np.interp(np.log(frequency), np.log(line.frequency), np.abs(line.to_output))
        powers[name] = density ** 2 * to_output ** 2 * y_f

    # a voltage at the summing node stands for a charge amplifier output (c_sum + c_gate)/cc larger
    to_input = ((channel.c_sum + channel.c_sum_gate) / channel.cc) ** 2 * y_f
    summing = np.interp(np.log(frequency), np.log(channel.shaper_frequency), channel.shaper_density)
    powers["shaper"] = summing ** 2 * to_input
    for name, line in channel.summing_lines.items():
        density = np.interp(np.log(frequency), np.log(line.frequency), line.density)
        to_summing = np.interp(np.log(frequency), np.log(line.frequency), np.abs(line.to_output))
        powers[name] = density ** 2 * to_summing ** 2 * to_input
    return powers


def weighting(channel, frequency):
    return shaping.transfer(frequency, channel.cf, channel.tau_f, channel.tau_s, channel.tau_p)


def peak_per_charge(channel):
    return shaping.peak(channel.cf, channel.tau_f, channel.tau_s, channel.tau_p)


def noise(channel):
    """ENC in electrons of the channel and of each generator alone."""
    frequency = grid(*BAND)
    weight = weighting(channel, frequency)
    peak, _ = peak_per_charge(channel)
    parts = {name: enc(frequency, power, weight, peak) for name, power in sources(channel, frequency).items()}
    total = math.sqrt(sum(value ** 2 for value in parts.values()))
    return total, parts


def gain(channel):
    """Charge gain at the shaped output (V/e) for a small charge, and the peaking time."""
    peak, time = peak_per_charge(channel)
    return peak * channel.shaper_gain * ELECTRON, time


def discharge(channel, voltage, current):
    """Slope of the CSA output and the two poles, with Rf discharging Cf by its measured current."""
    def slope(x):
        return np.array([-np.interp(x[0], voltage, current) / channel.cf,
                         (x[0] - x[1]) / channel.tau_s, (x[1] - x[2]) / channel.tau_p])
    return slope


def saturated_peak(channel, electrons, drain_voltage, drain_current, steps=4000):
    """Peak at the shaped output (V) and its time for a charge, with Rf discharging Cf by its measured current.

    Cf dv/dt = -I(v), where I is the feedback device's current at drain-source voltage v, so the
    decay slows once v passes a few thermal voltages. The two integrating poles follow.
    """
    order = np.argsort(drain_voltage)
    voltage, current = np.asarray(drain_voltage)[order], np.asarray(drain_current)[order]
    start = electrons * ELECTRON / channel.cf
    if not voltage[0] <= 0 <= start <= voltage[-1]:
        raise ValueError(f"a swing of {start:.3f} V is outside the feedback device's sweep")
    span = 12 * max(channel.tau_f, channel.tau_s, channel.tau_p) * max(1.0, start * channel.g_rf / np.interp(start, voltage, current))
    step = span / steps

    slope = discharge(channel, voltage, current)
    x = np.array([start, 0.0, 0.0])
    best, when = 0.0, 0.0
    for index in range(1, steps + 1):
        x = shaping.runge_kutta(slope, x, step)
        if x[2] > best:
            best, when = x[2], index * step
    return best * channel.shaper_gain, when
