"""Analog supply current in power-down, averaged once the chain has settled off."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "measure"))
from pixelmeas import table  # noqa: E402

START, STOP = 30e-6, 40e-6


def main():
    columns = table.read(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "powerdown.txt", needed=["i(vdda)"])
    t, current = columns["time"], columns["i(vdda)"]
    print(f"analog_na = {-table.mean(t, current, START, STOP) * 1e9:.3f}")
    early = -table.mean(t, current, 20e-6, 25e-6) * 1e9
    print(f"analog_20us_na = {early:.3f}")


if __name__ == "__main__":
    main()
