"""Counts of the rate bench and the baseline shift under each train, in electrons of threshold."""
import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "measure"))
from pixelmeas import count, table, train  # noqa: E402

HALF = 0.6
SPACING = 3e-6
PULSES = 8
# charge: (first pulse, counts expected)
TRAINS = {700: (45e-6, 0), 2220: (69e-6, PULSES), 4400: (93e-6, 0)}
QUIET = (40e-6, 44.9e-6)
CALIBRATION = (14e-6, 14.9e-6, 1400)
# the baseline that the last three pulses of a train meet, with the noise on: about 70 e of
# scatter, so the shift bench measures it without noise for its row
LAST = 3


def figures(columns):
    t, shaped = columns["time"], columns["v(shaped)"]
    bits = {"time": t}
    for bit in range(count.BITS):
        bits[f"c{bit}"] = columns[f"v(c{bit})"]

    # threshold gain from the 1,400 e calibration pulse
    calibration_baseline = table.mean(t, shaped, CALIBRATION[0], CALIBRATION[1])
    gain = (table.at(t, columns["v(vthl)"], QUIET[0]) - calibration_baseline) / CALIBRATION[2]
    if gain <= 0:
        raise table.TableError("the calibrated threshold lies below the baseline")

    vbl = table.mean(t, columns["v(vbl)"], *QUIET)
    quiet = table.mean(t, shaped, *QUIET)
    _, values = table.window(t, shaped, *QUIET)
    rms = math.sqrt(sum((value - quiet) ** 2 for value in values) / len(values))
    result = {"gain_uv_per_e": gain * 1e6, "noise_e": rms / gain, "quiet_e": (quiet - vbl) / gain}

    missed = 0
    for charge, (first, expected) in TRAINS.items():
        last = first + (PULSES - 1) * SPACING
        met = train.baseline_met(t, shaped, train.last_starts(first, SPACING, PULSES, LAST))
        result[f"noisy_shift_{charge}_e"] = (met - vbl) / gain
        counted = count.word(bits, last + SPACING - 0.1e-6, HALF) - count.word(bits, first - 0.1e-6, HALF)
        result[f"counted_{charge}"] = counted
        missed += abs(counted - expected)
    result["missed"] = missed
    return result


def main():
    needed = ["v(shaped)", "v(vbl)", "v(vthl)"] + [f"v(c{bit})" for bit in range(count.BITS)]
    columns = table.read(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "rate.txt", needed=needed)
    for key, value in figures(columns).items():
        print(f"{key} = {value:.3f}" if isinstance(value, float) else f"{key} = {value}")


if __name__ == "__main__":
    main()
