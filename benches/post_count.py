"""Counts of each series from the counter bits, and the serial read that must equal them."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "measure"))
from pixelmeas import count, table  # noqa: E402

HALF = 0.6
SAMPLES = {"before_wake": 24e-6, "wake": 38.9e-6, "in_window": 62e-6, "below": 74e-6, "above": 86e-6}
EXPECTED = {"wake": 0, "in_window": 8, "below": 0, "above": 0}
READ_START = 86.5e-6


def figures(columns):
    renamed = {"time": columns["time"]}
    for bit in range(count.BITS):
        renamed[f"c{bit}"] = columns[f"v(c{bit})"]
    words = {name: count.word(renamed, when, HALF) for name, when in SAMPLES.items()}
    result = {
        "wake": words["wake"] - words["before_wake"],
        "in_window": words["in_window"] - words["wake"],
        "below": words["below"] - words["in_window"],
        "above": words["above"] - words["below"],
        "held": words["above"],
        "read": count.serial(columns["time"], columns["v(clk)"], columns["v(sout)"], READ_START, HALF),
    }
    errors = sum(abs(result[name] - wanted) for name, wanted in EXPECTED.items())
    result["errors"] = errors + (result["read"] != result["held"])
    return result


def main():
    names = ["v(clk)", "v(sout)", "v(vthl)", "v(vthh)"] + [f"v(c{bit})" for bit in range(count.BITS)]
    columns = table.read(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "count.txt", needed=names)
    t = columns["time"]
    print(f"vthl_mv = {table.at(t, columns['v(vthl)'], 30e-6) * 1e3:.2f}")
    print(f"vthh_mv = {table.at(t, columns['v(vthh)'], 30e-6) * 1e3:.2f}")
    for name, value in figures(columns).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
