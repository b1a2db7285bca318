"""Layout of the drawn stages, lna_stage1 and lna_stage2, with gdstk and the kit's own devices."""

import json
import os
import subprocess
import sys
import tomllib
from pathlib import Path

try:
    import gdstk
    from towlna import inductance
except ImportError:
    # KLayout's Python runs only the --devices and --picture steps
    gdstk = inductance = None

# Capacitor part sides in um, as in the schematic. Ce is split in equal parts, one on each
# adjacent P and N pair. Each Cn part joins the base of one device to the collector of its
# neighbour in the same pair, below the row, and the devices of the other pairs reach it over
# the pair buses, which no branch estimate counts.
CAPS = {
    "lna_stage1": {"cn": 1.39, "ce": 3.31, "ce_parts": 2},
    "lna_stage2": {"cn": 1.65, "ce": 6.2, "ce_parts": 3},
}

# Cn parts: name, slot of the base and slot of the collector. Each stage has one part a side,
# one at each outer pair, the right one drawn as the mirror of the left. Two parts a side at
# one pair put each half's base plate over the other part's collector run, which added 0.6 fF
# of own-half base-collector coupling in stage 2.
CN_PARTS = {
    "lna_stage1": [("cnp1", 0, 1), ("cnn1", 2, 3)],
    "lna_stage2": [("cnp1", 0, 1), ("cnn1", 5, 4)],
}
LEAST_MIM_SIDE = 1.14
BUDGET = Path(__file__).resolve().parent.parent / "design" / "branch_budget.toml"

# Every other size is the schematic's
STAGES = {
    "lna_stage1": {"order": "PNNP", "tail": (48.0, 20), "tail_res_w": 12.0},
    "lna_stage2": {"order": "PNNPPN", "tail": (80.0, 32), "tail_res_w": 20.0},
}
MIRROR = (1.6, 2)
MIRROR_RES = (0.5, 0.7)
TAIL_RES_L = 0.5
SENSE_RES_W, SENSE_RES_L, SENSE_SEGMENTS = 2.0, 77.0, 4

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_GDS = PDK / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
KIT_PYTHON = PDK / "libs.tech/klayout/python"
LAYER_PROPERTIES = PDK / "libs.tech/klayout/tech/sg13g2.lyp"

ACTIV, POLY, CONT, PSD, POLY_RES = (1, 0), (5, 0), (6, 0), (14, 0), (128, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]
M1, M2, M3, M4, M5, TM1 = METALS
METAL_NAMES = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
PIN, TEXT = 2, 25
GRID = 0.005

# npn13G2 cells share their substrate rings at this pitch
NPN_PITCH = 5.8
RES_GAP = 0.9

# Pair buses, y in um from the row's centre line; the inner bus of each kind is the one nearer the row
BASE_BUS = {"inner": (-4.8, -4.0), "outer": (-6.6, -5.8)}
COLLECTOR_BUS = {"inner": (4.0, 4.8), "outer": (5.8, 6.6)}
EMITTER_LINE = {"P": (-0.75, 0.75), "N": (2.0, 3.0)}
EMITTER_STUB_TOP = 3.0
EMITTER_STUB = 0.7
CROSSING = 2.8

# Ce stack on the N emitter line, Metal3 to Metal5
N_STACK_WIDTH = 1.5

# Cn parts below the row, y in um. Their TopMetal1 keeps 1.64 um (TM1.b) below the Ce straps,
# which reach down to -0.82. Metal2 to Metal4 keep clear of the P emitter line down to -1.0,
# and a collector is tapped on Metal1 between the two emitter lines.
CN_Y = -3.3
CN_STACK = (-3.75, -2.65)
CN_TONGUE = (-1.875, -1.0)
COLLECTOR_TAP = (1.0, 1.75)
BASE_TERMINAL = -1.26
N_EMITTER_TERMINAL = 0.77
BUSES = (("base", BASE_BUS, 1), ("collector", COLLECTOR_BUS, -1))
PORTS = {"base": {"P": "bp", "N": "bn"}, "collector": {"P": "cp", "N": "cn"}}


def name_of(kind, *sizes):
    return "_".join([kind] + [f"{size:g}".replace(".", "p") for size in sizes])


