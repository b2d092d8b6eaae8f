import json
import os
import subprocess
import sys

import gdstk

# device sizes, as in analog/csa.sp and analog/shaper.sp: kind, total w, l, ng (um)
CSA = {
    "m1": ("pmos", 15, 0.5, 30),
    "m2": ("pmos", 4, 0.5, 4),
    "m3": ("pmos", 20, 0.5, 20),
    "m4": ("nmos", 1, 4, 2),
    "m5": ("nmos", 15, 1, 30),
    "m6": ("nmos", 15, 4, 30),
    "m7": ("pmos", 0.3, 0.13, 1),
    "m8": ("nmos", 0.15, 0.13, 1),
    "m9": ("pmos", 0.3, 0.13, 1),
    "m10": ("nmos", 2, 0.13, 2),
    "m11": ("pmos", 0.15, 1, 1),
    "m12": ("nmos", 0.15, 0.13, 1),
    "m13": ("pmos", 0.15, 0.13, 1),
    "m14": ("nmos", 0.15, 0.13, 1),
    "m15": ("pmos", 0.15, 0.13, 1),
    "mrf": ("pmos", 0.6, 8, 1),
}
SHAPER = {
    "m1": ("nmos", 0.3, 1, 1),
    "m2": ("nmos", 1, 0.5, 1),
    "m3": ("nmos", 0.3, 1, 1),
    "m4": ("pmos", 4, 4, 8),
    "m5": ("pmos", 1, 4, 2),
}
# mim sides (um): cinj is one unit, cf is two units in parallel with a series pair of units
UNIT = 1.15
CAPS = {"csa_cb": 5, "cc": 5.42, "ch": 3.11, "shaper_cb": 3.5, "cl": 9, "cp": 6}
# rp: width and total length (um), folded into bends + 1 stripes
RP = (0.5, 470, 28)
# magic counts each bend of an rhigh as this much length, so the stripes are shortened by it
BEND = 1.18
# metal5 space from the ground strip beside cinj to cinj's plate and to in's landing (um)
SHIELD_GAPS = (0.3, 0.6)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "gds")
KLAYOUT_PATH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "v1": (19, 0),
    "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0),
    "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0), "nwell": (31, 0), "psd": (14, 0),
}
PITCH = 0.6
GAP = 0.6
PORTS = ("vdda vss pd reset vbn vbnc vbp vrf in gate inj csa_out x xg "
         "sum sumg top out cl shaped y yg").split()


def grid(value):
    return round(round(value / 0.005) * 0.005, 3)


def um(value):
    return f"{value:g}u"


def split(size, parts):
    kind, w, l, ng = size
    assert ng % parts == 0, f"{size} does not split into {parts}"
    return (kind, w / parts, l, ng // parts)


def finger(size):
    kind, w, l, ng = size
    return (kind, w / ng, l, 1)


def common_finger(*sizes):
    fingers = {finger(size) for size in sizes}
    assert len(fingers) == 1, sizes
    return fingers.pop()


def mos_params(size):
    kind, w, l, ng = size
    return [kind, {"w": um(w), "l": um(l), "ng": str(ng)}]


def run_pcells(specs, name):
    spec_path = os.path.join(BUILD, f"{name}.json")
    gds_path = os.path.join(BUILD, f"{name}.gds")
    with open(spec_path, "w") as handle:
        json.dump(specs, handle, indent=1)
    env = dict(os.environ, KLAYOUT_PATH=KLAYOUT_PATH)
    subprocess.run(["klayout", "-zz", "-r", os.path.join(ROOT, "layout", "pcells.py"),
                    "-rd", f"spec={spec_path}", "-rd", f"out={gds_path}"], check=True, env=env)
    cells = {}
    for cell in gdstk.read_gds(gds_path).cells:
        if cell.name in specs:
            cell.remove(*cell.labels)
            cells[cell.name] = cell
    return cells


class Layout:
    def __init__(self):
        self.cell = gdstk.Cell("core")
        self.tracks = []
        self.labels = {}

    def box(self, layer, x0, y0, x1, y1):
        number, datatype = LAYERS[layer]
        x0, y0, x1, y1 = (grid(v) for v in (x0, y0, x1, y1))
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                      layer=number, datatype=datatype))

    def place(self, cell, x, y):
        self.cell.add(gdstk.Reference(cell, (grid(x), grid(y))))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def via(self, lower, cut, upper, x, y, pad=0.145):
        self.square(lower, x, y, pad)
        self.square(cut, x, y, 0.095)
        self.square(upper, x, y, pad)

    def stack(self, x, y, bottom="m1", top="m5"):
        metals = ["m1", "m2", "m3", "m4", "m5"]
        cuts = ["v1", "v2", "v3", "v4"]
        for index in range(metals.index(bottom), metals.index(top)):
            self.via(metals[index], cuts[index], metals[index + 1], x, y, 0.2)

    def landing(self, x, y):
        """a topvia1 from metal5 up to topmetal1"""
        self.square("m5", x, y, 0.31)
        self.square("tv1", x, y, 0.21)
        self.square("tm1", x, y, 0.82)

    def track(self, net, layer, y, xs, width=0.3):
        self.tracks.append({"net": net, "layer": layer, "y": y, "xs": list(xs), "width": width, "joins": []})
        return self.tracks[-1]

    def label(self, net, layer, x, y):
        number = LAYERS[layer][0]
        self.cell.add(gdstk.Label(net, (x, y), layer=number, texttype=25))


