"""Pulse height, peaking time and return to baseline."""
from . import table


def peak(t, v, start, stop, baseline):
    """Height above baseline and time of the highest point in start .. stop."""
    ts, vs = table.window(t, v, start, stop)
    index = max(range(len(vs)), key=vs.__getitem__)
    return vs[index] - baseline, ts[index]


def undershoot(t, v, start, stop, baseline):
    """Depth below baseline of the lowest point in start .. stop, zero when it never goes below."""
    _, vs = table.window(t, v, start, stop)
    return max(0.0, baseline - min(vs))


def tail_pct(t, v, injected, delay, baseline, height):
    """Distance from baseline at `delay` after the charge arrives, as a share of the height."""
    if height <= 0:
        raise ValueError("the pulse has no height")
    return 100.0 * abs(table.at(t, v, injected + delay) - baseline) / height
