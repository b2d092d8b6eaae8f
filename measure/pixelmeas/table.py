"""Tables written by ngspice's wrdata with wr_singlescale and wr_vecnames set."""
import math
import pathlib


class TableError(ValueError):
    pass


def _close(a, b):
    try:
        x, y = float(a), float(b)
    except ValueError:
        return False
    return abs(x - y) <= 1e-9 + 1e-7 * max(abs(x), abs(y))


def read(path, needed=()):
    """Columns of a wrdata table by vector name; every value must be a finite number."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise TableError(f"{path}: fewer than two rows")
    names = lines[0]
    if len(set(names)) != len(names):
        raise TableError(f"{path}: repeated column names")
    columns = {name: [] for name in names}
    previous = None
    for number, fields in enumerate(lines[1:], start=2):
        # at a breakpoint ngspice takes steps far below the printed resolution of time, so a time
        # can repeat; such rows are one instant and must agree, or the table is garbled
        if previous is not None and fields[0] == previous[0] and len(fields) == len(previous):
            if all(_close(a, b) for a, b in zip(fields[1:], previous[1:])):
                continue
        previous = fields
        if len(fields) != len(names):
            raise TableError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise TableError(f"{path}:{number}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: '{field}' is not finite")
            columns[name].append(value)
    for name in needed:
        if name not in columns:
            raise TableError(f"{path}: no column '{name}'")
    scale = columns[names[0]]
    if any(b <= a for a, b in zip(scale, scale[1:])) and names[0] in ("time", "frequency"):
        raise TableError(f"{path}: {names[0]} does not increase")
    return columns


def at(x, y, where):
    """Linear interpolation of y at x = where, inside the table only."""
    if not x or where < x[0] or where > x[-1]:
        raise TableError(f"{where} lies outside {x[0] if x else 'an empty'} .. {x[-1] if x else ''}")
    low, high = 0, len(x) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if x[middle] <= where:
            low = middle
        else:
            high = middle
    if x[high] == x[low]:
        return y[low]
    share = (where - x[low]) / (x[high] - x[low])
    return y[low] + share * (y[high] - y[low])


def window(x, y, start, stop):
    """Points of y with start <= x <= stop."""
    pairs = [(a, b) for a, b in zip(x, y) if start <= a <= stop]
    if len(pairs) < 2:
        raise TableError(f"fewer than two points between {start} and {stop}")
    return [a for a, _ in pairs], [b for _, b in pairs]


def mean(x, y, start, stop):
    """Time average of y over start .. stop, by the trapezoid rule."""
    xs, ys = window(x, y, start, stop)
    area = sum((x1 - x0) * (y0 + y1) / 2 for x0, x1, y0, y1 in zip(xs, xs[1:], ys, ys[1:]))
    return area / (xs[-1] - xs[0])


def crossing(x, y, start, level, rising=True):
    """First x after start where y passes level upward (or downward), by linear interpolation."""
    for index in range(1, len(x)):
        if x[index] <= start:
            continue
        y0, y1 = y[index - 1], y[index]
        if (y0 < level <= y1) if rising else (y0 > level >= y1):
            return x[index - 1] + (level - y0) * (x[index] - x[index - 1]) / (y1 - y0)
    raise TableError(f"no {'rising' if rising else 'falling'} crossing of {level} after {start}")
