"""Figures of the wake bench: baseline settling after power-down release, Rf gate error."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "measure"))
from pixelmeas import settle, table  # noqa: E402

RELEASE = 20e-6
BAND = 2e-3
HALF = 0.6


def falling_edge(t, v, start, level):
    for index in range(1, len(t)):
        if t[index] > start and v[index - 1] > level >= v[index]:
            t0, t1, v0, v1 = t[index - 1], t[index], v[index - 1], v[index]
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise table.TableError(f"no falling edge through {level} after {start}")


def main():
    names = ["v(shaped)", "v(vbl)", "v(fe_reset)", "v(preset)", "v(xpixel.vrf)"]
    columns = table.read(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "wake.txt", needed=names)
    t = columns["time"]
    shaped, vbl = columns["v(shaped)"], columns["v(vbl)"]
    end = t[-1]
    if end - RELEASE < 256e-6:
        raise table.TableError("the run ends less than 250 us after the hand-over")
    final = table.mean(t, shaped, end - 10e-6, end)
    for delay in (3e-6, 6e-6, 10e-6):
        difference = table.at(t, shaped, RELEASE + delay) - table.at(t, vbl, RELEASE + delay)
        print(f"shaped_vbl_{delay * 1e6:.0f}us_mv = {difference * 1e3:.3f}")
    print(f"final_vbl_mv = {(final - table.at(t, vbl, end)) * 1e3:.3f}")
    fe_fall = falling_edge(t, columns["v(fe_reset)"], RELEASE, HALF)
    fast_fall = falling_edge(t, columns["v(preset)"], RELEASE, HALF)
    print(f"fe_reset_us = {(fe_fall - RELEASE) * 1e6:.3f}")
    print(f"preset_us = {(fast_fall - RELEASE) * 1e6:.3f}")
    vrf = columns["v(xpixel.vrf)"]
    vrf_final = table.mean(t, vrf, end - 10e-6, end)
    print(f"vrf_error_pct = {100 * abs(table.at(t, vrf, fe_fall) - vrf_final) / vrf_final:.3f}")
    time = settle.settle_time(t, shaped, RELEASE, final, BAND)
    if time is None:
        raise SystemExit("post_wake: the baseline never stays within 2 mV of its final value")
    print(f"settle_us = {time * 1e6:.3f}")


if __name__ == "__main__":
    main()
