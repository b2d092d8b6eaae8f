#!/usr/bin/env python3
"""Sizing of the bias block from the gm/ID tables (build/gmid, made by sizing/gmid.py).

Prints the operating point that each size of analog/bias.sp is chosen for, at tt and at
the ss and ff tables. The simulated figures come from benches/startup.sp, bias_rf.sp and
bias_lines.sp; the resistor and the rf sink were trimmed there.
"""
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import gmid  # noqa: E402

BOLTZMANN_OVER_Q = 8.617e-5
TEMPS = {"tt": 27.0, "ss": -20.0, "ff": 70.0}
RHIGH_OHM_PER_UM = 3241.0  # w = 0.5 um, from a plain ngspice run of rhigh at res_typ

UNIT_N = ("nmos", 4.0, 0.5, 100e-9)
CASCODE_N = ("nmos", 1.0, 0.5, 100e-9)
UNIT_P = ("pmos", 4.0, 0.5, 100e-9)
DAC_N = ("nmos", 8.0, 0.15, 2e-9)
FINGER_P = ("pmos", 0.5, 0.5, 100e-9)
RF_P = ("pmos", 8.0, 0.6, None)
COPY_P = ("pmos", 4.0, 0.6, None)
RF_OHM = 28e6
RATIO = 8


def point(kind, length, width, current, corner):
    """Table row interpolated in log current density at one length."""
    rows = [r for r in gmid.load(kind, corner) if abs(r["l_um"] - length) < 1e-9]
    rows.sort(key=lambda r: r["id_per_um"])
    density = current / width
    if density < rows[0]["id_per_um"]:
        # below the table: weak inversion, carried on at the lowest row's gm/id
        low = dict(rows[0])
        low["vgs"] -= math.log(low["id_per_um"] / density) / low["gm_id"]
        return low
    for low, high in zip(rows, rows[1:]):
        if low["id_per_um"] <= density <= high["id_per_um"]:
            share = (math.log(density) - math.log(low["id_per_um"])) / (
                math.log(high["id_per_um"]) - math.log(low["id_per_um"]))
            return {k: low[k] + share * (high[k] - low[k]) for k in low}
    raise ValueError(f"{kind} l={length} at {density:.3g} A/um is outside the {corner} table")


def main():
    for corner in ("tt", "ss", "ff"):
        thermal = BOLTZMANN_OVER_Q * (TEMPS[corner] + 273.15)
        print(f"== {corner} tables, ut = {thermal * 1e3:.1f} mV, units at 100 nA")
        unit = point(*UNIT_N, corner)
        cascode = point(*CASCODE_N, corner)
        pmos = point(*UNIT_P, corner)
        print(f"vbn unit    vgs {unit['vgs']:.3f} V  gm/id {unit['gm_id']:.1f}  vdsat {unit['vdsat']:.3f} V")
        print(f"vbnc unit   vgs {cascode['vgs']:.3f} V  so vbnc near {unit['vgs'] + cascode['vgs']:.3f} V"
              " plus body effect, the unit drain sits at vbn")
        print(f"vbp unit    vsg {pmos['vgs']:.3f} V  gm/id {pmos['gm_id']:.1f}")

        # ratio 8 at equal current: the difference of the two vgs drops across r
        spread = point("nmos", 4.0, 0.5 * RATIO, 100e-9, corner)
        drop = unit["vgs"] - spread["vgs"]
        print(f"reference   vgs(1) - vgs(8) = {drop * 1e3:.1f} mV, against ln 8 / (gm/id)"
              f" = {math.log(RATIO) / unit['gm_id'] * 1e3:.1f} mV at the unit")
        if corner == "tt":
            resistance = drop / 100e-9
            print(f"            r = {resistance / 1e3:.0f} kohm for 100 nA, about"
                  f" {resistance / RHIGH_OHM_PER_UM:.0f} um of rhigh at w = 0.5 um"
                  " before body effect; five segments of 46 um after simulation")

        dac = point(*DAC_N, corner)
        print(f"vbn_dac     vgs {dac['vgs']:.3f} V against 4 ut = {4 * thermal:.3f} V"
              " (the diode leaves saturation at ff, so the rf sinks are cascoded)")

        finger = point(*FINGER_P, corner)
        vdd = {"tt": 1.2, "ss": 1.08, "ff": 1.32}[corner]
        print(f"input       finger vsg {finger['vgs']:.3f} V, in near {vdd - finger['vgs']:.3f} V")

        saturation = thermal / RF_OHM
        rf = point(RF_P[0], RF_P[1], RF_P[2], saturation, corner)
        print(f"rf          isat = ut / 28 Mohm = {saturation * 1e9:.2f} nA, vsg {rf['vgs']:.3f} V"
              f" without body effect, gm/id {rf['gm_id']:.1f}")
        if corner == "tt":
            sink = 52e-9 / 11 * 2 / 10
            print(f"rf sink     52 nA into 11 fingers, 2 wide and 10 in series: {sink * 1e9:.2f} nA")
            copies = 50e-9 / (2 * sink)
            print(f"precharge   50 nA steered to copies at half rf's length: {copies:.1f} copies for equal"
                  " density (26 after simulation, for the shorter device's vgs)")
            copy_current = 2 * saturation
            copy = point(COPY_P[0], COPY_P[1], COPY_P[2], copy_current, corner)
            gm = copy["gm_id"] * copy_current
            gate = gm / (2 * math.pi * copy["ft_hz"])
            print(f"            one copy: cgg {gate * 1e15:.1f} fF, cgg / gm = {gate / gm * 1e9:.0f} ns")
            line_load = 45 * 2.0 * 6e-15 * 2 / 3
            print(f"vbn line    about {line_load * 1e15:.0f} fF of gates on one unit diode:"
                  f" tau = {line_load / (unit['gm_id'] * 100e-9) * 1e9:.0f} ns")


if __name__ == "__main__":
    main()
