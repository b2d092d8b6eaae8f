"""Loop gain by Tian's double injection, its phase margin, and the operating point it is taken about."""
import cmath
import math
import pathlib

from . import table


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


def nodesets(names, values, skip=()):
    """.nodeset cards for the node voltages of one saved point of a transient.

    Names holding '#' are branch currents or nodes inside a compact model, and time is the
    scale; the nodes in skip are left out too, and each of them must be among the names.
    """
    if len(names) != len(values):
        raise ValueError("nodesets need one value per name")
    missing = [name for name in skip if name not in names]
    if missing:
        raise ValueError(f"no such node to leave out: {', '.join(missing)}")
    cards = []
    for name, value in zip(names, values):
        if name == "time" or "#" in name or name in skip:
            continue
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
        cards.append(f".nodeset v({name})={value:.9g}")
    if not cards:
        raise ValueError("no node voltages to set")
    return cards


def before_end(deck, cards):
    """The deck's text with the cards inserted before its last .end line."""
    lines = deck.splitlines()
    for index in range(len(lines) - 1, -1, -1):
        if lines[index].strip().lower() == ".end":
            return "\n".join(lines[:index] + list(cards) + lines[index:]) + "\n"
    raise ValueError("the deck has no .end line")


def drift(reference, found, limits):
    """Nodes whose voltage in found is further from reference than its limit, as (name, difference)."""
    away = []
    for name, limit in limits.items():
        if name not in reference or name not in found:
            raise ValueError(f"{name} is missing")
        difference = found[name] - reference[name]
        if not abs(difference) <= limit:
            away.append((name, difference))
    return away


def read_point(path):
    """Values by name of the one row that wrdata writes for an operating point."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise table.TableError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise table.TableError(f"{path}: expected a header and one row of as many fields")
    if len(set(lines[0])) != len(lines[0]):
        raise table.TableError(f"{path}: repeated column names")
    values = {}
    for name, field in zip(lines[0], lines[1]):
        try:
            value = float(field)
        except ValueError:
            raise table.TableError(f"{path}: '{field}' is not a number") from None
        if not math.isfinite(value):
            raise table.TableError(f"{path}: '{field}' is not finite")
        values[name] = value
    return values
