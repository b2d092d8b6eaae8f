"""Counts of each series from the counter bits, and the serial read that must equal them."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "measure"))
from pixelmeas import count, table  # noqa: E402

HALF = 0.6
SAMPLES = {"before_wake": 24e-6, "wake": 38.9e-6, "in_window": 62e-6, "below": 74e-6, "above": 86e-6,
           "before_late": 88.9e-6, "late": 104.5e-6, "near": 119.9e-6}
EXPECTED = {"wake": 0, "in_window": 8, "below": 0, "above": 0}
READ_START = 86.5e-6
# the wake pulses just before arming: 2,220 e crossing on its edge, 1,500 e near its peak
LATE = {"wake_late": ("before_late", "late"), "wake_near": ("late", "near")}
# charge arrival and arming of each wake pulse, for the crossing of vthl after arming
ARRIVALS = {"wake": (37.5e-6, 37.8e-6), "wake_late": (101.75e-6, 101.8e-6), "wake_near": (117.75e-6, 117.8e-6)}


def figures(columns):
    renamed = {"time": columns["time"]}
    for bit in range(count.BITS):
        renamed[f"c{bit}"] = columns[f"v(c{bit})"]
    words = {name: count.word(renamed, when, HALF) for name, when in SAMPLES.items()}
    late = {name: words[after] - words[before] for name, (before, after) in LATE.items()}
    result = {
        "wake": words["wake"] - words["before_wake"] + sum(late.values()),
        "in_window": words["in_window"] - words["wake"],
        "below": words["below"] - words["in_window"],
        "above": words["above"] - words["below"],
        "held": words["above"],
        "read": count.serial(columns["time"], columns["v(clk)"], columns["v(sout)"], READ_START, HALF),
    }
    errors = sum(abs(result[name] - wanted) for name, wanted in EXPECTED.items())
    result["errors"] = errors + (result["read"] != result["held"])
    result.update(late)
    return result


def main():
    names = ["v(clk)", "v(sout)", "v(vthl)", "v(vthh)", "v(hit_l)"] + [f"v(c{bit})" for bit in range(count.BITS)]
    columns = table.read(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "count.txt", needed=names)
    t = columns["time"]
    print(f"vthl_mv = {table.at(t, columns['v(vthl)'], 30e-6) * 1e3:.2f}")
    print(f"vthh_mv = {table.at(t, columns['v(vthh)'], 30e-6) * 1e3:.2f}")
    for name, value in figures(columns).items():
        print(f"{name} = {value}")
    # a pulse that never reaches vthl during the wake has no crossing to report
    for name, (arrival, arming) in ARRIVALS.items():
        try:
            rise = table.crossing(t, columns["v(hit_l)"], arrival, HALF)
        except table.TableError:
            rise = None
        if rise is None or rise > arrival + 2e-6:
            print(f"{name}_crossed = 0")
            continue
        print(f"{name}_crossed = 1")
        print(f"{name}_cross_after_arming_ns = {(rise - arming) * 1e9:.1f}")


if __name__ == "__main__":
    main()
