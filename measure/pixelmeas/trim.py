"""Threshold trim in electrons: the gain curve of one sample, trip points and the code search."""
import math
import re

from . import table

CODES = range(16)


class TrimError(ValueError):
    pass


def nominal_header(text):
    """The same corner with every mismatch section of the kit replaced by its plain one."""
    lines, changed = [], 0
    for line in text.splitlines():
        match = re.match(r"(\s*\.lib\s+\S+\s+)(\w+)_mismatch\s*$", line, re.I)
        if match:
            line = match.group(1) + match.group(2)
            changed += 1
        lines.append(line)
    if not changed:
        raise TrimError("the header loads no mismatch section")
    return "\n".join(lines) + "\n"


def rising_edge(t, v, start, level):
    """Interpolated time of the first rise of v through level after start; None when there is none."""
    for index in range(1, len(t)):
        if t[index] <= start:
            continue
        if v[index - 1] < level <= v[index]:
            share = (level - v[index - 1]) / (v[index] - v[index - 1])
            return t[index - 1] + share * (t[index] - t[index - 1])
    return None


def height(t, v, start, before=0.3e-6, after=1.5e-6):
    """Peak above the mean of the stretch just before a charge arrives at `start`."""
    baseline = table.mean(t, v, start - before, start - 0.02e-6)
    _, values = table.window(t, v, start, start + after)
    return max(values) - baseline


def slope(x, y):
    """Least-squares slope of y on x."""
    if len(x) != len(y) or len(x) < 2:
        raise TrimError("a slope needs two or more matching points")
    mx, my = sum(x) / len(x), sum(y) / len(y)
    sxx = sum((a - mx) ** 2 for a in x)
    if sxx == 0:
        raise TrimError("a slope needs spread in x")
    return sum((a - mx) * (b - my) for a, b in zip(x, y)) / sxx


class GainCurve:
    """Peak height against charge through the origin and two measured pulses.

    The curve is the parabola through the three points, so it rises faster than linear
    where the feedback resistor saturates, and it is exact at the two charges.
    """

    def __init__(self, charges, heights):
        if len(charges) != 2 or len(heights) != 2:
            raise TrimError("the gain curve takes two pulses")
        (q1, q2), (h1, h2) = charges, heights
        if not 0 < q1 < q2:
            raise TrimError("charges must be positive and rising")
        if not 0 < h1 < h2:
            raise TrimError(f"peaks {h1:.4g} and {h2:.4g} V do not rise with charge")
        self.curvature = (h2 / q2 - h1 / q1) / (q2 - q1)
        self.linear = h1 / q1 - self.curvature * q1
        if self.linear <= 0 or self.linear + 2 * self.curvature * q2 * 1.5 <= 0:
            raise TrimError("the gain curve turns over near the pulses")

    def height(self, charge):
        return self.linear * charge + self.curvature * charge ** 2

    def charge(self, height):
        if height <= 0:
            raise TrimError(f"a trip at {height * 1e3:.2f} mV above baseline has no charge")
        a, b = self.curvature, self.linear
        if abs(a * height) < 1e-12 * b * b:
            return height / b
        return 2 * height / (b + math.sqrt(b * b + 4 * a * height))


def trip_charge(curve, level, offset, baseline):
    """Charge whose peak reaches a threshold `level` above vbl, for a comparator that
    trips at `offset` above its threshold, on a baseline `baseline` above vbl."""
    return curve.charge(level + offset - baseline)


def static_offset(fin, fth, shaped, threshold, gain):
    """Follower and dac imbalance, with the follower gain's share of in - th taken out."""
    return (fin - fth) - gain * (shaped - threshold)


def code_offset(reference_trip, reference_static, static, gain):
    """Trip offset at another code, from the trip and static imbalance at the reference code.

    The pair trips at one follower difference, so a change of static imbalance moves the
    trip by that change over the follower gain, the other way.
    """
    if gain <= 0:
        raise TrimError("the follower gain must be positive")
    return reference_trip - (static - reference_static) / gain


def next_code(trips, target, first_step=4):
    """Next code to measure, or None once the target is bracketed or an end is reached.

    trips maps measured codes to trip charges; the dac is taken as monotonic in code.
    """
    if not trips:
        return 8
    codes = sorted(trips)
    rising = _direction(trips)
    for low, high in zip(codes, codes[1:]):
        if high == low + 1 and _between(trips[low], target, trips[high]):
            return None
    nearest = min(codes, key=lambda code: abs(trips[code] - target))
    toward = 1 if (target > trips[nearest]) == rising else -1
    if nearest + toward not in CODES:
        if nearest - toward in trips or nearest - toward not in CODES:
            return None
        return nearest - toward
    if len(codes) == 1:
        guess = nearest + toward * first_step
    else:
        others = [code for code in codes if code != nearest]
        partner = min(others, key=lambda code: abs(trips[code] - target))
        step = (trips[partner] - trips[nearest]) / (partner - nearest)
        guess = nearest + toward if step == 0 else round(nearest + (target - trips[nearest]) / step)
    guess = min(max(guess, min(CODES)), max(CODES))
    if guess in trips or (guess - nearest) * toward <= 0:
        guess = nearest + toward
    return None if guess in trips else guess


def _direction(trips):
    codes = sorted(trips)
    if len(codes) < 2 or trips[codes[-1]] == trips[codes[0]]:
        return True
    return trips[codes[-1]] > trips[codes[0]]


def _between(a, x, b):
    return min(a, b) <= x <= max(a, b)


def best_code(trips, target):
    """Measured code whose trip lies nearest the target."""
    if not trips:
        raise TrimError("no code was measured")
    return min(sorted(trips), key=lambda code: abs(trips[code] - target))


def reachable(trips, target):
    """True when the best code is within half a step of the target.

    A target between two adjacent measured codes is always within half their step; past an
    end code it counts only within half the step to that end's inner neighbour.
    """
    best = best_code(trips, target)
    neighbours = [code for code in (best - 1, best + 1) if code in trips]
    if not neighbours:
        raise TrimError(f"code {best} has no measured neighbour")
    for code in neighbours:
        if _between(trips[best], target, trips[code]):
            return True
    step = min(abs(trips[code] - trips[best]) for code in neighbours)
    return abs(trips[best] - target) <= step / 2