class Device:
    def __init__(self, cell):
        self.cell = cell
        boxes = {}
        for polygon in cell.polygons:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.setdefault((polygon.layer, polygon.datatype), []).append((x0, y0, x1, y1))
        activ = boxes[LAYERS["activ"]]
        self.width = max(b[2] for b in activ)
        self.top = max(b[3] for b in activ)
        strips = {}
        for x0, y0, x1, y1 in boxes.get(LAYERS["m1"], []):
            key = round((x0 + x1) / 2, 3)
            low, high = strips.get(key, (y0, y1))
            strips[key] = (min(low, y0), max(high, y1))
        self.strips = sorted((x, low, high) for x, (low, high) in strips.items())
        self.fingers = sorted(set(boxes.get(LAYERS["poly"], [])))


def place_row(lay, devices, y0, items, above, below, tap_net, tap_cell, kind, down=()):
    """items: (cell, strip nets, gate net or None for a dummy tied to its strips), a strip net as
    (net, shift) to move its riser aside, a gate as (net, "left" or "right") to take it from that end;
    above and below: the tracks, nearest the row first, each a net, (net, x0, x1) for a shield or None for a gap;
    a strip on a net in down goes to its track below the row; net/tag names one of two tracks of a net"""
    x = 0.0
    placed = []
    for name, nets, gate in items:
        device = devices[name]
        assert len(nets) == len(device.strips), (name, nets, len(device.strips))
        lay.place(device.cell, x, y0)
        placed.append((x, device, nets, gate))
        x += device.width + GAP
    width = x - GAP
    top = y0 + max(d.top for _, d, _, _ in placed)
    tracks = {}

    def slots(entries, first, step, side):
        ys = {}
        for index, entry in enumerate(entries):
            y = first + index * step
            if entry is None:
                continue
            if isinstance(entry, tuple):
                net, x0, x1 = entry
                tracks[f"{net}/{side}{index}"] = lay.track(net, "m2", y, [x0, x1])
            else:
                ys[entry] = y
        return ys

    above_y = slots(above, top + 0.5, PITCH, "above")
    below_y = slots(below, y0 - 1.09, -PITCH, "below")
    tap_y = top + 0.5 + (len(above) - 1) * PITCH + 0.4
    rail_y = tap_y + 0.5

    def attach(key, y, x):
        if y == below_y.get(key):
            key = f"{key}/below"
        if key not in tracks:
            tracks[key] = lay.track(key.split("/")[0], "m2", y, [x])
        else:
            tracks[key]["xs"].append(x)

    # the pcells' own pSD leaves notches between neighbours
    if kind == "ntap":
        lay.box("psd", -0.18, y0 - 0.3, width + 0.18, top + 0.3)

    # gates
    bars = []
    for x0, device, nets, gate in placed:
        bar_top = y0 - 0.30
        centers = []
        for fx0, fy0, fx1, fy1 in device.fingers:
            lay.box("poly", x0 + fx0, bar_top, x0 + fx1, y0 + fy0)
            centers.append(x0 + (fx0 + fx1) / 2)
        length = device.fingers[0][2] - device.fingers[0][0]
        extra = max(0.0, 0.15 - length / 2)
        lay.box("poly", x0 + device.fingers[0][0] - extra, bar_top - 0.32,
                x0 + device.fingers[-1][2] + extra, bar_top)
        for cx in centers:
            lay.box("cont", cx - 0.08, bar_top - 0.24, cx + 0.08, bar_top - 0.08)
        bar = (centers[0] - 0.13, bar_top - 0.29, centers[-1] + 0.13, bar_top - 0.03)
        if gate is None:
            sx = x0 + device.strips[0][0]
            lay.box("m1", sx - 0.08, bar[1], bar[2], bar[3])
            lay.box("m1", sx - 0.08, bar[1], sx + 0.08, y0 + device.strips[0][1])
            bars.append((sx - 0.08, bar[2]))
            continue
        lay.box("m1", *bar)
        bars.append((bar[0], bar[2]))
        cx = (bar[0] + bar[2]) / 2
        if isinstance(gate, tuple):
            gate, end = gate
            cx = bar[0] + 0.13 if end == "left" else bar[2] - 0.13
        ty = below_y[gate]
        lay.box("m1", cx - 0.13, ty, cx + 0.13, bar[3])
        lay.via("m1", "v1", "m2", cx, ty)
        attach(gate, ty, cx)

    # sources and drains
    strips = []
    for x0, device, nets, gate in placed:
        for (sx, low, high), key in zip(device.strips, nets):
            sx += x0
            if isinstance(key, tuple):
                key, shift = key
                lay.box("m1", min(sx, sx + shift) - 0.08, y0 + high - 0.26, max(sx, sx + shift) + 0.08, y0 + high - 0.1)
                sx += shift
            strips.append((sx, key))
            if key == tap_net:
                lay.box("m1", sx - 0.08, y0 + high - 0.1, sx + 0.08, tap_y + 0.5)
            elif key in down:
                assert all(sx - 0.08 > b1 + 0.18 or sx + 0.08 < b0 - 0.18 for b0, b1 in bars), key
                ty = below_y[key]
                lay.box("m1", sx - 0.08, ty, sx + 0.08, y0 + low + 0.1)
                lay.via("m1", "v1", "m2", sx, ty)
                attach(key, ty, sx)
            else:
                ty = above_y[key]
                lay.box("m1", sx - 0.08, y0 + high - 0.26, sx + 0.08, ty)
                lay.via("m1", "v1", "m2", sx, ty)
                attach(key, ty, sx)

    # tap and rail
    lay.place(tap_cell, -0.3, tap_y)
    steps = max(int((width - 0.4) / 1.5), 1)
    for index in range(steps + 1):
        lay.square("v1", 0.2 + index * (width - 0.4) / steps, rail_y, 0.095)
    tracks["rail"] = lay.track(tap_net, "m2", rail_y, [0.0, width], width=0.6)
    return {"y0": y0, "width": width, "top": tap_y + 1.0, "tap_y": tap_y, "tracks": tracks, "strips": strips}


