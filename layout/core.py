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
    "mrf": ("pmos", 0.3, 4, 1),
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

    def stack(self, x, y):
        metals = ["m1", "m2", "m3", "m4", "m5"]
        for index, cut in enumerate(["v1", "v2", "v3", "v4"]):
            self.via(metals[index], cut, metals[index + 1], x, y, 0.2)

    def track(self, net, layer, y, xs, width=0.3):
        self.tracks.append({"net": net, "layer": layer, "y": y, "xs": list(xs), "width": width})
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


def place_row(lay, devices, y0, items, above, below, tap_net, tap_cells, kind):
    """items: (cell, strip nets, gate net or None for a dummy tied to its strips)"""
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
    above_y = {net: top + 0.5 + index * PITCH for index, net in enumerate(above)}
    below_y = {net: y0 - 1.09 - index * PITCH for index, net in enumerate(below)}
    tap_y = top + 0.5 + (len(above) - 1) * PITCH + 0.4
    rail_y = tap_y + 0.5
    tracks = {}

    def attach(net, y, x):
        if net not in tracks:
            tracks[net] = {}
        if y not in tracks[net]:
            tracks[net][y] = lay.track(net, "m2", y, [x])
        else:
            tracks[net][y]["xs"].append(x)

    # the pcells' own pSD leaves notches between neighbours
    if kind == "ntap":
        lay.box("psd", -0.18, y0 - 0.3, width + 0.18, top + 0.3)

    # gates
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
            continue
        lay.box("m1", *bar)
        cx = (bar[0] + bar[2]) / 2
        ty = below_y[gate]
        lay.box("m1", cx - 0.13, ty, cx + 0.13, bar[3])
        lay.via("m1", "v1", "m2", cx, ty)
        attach(gate, ty, cx)

    # sources and drains
    for x0, device, nets, gate in placed:
        for (sx, low, high), net in zip(device.strips, nets):
            sx += x0
            if net == tap_net:
                lay.box("m1", sx - 0.08, y0 + high - 0.1, sx + 0.08, tap_y + 0.5)
                continue
            ty = above_y[net]
            lay.box("m1", sx - 0.08, y0 + high - 0.1, sx + 0.08, ty)
            lay.via("m1", "v1", "m2", sx, ty)
            attach(net, ty, sx)

    # tap and rail
    tap = tap_cells[kind]
    lay.place(tap, -0.3, tap_y)
    steps = max(int((width - 0.4) / 1.5), 1)
    for index in range(steps + 1):
        lay.square("v1", 0.2 + index * (width - 0.4) / steps, rail_y, 0.095)
    lay.track(tap_net, "m2", rail_y, [0.0, width], width=0.6)
    return {"width": width, "top": tap_y + 1.0, "tap_y": tap_y}


