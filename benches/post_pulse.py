"""Figures of the pulse bench: peak, peaking time, undershoot, tail and linearity."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "measure"))
from pixelmeas import pulse, table  # noqa: E402

CHARGES = [(700, 8e-6), (1400, 13e-6), (2220, 18e-6), (3000, 23e-6), (4400, 28e-6)]
ARRIVAL = 5e-9


def main():
    columns = table.read(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "pulse.txt", needed=["v(shaped)"])
    t, v = columns["time"], columns["v(shaped)"]
    peaks = {}
    for charge, start in CHARGES:
        baseline = table.mean(t, v, start - 0.5e-6, start - 0.02e-6)
        height, when = pulse.peak(t, v, start, start + 3e-6, baseline)
        peaks[charge] = (height, when - start - ARRIVAL, baseline)
        print(f"peak_{charge}_mv = {height * 1e3:.3f}")
    height, delay, baseline = peaks[2220]
    start = dict(CHARGES)[2220]
    print(f"peak_mv = {height * 1e3:.3f}")
    print(f"peak_ns = {delay * 1e9:.1f}")
    print(f"undershoot_pct = {100 * pulse.undershoot(t, v, start + delay, start + 4.5e-6, baseline) / height:.3f}")
    print(f"tail_pct = {pulse.tail_pct(t, v, start + ARRIVAL, 2e-6, baseline, height):.3f}")
    heights = [peaks[charge][0] for charge, _ in CHARGES]
    print(f"monotonic = {int(all(b > a for a, b in zip(heights, heights[1:])))}")
    print(f"above_3000_mv = {(peaks[4400][0] - peaks[3000][0]) * 1e3:.3f}")


if __name__ == "__main__":
    main()
