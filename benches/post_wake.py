"""Figures of the wake bench: baseline settling after power-down release, Rf gate error."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "measure"))
from pixelmeas import settle, table  # noqa: E402

RELEASE = 5e-6
# the restorer's slowest pole is near 30 us at slow, so the final value is taken 150 us after release
SPAN = 150e-6
FLAT = 0.2e-3
BAND = 2e-3
HALF = 0.6


def falling_edge(t, v, start, level):
    for index in range(1, len(t)):
        if t[index] > start and v[index - 1] > level >= v[index]:
            t0, t1, v0, v1 = t[index - 1], t[index], v[index - 1], v[index]
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise table.TableError(f"no falling edge through {level} after {start}")


def main():
    names = ["v(shaped)", "v(vbl)", "v(fe_reset)", "v(csa_reset)", "v(preset)", "v(xpixel.vrf)"]
    columns = table.read(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "wake.txt", needed=names)
    t = columns["time"]
    shaped, vbl = columns["v(shaped)"], columns["v(vbl)"]
    end = t[-1]
    if end - RELEASE < SPAN:
        raise table.TableError(f"the run ends less than {SPAN * 1e6:.0f} us after the release")
    final = table.mean(t, shaped, end - 10e-6, end)
    earlier = table.mean(t, shaped, end - 20e-6, end - 10e-6)
    if abs(final - earlier) > FLAT:
        raise SystemExit(f"post_wake: the baseline still moves by {(final - earlier) * 1e3:.2f} mV in the last 20 us")
    for delay in (3e-6, 6e-6, 10e-6):
        difference = table.at(t, shaped, RELEASE + delay) - table.at(t, vbl, RELEASE + delay)
        print(f"shaped_vbl_{delay * 1e6:.0f}us_mv = {difference * 1e3:.3f}")
    print(f"final_vbl_mv = {(final - table.at(t, vbl, end)) * 1e3:.3f}")
    fe_fall = falling_edge(t, columns["v(fe_reset)"], RELEASE, HALF)
    print(f"fe_reset_us = {(fe_fall - RELEASE) * 1e6:.3f}")
    for name in ("csa_reset", "preset"):
        print(f"{name}_us = {(falling_edge(t, columns[f'v({name})'], RELEASE, HALF) - RELEASE) * 1e6:.3f}")
    vrf = columns["v(xpixel.vrf)"]
    vrf_final = table.mean(t, vrf, end - 10e-6, end)
    print(f"vrf_error_pct = {100 * abs(table.at(t, vrf, fe_fall) - vrf_final) / vrf_final:.3f}")
    time = settle.settle_time(t, shaped, RELEASE, final, BAND)
    if time is None:
        raise SystemExit("post_wake: the baseline never stays within 2 mV of its final value")
    print(f"settle_us = {time * 1e6:.3f}")


if __name__ == "__main__":
    main()