def place_cap(lay, cell, x, y, side, top, bottom, top_tracks, bottom_tracks):
    """top and bottom: (net, "up" or "down"), the side of the row where the plate meets its track"""
    lay.place(cell, x, y)
    cx, cy = x + side / 2, y + side / 2
    tracks = {"up": top_tracks, "down": bottom_tracks}
    # top plate: topmetal1 to a metal5 landing beside the bottom plate, then metal5 to its track
    net, way = top
    track = tracks[way][net]
    if way == "up":
        landing = y + side + 1.4
        low = min(y - 0.06, cy - 0.82) if side < 1.52 else cy
        lay.box("tm1", cx - 0.82, low, cx + 0.82, landing + 0.65)
        lay.box("m5", cx - 0.5, y + side + 0.9, cx + 0.5, track["y"] + 0.2)
    else:
        landing = y - 1.4
        high = max(y + side + 0.06, cy + 0.82) if side < 1.52 else cy
        lay.box("tm1", cx - 0.82, landing - 0.65, cx + 0.82, high)
        lay.box("m5", cx - 0.5, track["y"] - 0.2, cx + 0.5, y - 0.9)
    lay.square("tv1", cx, landing, 0.21)
    lay.via("m4", "v4", "m5", cx, track["y"])
    track["xs"].append(cx)
    # bottom plate: a metal5 tab to its track
    net, way = bottom
    track = tracks[way][net]
    if way == "up":
        lay.box("m5", cx - 0.5, y + side + 0.6, cx + 0.5, track["y"] + 0.2)
    else:
        lay.box("m5", cx - 0.5, track["y"] - 0.2, cx + 0.5, y - 0.6)
    lay.via("m4", "v4", "m5", cx, track["y"])
    track["xs"].append(cx)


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

    # csa sinks on vbn: 4 rows of 8 fingers, the two of the booster's source (xm4) on the diagonal
    assert CSA["m4"][3] == 2 and CSA["m6"][3] == 30, "the csa mirror's pattern is 30 + 2 fingers"
    mirror = []
    for row in range(4):
        items = [("csa_mirror", ["vss"] * 2, None)]
        for column in range(8):
            booster = (row, column) in ((1, 3), (2, 4))
            items.append(("csa_mirror", ["ns", "g2" if booster else "nc"], "vbn"))
        items.append(("csa_mirror", ["vss"] * 2, None))
        mirror.append(items)

    # reset inverters first, beside their columns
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
    # the switch's dummy between the switch and rf keeps the strips on in together
    half = strips("csa_input")
    pmos = [
        ("csa_switch", ["csa_out", "in"], "rstb"),
        ("csa_switch_dummy", ["in", "in"], "rstd"),
        ("csa_rf", ["in", "csa_out"], "vrf"),
        ("csa_reset_p", ["rstb", "vdda"], "reset"),
        ("csa_dummy_drive_p", ["rstd", "vdda"], "rstb"),
        ("csa_pd_p", ["pdb", "vdda"], "pd"),
        ("csa_input_dummy", ["vdda", "vdda"], None),
        ("csa_booster", alternate("vdda", "g2", strips("csa_booster")), "xg"),
        ("csa_input", alternate("vdda", "x", half), "gate"),
        ("csa_cascode", alternate("x", "csa_out", strips("csa_cascode")), "g2"),
        ("csa_input", alternate("vdda", "x", half)[::-1], "gate"),
        ("csa_booster", alternate("vdda", "g2", strips("csa_booster")), "xg"),
        ("csa_input_dummy", ["vdda", "vdda"], None),
    ]

    # shaper mirror: a a b a a a a b a a
    assert SHAPER["m4"][3] == 8 and SHAPER["m5"][3] == 2, "the shaper mirror's pattern is 8 + 2 fingers"
    shaper_pmos = [("shaper_mirror", ["vdda"] * 2, None)]
    for index in range(10):
        shaper_pmos.append(("shaper_mirror", ["vdda", "gb" if index in (2, 7) else "out"], "vbp"))
    shaper_pmos.append(("shaper_mirror", ["vdda"] * 2, None))

    row_specs = [(items, ["ns", "nc", "g2"], ["vbn"], "vss", "ptap") for items in mirror]
    row_specs.append((nmos, ["csa_out", "nc", "ns", "pdb", "rstb", "y", "gb", "out", "rstd"],
                      ["vbnc", "pdb", "pd", "reset", "rstb", "sumg", "yg", "gb"], "vss", "ptap"))
    row_specs.append((pmos, ["in", "pdb", "csa_out", "rstb", "x", "g2", "rstd"],
                      ["vrf", "rstb", "reset", "pd", "xg", "gate", "g2", "rstd"], "vdda", "ntap"))
    row_specs.append((shaper_pmos, ["out", "gb"], ["vbp"], "vdda", "ntap"))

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
    nwell = []
    for index, (items, above, below, rail, kind) in enumerate(row_specs):
        y += 1.09 + (len(below) - 1) * PITCH
        row = place_row(lay, devices, y, items, above, below, rail, {kind: tap_cells[f"tap{index}"]}, kind)
        if kind == "ntap":
            nwell.append((y - 0.8, row["top"] + 0.5, row["width"]))
        y = row["tap_y"] + 1.4
    lay.box("nwell", -0.8, min(n[0] for n in nwell), max(n[2] for n in nwell) + 0.8, max(n[1] for n in nwell))

    # capacitors and rp
    bottom_nets = ["cfm", "csa_out", "inj", "sum", "out", "vss"]
    base = y + 1.0
    bottom = {net: lay.track(net, "m4", base + (len(bottom_nets) - 1 - index) * PITCH, [])
              for index, net in enumerate(bottom_nets)}
    cap_y = base + len(bottom_nets) * PITCH + 0.8 + 0.6
    rp_cell = cells["rp"]
    rp_height = rp_cell.bounding_box()[1][1] - rp_cell.bounding_box()[0][1]

    def top_tracks(nets, height):
        return {net: lay.track(net, "m4", cap_y + height + 2.5 + index * PITCH, [])
                for index, net in enumerate(nets)}

    # cf and cinj units, with a dummy at each end; cf4 turns round so that the series node stays short
    array_top = top_tracks(["in", "vss", "csa_out"], UNIT)
    x = 1.0
    array = [(("vss", "up"), ("vss", "down")),
             (("in", "up"), ("csa_out", "down")),
             (("in", "up"), ("cfm", "down")),
             (("in", "up"), ("inj", "down")),
             (("cfm", "down"), ("csa_out", "up")),
             (("in", "up"), ("csa_out", "down")),
             (("vss", "up"), ("vss", "down"))]
    for top, bottom_plate in array:
        place_cap(lay, cells["cap_unit"], x, cap_y, UNIT, top, bottom_plate, array_top, bottom)
        x += 3.4
    x += 2.0 - 3.4 + UNIT

    singles_top = top_tracks(["g2", "csa_out", "top", "gb", "cl", "shaped"], max(max(CAPS.values()), rp_height))
    singles = [("csa_cb", "g2", "vss"), ("cc", "csa_out", "sum"), ("ch", "top", "sum"),
               ("shaper_cb", "gb", "vss"), ("cl", "cl", "vss"), ("cp", "shaped", "vss")]
    for name, top_net, bottom_net in singles:
        place_cap(lay, cells[name], x, cap_y, CAPS[name], (top_net, "up"), (bottom_net, "down"),
                  singles_top, bottom)
        x += CAPS[name] + 2.0

    rx = x + 0.4
    lay.place(rp_cell, rx, cap_y)
    ends = sorted(((p.bounding_box() for p in rp_cell.polygons if (p.layer, p.datatype) == LAYERS["m1"])),
                  key=lambda b: b[0][1])
    (bx0, by0), (bx1, by1) = ends[0]
    (tx0, ty0), (tx1, ty1) = ends[-1]
    low_x, low_y = rx + (bx0 + bx1) / 2, cap_y + by0 - 0.35
    lay.box("m1", rx + bx0, low_y - 0.25, rx + bx1, cap_y + by1)
    lay.stack(low_x, low_y)
    lay.box("m5", low_x - 0.3, bottom["out"]["y"] - 0.2, low_x + 0.3, low_y + 0.2)
    lay.via("m4", "v4", "m5", low_x, bottom["out"]["y"])
    bottom["out"]["xs"].append(low_x)
    high_x, high_y = rx + (tx0 + tx1) / 2, cap_y + ty1 + 0.35
    lay.box("m1", rx + tx0, cap_y + ty0, rx + tx1, high_y + 0.25)
    lay.stack(high_x, high_y)
    lay.box("m5", high_x - 0.3, high_y - 0.2, high_x + 0.3, singles_top["shaped"]["y"] + 0.2)
    lay.via("m4", "v4", "m5", high_x, singles_top["shaped"]["y"])
    singles_top["shaped"]["xs"].append(high_x)

    # spine: one metal3 column for each net with more than one track
    used = [t for t in lay.tracks if t["xs"]]
    nets = []
    for t in used:
        if t["net"] not in nets:
            nets.append(t["net"])
    # the input's column sits nearest the rows, with ground beside it
    nets.sort(key=lambda net: {"in": 0, "vss": 1}.get(net, 2))
    columns = {}
    for net in nets:
        if sum(1 for t in used if t["net"] == net) > 1:
            columns[net] = -1.2 - len(columns) * 0.7
    for t in used:
        xs = list(t["xs"])
        if t["net"] in columns:
            xs.append(columns[t["net"]])
        half = t["width"] / 2
        left, right = min(xs) - 0.2, max(xs) + 0.2
        if right - left < 0.6:
            left, right = (left + right) / 2 - 0.3, (left + right) / 2 + 0.3
        lay.box(t["layer"], left, t["y"] - half, right, t["y"] + half)
        if t["net"] in columns:
            cut = "v2" if t["layer"] == "m2" else "v3"
            lay.via(t["layer"], cut, "m3", columns[t["net"]], t["y"])
    for net, cx in columns.items():
        ys = [t["y"] for t in used if t["net"] == net]
        lay.box("m3", cx - 0.15, min(ys) - 0.2, cx + 0.15, max(ys) + 0.2)

    # port labels
    for net in PORTS:
        if net in columns:
            ys = [t["y"] for t in used if t["net"] == net]
            lay.label(net, "m3", columns[net], min(ys))
            continue
        candidates = [t for t in used if t["net"] == net]
        if not candidates:
            sys.exit(f"port {net} has no wire")
        t = candidates[0]
        lay.label(net, t["layer"], min(t["xs"]), t["y"])

    library.add(lay.cell)
    out = os.path.join(BUILD, "core.gds")
    library.write_gds(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
