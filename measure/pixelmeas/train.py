"""The baseline that the pulses of a train meet."""
from . import table


def baseline_met(t, v, starts, before=(0.2e-6, 0.02e-6)):
    """Mean of v over the window just before each start, averaged over the starts."""
    if not starts:
        raise ValueError("no pulse to look before")
    if before[0] <= before[1]:
        raise ValueError("the window must end after it begins")
    return sum(table.mean(t, v, start - before[0], start - before[1]) for start in starts) / len(starts)


def last_starts(first, spacing, pulses, last):
    """Start times of the last pulses of a train."""
    if not 0 < last <= pulses:
        raise ValueError(f"cannot take the last {last} of {pulses} pulses")
    return [first + k * spacing for k in range(pulses - last, pulses)]
