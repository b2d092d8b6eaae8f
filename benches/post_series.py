"""Counts of the early and rate benches, and the baseline shift before their in-window pulses."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "measure"))
from pixelmeas import count, table  # noqa: E402

HALF = 0.6
# bench: (count before, count after the in-window pulses, expected, baseline window)
SERIES = {
    "early": (37.5e-6, 49.9e-6, 4, (37.4e-6, 37.9e-6)),
    "rate": (290.5e-6, 314.9e-6, 8, (290.4e-6, 290.9e-6)),
}


def figures(name, columns):
    before, after, expected, (start, stop) = SERIES[name]
    renamed = {"time": columns["time"]}
    for bit in range(count.BITS):
        renamed[f"c{bit}"] = columns[f"v(c{bit})"]
    counted = count.word(renamed, after, HALF) - count.word(renamed, before, HALF)
    shift = table.mean(columns["time"], columns["v(shaped)"], start, stop) - table.at(columns["time"], columns["v(vbl)"], stop)
    return {"in_window": counted, "missed": abs(expected - counted), "baseline_mv": shift * 1e3}


def main():
    name = sys.argv[1]
    if name not in SERIES:
        raise SystemExit(f"post_series: unknown bench {name}")
    needed = ["v(shaped)", "v(vbl)"] + [f"v(c{bit})" for bit in range(count.BITS)]
    columns = table.read(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / f"{name}.txt", needed=needed)
    for key, value in figures(name, columns).items():
        print(f"{key} = {value:.3f}" if isinstance(value, float) else f"{key} = {value}")


if __name__ == "__main__":
    main()