def device_specs():
    specs = {}
    for caps in CAPS.values():
        for side in (caps["cn"], caps["ce"]):
            specs[name_of("cmim", side)] = ("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"})
    for width, fingers in [stage["tail"] for stage in STAGES.values()] + [MIRROR]:
        specs[name_of("nmos", width, fingers)] = (
            "nmos", {"w": f"{width:g}u", "l": "0.13u", "ng": str(fingers)})
    resistors = [(stage["tail_res_w"], TAIL_RES_L) for stage in STAGES.values()]
    resistors += [MIRROR_RES, (SENSE_RES_W, SENSE_RES_L / SENSE_SEGMENTS)]
    for width, length in resistors:
        specs[name_of("rppd", width, length)] = ("rppd", {"w": f"{width:g}u", "l": f"{length:g}u"})
    return specs


# KLayout side

def klayout_devices(path):
    import klayout.db as db
    sys.path[:0] = [str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: F401

    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.clear_cells()
    for name, (pcell, params) in device_specs().items():
        variant = layout.create_cell(pcell, "SG13_dev", params)
        if variant is None or variant.bbox().empty():
            sys.exit(f"PCell {pcell} {params} drew nothing")
        cell = layout.create_cell(name)
        cell.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
        cell.flatten(True)
        options.add_this_cell(cell.cell_index())
    layout.write(str(path), options)


def klayout_picture(gds, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 800, 560)


# gdstk side

def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def place(self, device, x, y):
        self.cell.add(gdstk.Reference(device, (snap(x), snap(y))))

    def cuts(self, layer, x0, y0, x1, y1, size, space, inset, array_space=None):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        width, height = x1 - x0 - 2 * inset, y1 - y0 - 2 * inset
        if width < size - 1e-6 or height < size - 1e-6:
            raise ValueError(f"no room for a cut of {layer} in ({x0}, {y0}, {x1}, {y1})")

        def count(length):
            return int((length - size) / (size + space) + 1e-6) + 1

        nx, ny = count(width), count(height)
        # large arrays need the wider spacing
        if array_space and nx > 3 and ny > 3:
            space = array_space
            nx, ny = count(width), count(height)
        pitch = size + space
        left = snap((x0 + x1) / 2 - ((nx - 1) * pitch + size) / 2)
        bottom = snap((y0 + y1) / 2 - ((ny - 1) * pitch + size) / 2)
        for i in range(nx):
            for j in range(ny):
                x, y = left + i * pitch, bottom + j * pitch
                self.box(layer, x, y, x + size, y + size)

    def via(self, lower, x0, y0, x1, y1):
        if lower == 4:
            self.cuts(VIAS[4], x0, y0, x1, y1, 0.42, 0.42, 0.1)
        else:
            self.cuts(VIAS[lower], x0, y0, x1, y1, 0.19, 0.22, 0.05, array_space=0.29)

    def contacts(self, x0, y0, x1, y1):
        self.cuts(CONT, x0, y0, x1, y1, 0.16, 0.2, 0.07)

    def stack(self, low, high, x0, y0, x1, y1):
        for level in range(low, high + 1):
            self.box(METALS[level], x0, y0, x1, y1)
            if level < high:
                self.via(level, x0, y0, x1, y1)

    def label(self, metal, text, x0, y0, x1, y1):
        self.box((metal[0], PIN), x0, y0, x1, y1)
        self.cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                                  layer=metal[0], texttype=TEXT))


def shapes(cell, layer):
    """Bounding boxes of one layer's polygons, left to right."""
    boxes = [p.bounding_box() for p in cell.get_polygons(layer=layer[0], datatype=layer[1])]
    if not boxes:
        raise ValueError(f"{cell.name} has nothing on {layer}")
    return sorted(((b[0][0], b[0][1], b[1][0], b[1][1]) for b in boxes), key=lambda b: (b[0], b[1]))


def extent(cell, layer):
    boxes = shapes(cell, layer)
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def inner_half(kind, x):
    """The half whose bus runs inner on this side of the axis."""
    if kind == "base":
        return "P" if x < 0 else "N"
    return "N" if x < 0 else "P"


