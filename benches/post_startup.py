"""Start-up of the self-biased reference: time to within 10 % of its final current."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "measure"))
from pixelmeas import settle, table  # noqa: E402

BAND = 0.10
RAMP, RELEASE = 0.0, 20e-6


def settled(t, v, start, name):
    """Reference voltage is current times the resistor; its last 10 us must be flat to 1 %."""
    final = table.mean(t, v, t[-1] - 5e-6, t[-1])
    earlier = table.mean(t, v, t[-1] - 10e-6, t[-1] - 5e-6)
    if final <= 0 or abs(earlier - final) > 0.01 * final:
        raise SystemExit(f"post_startup: the {name} reference is not settled at the end of the run")
    time = settle.settle_time(t, v, start, final, BAND * final)
    if time is None:
        raise SystemExit(f"post_startup: the {name} reference ends outside its band")
    return time


def main():
    columns = table.read(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "startup.txt",
                         needed=["v(xramp.xbias.ref)", "v(xwake.xbias.ref)"])
    t = columns["time"]
    ramp = settled(t, columns["v(xramp.xbias.ref)"], RAMP, "ramp")
    wake = settled(t, columns["v(xwake.xbias.ref)"], RELEASE, "wake")
    print(f"ramp_us = {ramp * 1e6:.3f}")
    print(f"wake_us = {wake * 1e6:.3f}")
    print(f"bias_us = {max(ramp, wake) * 1e6:.3f}")


if __name__ == "__main__":
    main()
