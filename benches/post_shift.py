"""Baseline met by the last pulses of each train, without noise, in electrons at the lower threshold."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "measure"))
from pixelmeas import table, train  # noqa: E402

SPACING = 3e-6
PULSES = 8
LAST = 3
TRAINS = {700: 18e-6, 2220: 42e-6, 4400: 66e-6}
QUIET = (16.5e-6, 17.9e-6)
CALIBRATION = (7.4e-6, 7.9e-6, 15e-6, 1400)


def main():
    columns = table.read(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "shift.txt",
                         needed=["v(shaped)", "v(vbl)", "v(pk1)"])
    t, shaped = columns["time"], columns["v(shaped)"]
    calibration_baseline = table.mean(t, shaped, CALIBRATION[0], CALIBRATION[1])
    gain = (table.at(t, columns["v(pk1)"], CALIBRATION[2]) - calibration_baseline) / CALIBRATION[3]
    if gain <= 0:
        raise table.TableError("the 1,400 e calibration peak lies below the baseline")
    vbl = table.mean(t, columns["v(vbl)"], *QUIET)
    print(f"gain_uv_per_e = {gain * 1e6:.4f}")
    print(f"quiet_e = {(table.mean(t, shaped, *QUIET) - vbl) / gain:.2f}")
    shifts = {}
    for charge, first in TRAINS.items():
        met = train.baseline_met(t, shaped, train.last_starts(first, SPACING, PULSES, LAST))
        shifts[charge] = (met - vbl) / gain
        print(f"shift_{charge}_e = {shifts[charge]:.2f}")
    print(f"shift_e = {max(abs(shifts[2220]), abs(shifts[4400])):.2f}")


if __name__ == "__main__":
    main()
