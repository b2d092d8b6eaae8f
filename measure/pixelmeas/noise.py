"""Equivalent noise charge from an output noise spectrum, and each block's share of it."""
import math
import pathlib
import re

ELECTRON = 1.602176634e-19


def integrate(frequency, density):
    """Integral of a noise density (V/rtHz) squared over frequency, trapezoid in linear frequency."""
    if len(frequency) != len(density) or len(frequency) < 2:
        raise ValueError("spectrum needs at least two matching points")
    if any(f1 <= f0 for f0, f1 in zip(frequency, frequency[1:])):
        raise ValueError("frequency does not increase")
    total = 0.0
    for f0, f1, d0, d1 in zip(frequency, frequency[1:], density, density[1:]):
        total += (f1 - f0) * (d0 * d0 + d1 * d1) / 2
    return total


def enc(frequency, density, gain_v_per_e):
    """Rms noise at the output divided by the charge gain, in electrons."""
    if gain_v_per_e <= 0:
        raise ValueError("charge gain must be positive")
    return math.sqrt(integrate(frequency, density)) / gain_v_per_e


# each generator of a device carries one of these suffixes after the device's name
PART = re.compile(r"^(\S+)_(thermal|flicker|1overf|idid|ididedge|igd|igig|igs|ibd|ibs|rbulk|rdrain|rgate|rjund|rjuns|rsource|rwell)$")
LINE = re.compile(r"^onoise_total(?:_(\S+))?\s*=\s*(\S+)$")


def shares(path, prefix="xpixel."):
    """Share of the integrated output noise power of each block, from ngspice's noise summary.

    The summary ('print all' of the noise2 plot) gives the total and each generator as an rms
    voltage. The generators (n.xpixel.xcsa.xmrf.nsg13_lv_pmos_idid, rshot_thermal) are summed
    by the first hierarchy level under prefix; bench elements are grouped as 'bench'. The
    device totals are not used: around a comparator held in one state they can exceed the sum
    of their own generators. The generators must add up to the total within 10 %.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no noise summary")
    total = None
    blocks = {}
    for line in path.read_text().splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"{path}: '{line.strip()}' is not a noise voltage")
        if name is None:
            total = value * value
            continue
        part = PART.match(name)
        if not part:
            continue
        device = part.group(1)
        scope = device.split(".", 1)[1] if "." in device else ""
        block = scope[len(prefix):].split(".")[0] if scope.startswith(prefix) else "bench"
        blocks[block] = blocks.get(block, 0.0) + value * value
    if total is None or total <= 0:
        raise ValueError(f"{path}: no total output noise")
    found = sum(blocks.values())
    if abs(found - total) > 0.1 * total:
        raise ValueError(f"{path}: the generators add up to {found / total:.3f} of the total")
    return {block: 100 * power / total for block, power in blocks.items()}