def column(lay, tracks, x, ys=()):
    """a metal3 column at x joined to each track"""
    for t in tracks:
        t["xs"].append(x)
        t["joins"].append(x)
    ys = [t["y"] for t in tracks] + list(ys)
    lay.box("m3", x - 0.15, min(ys) - 0.2, x + 0.15, max(ys) + 0.2)


def draw_tracks(lay):
    for t in lay.tracks:
        half = t["width"] / 2
        left, right = min(t["xs"]) - 0.2, max(t["xs"]) + 0.2
        if right - left < 0.6:
            left, right = (left + right) / 2 - 0.3, (left + right) / 2 + 0.3
        lay.box(t["layer"], left, t["y"] - half, right, t["y"] + half)
        for x in t["joins"]:
            if t["layer"] == "m2":
                lay.via("m2", "v2", "m3", x, t["y"])
            else:
                lay.via("m3", "v3", "m4", x, t["y"])


def main():
    os.makedirs(BUILD, exist_ok=True)
    csa_input = split(CSA["m1"], 2)
    csa_booster = split(CSA["m3"], 2)
    csa_mirror = common_finger(CSA["m4"], CSA["m6"])
    shaper_mirror = common_finger(SHAPER["m4"], SHAPER["m5"])
    rp_width, rp_length, rp_bends = RP
    specs = {
        "csa_input": mos_params(csa_input),
        "csa_booster": mos_params(csa_booster),
        "csa_cascode": mos_params(CSA["m2"]),
        "csa_input_dummy": mos_params(finger(CSA["m3"])),
        "csa_mirror": mos_params(csa_mirror),
        "csa_sink_cascode": mos_params(CSA["m5"]),
        "csa_footer": mos_params(CSA["m10"]),
        "csa_pd_n": mos_params(CSA["m12"]),
        "csa_pd_p": mos_params(CSA["m11"]),
        "csa_reset_n": mos_params(CSA["m8"]),
        "csa_reset_p": mos_params(CSA["m7"]),
        "csa_switch": mos_params(CSA["m9"]),
        "csa_switch_dummy": mos_params(CSA["m15"]),
        "csa_dummy_drive_n": mos_params(CSA["m14"]),
        "csa_dummy_drive_p": mos_params(CSA["m13"]),
        "csa_rf": mos_params(CSA["mrf"]),
        "shaper_input": mos_params(SHAPER["m1"]),
        "shaper_booster": mos_params(SHAPER["m3"]),
        "shaper_cascode": mos_params(SHAPER["m2"]),
        "shaper_mirror": mos_params(shaper_mirror),
        "cap_unit": ["cmim", {"w": um(UNIT), "l": um(UNIT)}],
        "rp": ["rhigh", {"w": um(rp_width), "l": um(grid((rp_length - rp_bends * BEND) / (rp_bends + 1))), "b": str(rp_bends)}],
    }
    assert SHAPER["m1"] == SHAPER["m3"], "the shaper's input and booster share their dummies"
    for name, side in CAPS.items():
        specs[name] = ["cmim", {"w": um(side), "l": um(side)}]
    cells = run_pcells(specs, "core_devices")
    devices = {name: Device(cell) for name, cell in cells.items() if specs[name][0] in ("nmos", "pmos")}

    lay = Layout()

    def alternate(first, second, count):
        return [first if index % 2 == 0 else second for index in range(count)]

    def strips(name):
        return len(devices[name].strips)

    # shaper mirror: a a b a a a a b a a; the b drains (gb) leave below the row, the a drains (out) above
    assert SHAPER["m4"][3] == 8 and SHAPER["m5"][3] == 2, "the shaper mirror's pattern is 8 + 2 fingers"
    shaper_pmos = [("shaper_mirror", ["vdda"] * 2, None)]
    for index in range(10):
        shaper_pmos.append(("shaper_mirror", ["vdda", "gb" if index in (2, 7) else "out"], "vbp"))
    shaper_pmos.append(("shaper_mirror", ["vdda"] * 2, None))

    # csa sinks on vbn: 4 rows of 8 fingers, the two of the booster's source (xm4) on the diagonal
    assert CSA["m4"][3] == 2 and CSA["m6"][3] == 30, "the csa mirror's pattern is 30 + 2 fingers"
    mirror = []
    for row in range(4):
        items = [("csa_mirror", ["vss"] * 2, None)]
        for column_index in range(8):
            booster = (row, column_index) in ((1, 3), (2, 4))
            items.append(("csa_mirror", ["ns", "g2" if booster else "nc"], "vbn"))
        items.append(("csa_mirror", ["vss"] * 2, None))
        mirror.append(items)

    # reset inverters first, beside their columns; the shaper's booster drain joins the cascode's gate below
    nmos = [
        ("csa_reset_n", ["vss", "rstb"], "reset"),
        ("csa_dummy_drive_n", ["rstd", "vss"], "rstb"),
        ("csa_sink_cascode", alternate("nc", "csa_out", strips("csa_sink_cascode")), "vbnc"),
        ("csa_footer", ["vss", "ns", "vss"], "pdb"),
        ("csa_pd_n", ["pdb", "vss"], "pd"),
        ("shaper_input", ["vss", "vss"], None),
        ("shaper_input", ["y", "vss"], "sumg"),
        ("shaper_booster", ["vss", "gb"], "yg"),
        ("shaper_booster", ["vss", "vss"], None),
        ("shaper_cascode", ["y", "out"], "gb"),
    ]

    # csa input halves round the cascode, booster halves outside them;
    # the switch's dummy between the switch and rf keeps the strips on in together,
    # and csa_out/left takes the switch and rf past the input on a track of its own;
    # the switch's drain rises clear of its source
    half = strips("csa_input")
    pmos = [
        ("csa_switch", [("csa_out/left", -1.2), "in"], "rstb"),
        ("csa_switch_dummy", ["in", "in"], "rstd"),
        ("csa_rf", ["in", "csa_out/left"], "vrf"),
        ("csa_reset_p", ["rstb", "vdda"], "reset"),
        ("csa_dummy_drive_p", ["rstd", "vdda"], "rstb"),
        ("csa_pd_p", ["pdb", "vdda"], "pd"),
        ("csa_input_dummy", ["vdda", "vdda"], None),
        ("csa_booster", alternate("vdda", "g2", strips("csa_booster")), "xg"),
        ("csa_input", alternate("vdda", "x", half), ("gate", "right")),
        ("csa_cascode", alternate("x", "csa_out", strips("csa_cascode")), "g2"),
        ("csa_input", alternate("vdda", "x", half)[::-1], ("gate", "left")),
        ("csa_booster", alternate("vdda", "g2", strips("csa_booster")), "xg"),
        ("csa_input_dummy", ["vdda", "vdda"], None),
    ]

    # rows from the bottom: the shaper mirror, the csa mirror, the nmos and the pmos row;
    # ground tracks keep in, gate and csa_out away from their neighbours, ns keeps g2 from nc
    # and pdb keeps rstb from rstd
    row_specs = [(shaper_pmos, ["out"], ["vbp", ("vdda", 0.0, 63.0), "gb"], "vdda", "ntap", {"gb"})]
    row_specs += [(items, ["g2", "ns", "nc"], ["vbn"], "vss", "ptap", set()) for items in mirror]
    row_specs.append((nmos, ["csa_out", "nc", "ns", "rstb", "pdb", "rstd", "y", "out"],
                      ["gb", "vbnc", "pdb", "pd", "reset", "rstb", "sumg", "yg"], "vss", "ptap", {"gb"}))
    row_specs.append((pmos, ["in", None, ("vss", 0.0, 4.0), "csa_out/left", "rstb", "pdb", "rstd", "x", "g2",
                             ("vss", 0.0, 44.0), "csa_out"],
                      ["gate", None, ("vss", 37.6, 44.4), "xg", ("vss", 19.2, 41.3), "g2", "vrf", "rstb", "reset", "pd", "rstd"],
                      "vdda", "ntap", set()))

    widths = [sum(devices[name].width for name, _, _ in items) + GAP * (len(items) - 1)
              for items, *_ in row_specs]
    taps = {}
    for index, width in enumerate(widths):
        kind = row_specs[index][4]
        taps[f"tap{index}"] = [f"{kind}1", {"w": um(round(width + 0.6, 2)), "l": "1u"}]
    tap_cells = run_pcells(taps, "core_taps")

    library = gdstk.Library("core")
    for cell in list(cells.values()) + list(tap_cells.values()):
        library.add(cell)

    # rows, bottom up, each with its gate tracks below and its drain tracks and tap above
    y = 0.0
    rows = []
    for index, (items, above, below, rail, kind, down) in enumerate(row_specs):
        y += 1.09 + (len(below) - 1) * PITCH
        row = place_row(lay, devices, y, items, above, below, rail, tap_cells[f"tap{index}"], kind, down)
        if kind == "ntap":
            lay.box("nwell", -0.8, y - 0.8, row["width"] + 0.8, row["top"] + 0.5)
        rows.append(row)
        y = row["tap_y"] + 1.4
    shaper_row, nrow, prow = rows[0], rows[5], rows[6]

    # the guards under the input's gate track and between xg and g2 drop to the nmos rail
    nrail = nrow["tracks"]["rail"]
    for key in ("vss/below2", "vss/below4"):
        guard = prow["tracks"][key]
        guard["spine"] = False
        column(lay, [guard, nrail], max(guard["xs"]))

    # shaper nets on the right, out and gb apart with ground between
    gb_x = max(shaper_row["width"], nrow["width"]) + 1.0
    shield_x, out_x = gb_x + 0.7, gb_x + 1.4
    column(lay, [shaper_row["tracks"]["gb/below"], nrow["tracks"]["gb/below"]], gb_x)
    low_out = shaper_row["tracks"]["out"]
    column(lay, [nrow["tracks"]["out"]], out_x, [low_out["y"]])
    # the lower out track passes under gb's column on metal1
    jump = (gb_x - 0.5, gb_x + 0.5)
    low_out["xs"].append(jump[0])
    lay.via("m1", "v1", "m2", jump[0], low_out["y"])
    lay.box("m1", jump[0] - 0.145, low_out["y"] - 0.145, jump[1] + 0.145, low_out["y"] + 0.145)
    lay.via("m1", "v1", "m2", jump[1], low_out["y"])
    beyond = lay.track("out", "m2", low_out["y"], [jump[1]])
    lay.via("m2", "v2", "m3", out_x, low_out["y"])
    column(lay, [nrow["tracks"]["rail"]], shield_x, [low_out["y"] + 0.6])

    # the shaper booster's cap left of gb's column, its ground plate tied to a mirror rail
    sb_x = gb_x - 1.51 - CAPS["shaper_cb"] - 0.6
    rail = rows[2]["tracks"]["rail"]
    sb_y = rail["y"] - 1.5
    lay.place(cells["shaper_cb"], sb_x, sb_y)
    rail["xs"].append(sb_x - 0.3)
    lay.stack(sb_x - 0.3, rail["y"], "m2")
    gb_y = sb_y + CAPS["shaper_cb"] / 2
    lay.box("tm1", sb_x + 1.0, gb_y - 0.82, gb_x - 0.9, gb_y + 0.82)
    lay.landing(gb_x - 0.9, gb_y)
    lay.via("m4", "v4", "m5", gb_x - 0.9, gb_y, 0.2)
    lay.box("m4", gb_x - 1.1, gb_y - 0.2, gb_x + 0.2, gb_y + 0.2)
    lay.via("m3", "v3", "m4", gb_x, gb_y, 0.2)

    # rp beside the out column, cp at its far end, cl beside cp, both plates tied to the nmos rail
    rp_cell = cells["rp"]
    ends = sorted(((p.bounding_box() for p in rp_cell.polygons if (p.layer, p.datatype) == LAYERS["m1"])),
                  key=lambda b: b[0][1])
    (bx0, by0), (bx1, by1) = ends[0]
    (tx0, ty0), (tx1, ty1) = ends[-1]
    rx, ry = out_x + 1.5, low_out["y"] + 0.81
    lay.place(rp_cell, rx, ry)
    low_x = rx + (bx0 + bx1) / 2
    lay.box("m1", rx + bx0, low_out["y"] - 0.145, rx + bx1, ry + by1)
    lay.via("m1", "v1", "m2", low_x, low_out["y"])
    beyond["xs"].append(low_x)
    high_x, high_y = rx + (tx0 + tx1) / 2, ry + ty1 + 0.35
    lay.box("m1", rx + tx0, ry + ty0, rx + tx1, high_y + 0.25)
    lay.stack(high_x, high_y)
    cp_x, cp_y = high_x - 4.7, high_y + 1.21
    lay.place(cells["cp"], cp_x, cp_y)
    lay.box("tm1", high_x - 0.82, high_y, high_x + 0.82, cp_y + 1.0)
    lay.landing(high_x, high_y)
    cl_x, cl_y = cp_x - 0.9 - CAPS["cl"] - 0.6, cp_y
    lay.place(cells["cl"], cl_x, cl_y)
    lay.box("m5", cl_x + CAPS["cl"], cp_y + 2.0, cp_x - 0.6, cp_y + 3.0)
    cl_tie = cl_x + CAPS["cl"] / 2
    lay.box("m5", cl_tie - 0.3, cl_y + CAPS["cl"], cl_tie + 0.3, nrail["y"] + 0.2)
    lay.stack(cl_tie, nrail["y"], "m2")
    nrail["xs"].append(cl_tie)
    lay.labels["cl"] = ("tm1", cl_x + CAPS["cl"] / 2, cl_y + CAPS["cl"] / 2)
    lay.labels["shaped"] = ("tm1", cp_x + CAPS["cp"] / 2, cp_y + CAPS["cp"] / 2)

    # cf and cinj above the input switch: in's four top plates are one topmetal1 plate that in
    # reaches from below and that ends over cf2; cinj sits left of in's landing, away from cfm;
    # cf4 sits a row higher on a csa_out plate of its own, joined by a neck, and its top plate
    # lands on cfm's plate
    ptracks = prow["tracks"]
    in_track, co_track, ground = ptracks["in"], ptracks["csa_out"], ptracks["vss/above9"]
    in_x = sum(x for x, key in prow["strips"] if key == "in") / 4
    # ground between the switch's drain and source risers
    guard = ptracks["vss/above2"]
    lay.box("m1", -0.28, prow["y0"] + 0.38, -0.12, guard["y"])
    lay.via("m1", "v1", "m2", -0.2, guard["y"])
    # topmetal1 is at least 1.64 wide, so over a unit it passes the mim by over; the pcell's by 0.055
    over = (1.64 - UNIT) / 2
    row_a = prow["top"] + 0.8
    row_b = row_a + 4.3
    shield_x = in_x - 0.31 - SHIELD_GAPS[1] - 0.15
    cinj_x = shield_x - 0.15 - SHIELD_GAPS[0] - 0.6 - UNIT
    cf3_x = in_x + 4.06
    cf1_x = cf3_x + UNIT + 1.5
    cf2_x = cf1_x + UNIT + 0.6
    cf4_x = cf2_x
    dummy_x = cf2_x + UNIT + 0.055 + 1.64 + over
    for x, y in ((cinj_x, row_a), (cf3_x, row_a), (cf1_x, row_a), (cf2_x, row_a), (cf4_x, row_b), (dummy_x, row_a)):
        lay.place(cells["cap_unit"], x, y)
    lay.box("tm1", in_x - 0.82, row_a - over, cf2_x + UNIT + 0.055, row_a + UNIT + over)
    lay.landing(in_x, row_a + UNIT / 2)
    lay.stack(in_x, in_track["y"], "m2")
    lay.box("m5", in_x - 0.15, in_track["y"], in_x + 0.15, row_a + UNIT / 2)
    # ground under in's riser, over the tracks it crosses
    lay.box("m3", -1.35, in_track["y"] + 0.45, in_x + 2.5, row_a - 0.9)
    neck = (cf1_x + cf2_x + UNIT) / 2
    lay.box("m5", cf1_x - 0.6, row_a - 0.6, cf2_x + UNIT + 0.6, row_a + UNIT + 0.6)
    lay.box("m5", neck - 0.15, row_a + UNIT, neck + 0.15, row_b)
    lay.box("m5", cf4_x - 0.6, row_b - 0.6, cf4_x + UNIT + 0.6, row_b + UNIT + 1.05)
    cfm_x = cf1_x + 0.54
    lay.box("m5", cf3_x + UNIT + 0.3, row_a, cf3_x + UNIT + 0.6, row_b + UNIT / 2 + 0.31)
    lay.box("m5", cf3_x + UNIT + 0.3, row_b + UNIT / 2 - 0.31, cfm_x + 0.31, row_b + UNIT / 2 + 0.31)
    lay.box("tm1", cfm_x - 0.82, row_b - over, cf4_x + UNIT + over, row_b + UNIT + over)
    lay.landing(cfm_x, row_b + UNIT / 2)
    lay.box("m5", dummy_x - 0.6, row_a - 0.6, dummy_x + 2.0, row_a + UNIT + 0.6)
    lay.box("tm1", dummy_x - over, row_a - over, dummy_x + 2.18, row_a + UNIT + over)
    lay.landing(dummy_x + 1.55, row_a + UNIT / 2)
    tie_x = dummy_x + UNIT / 2
    lay.stack(tie_x, ground["y"], "m2")
    lay.box("m5", tie_x - 0.15, ground["y"], tie_x + 0.15, row_a - 0.5)
    ground["xs"].append(tie_x)
    co_x = dummy_x + 2.45
    lay.box("m5", cf4_x + UNIT + 0.1, row_b + UNIT + 0.55, co_x + 0.15, row_b + UNIT + 1.05)
    lay.box("m5", co_x - 0.15, co_track["y"], co_x + 0.15, row_b + UNIT + 1.05)
    lay.stack(co_x, co_track["y"], "m2")
    co_track["xs"].append(co_x)
    # in reaches cinj on topmetal1 that ends where the pcell's does, over a ground strip
    # between cinj's plate and in's landing
    lay.box("tm1", cinj_x - 0.055, row_a - over, in_x, row_a + UNIT + over)
    lay.box("m5", shield_x - 0.15, row_a - 1.1, shield_x + 0.15, row_a + UNIT + 0.9)
    lay.stack(shield_x, row_a - 1.1, "m3")
    lay.labels["inj"] = ("m5", cinj_x - 0.4, row_a + UNIT / 2)

    # the booster's hold cap beside them, its top plate down to g2
    cb_x = co_x + 2.1
    lay.place(cells["csa_cb"], cb_x, row_a)
    g2_x, g2_y = cb_x + CAPS["csa_cb"] / 2, row_a - 1.21
    lay.box("tm1", g2_x - 0.82, g2_y, g2_x + 0.82, row_a + 1.0)
    lay.landing(g2_x, g2_y)
    g2_track = ptracks["g2"]
    lay.box("m5", g2_x - 0.15, g2_track["y"], g2_x + 0.15, g2_y)
    lay.stack(g2_x, g2_track["y"], "m2")
    g2_track["xs"].append(g2_x)
    lay.box("m5", cb_x - 0.45, ground["y"], cb_x - 0.15, row_a - 0.5)
    lay.stack(cb_x - 0.3, ground["y"], "m2")
    ground["xs"].append(cb_x - 0.3)

    # cc and ch on the summing node, past the end of csa_out's track, with nothing under them
    # and apart, their plates joined by a narrow neck
    co_end = max(x for x, key in prow["strips"] if key == "csa_out") + 0.4
    cc_x = co_end - CAPS["cc"] / 2
    cc_y = co_track["y"] + 3.23
    ch_x = cc_x + CAPS["cc"] + 4.2
    lay.place(cells["cc"], cc_x, cc_y)
    lay.place(cells["ch"], ch_x, cc_y)
    lay.box("m5", cc_x + CAPS["cc"], cc_y - 0.6, ch_x, cc_y - 0.3)
    lay.box("tm1", co_end - 0.82, co_track["y"], co_end + 0.82, cc_y + 1.0)
    lay.landing(co_end, co_track["y"])
    lay.stack(co_end, co_track["y"], "m2")
    co_track["xs"].append(co_end)
    lay.labels["sum"] = ("m5", ch_x + CAPS["ch"] + 0.3, cc_y)
    lay.labels["top"] = ("tm1", ch_x + CAPS["ch"] / 2, cc_y + CAPS["ch"] / 2)

    # spine: one metal3 column for each net of the rows, ground nearest
    spine = ["vss", "csa_out", "vdda", "vbn", "ns", "nc", "g2", "pdb", "pd", "reset", "rstb", "rstd"]
    for index, net in enumerate(spine):
        cx = -1.2 - index * 0.7
        joined = [t for t in lay.tracks if t["net"] == net and t["layer"] == "m2" and t.get("spine", True)]
        column(lay, joined, cx)
        lay.labels.setdefault(net, ("m3", cx, min(t["y"] for t in joined)))
    draw_tracks(lay)

    # port labels
    for net in PORTS:
        if net not in lay.labels:
            candidates = [t for t in lay.tracks if t["net"] == net]
            if not candidates:
                sys.exit(f"port {net} has no wire")
            t = candidates[0]
            lay.labels[net] = (t["layer"], min(t["xs"]), t["y"])
        layer, x, y = lay.labels[net]
        lay.label(net, layer, x, y)

    library.add(lay.cell)
    out = os.path.join(BUILD, "core.gds")
    library.write_gds(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
