"""Counts from the counter bits and the serial read-out."""
from . import table

BITS = 12


def word(columns, when, threshold, prefix="c"):
    """Counter value at a time, from the analog levels of bits c0 .. c11."""
    t = columns["time"]
    value = 0
    for bit in range(BITS):
        level = table.at(t, columns[f"{prefix}{bit}"], when)
        value |= (level > threshold) << bit
    return value


def serial(t, clock, data, start, threshold, bits=BITS):
    """Bits of data sampled just before each of the first `bits` rising clock edges after start, MSB first."""
    edges = []
    for index in range(1, len(t)):
        if t[index] < start:
            continue
        if clock[index - 1] <= threshold < clock[index]:
            edges.append(index)
            if len(edges) == bits:
                break
    if len(edges) < bits:
        raise table.TableError(f"only {len(edges)} rising clock edges after {start}")
    value = 0
    for index in edges:
        value = (value << 1) | (data[index - 1] > threshold)
    return value