def bus_y(kind, half, x):
    table = BASE_BUS if kind == "base" else COLLECTOR_BUS
    return table["inner" if inner_half(kind, x) == half else "outer"]


def draw_pair(d, npn, order, lengths):
    xs = [(k - (len(order) - 1) / 2) * NPN_PITCH for k in range(len(order))]
    for x, half in zip(xs, order):
        d.place(npn, x, 0)

        base = bus_y("base", half, x)
        d.box(M1, x - 0.9, base[0], x + 0.9, -1.1)
        d.via(0, x - 0.9, base[0], x + 0.9, base[1])

        # collector legs, clear of the emitter stub
        collector = bus_y("collector", half, x)
        for x0, x1 in ((x - 0.925, x - 0.55), (x + 0.55, x + 0.925)):
            d.box(M1, x0, 1.1, x1, collector[1])
            d.via(0, x0, collector[0], x1, collector[1])

        # emitter stub, the same on both halves
        d.box(M2, x - EMITTER_STUB, 0.6, x + EMITTER_STUB, EMITTER_STUB_TOP)
        if half == "P":
            d.via(1, x - 0.85, -0.7, x + 0.85, 0.7)
        else:
            d.via(1, x - EMITTER_STUB, EMITTER_LINE["N"][0], x + EMITTER_STUB, EMITTER_STUB_TOP)

    row = (xs[0] - 0.925, xs[-1] + 0.925)
    for half in "PN":
        d.box(M3, row[0], EMITTER_LINE[half][0], row[1], EMITTER_LINE[half][1])
    lengths["row"] = round(row[1] - row[0], 2)
    return xs, row


def draw_buses(d, row_end):
    """Base and collector buses along the row, inner and outer swapping at the axis.

    One bus of each kind stays on Metal2 and jogs beside the axis, the other climbs to Metal3 to
    cross it. The collector crossing is the base crossing mirrored, so that each half has one jog
    of each kind between its devices on either side of the axis.
    """
    for kind, table, flip in BUSES:
        inner, outer = table["inner"], table["outer"]
        span = (min(inner[0], outer[0]), max(inner[1], outer[1]))

        def box(layer, x0, y0, x1, y1):
            d.box(layer, flip * x0, y0, flip * x1, y1)

        def stack(x0, y0, x1, y1):
            d.stack(1, 2, flip * x0, y0, flip * x1, y1)

        # west inner to east outer, on Metal2
        box(M2, -row_end, inner[0], -0.4, inner[1])
        box(M2, -1.2, span[0], -0.4, span[1])
        box(M2, -1.2, outer[0], row_end, outer[1])

        # west outer to east inner, over Metal3
        box(M2, -row_end, outer[0], -2.0, outer[1])
        stack(-CROSSING, outer[0], -2.0, outer[1])
        box(M3, -CROSSING, outer[0], 2.0, outer[1])
        box(M3, 1.2, span[0], 2.0, span[1])
        stack(1.2, inner[0], 2.0, inner[1])
        box(M2, 1.2, inner[0], row_end, inner[1])

        # ports at the axis
        on_metal2 = inner_half(kind, -flip)
        on_metal3 = "N" if on_metal2 == "P" else "P"
        gap = (min(inner[1], outer[1]), max(inner[0], outer[0]))
        d.label(M2, PORTS[kind][on_metal2], flip * -1.2, gap[0], flip * -0.4, gap[1])
        d.label(M3, PORTS[kind][on_metal3], -0.4, outer[0], 0.4, outer[1])


