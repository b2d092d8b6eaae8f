#!/usr/bin/env python3
"""Operating points of the charge amplifier, shaper and restorer devices from the gm/ID tables (tt).

Prints, for each drawn device, the gm/ID, VGS and gain that its current density gives, and the
figures derived from them; run `make gmid` first.
"""
import gmid

UT = 0.02585
ELECTRON = 1.602176634e-19


def show(name, kind, length, current, width):
    point = gmid.at_density(kind, length, current, width)
    print(f"{name:14s} {kind} {width:g}/{length:g} um at {current * 1e9:6.1f} nA: gm/id {point['gm_id']:5.1f},"
          f" vgs {point['vgs']:.3f} V, gm/gds {point['gm_gds']:6.0f}")
    return point


def main():
    print("charge amplifier")
    inp = show("input", "pmos", 0.5, 3e-6, 15.0)
    boost = show("booster", "pmos", 0.5, 0.2e-6, 20.0)
    show("sink", "nmos", 4.0, 3e-6, 15.0)
    print(f"  gm {inp['gm_id'] * 3:.0f} uS; cascode headroom vsg(input) - vsg(booster) = {(inp['vgs'] - boost['vgs']) * 1e3:.0f} mV")
    print(f"  2,220 e on cf 5 fF: {2220 * ELECTRON / 5e-15 * 1e3:.1f} mV; rf = 28 Mohm saturates near ut/rf = {UT / 28e6 * 1e9:.2f} nA")

    print("shaper")
    cc, ch, cin = 45e-15, 15.6e-15, 3e-15
    beta = ch / (cc + ch + cin)
    sh = show("input", "nmos", 1.0, 0.8e-6, 0.3)
    gm = sh["gm_id"] * 0.8e-6
    print(f"  beta {beta:.3f}, gm {gm * 1e6:.1f} uS: total output load for a 140 ns pole {140e-9 * beta * gm * 1e15:.0f} fF")

    print("restorer")
    show("preamp pair", "nmos", 0.5, 10e-9, 1.0)
    ota = show("ota pair", "nmos", 0.5, 1e-9, 0.5)
    a1 = (1 + 2 / 3) / (1 - 2 / 3)
    gm_ota = ota["gm_id"] * 1e-9
    for tail, n in ((2e-9, 64), (6e-9, 64)):
        g = a1 * gm_ota * tail / 2e-9 / n
        print(f"  tail {tail * 1e9:.0f} nA, gain {a1:.0f}, divided by {n}: tau {ch / g * 1e6:.1f} us,"
              f" clip near {2 / ota['gm_id'] / a1 * 1e3:.0f} mV, drive {tail / n * 1e12:.0f} pA")


if __name__ == "__main__":
    main()
