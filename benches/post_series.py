"""Counts of the early bench, and the baseline shift before its in-window pulses."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "measure"))
from pixelmeas import count, table  # noqa: E402

HALF = 0.6
# bench: (count before, count after the in-window pulses, expected, baseline window)
SERIES = {
    "early": (38.5e-6, 50.8e-6, 4, (38.2e-6, 38.65e-6)),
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