class Branch:
    """The metal from each plate of one capacitor part to the nearest device it serves."""

    def __init__(self, name, kind, nets, side):
        self.name, self.kind, self.nets, self.side = name, kind, nets, side
        self.runs, self.stacks = [], []

    def run(self, level, length, width):
        if length > 1e-6:
            self.runs.append((level, length, width))

    def stack(self, low, high, width):
        self.stacks.append((low, high, width))

    def record(self, metals):
        runs = []
        for level, length, width in self.runs:
            thickness = inductance.conductor(metals, METAL_NAMES[level])[1]
            runs.append({"layer": METAL_NAMES[level], "length_um": round(length, 3),
                         "width_um": round(width, 3), "thickness_um": thickness,
                         "inductance_ph": round(inductance.bar_inductance(length, width, thickness), 3)})
        stacks = []
        for low, high, width in self.stacks:
            height = inductance.stack_height(metals, METAL_NAMES[low], METAL_NAMES[high])
            stacks.append({"from": METAL_NAMES[low], "to": METAL_NAMES[high], "height_um": round(height, 3),
                           "width_um": round(width, 3),
                           "inductance_ph": round(inductance.bar_inductance(height, width, width), 3)})
        total = sum(item["inductance_ph"] for item in runs + stacks)
        return {"name": self.name, "kind": self.kind, "nets": list(self.nets), "side_um": self.side,
                "runs": runs, "stacks": stacks,
                "length_um": round(sum(item["length_um"] for item in runs), 3),
                "inductance_ph": round(total, 3)}


def emitter_pairs(xs, order):
    pairs = []
    for k in range(0, len(order), 2):
        if sorted(order[k:k + 2]) != ["N", "P"]:
            raise ValueError(f"slots {k} and {k + 1} are not a P and N pair")
        pairs.append((xs[k], xs[k + 1]) if order[k] == "P" else (xs[k + 1], xs[k]))
    return pairs


def draw_emitter_caps(d, device, side, parts, xs, order, branches):
    """One Ce part on each adjacent P and N pair, its top plate on the P emitter and its bottom
    plate on the N one."""
    pairs = emitter_pairs(xs, order)
    if len(pairs) != parts:
        raise ValueError(f"{len(pairs)} emitter pairs for {parts} Ce parts")

    plate = side / 2 + 0.6
    pad = 0.5
    p_y, n_y = (sum(EMITTER_LINE[half]) / 2 for half in "PN")
    n_pad = N_STACK_WIDTH / 2
    n_line = (n_y - n_pad, n_y + n_pad)

    # A part narrower than the emitter pitch sits between its two stacks. A wider one sits just
    # above the P stack, whose Metal5 must keep clear of the bottom plate, and the N stack lands
    # under it.
    beside = plate + 0.3 + pad <= NPN_PITCH / 2
    yc = (p_y + n_y) / 2 if beside else p_y + pad + 0.3 + plate

    stacks = []
    for number, (x_p, x_n) in enumerate(pairs, 1):
        xm = (x_p + x_n) / 2
        toward_n = 1 if x_n > x_p else -1
        d.place(device, xm - side / 2, yc - side / 2)

        # bottom plate to the N emitter
        d.stack(2, 4, x_n - n_pad, n_line[0], x_n + n_pad, n_line[1])
        d.box(M5, xm, n_line[0], x_n + toward_n * n_pad, n_line[1])

        # top plate to the P emitter
        d.stack(2, 4, x_p - pad, p_y - pad, x_p + pad, p_y + pad)
        d.via(4, x_p - pad, p_y - pad, x_p + pad, p_y + pad)
        strap = (min(x_p - toward_n * 0.82, xm), p_y - 0.82, max(x_p - toward_n * 0.82, xm), yc)
        d.box(TM1, *strap)
        stacks += [(x_p - pad, x_p + pad), (x_n - n_pad, x_n + n_pad)]

        # Each stack lands on the device's own emitter, the N one through its Metal2 stub.
        branch = Branch(f"ce{number}", "ce", ("ep", "en"), side)
        if beside:
            branch.run(5, abs(xm - x_p) - side / 2, strap[3] - strap[1])
        else:
            branch.run(5, yc - side / 2 - p_y, strap[2] - strap[0])
        branch.run(4, max(0.0, abs(xm - x_n) - side / 2), n_line[1] - n_line[0])
        branch.stack(1, 5, 2 * pad)
        branch.stack(1, 4, min(2 * EMITTER_STUB, N_STACK_WIDTH))
        branch.run(1, n_y - N_EMITTER_TERMINAL, 2 * EMITTER_STUB)
        branches.append(branch)
    return stacks


