"""Loop gain by Tian's double injection, and its phase margin."""
import cmath
import math


def tian(voltage_run, current_run):
    """Return ratio at one break point from two injections, positive for negative feedback.

    The deck breaks the loop with `vprobe load driver dc 0 ac ...` and injects with
    `iprobe 0 load dc 0 ac ...`. voltage_run is (v(load), i(vprobe)) with a unit ac
    voltage in vprobe, current_run the same with a unit ac current in iprobe.
    """
    v1, i1 = voltage_run
    v2, i2 = current_run
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def phase_margin(frequency, gain):
    """Phase margin in degrees at the first unity crossing of |gain|; None when there is none."""
    if len(frequency) != len(gain) or len(gain) < 2:
        raise ValueError("loop gain needs at least two matching points")
    if abs(gain[0]) <= 1:
        return None
    for index in range(1, len(gain)):
        if abs(gain[index]) <= 1:
            g0, g1 = abs(gain[index - 1]), abs(gain[index])
            f0, f1 = frequency[index - 1], frequency[index]
            share = (math.log(g0)) / (math.log(g0) - math.log(g1)) if g0 != g1 else 0.0
            crossing = math.exp(math.log(f0) + share * (math.log(f1) - math.log(f0)))
            p0 = cmath.phase(gain[index - 1])
            p1 = cmath.phase(gain[index])
            step = math.remainder(p1 - p0, 2 * math.pi)
            phase = p0 + share * step
            margin = 180.0 + math.degrees(math.remainder(phase, 2 * math.pi))
            if margin > 180.0:
                margin -= 360.0
            return margin, crossing
    return None
