"""Figures of the pulse bench: peak, peaking time, undershoot, tail, linearity and calibration."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "measure"))
from pixelmeas import pulse, table  # noqa: E402

ELECTRON = 1.602176634e-19
CHARGES = [(1400, 8e-6), (3000, 12e-6), (700, 16e-6), (2220, 20e-6), (4400, 24e-6)]
SPACING = 4e-6
ARRIVAL = 5e-9
STEP, CURRENT = 28e-6, 32e-6


def heights(t, v, start):
    baseline = table.mean(t, v, start - 0.5e-6, start - 0.02e-6)
    height, when = pulse.peak(t, v, start, start + 3e-6, baseline)
    return height, when, baseline


def main():
    columns = table.read(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "pulse.txt",
                         needed=["v(shaped)", "v(qint)", "v(qmim)"])
    t, v = columns["time"], columns["v(shaped)"]
    peaks = {}
    for charge, start in CHARGES:
        peaks[charge] = heights(t, v, start)
        print(f"peak_{charge}_mv = {peaks[charge][0] * 1e3:.3f}")
    height, when, baseline = peaks[2220]
    start = dict(CHARGES)[2220]
    print(f"peak_mv = {height * 1e3:.3f}")
    print(f"peak_ns = {(when - start - ARRIVAL) * 1e9:.1f}")
    print(f"undershoot_pct = {100 * pulse.undershoot(t, v, when, start + SPACING - 0.1e-6, baseline) / height:.3f}")
    print(f"tail_pct = {pulse.tail_pct(t, v, start + ARRIVAL, 2e-6, baseline, height):.3f}")
    ordered = [peaks[charge][0] for charge in sorted(peaks)]
    print(f"monotonic = {int(all(b > a for a, b in zip(ordered, ordered[1:])))}")
    print(f"above_3000_mv = {(peaks[4400][0] - peaks[3000][0]) * 1e3:.3f}")

    injected = table.at(t, columns["v(qint)"], STEP)
    step_height = heights(t, v, STEP)[0]
    current_height = heights(t, v, CURRENT)[0]
    device = table.at(t, columns["v(qmim)"], STEP)
    print(f"inj_e = {injected / ELECTRON:.1f}")
    print(f"inj_device_e = {device / ELECTRON:.1f}")
    print(f"inj_peak_mv = {step_height * 1e3:.3f}")
    print(f"inj_current_peak_mv = {current_height * 1e3:.3f}")
    print(f"inj_error_pct = {100 * abs(step_height - current_height) / current_height:.3f}")


if __name__ == "__main__":
    main()