def draw_cn_part(d, device, side, x_base, x_coll, branch):
    """One Cn part below the row, from the base of one device to the collector of its neighbour.

    The top plate reaches a stack on the base stub over TopMetal1. The bottom plate reaches a
    Metal2 riser beside the collector device over a Metal5 tongue next to the row, and the riser
    taps the collector leg on Metal1 between the emitter lines. Returns the x span of every stack
    with Metal4, for the emitter drops to keep clear of.
    """
    s = 1 if x_coll > x_base else -1
    plate = side / 2 + 0.6
    x_stack = x_base - s * 0.75
    xm = x_stack + s * (0.6 + 0.21 + plate)
    d.place(device, xm - side / 2, CN_Y - side / 2)

    # top plate to the base
    d.stack(0, 4, x_stack - 0.6, CN_STACK[0], x_stack + 0.6, CN_STACK[1])
    d.via(4, x_stack - 0.6, CN_STACK[0], x_stack + 0.6, CN_STACK[1])
    d.box(TM1, min(x_stack, xm) - 0.82, CN_Y - 0.82, max(x_stack, xm) + 0.82, CN_Y + 0.82)
    branch.run(5, abs(xm - x_stack) - side / 2, 1.64)
    branch.stack(0, 5, CN_STACK[1] - CN_STACK[0])
    branch.run(0, BASE_TERMINAL - sum(CN_STACK) / 2, 1.8)

    # riser beside the collector device
    riser = sorted((x_coll - s * 2.1, x_coll - s * 1.15))
    riser_x = sum(riser) / 2
    tap_y = sum(COLLECTOR_TAP) / 2

    # a plate that comes within a Metal5 space of the tongue joins it, to leave no notch
    top = CN_Y + plate
    tongue = (min(CN_TONGUE[0], top) if top > CN_TONGUE[0] - 0.21 else CN_TONGUE[0], CN_TONGUE[1])
    d.box(M5, xm - 0.6, CN_Y, xm + 0.6, tongue[1])
    d.box(M5, min(xm - 0.6, riser[0]), tongue[0], max(xm + 0.6, riser[1]), tongue[1])
    d.stack(1, 4, riser[0], tongue[0], riser[1], tongue[1])
    tongue_y = sum(tongue) / 2
    branch.run(4, tongue_y - CN_Y - side / 2, 1.2)
    branch.run(4, abs(riser_x - xm), tongue[1] - tongue[0])
    branch.stack(1, 4, tongue[1] - tongue[0])
    d.box(M2, riser[0], tongue[0], riser[1], COLLECTOR_TAP[1])
    branch.run(1, tap_y - tongue_y, riser[1] - riser[0])
    metal4 = [(x_stack - 0.6, x_stack + 0.6), tuple(riser)]

    # collector tap
    d.via(0, riser[0], COLLECTOR_TAP[0], riser[1], COLLECTOR_TAP[1])
    d.box(M1, min(riser[0], x_coll - s * 0.55), COLLECTOR_TAP[0], max(riser[1], x_coll - s * 0.55),
          COLLECTOR_TAP[1])
    branch.stack(0, 1, COLLECTOR_TAP[1] - COLLECTOR_TAP[0])
    branch.run(0, abs(riser_x - (x_coll - s * 0.925)), COLLECTOR_TAP[1] - COLLECTOR_TAP[0])
    return metal4


def draw_neutralization(d, device, side, parts, xs, order, branches):
    metal4 = []
    for name, base, collector in parts:
        nets = (PORTS["base"][order[base]], PORTS["collector"][order[collector]])
        branch = Branch(name, "cn", nets, side)
        metal4 += draw_cn_part(d, device, side, xs[base], xs[collector], branch)
        branches.append(branch)
    return metal4


def draw_gate_bar(d, device, dx, top, bar):
    polys = shapes(device, POLY)
    for p in polys:
        d.box(POLY, p[0] + dx, top, p[2] + dx, bar[1])
    d.box(POLY, polys[0][0] + dx, bar[0], polys[-1][2] + dx, bar[1])
    d.contacts(polys[0][0] + dx, bar[0], polys[-1][2] + dx, bar[1])


