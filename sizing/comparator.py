#!/usr/bin/env python3
"""Sizing of the comparator and its trim DAC from the gm/ID tables.

Prints each size with the figure that sets it. The final follower width and
the hysteresis finger were trimmed in benches/comp_dc.sp, where the body
effect of the followers and the narrow-width effects are simulated.
"""
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import gmid  # noqa: E402

UT = 0.02585
GAIN_V_PER_E = 22.5e-6
AVT = {"nmos": 3.9e-3, "pmos": 2.2e-3}
ILSB = 2e-9
I_FOLLOWER = 100e-9
I_TAIL = 200e-9


def gm_id_at(kind, w_um, l_um, current):
    """gm/ID of a device carrying current, from the table row of the nearest length.

    Long devices are scaled by current density times length, which holds in
    weak and moderate inversion well enough for sizing.
    """
    lengths = sorted({r["l_um"] for r in gmid.load(kind)})
    table_l = min(lengths, key=lambda length: abs(math.log(length / l_um)))
    density = current / w_um * l_um / table_l
    rows = sorted((r for r in gmid.load(kind) if r["l_um"] == table_l), key=lambda r: r["id_per_um"])
    for low, high in zip(rows, rows[1:]):
        if low["id_per_um"] <= density <= high["id_per_um"]:
            share = (math.log(density) - math.log(low["id_per_um"])) / (
                math.log(high["id_per_um"]) - math.log(low["id_per_um"]))
            return low["gm_id"] + share * (high["gm_id"] - low["gm_id"])
    raise ValueError(f"{kind} density {density:.3g} A/um outside the table at l = {table_l} um")


def sigma_vt(kind, w_um, l_um):
    return AVT[kind] / math.sqrt(w_um * l_um)


def main():
    print("trim step")
    step_max = 110 * GAIN_V_PER_E
    step_min = 800 / 7.5 * GAIN_V_PER_E
    step = 0.5 * (step_min + step_max)
    gm_f = 2 * ILSB / step
    print(f"  step between {step_min * 1e3:.3f} and {step_max * 1e3:.3f} mV; aim {step * 1e3:.3f} mV")
    print(f"  one code moves one lsb from fth to fin: step = 2 ilsb / gm, gm = {gm_f * 1e6:.2f} uS")
    print(f"  follower at {I_FOLLOWER * 1e9:.0f} nA needs gm/id {gm_f / I_FOLLOWER:.1f}")
    for length in (4.0, 8.0):
        point = gmid.lookup("nmos", gm_f / I_FOLLOWER, length, I_FOLLOWER)
        print(f"  table at l = {length:g} um: w = {point['w_um']:.3f} um (w/l {point['w_um'] / length:.3f}, vgs {point['vgs']:.3f} V)")
    w_f, l_f = 0.58, 10.0
    print(f"  chosen w = {w_f} um, l = {l_f:g} um (w/l {w_f / l_f:.3f}); the table is at vsb = 0, so w was")
    print("  set in comp_dc, with the follower source near 0.35 V and the dac units as drawn")

    print("offset referred to in (1 sigma)")
    av = 0.97
    parts = {}
    parts["followers"] = math.sqrt(2) * sigma_vt("nmos", w_f, l_f)
    gm_id_sink = gm_id_at("nmos", 0.5, 4.0, 100e-9)
    sink = gm_id_sink * sigma_vt("nmos", 0.5, 4.0) / 4
    parts["follower sinks, 4 x 4 units"] = math.sqrt(2) * sink * I_FOLLOWER / gm_f
    gm_id_pair = gm_id_at("pmos", 2.0, 1.5, I_TAIL / 2)
    parts["pmos pair"] = math.sqrt(2) * sigma_vt("pmos", 2.0, 1.5) / av
    gm_id_load = gm_id_at("nmos", 0.2, 8.0, I_TAIL / 2)
    parts["mirror load"] = math.sqrt(2) * sigma_vt("nmos", 0.2, 8.0) * gm_id_load / gm_id_pair / av
    dac_unit = gm_id_at("nmos", 0.15, 16.0, ILSB / 2) * sigma_vt("nmos", 0.15, 8.0) / 2
    parts["trim dac, 15 units at mid code"] = math.sqrt(15) * dac_unit * ILSB / gm_f
    print(f"  sink unit gm/id {gm_id_sink:.1f}, pair gm/id {gm_id_pair:.1f}, load gm/id {gm_id_load:.1f}")
    for name, value in parts.items():
        print(f"  {name:32s} {value * 1e3:5.2f} mV  {value / GAIN_V_PER_E:5.0f} e")
    total = math.sqrt(sum(v * v for v in parts.values()))
    print(f"  {'total':32s} {total * 1e3:5.2f} mV  {total / GAIN_V_PER_E:5.0f} e (budget 200 e)")
    print(f"  trim range +-{7.5 * step * 1e3:.1f} mV is {7.5 * step / total:.1f} sigma")
    print(f"  dac unit (2 x 2 vbn_dac units) current spread {dac_unit * 100:.1f} %,"
          f" mid-code step spread {2 * math.sqrt(15) * dac_unit * ILSB / gm_f / GAIN_V_PER_E:.0f} e")

    print("hysteresis")
    ratio = (0.3 / 4.0) / (2.0 / 1.5)
    n = 1.3
    hyst = n * UT * math.log(1 + ratio) / av
    print(f"  finger xph is {ratio:.3f} of xp2 by w/l and adds its current to n2 while out is high:"
          f" n ut ln(1 + {ratio:.3f}) / av = {hyst * 1e3:.1f} mV")
    print("  the narrow finger carries more than its w/l share, and comp_dc gives 3.4 mV")

    print("supply current at typical")
    currents = {"followers with the dac current": 2 * I_FOLLOWER + 15 * ILSB, "pair tail": I_TAIL,
                "gain stage xg": 50e-9, "slicer xx while out is low": 100e-9}
    for name, value in currents.items():
        print(f"  {name:32s} {value * 1e9:4.0f} nA")
    print(f"  {'total':32s} {sum(currents.values()) * 1e9:4.0f} nA")


if __name__ == "__main__":
    main()
