"""Time for a waveform to stay within a band around its final value."""
from . import table


def settle_time(t, v, start, final, band):
    """Time after `start` from which |v - final| <= band to the end of the table.

    Returns None when the last point is still outside the band.
    """
    if band <= 0:
        raise ValueError("band must be positive")
    ts, vs = table.window(t, v, start, t[-1])
    if abs(vs[-1] - final) > band:
        return None
    last_out = None
    for index in range(len(vs) - 1, -1, -1):
        if abs(vs[index] - final) > band:
            last_out = index
            break
    if last_out is None:
        return 0.0
    t0, t1 = ts[last_out], ts[last_out + 1]
    v0, v1 = vs[last_out], vs[last_out + 1]
    edge = final + band if v0 > final else final - band
    crossing = t0 if v1 == v0 else t0 + (edge - v0) * (t1 - t0) / (v1 - v0)
    return crossing - start