def draw_bias(d, devices, stage, row, metal4_pads, lengths):
    tail = devices[name_of("nmos", *stage["tail"])]
    mirror = devices[name_of("nmos", *MIRROR)]
    tail_res = devices[name_of("rppd", stage["tail_res_w"], TAIL_RES_L)]
    mirror_res = devices[name_of("rppd", *MIRROR_RES)]
    sense_res = devices[name_of("rppd", SENSE_RES_W, SENSE_RES_L / SENSE_SEGMENTS)]

    tail_activ = extent(tail, ACTIV)
    tail_width, finger = tail_activ[2] - tail_activ[0], tail_activ[3] - tail_activ[1]
    res_width = stage["tail_res_w"]
    tail_x = max(1.35 + tail_width / 2, res_width / 2 + 1.5)

    top = BASE_BUS["outer"][0] - 2.0
    bottom = top - finger
    gate_bar = (top + 0.3, top + 0.6)
    source_bar = (bottom - 0.85, bottom - 0.45)
    drain_bar = (bottom + finger / 2 - 0.45, bottom + finger / 2 + 0.45)
    res_y = bottom - 1.45
    ties = (res_y - 1.61, res_y - 1.11)
    ground = (ties[0] - 0.05, res_y - 0.13)

    # emitter lines drop to the tails at mirrored places clear of the Metal4 pads they pass
    spans = [sorted((abs(a), abs(b))) if a * b > 0 else (0.0, max(abs(a), abs(b))) for a, b in metal4_pads]

    def clear(x):
        return all(x - 0.5 >= high + 0.21 or x + 0.5 <= low - 0.21 for low, high in spans)

    candidates = sorted((tail_x + step * 0.1 for step in range(-40, 41)), key=lambda x: abs(x - tail_x))
    drop_x = next((x for x in candidates if clear(x) and x + 0.5 < row[1]), None)
    if drop_x is None:
        raise ValueError(f"no place for the emitter drops within 4 um of {tail_x} um")

    seg_poly = extent(sense_res, POLY_RES)
    seg_contacts = shapes(sense_res, M1)
    segment = seg_poly[3] - seg_poly[1]
    seg_top = ties[0] - 0.1 - 0.31 - 0.2 - 0.61
    seg_pitch = SENSE_RES_W + RES_GAP

    def seg_contact(left, which):
        contact = seg_contacts[which]
        dy = seg_top - segment - seg_poly[1]
        return left + 0.02, contact[1] + dy, left + SENSE_RES_W - 0.02, contact[3] + dy

    for sign, half in ((-1, "P"), (1, "N")):
        left = sign * tail_x - tail_width / 2
        dx = left - tail_activ[0]
        d.place(tail, dx, bottom - tail_activ[1])
        draw_gate_bar(d, tail, dx, top, gate_bar)

        # sources down to a bar, drains up to Metal2
        metal = shapes(tail, M1)
        for index, m in enumerate(metal):
            if index % 2 == 0:
                d.box(M1, m[0] + dx, source_bar[0], m[2] + dx, bottom)
            else:
                xc = (m[0] + m[2]) / 2 + dx
                d.box(M1, xc - 0.145, drain_bar[0], xc + 0.145, drain_bar[1])
                d.via(0, xc - 0.145, drain_bar[0], xc + 0.145, drain_bar[1])
        d.box(M1, metal[0][0] + dx, source_bar[0], metal[-1][2] + dx, source_bar[1])
        d.box(M2, metal[1][0] + dx - 0.2, drain_bar[0], metal[-2][2] + dx + 0.2, drain_bar[1])

        x = sign * drop_x
        if not metal[1][0] + dx < x - 0.5 < x + 0.5 < metal[-2][2] + dx:
            raise ValueError("emitter drop misses the drain bar")
        line = EMITTER_LINE[half]
        d.via(2, x - 0.5, line[0], x + 0.5, line[1])
        d.box(M4, x - 0.5, drain_bar[0], x + 0.5, line[1])
        d.stack(1, 3, x - 0.5, drain_bar[0], x + 0.5, drain_bar[1])
        lengths[f"e{half.lower()}_drop_to_tail"] = round(line[0] - drain_bar[0], 2)

        res_left = sign * tail_x - res_width / 2
        res_poly = extent(tail_res, POLY_RES)
        d.place(tail_res, res_left - res_poly[0], res_y - res_poly[1])

        # sense resistor in series segments under the tail, its isense end innermost
        lefts = [sign * (0.5 + (SENSE_SEGMENTS - 1 - k) * seg_pitch) - (SENSE_RES_W if sign < 0 else 0)
                 for k in range(SENSE_SEGMENTS)]
        for k, seg_left in enumerate(lefts):
            d.place(sense_res, seg_left - seg_poly[0], seg_top - segment - seg_poly[1])
            if k + 1 < SENSE_SEGMENTS:
                which = 0 if k % 2 == 0 else -1
                a, b = seg_contact(seg_left, which), seg_contact(lefts[k + 1], which)
                d.box(M1, min(a[0], b[0]), a[1], max(a[2], b[2]), a[3])
        x0, y0, x1, y1 = seg_contact(lefts[0], -1)
        xc = (x0 + x1) / 2
        d.via(0, xc - 0.4, y0, xc + 0.4, y1)
        d.box(M2, xc - 0.4, y0, xc + 0.4, source_bar[1])
        d.via(0, xc - 0.4, source_bar[0], xc + 0.4, source_bar[1])
    a, b = seg_contact(lefts[-1], -1), seg_contact(-lefts[-1] - SENSE_RES_W, -1)
    d.box(M1, min(a[0], b[0]), a[1], max(a[2], b[2]), a[3])
    d.label(M1, "isense", -0.5, a[1], 0.5, a[3])

    # mirror between the tails, its gate bar joined to theirs
    mirror_activ = extent(mirror, ACTIV)
    mirror_bottom = top - (mirror_activ[3] - mirror_activ[1])
    dx = -(mirror_activ[2] - mirror_activ[0]) / 2 - mirror_activ[0]
    d.place(mirror, dx, mirror_bottom - mirror_activ[1])
    draw_gate_bar(d, mirror, dx, top, gate_bar)
    d.box(M1, -tail_x - tail_width / 2 + 0.3, gate_bar[0], tail_x + tail_width / 2 - 0.3, gate_bar[1])
    metal = shapes(mirror, M1)
    d.box(M1, metal[1][0] + dx, top, metal[1][2] + dx, gate_bar[0])
    mirror_source = (mirror_bottom - 0.85, mirror_bottom - 0.45)
    for m in (metal[0], metal[2]):
        d.box(M1, m[0] + dx, mirror_source[0], m[2] + dx, mirror_bottom)
    d.box(M1, metal[0][0] + dx, mirror_source[0], metal[2][2] + dx, mirror_source[1])
    d.label(M1, "ib", -0.5, gate_bar[0], 0.5, gate_bar[1])

    res_poly = extent(mirror_res, POLY_RES)
    contacts = shapes(mirror_res, M1)
    res_bottom = mirror_source[0] - (contacts[-1][1] - res_poly[1])
    d.place(mirror_res, -MIRROR_RES[0] / 2 - res_poly[0], res_bottom - res_poly[1])
    d.box(M1, -0.23, ground[0], 0.23, res_bottom + contacts[0][3] - res_poly[1])

    # ground bar over a row of substrate ties
    reach = tail_x + res_width / 2
    d.box(M1, -reach, ground[0], reach, ground[1])
    d.box(ACTIV, -reach, ties[0], reach, ties[1])
    d.box(PSD, -reach - 0.1, ties[0] - 0.1, reach + 0.1, ties[1] + 0.1)
    d.contacts(-reach, ties[0], reach, ties[1])
    d.label(M1, "vss", -0.5, ties[0], 0.5, ties[1])


