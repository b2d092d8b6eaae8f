"""Mean power from every supply over the counting window of the power bench."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "measure"))
from pixelmeas import table  # noqa: E402

START, STOP = 8e-6, 38e-6


def main():
    names = ["i(vdda)", "i(vddd)", "v(vdda)", "v(vddd)"]
    columns = table.read(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "power.txt", needed=names)
    t = columns["time"]
    analog = [-i * v for i, v in zip(columns["i(vdda)"], columns["v(vdda)"])]
    digital = [-i * v for i, v in zip(columns["i(vddd)"], columns["v(vddd)"])]
    analog_uw = table.mean(t, analog, START, STOP) * 1e6
    digital_uw = table.mean(t, digital, START, STOP) * 1e6
    print(f"analog_ua = {-table.mean(t, columns['i(vdda)'], START, STOP) * 1e6:.4f}")
    print(f"analog_uw = {analog_uw:.4f}")
    print(f"digital_uw = {digital_uw:.4f}")
    print(f"active_uw = {analog_uw + digital_uw:.4f}")


if __name__ == "__main__":
    main()
