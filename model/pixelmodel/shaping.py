"""CR-RC² weighting of a charge amplifier with feedback Cf and Rf and two integrating poles."""
import numpy as np

IMPULSE_STEPS = 4000


def transfer(frequency, cf, tau_f, tau_s, tau_p):
    """Output per input current (V/A) with unit shaper gain: 1/(jωCf + 1/Rf), then two poles."""
    s = 2j * np.pi * np.asarray(frequency)
    return (tau_f / cf) / ((1 + s * tau_f) * (1 + s * tau_s) * (1 + s * tau_p))


def runge_kutta(slope, x, step):
    """One fourth-order Runge-Kutta step of dx/dt = slope(x)."""
    k1 = slope(x)
    k2 = slope(x + step / 2 * k1)
    k3 = slope(x + step / 2 * k2)
    k4 = slope(x + step * k3)
    return x + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)


def impulse(cf, tau_f, tau_s, tau_p, steps=IMPULSE_STEPS):
    """Times and output for a unit charge, integrated exactly enough by fourth-order Runge-Kutta.

    The charge amplifier starts at 1/Cf and decays with tau_f; each pole follows the stage
    before it. The span is twelve times the longest time constant.
    """
    taus = np.array([tau_f, tau_s, tau_p], dtype=float)
    if np.any(taus <= 0) or cf <= 0:
        raise ValueError("time constants and Cf must be positive")
    span = 12 * taus.max()
    step = span / steps

    def slope(x):
        return np.array([-x[0] / tau_f, (x[0] - x[1]) / tau_s, (x[1] - x[2]) / tau_p])

    x = np.array([1 / cf, 0.0, 0.0])
    times = np.arange(steps + 1) * step
    output = np.zeros(steps + 1)
    for index in range(1, steps + 1):
        x = runge_kutta(slope, x, step)
        output[index] = x[2]
    return times, output


def peak(cf, tau_f, tau_s, tau_p):
    """Peak output (V/C) and its time after the charge."""
    times, output = impulse(cf, tau_f, tau_s, tau_p)
    index = int(np.argmax(output))
    if index in (0, len(output) - 1):
        raise ValueError("the impulse response has no inner peak")
    # parabola through the three samples round the largest
    y0, y1, y2 = output[index - 1:index + 2]
    offset = 0.5 * (y0 - y2) / (y0 - 2 * y1 + y2)
    step = times[1] - times[0]
    return y1 - 0.25 * (y0 - y2) * offset, times[index] + offset * step