def draw_stage(name, devices, npn):
    stage, caps = STAGES[name], CAPS[name]
    d = Drawing(name)
    lengths, branches = {}, []

    xs, row = draw_pair(d, npn, stage["order"], lengths)
    ce_stacks = draw_emitter_caps(d, devices[name_of("cmim", caps["ce"])], caps["ce"], caps["ce_parts"],
                                  xs, stage["order"], branches)
    cn_stacks = draw_neutralization(d, devices[name_of("cmim", caps["cn"])], caps["cn"], CN_PARTS[name],
                                    xs, stage["order"], branches)
    draw_buses(d, row[1])
    draw_bias(d, devices, stage, row, ce_stacks + cn_stacks, lengths)

    # vdd has no device here
    top = COLLECTOR_BUS["outer"][1]
    d.box(M2, -1.0, top + 1.0, 1.0, top + 1.6)
    d.label(M2, "vdd", -1.0, top + 1.0, 1.0, top + 1.6)
    return d.cell, lengths, branches


def check_sides():
    for name, caps in CAPS.items():
        for kind in ("cn", "ce"):
            if caps[kind] < LEAST_MIM_SIDE:
                raise ValueError(f"{name}: {kind} part side {caps[kind]} um is under the least MIM side "
                                 f"of {LEAST_MIM_SIDE} um (Mim.a)")


def read_budget(path=BUDGET):
    if not path.is_file():
        raise FileNotFoundError(f"no branch budget at {path}")
    with open(path, "rb") as file:
        return tomllib.load(file)


def over_budget(cell, records, budget):
    """Messages for every branch whose estimate exceeds its cell's budget for its kind."""
    if cell not in budget:
        raise KeyError(f"{BUDGET.name} has no table [{cell}]")
    messages = []
    for record in records:
        key = f"{record['kind']}_ph"
        if key not in budget[cell]:
            raise KeyError(f"{BUDGET.name} has no {key} in [{cell}]")
        if record["inductance_ph"] > budget[cell][key]:
            messages.append(f"{cell} {record['name']}: estimate {record['inductance_ph']:.2f} pH "
                            f"over its budget of {budget[cell][key]:g} pH")
    return messages


def branch_line(record):
    layers = sorted({run["layer"] for run in record["runs"]}
                    | {stack[end] for stack in record["stacks"] for end in ("from", "to")},
                    key=METAL_NAMES.index)
    return (f"  {record['name']:5} {record['kind']:3} {'-'.join(record['nets']):6} "
            f"{record['length_um']:6.2f} um  {','.join(layers):45} {record['inductance_ph']:5.2f} pH")


def build(gds_dir, plot_dir):
    check_sides()
    budget = read_budget()
    metals = inductance.read_stack()
    gds_dir.mkdir(parents=True, exist_ok=True)
    scratch = gds_dir.parent / "layout"
    scratch.mkdir(parents=True, exist_ok=True)
    python = os.environ.get("PYTHON_EXE", "python3")
    devices_gds = scratch / "devices.gds"
    subprocess.run([python, __file__, "--devices", str(devices_gds)], check=True)

    npn = next(c for c in gdstk.read_gds(str(KIT_GDS)).cells if c.name == "npn13G2")
    devices = {c.name: c for c in gdstk.read_gds(str(devices_gds)).cells}
    failures = []
    for name in STAGES:
        cell, lengths, branches = draw_stage(name, devices, npn)
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell, *cell.dependencies(True))
        records = [branch.record(metals) for branch in branches]
        if len({record["name"] for record in records}) != len(records):
            raise ValueError(f"{name}: branch names repeat")

        # build/gds must hold a whole file at every moment
        written = scratch / f"{name}.gds"
        library.write_gds(str(written))
        os.replace(written, gds_dir / f"{name}.gds")
        written = scratch / f"{name}.branches.json"
        written.write_text(json.dumps({"cell": name, "branches": records}, indent=1) + "\n")
        os.replace(written, gds_dir / f"{name}.branches.json")

        (x0, y0), (x1, y1) = cell.bounding_box()
        print(f"{name}: {x1 - x0:.2f} um x {y1 - y0:.2f} um, lengths in um {json.dumps(lengths)}")
        for record in records:
            print(branch_line(record))
        failures += over_budget(name, records, budget)
        if plot_dir:
            subprocess.run([python, __file__, "--picture", str(gds_dir / f"{name}.gds"),
                            str(Path(plot_dir) / f"{name}.png")], check=True)
    if failures:
        sys.exit("branch inductance over budget (" + str(BUDGET) + "):\n" + "\n".join(failures))


if __name__ == "__main__":
    if sys.argv[1] == "--devices":
        klayout_devices(Path(sys.argv[2]))
    elif sys.argv[1] == "--picture":
        klayout_picture(Path(sys.argv[2]), Path(sys.argv[3]))
    else:
        build(Path(sys.argv[1]), sys.argv[2] if len(sys.argv) > 2 else None)
