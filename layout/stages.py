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

# Each device reaches its own Ce and Cn parts from its own stubs: every P and N pair has a Ce part
# and two Cn parts, one from each device's base to the other's collector, and no part hangs on a
# bus. The halves are images of each other under x -> -x, parts included, except within 3.6 um
# of the axis: a path that joins the two sides must leave its image there on another layer or
# height. These are the bus and emitter line crossings, and in lna_stage2 the collector taps of
# the axis pair's Cn parts and the bottom plates of its two Ce parts.

# Capacitor sides in um, as in the schematic, so that a new pick is a rerun. A Cn part is under
# the least MIM, so it is two cap_cmim in series on one Metal5 plate, "cn" giving the side on the
# base and the side on the collector. The axis pair of lna_stage2 has two Ce parts of "ce_axis".
CAPS = {
    "lna_stage1": {"cn": (1.19, 1.19), "ce": 2.81},
    "lna_stage2": {"cn": (1.24, 1.24), "ce": 4.6, "ce_axis": 3.24},
}
LEAST_MIM_SIDE = 1.14
BUDGET = Path(__file__).resolve().parent.parent / "design" / "branch_budget.toml"

# Every other size is the schematic's
STAGES = {
    "lna_stage1": {"order": "PNPN", "tail": (48.0, 20), "tail_res_w": 12.0},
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
HALF_PITCH = NPN_PITCH / 2
RES_GAP = 0.9

# Device terminals in the npn13G2 cell, y in um
BASE_TERMINAL, COLLECTOR_TERMINAL = -1.14, 1.13
BASE_STUB = 0.9
COLLECTOR_LEG = (0.55, 0.925)

# Pair buses, y in um from the row's centre line; the inner bus of each kind is the one nearer the row
BASE_BUS = {"inner": (-4.8, -4.0), "outer": (-6.6, -5.8)}
COLLECTOR_BUS = {"inner": (4.0, 4.8), "outer": (5.8, 6.6)}
BUS_WIDTH = 0.8
BUSES = (("base", BASE_BUS, 1), ("collector", COLLECTOR_BUS, -1))
PORTS = {"base": {"P": "bp", "N": "bn"}, "collector": {"P": "cp", "N": "cn"}, "emitter": {"P": "ep", "N": "en"}}

# Bus crossing at the axis: the Metal2 jog and the Metal3 climbs, x in um from the axis
JOG = 0.3
CLIMB = (0.55, 0.95)

# Emitter lines on Metal3 at two levels. The P line runs low left of the axis and high right of
# it, and the N line the other way round, so that the mirror swaps them like the buses.
LOW, HIGH = (-0.75, 0.75), (2.0, 3.0)
EMITTER_STUB_TOP = 3.0
EMITTER_STUB = 0.9
# On the side that faces its pair's other device the stub runs on to the npn13G2 cell's own Metal2
# edge beside the emitter, so that the Cn riser there keeps one space to the emitter all along
EMITTER_STUB_INNER = 0.925
P_JOG = (-1.3, -0.5)
N_CLIMB = (-1.95, -1.55)
N_DROP = (0.9, 1.7)

# Ce parts above the row: each stack lands on its own device's emitter where it meets its line,
# the top plate's on the high line and the bottom plate's on the low one
CE_PAD = 0.7
N_STACK_HALF = 0.75
CE_LOW_STACK = (-0.45, 0.75)
CE_GAP = 0.3
CE_AXIS_OFFSET = 3.05
AXIS_RUN = (1.0, HIGH[1])
AXIS_BRIDGE = 1.2

# Cn parts below the row, in two bands: the collector caps with the stacks under the collector
# risers, and 1.64 um (TM1.b) lower the base caps with the stacks on the base stubs. The base
# stack sits between the buses on the stub, clear of both, so that it meets only its own stub.
CN_BANDS = (-2.0, -5.3)
CN_FOOT = (-1.78, -0.9)
CN_FOOT_VIA = (-1.78, -1.16)
CN_FOOT_PAD = -0.83
# The riser keeps 0.24 um (Mn.e) from its base device's Metal2, which is wider than 0.39 um
# beside it over 1.55 um
CN_RISER = (-1.735, -0.8)
CN_BASE_STACK = (-1.7, -0.93)
CN_BASE_VIA = (-1.55, -0.93)
BASE_STACK = (-5.58, -5.02)
COLLECTOR_TAPS = ((1.25, 1.85), (2.45, 3.05))
TM1_HALF = 0.82
MIM_ENCLOSURE = 0.6
# Metal5 of a collector cap's plate beside its foot, a run of 1.2 um (Mn.e), and beside the base
# stack's island, a run of 0.68 um (Mn.b)
M5_SPACE = 0.24
ISLAND_SPACE = 0.22


def name_of(kind, *sizes):
    return "_".join([kind] + [f"{size:g}".replace(".", "p") for size in sizes])


def mim_sides(caps):
    return sorted({*caps["cn"], caps["ce"], *([caps["ce_axis"]] if "ce_axis" in caps else [])})


def device_specs():
    specs = {}
    for caps in CAPS.values():
        for side in mim_sides(caps):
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


# Space beside wide lines (M1.e, M1.f, Mn.e and Mn.f of the kit's rules), on the merged metal: the
# least space between a line and another whose part wider than the rule's width runs beside it
# for more than the rule's run. The kit's KLayout deck, as signoff drc runs it, checks these rules
# with a shielded separation check, which reports a narrow line beside a wide one but not two wide
# lines, whose wide parts' edges lie on their own and shield each other, so make layout checks them
# here, unshielded. The figures are the kit's own.
RULE_VALUES = PDK / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
WIDE_SPACE_RULES = [("M1", "M1", METALS[0])] + [(f"M{n}", "Mn", METALS[n - 1]) for n in range(2, 6)]


def klayout_wide_space(gds):
    """Each place where a wide-line space rule is broken, as 'cell rule: count at (x, y) ...'."""
    import klayout.db as db
    values = json.loads(RULE_VALUES.read_text())["drc_rules"]
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    um = 1 / layout.dbu
    found = []
    for name, key, metal in WIDE_SPACE_RULES:
        region = db.Region(top.begin_shapes_rec(layout.layer(*metal))).merged()
        for tail in ("e", "f"):
            space, width, run = (values[f"{key}_{tail}{end}"] for end in ("", "_w", "_cr"))
            half = round(width * um / 2)
            wide = region.sized(-half).sized(half)
            pairs = region.separation_check(wide, round(space * um), False, db.Region.Projection, None,
                                            round(run * um) + 1, None, False)
            places = [p.bbox().center() for p in pairs.polygons().merged().each()]
            if places:
                found.append(f"{top.name} {name}.{tail}: {len(places)} under {space:g} um beside a line wider than "
                             f"{width:g} um over more than {run:g} um, at "
                             + ", ".join(f"({c.x / um:g}, {c.y / um:g})" for c in places))
    return found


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
        # centred on the grid, so that a mirrored box gets mirrored cuts
        left = snap((x0 + x1) / 2) - snap(((nx - 1) * pitch + size) / 2)
        bottom = snap((y0 + y1) / 2) - snap(((ny - 1) * pitch + size) / 2)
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


def level(half, x):
    """The emitter line level that a device of this half meets at x."""
    return LOW if (half == "P") == (x < 0) else HIGH


def draw_pair(d, npn, order):
    xs = [(k - (len(order) - 1) / 2) * NPN_PITCH for k in range(len(order))]
    for k, (x, half) in enumerate(zip(xs, order)):
        d.place(npn, x, 0)
        inner = 1 if k % 2 == 0 else -1

        # base stub, on past its bus to the Cn stack under it
        base = bus_y("base", half, x)
        d.box(M1, x - BASE_STUB, min(base[0], BASE_STACK[0]), x + BASE_STUB, -1.1)
        d.via(0, x - BASE_STUB, base[0], x + BASE_STUB, base[1])

        # collector legs, clear of the emitter stub
        collector = bus_y("collector", half, x)
        for sign in (-1, 1):
            d.box(M1, x + sign * COLLECTOR_LEG[0], 1.1, x + sign * COLLECTOR_LEG[1], collector[1])
            d.via(0, x + sign * COLLECTOR_LEG[0], collector[0], x + sign * COLLECTOR_LEG[1], collector[1])

        # emitter stub, the same on every device but for its inner side; its estimates take 2 EMITTER_STUB
        d.box(M2, x - inner * EMITTER_STUB, 0.6, x + inner * EMITTER_STUB_INNER, EMITTER_STUB_TOP)
        if level(half, x) == LOW:
            d.via(1, x - 0.85, -0.7, x + 0.85, 0.7)
        else:
            d.via(1, x - EMITTER_STUB, HIGH[0], x + EMITTER_STUB, HIGH[1])

    row = (xs[0] - 0.925, xs[-1] + 0.925)
    draw_emitter_lines(d, row)
    return xs, row


def draw_emitter_lines(d, row):
    """Both emitter lines, changing level at the axis: P on a Metal3 jog, N over a Metal4 bridge."""
    d.box(M3, row[0], LOW[0], P_JOG[1], LOW[1])
    d.box(M3, P_JOG[0], LOW[0], P_JOG[1], HIGH[1])
    d.box(M3, P_JOG[0], HIGH[0], row[1], HIGH[1])

    d.box(M3, row[0], HIGH[0], N_CLIMB[1], HIGH[1])
    d.stack(2, 3, N_CLIMB[0], HIGH[0], N_CLIMB[1], HIGH[1])
    d.box(M4, N_CLIMB[0], HIGH[0], N_DROP[1], HIGH[1])
    d.box(M4, N_DROP[0], LOW[0], N_DROP[1], HIGH[1])
    d.stack(2, 3, N_DROP[0], LOW[0], N_DROP[1], LOW[1])
    d.box(M3, N_DROP[0], LOW[0], row[1], LOW[1])


def draw_buses(d, row_end):
    """Base and collector buses along the row, inner and outer swapping at the axis.

    One bus of each kind stays on Metal2 and jogs at the axis, the other climbs to Metal3 to
    cross it. The collector crossing is the base crossing mirrored.
    """
    for kind, table, flip in BUSES:
        inner, outer = table["inner"], table["outer"]
        span = (min(inner[0], outer[0]), max(inner[1], outer[1]))

        def box(layer, x0, y0, x1, y1):
            d.box(layer, flip * x0, y0, flip * x1, y1)

        def stack(x0, y0, x1, y1):
            d.stack(1, 2, flip * x0, y0, flip * x1, y1)

        # west inner to east outer, on Metal2
        box(M2, -row_end, inner[0], JOG, inner[1])
        box(M2, -JOG, span[0], JOG, span[1])
        box(M2, -JOG, outer[0], row_end, outer[1])

        # west outer to east inner, over Metal3
        box(M2, -row_end, outer[0], -CLIMB[0], outer[1])
        stack(-CLIMB[1], outer[0], -CLIMB[0], outer[1])
        box(M3, -CLIMB[1], outer[0], CLIMB[1], outer[1])
        box(M3, CLIMB[0], span[0], CLIMB[1], span[1])
        stack(CLIMB[0], inner[0], CLIMB[1], inner[1])
        box(M2, CLIMB[0], inner[0], row_end, inner[1])

        # ports at the axis
        on_metal2 = inner_half(kind, -flip)
        on_metal3 = "N" if on_metal2 == "P" else "P"
        gap = (min(inner[1], outer[1]), max(inner[0], outer[0]))
        d.label(M2, PORTS[kind][on_metal2], -JOG, gap[0], JOG, gap[1])
        d.label(M3, PORTS[kind][on_metal3], -0.4, outer[0], 0.4, outer[1])


class Route:
    """Straight runs and via stacks of one conductor path, for its series inductance."""

    def __init__(self):
        self.runs, self.stacks = [], []

    def run(self, level, length, width):
        if length > 1e-6:
            self.runs.append((level, length, width))
        return self

    def stack(self, low, high, width, depth=None, below=None):
        """A via stack of the given footprint. With below, the levels of the stack under it in
        line with it, it counts as its increment on one bar over both."""
        self.stacks.append((low, high, width, depth or width, below))
        return self

    def extend(self, other):
        self.runs += other.runs
        self.stacks += other.stacks
        return self

    def items(self, metals):
        runs = []
        for level, length, width in self.runs:
            thickness = inductance.conductor(metals, METAL_NAMES[level])[1]
            runs.append({"layer": METAL_NAMES[level], "length_um": round(length, 3),
                         "width_um": round(width, 3), "thickness_um": thickness,
                         "inductance_ph": round(inductance.bar_inductance(length, width, thickness), 3)})
        stacks = []
        for low, high, width, depth, below in self.stacks:
            height = inductance.stack_height(metals, METAL_NAMES[low], METAL_NAMES[high])
            value = inductance.bar_inductance(height, width, depth)
            if below:
                under = inductance.stack_height(metals, METAL_NAMES[below[0]], METAL_NAMES[below[1]])
                value = (inductance.bar_inductance(under + height, width, depth)
                         - inductance.bar_inductance(under, width, depth))
            stacks.append({"from": METAL_NAMES[low], "to": METAL_NAMES[high], "height_um": round(height, 3),
                           "width_um": round(width, 3), "depth_um": round(depth, 3),
                           "inductance_ph": round(value, 3)})
        return runs, stacks

    def summary(self, metals):
        runs, stacks = self.items(metals)
        layers = sorted({run["layer"] for run in runs} | {stack[end] for stack in stacks for end in ("from", "to")},
                        key=METAL_NAMES.index)
        return (sum(item["inductance_ph"] for item in runs + stacks),
                sum(item["length_um"] for item in runs), layers)


class Part:
    """One Cn or Ce part: its caps, and the path from each plate to the device it serves."""

    def __init__(self, name, kind, nets, devices):
        self.name, self.kind, self.nets, self.devices = name, kind, tuple(nets), tuple(devices)
        self.caps, self.paths, self.plate = [], {}, Route()

    def cap(self, x, y, side, plates):
        self.caps.append({"x_um": round(x, 3), "y_um": round(y, 3), "side_um": side, "plates": list(plates)})

    def record(self, metals):
        path = Route().extend(self.paths[self.nets[0]]).extend(self.plate).extend(self.paths[self.nets[1]])
        runs, stacks = path.items(metals)
        sides = [cap["side_um"] for cap in self.caps]
        return {"name": self.name, "kind": self.kind, "nets": list(self.nets),
                "side_um": sides[0] if len(sides) == 1 else sides, "runs": runs, "stacks": stacks,
                "length_um": round(sum(item["length_um"] for item in runs), 3),
                "inductance_ph": round(sum(item["inductance_ph"] for item in runs + stacks), 3)}


def emitter_stub(line):
    """The device's own emitter stub from its emitter to the line level it meets."""
    path = Route()
    if line == HIGH:
        path.run(1, sum(HIGH) / 2, 2 * EMITTER_STUB)
    return path


def draw_high_stack(d, x):
    d.stack(2, 4, x - CE_PAD, HIGH[0], x + CE_PAD, HIGH[1])
    d.via(4, x - CE_PAD, HIGH[0], x + CE_PAD, HIGH[1])


def draw_ce_part(d, device, side, x_top, x_bottom, part):
    """One Ce part above the row, its top plate on the device that meets its line high and its
    bottom plate on the one that meets it low."""
    xm = (x_top + x_bottom) / 2
    plate = side / 2 + MIM_ENCLOSURE
    bottom = HIGH[1] + CE_GAP
    yc = bottom + plate
    d.place(device, xm - side / 2, yc - side / 2)
    part.cap(xm - side / 2, yc - side / 2, side, part.nets)
    high_y = sum(HIGH) / 2

    # top plate down to the high stack
    draw_high_stack(d, x_top)
    d.box(TM1, min(x_top - TM1_HALF, xm), high_y - TM1_HALF, max(x_top + TM1_HALF, xm), yc + TM1_HALF)
    off = abs(x_top - xm)
    top = emitter_stub(HIGH).stack(1, 5, 2 * CE_PAD)
    if off <= side / 2:
        top.run(5, yc - side / 2 - high_y, 2 * TM1_HALF)
    else:
        top.run(5, yc - high_y, 2 * TM1_HALF).run(5, off - side / 2, 2 * TM1_HALF)
    part.paths[part.nets[0]] = top

    # bottom plate down to the low stack
    half = N_STACK_HALF
    d.stack(2, 4, x_bottom - half, CE_LOW_STACK[0], x_bottom + half, CE_LOW_STACK[1])
    d.box(M5, x_bottom - half, CE_LOW_STACK[0], x_bottom + half, bottom + 1.0)
    d.box(M5, min(xm, x_bottom - half), bottom, max(xm, x_bottom + half), bottom + 1.0)
    low = emitter_stub(LOW).stack(1, 4, 2 * half).run(4, bottom - sum(LOW) / 2, 2 * half)
    low.run(4, max(0.0, abs(x_bottom - xm) - plate), 1.0)
    part.paths[part.nets[1]] = low
    return [(x_top - CE_PAD, x_top + CE_PAD), (x_bottom - half, x_bottom + half)]


def draw_ce_axis(d, device, side, x_left, x_right, left_part, right_part):
    """The two Ce parts of the pair on the axis, of opposite orientation, each with its top plate
    on the device below it. Their bottom plates cross to the far device, the left one on Metal5
    and the right one under it on Metal4, which is where the two parts are not images."""
    plate = side / 2 + MIM_ENCLOSURE
    bottom = HIGH[1] + CE_GAP
    yc = bottom + plate
    high_y = sum(HIGH) / 2
    for x in (x_left, x_right):
        draw_high_stack(d, x)
    for sign, x_top, part in ((-1, x_left, left_part), (1, x_right, right_part)):
        xm = sign * CE_AXIS_OFFSET
        d.place(device, xm - side / 2, yc - side / 2)
        part.cap(xm - side / 2, yc - side / 2, side, part.nets)
        d.box(TM1, x_top - TM1_HALF, high_y - TM1_HALF, x_top + TM1_HALF, yc)
        part.paths[part.nets[0]] = emitter_stub(HIGH).stack(1, 5, 2 * CE_PAD).run(
            5, yc - side / 2 - high_y, 2 * TM1_HALF)

    # left part's bottom plate to the right device on Metal5
    edge = -CE_AXIS_OFFSET + plate
    d.box(M5, edge - 0.75, HIGH[0], edge, bottom + 0.5)
    d.box(M5, edge - 0.75, AXIS_RUN[0], x_right + CE_PAD, AXIS_RUN[1])
    left_part.paths[left_part.nets[1]] = emitter_stub(HIGH).stack(1, 4, 2 * CE_PAD).run(
        4, x_right - (edge - 0.375), AXIS_RUN[1] - AXIS_RUN[0]).run(4, bottom - high_y, 0.75)

    # right part's bottom plate to the left device under it, on Metal4
    edge = CE_AXIS_OFFSET - plate
    top = bottom + AXIS_BRIDGE
    d.via(3, edge, bottom, edge + 0.75, top)
    d.box(M4, x_left - CE_PAD, bottom, edge + 0.75, top)
    d.box(M4, x_left - CE_PAD, HIGH[0], x_left + CE_PAD, top)
    right_part.paths[right_part.nets[1]] = emitter_stub(HIGH).stack(1, 3, 2 * CE_PAD).run(
        3, bottom + AXIS_BRIDGE / 2 - high_y, 2 * CE_PAD).run(3, edge + 0.375 - x_left, AXIS_BRIDGE)
    right_part.paths[right_part.nets[1]].stack(3, 4, 0.75, AXIS_BRIDGE)
    return [(x_left - CE_PAD, x_left + CE_PAD), (x_right - CE_PAD, x_right + CE_PAD)]


def draw_cn_part(d, devices, sides, xc, flip, tap, part):
    """One Cn part below the row: the base of one device of a pair to the collector of the other.

    In pair coordinates u (x = xc + flip u) the base device sits at -HALF_PITCH and the collector
    device at +HALF_PITCH, and the part takes the base device's side of the pair. The part on the
    other device's base is its mirror about the pair's centre, with its collector tap at the other
    height. Returns the x span of every stack with Metal4.
    """
    p = HALF_PITCH
    base_side, collector_side = sides
    c1, c2 = CN_BANDS

    def x(u):
        return xc + flip * u

    def box(layer, u0, y0, u1, y1):
        d.box(layer, x(u0), y0, x(u1), y1)

    def place(device, u_left, side, yc):
        left = min(x(u_left), x(u_left + side))
        d.place(device, left, yc - side / 2)
        return left, yc - side / 2

    # collector: tap, riser and the stack under it
    foot_y = (c1 - 0.6, c1 + 0.6)
    via_y = (c1 - 0.31, c1 + 0.31)
    d.stack(1, 4, x(CN_FOOT[0]), foot_y[0], x(CN_FOOT[1]), foot_y[1])
    d.via(4, x(CN_FOOT_VIA[0]), via_y[0], x(CN_FOOT_VIA[1]), via_y[1])
    box(M2, CN_RISER[0], foot_y[0], CN_RISER[1], tap[1])
    d.via(0, x(CN_RISER[0]), tap[0], x(CN_RISER[1]), tap[1])
    box(M1, CN_RISER[0], tap[0], p - COLLECTOR_LEG[0], tap[1])

    cc_right = CN_FOOT[0] - M5_SPACE - MIM_ENCLOSURE
    cc_left = cc_right - collector_side
    cc_mid = cc_left + collector_side / 2
    where = place(devices[collector_side], cc_left, collector_side, c1)
    box(TM1, cc_mid - TM1_HALF, c1 - TM1_HALF, CN_FOOT_PAD, c1 + TM1_HALF)
    foot_width = CN_FOOT[1] - CN_FOOT[0]
    riser_mid = sum(CN_RISER) / 2
    tap_mid = sum(tap) / 2
    collector = Route().run(0, tap_mid - COLLECTOR_TERMINAL, COLLECTOR_LEG[1] - COLLECTOR_LEG[0])
    collector.run(0, p - sum(COLLECTOR_LEG) / 2 - riser_mid, tap[1] - tap[0])
    collector.stack(0, 1, CN_RISER[1] - CN_RISER[0], tap[1] - tap[0])
    collector.run(1, tap_mid - c1, CN_RISER[1] - CN_RISER[0])
    collector.stack(1, 4, foot_width, foot_y[1] - foot_y[0])
    collector.stack(4, 5, CN_FOOT_VIA[1] - CN_FOOT_VIA[0], via_y[1] - via_y[0], below=(1, 4))
    collector.run(5, sum(CN_FOOT_VIA) / 2 - cc_mid - collector_side / 2, 2 * TM1_HALF)
    part.paths[part.nets[1]] = collector

    # base: the stack beside the stub between the buses
    stack_u = (-p + CN_BASE_STACK[0], -p + CN_BASE_STACK[1])
    via_u = (-p + CN_BASE_VIA[0], -p + CN_BASE_VIA[1])
    d.stack(0, 3, x(stack_u[0]), BASE_STACK[0], x(stack_u[1]), BASE_STACK[1])
    box(M1, stack_u[0], BASE_STACK[0], -p - BASE_STUB + 0.1, -1.1)
    island = (BASE_STACK[1] - 0.68, BASE_STACK[1])
    box(M5, stack_u[0], island[0], stack_u[1], island[1])
    d.via(3, x(stack_u[0]), BASE_STACK[0], x(stack_u[1]), BASE_STACK[1])
    d.via(4, x(via_u[0]), island[0], x(via_u[1]), island[1])
    via_mid = sum(via_u) / 2
    box(TM1, via_mid - TM1_HALF, c2 - TM1_HALF, via_mid + TM1_HALF, c2 + TM1_HALF)

    cb_left = stack_u[1] + ISLAND_SPACE + MIM_ENCLOSURE
    cb_mid = cb_left + base_side / 2
    base_where = place(devices[base_side], cb_left, base_side, c2)
    box(TM1, via_mid - TM1_HALF, c2 - TM1_HALF, cb_mid + TM1_HALF, c2 + TM1_HALF)
    stack_depth = BASE_STACK[1] - BASE_STACK[0]
    base = Route().run(0, BASE_TERMINAL - sum(BASE_STACK) / 2, BASE_STUB - stack_u[0] - p)
    base.stack(0, 4, stack_u[1] - stack_u[0], stack_depth)
    base.stack(4, 5, via_u[1] - via_u[0], island[1] - island[0], below=(0, 4))
    base.run(5, abs(sum(island) / 2 - c2), 2 * TM1_HALF)
    base.run(5, cb_mid - via_mid - base_side / 2, 2 * TM1_HALF)
    part.paths[part.nets[0]] = base
    part.cap(*base_where, base_side, (part.nets[0], "mid"))
    part.cap(*where, collector_side, (part.nets[1], "mid"))

    # shared bottom plate, the two caps' Metal5 joined
    e = MIM_ENCLOSURE
    box(M5, cc_left - e, c1 - collector_side / 2 - e, cc_right + e, c1 + collector_side / 2 + e)
    box(M5, cb_left - e, c2 - base_side / 2 - e, cb_left + base_side + e, c2 + base_side / 2 + e)
    neck = (max(cc_left, cb_left) - e, min(cc_right, cb_left + base_side) + e)
    box(M5, neck[0], c2, neck[1], c1)
    part.plate.run(4, (c1 - c2) - (base_side + collector_side) / 2 + abs(cc_mid - cb_mid), neck[1] - neck[0])
    return [tuple(sorted((x(CN_FOOT[0]), x(CN_FOOT[1])))), tuple(sorted((x(stack_u[0]), x(stack_u[1]))))]


def draw_capacitors(d, devices, caps, xs, order):
    """Every pair's Ce part or parts and its two Cn parts; returns the parts and the Metal4 spans."""
    pairs = [(k, k + 1) for k in range(0, len(order), 2)]
    for a, b in pairs:
        if sorted(order[a] + order[b]) != ["N", "P"]:
            raise ValueError(f"slots {a} and {b} are not a P and N pair")

    def net(kind, slot):
        return PORTS[kind][order[slot]]

    metal4, ce = [], []
    for a, b in pairs:
        if xs[a] < 0 < xs[b]:
            left = Part(f"ce{len(ce) + 1}", "ce", (net("emitter", a), net("emitter", b)), (f"q{a}", f"q{b}"))
            right = Part(f"ce{len(ce) + 2}", "ce", (net("emitter", b), net("emitter", a)), (f"q{b}", f"q{a}"))
            metal4 += draw_ce_axis(d, devices[caps["ce_axis"]], caps["ce_axis"], xs[a], xs[b], left, right)
            ce += [left, right]
        else:
            top, bottom = (a, b) if level(order[a], xs[a]) == HIGH else (b, a)
            part = Part(f"ce{len(ce) + 1}", "ce", (net("emitter", top), net("emitter", bottom)),
                        (f"q{top}", f"q{bottom}"))
            metal4 += draw_ce_part(d, devices[caps["ce"]], caps["ce"], xs[top], xs[bottom], part)
            ce.append(part)

    cn = []
    for a, b in pairs:
        xc = (xs[a] + xs[b]) / 2
        for flip, base, collector in ((1, a, b), (-1, b, a)):
            # taps at two heights, mirrored with the pairs
            tap = COLLECTOR_TAPS[0 if (flip == 1) != (xc > 1e-9) else 1]
            part = Part(f"cn{len(cn) + 1}", "cn", (net("base", base), net("collector", collector)),
                        (f"q{base}", f"q{collector}"))
            metal4 += draw_cn_part(d, devices, caps["cn"], xc, flip, tap, part)
            cn.append(part)
    return ce + cn, metal4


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
        line = LOW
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
    return drop_x



def draw_stage(name, devices, npn):
    stage, caps = STAGES[name], CAPS[name]
    d = Drawing(name)
    lengths = {}

    xs, row = draw_pair(d, npn, stage["order"])
    lengths["row"] = round(row[1] - row[0], 2)
    mims = {side: devices[name_of("cmim", side)] for side in mim_sides(caps)}
    parts, metal4 = draw_capacitors(d, mims, caps, xs, stage["order"])
    draw_buses(d, row[1])
    drop_x = draw_bias(d, devices, stage, row, metal4, lengths)

    # vdd has no device here
    top = COLLECTOR_BUS["outer"][1]
    d.box(M2, -1.0, top + 1.0, 1.0, top + 1.6)
    d.label(M2, "vdd", -1.0, top + 1.0, 1.0, top + 1.6)
    return d.cell, lengths, xs, parts, drop_x


def check_sides():
    for name, caps in CAPS.items():
        for side in mim_sides(caps):
            if side < LEAST_MIM_SIDE:
                raise ValueError(f"{name}: cap_cmim side {side} um is under the least MIM side "
                                 f"of {LEAST_MIM_SIDE} um (Mim.a)")


# Estimates of every device's paths

def bar(metals, level, length, width):
    if length <= 1e-9:
        return 0.0
    return inductance.bar_inductance(length, width, inductance.conductor(metals, METAL_NAMES[level])[1])


def line_position(half, x, drop_x):
    """Arm, distance along the line from its drop and width of a device's tap on its emitter line.

    The P line drops to its tail at -drop_x and the N line at +drop_x. A device on the far side
    of the axis reaches the drop over the line's change of level, which counts in the distance.
    """
    rise = sum(HIGH) / 2 - sum(LOW) / 2
    node = -drop_x if half == "P" else drop_x
    toward = 1 if half == "P" else -1
    change = sum(P_JOG) / 2 if half == "P" else sum(N_DROP) / 2
    if level(half, x) == LOW:
        outward = (x - node) * toward < 0
        return ("out" if outward else "in"), abs(x - node), LOW[1] - LOW[0]
    return "in", abs(change - node) + rise + abs(x - change), HIGH[1] - HIGH[0]


def estimates(name, order, xs, parts, drop_x, metals):
    """The branch file of one stage: devices, parts, the inductance graph and the budget records."""
    pieces = []

    def add(piece_name, start, end, kind, value, length, layers, note=None):
        piece = {"name": piece_name, "from": start, "to": end, "kind": kind, "inductance_ph": round(value, 3),
                 "length_um": round(length, 3), "layers": layers}
        if note:
            piece["note"] = note
        pieces.append(piece)

    def add_path(piece_name, start, end, kind, path):
        value, length, layers = path.summary(metals)
        add(piece_name, start, end, kind, value, length, layers)

    devices = [{"name": f"q{k}", "half": half, "x_um": round(x, 3), "y_um": 0.0}
               for k, (x, half) in enumerate(zip(xs, order))]

    # drops from each terminal to its bus or line
    for k, (x, half) in enumerate(zip(xs, order)):
        for kind, terminal in (("base", "b"), ("collector", "c")):
            bus = sum(bus_y(kind, half, x)) / 2
            net = PORTS[kind][half]
            if kind == "base":
                path = Route().run(0, BASE_TERMINAL - bus, BASE_STUB - CN_BASE_STACK[0])
            else:
                path = Route().run(0, bus - COLLECTOR_TERMINAL, 2 * (COLLECTOR_LEG[1] - COLLECTOR_LEG[0]))
            add_path(f"q{k}.{terminal}.drop", f"q{k}.{terminal}", f"{net}.x{x:.2f}", "drop",
                     path.stack(0, 1, BUS_WIDTH))
        net = PORTS["emitter"][half]
        add_path(f"q{k}.e.drop", f"q{k}.e", f"{net}.x{x:.2f}", "drop",
                 emitter_stub(level(half, x)).stack(1, 2, 2 * EMITTER_STUB))

    # buses from each tap to the port at the axis, collinear increments
    for kind, table, _ in BUSES:
        distance = abs(sum(table["inner"]) / 2 - sum(table["outer"]) / 2)
        for half, other in (("P", "N"), ("N", "P")):
            net, other_net = PORTS[kind][half], PORTS[kind][other]
            for side in (-1, 1):
                taps = sorted((abs(x), x) for x, h in zip(xs, order) if h == half and x * side > 0)
                # the other bus carries current from its farthest device to the port
                reach = max([abs(x) for x, h in zip(xs, order) if h == other and x * side > 0], default=0.0)
                start, near = net, 0.0
                for far, x in taps:
                    value = bar(metals, 1, far, BUS_WIDTH) - bar(metals, 1, near, BUS_WIDTH)
                    note = f"Metal2 bar from the port to {far:.2f} um"
                    if near > 0:
                        note += f" less the bar to {near:.2f} um"
                    mutual = inductance.overlap_mutual((near, far), (0.0, reach), distance) if reach else 0.0
                    if mutual:
                        value += mutual
                        note += f", plus {mutual:.3f} pH bound on the mutual of the {other_net} bus {distance:g} um beside it"
                    if near < CLIMB[1] and half == "N":
                        note += f", its first {CLIMB[1]:g} um on Metal3 counted as Metal2"
                    add(f"{net}.bus{x:.2f}", start, f"{net}.x{x:.2f}", "bus", value, far - near, ["Metal2"], note)
                    start, near = f"{net}.x{x:.2f}", far

    # emitter lines from each tap to the drop to the tail
    for half in "PN":
        net = PORTS["emitter"][half]
        for arm in ("out", "in"):
            taps = sorted((position[1], position[2], x) for x, h in zip(xs, order) if h == half
                          for position in [line_position(half, x, drop_x)] if position[0] == arm)
            # Beyond the drops both lines carry their current toward the axis, the other one
            # from its farthest device on this side.
            other = "N" if half == "P" else "P"
            side = -1 if half == "P" else 1
            reach = max([abs(x) for x, h in zip(xs, order) if h == other and x * side > 0], default=0.0)
            start, near = net, 0.0
            for far, width, x in taps:
                value = bar(metals, 2, far, width) - bar(metals, 2, near, width)
                note = f"Metal3 line from the drop to {far:.2f} um along it"
                if near > 0:
                    note += f" less the line to {near:.2f} um"
                if arm == "out" and reach > drop_x:
                    mutual = inductance.overlap_mutual((drop_x + near, drop_x + far), (0.0, reach),
                                                       sum(HIGH) / 2 - sum(LOW) / 2)
                    if mutual:
                        value += mutual
                        note += (f", plus {mutual:.3f} pH bound on the mutual of the {PORTS['emitter'][other]}"
                                 " line beside it")
                layers = ["Metal3", "Metal4"] if half == "N" and level(half, x) == HIGH else ["Metal3"]
                add(f"{net}.line{x:.2f}", start, f"{net}.x{x:.2f}", "line", value, far - near, layers, note)
                start, near = f"{net}.x{x:.2f}", far

    # each device's own branch to each plate of its parts
    for part in parts:
        for net, device in zip(part.nets, part.devices):
            terminal = "e" if part.kind == "ce" else ("b" if net in PORTS["base"].values() else "c")
            add_path(f"{part.name}.{net}.branch", f"{device}.{terminal}", f"{part.name}.{net}", "part",
                     part.paths[net])

    table = {"cell": name, "devices": devices,
             "parts": [{"name": part.name, "kind": part.kind, "nets": list(part.nets),
                        "devices": list(part.devices), "caps": part.caps} for part in parts],
             "pieces": pieces,
             "branches": [part.record(metals) for part in parts]}
    check_graph(table)
    return table


def graph(pieces):
    joined = {}
    for piece in pieces:
        joined.setdefault(piece["from"], []).append((piece["to"], piece["inductance_ph"]))
        joined.setdefault(piece["to"], []).append((piece["from"], piece["inductance_ph"]))
    return joined


def path_inductance(joined, start, end):
    """Sum of the pieces on the way from one node to another, None where they do not meet."""
    seen, todo = {start: 0.0}, [start]
    while todo:
        node = todo.pop()
        for other, value in joined.get(node, []):
            if other not in seen:
                seen[other] = seen[node] + value
                todo.append(other)
    return seen.get(end)


def check_graph(table):
    joined = graph(table["pieces"])
    for device in table["devices"]:
        for kind, terminal in (("base", "b"), ("collector", "c"), ("emitter", "e")):
            net = PORTS[kind][device["half"]]
            if path_inductance(joined, f"{device['name']}.{terminal}", net) is None:
                raise ValueError(f"{table['cell']}: {device['name']}.{terminal} does not reach {net}")
    for part in table["parts"]:
        for net in part["nets"]:
            if path_inductance(joined, f"{part['name']}.{net}", net) is None:
                raise ValueError(f"{table['cell']}: {part['name']}.{net} does not reach {net}")


def device_lines(table):
    """Each device's path (pH) to its ports and to the plates of its parts."""
    joined = graph(table["pieces"])
    lines = []
    for device in table["devices"]:
        cells = []
        for kind, terminal in (("base", "b"), ("collector", "c"), ("emitter", "e")):
            node = f"{device['name']}.{terminal}"
            net = PORTS[kind][device["half"]]
            targets = [net] + [f"{part['name']}.{n}" for part in table["parts"]
                               for n, owner in zip(part["nets"], part["devices"])
                               if owner == device["name"] and n == net]
            cells.append(" ".join(f"{target.split('.')[0]} {path_inductance(joined, node, target):5.2f}"
                                  for target in targets))
        lines.append(f"    {device['name']:3} {device['half']}  " + " | ".join(cells))
    return lines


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
    failures, spacing = [], []
    for name in STAGES:
        cell, lengths, xs, parts, drop_x = draw_stage(name, devices, npn)
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell, *cell.dependencies(True))
        table = estimates(name, STAGES[name]["order"], xs, parts, drop_x, metals)
        records = table["branches"]
        if len({record["name"] for record in records}) != len(records):
            raise ValueError(f"{name}: branch names repeat")

        # build/gds must hold a whole file at every moment
        written = scratch / f"{name}.gds"
        library.write_gds(str(written))
        os.replace(written, gds_dir / f"{name}.gds")
        written = scratch / f"{name}.branches.json"
        written.write_text(json.dumps(table, indent=1) + "\n")
        os.replace(written, gds_dir / f"{name}.branches.json")

        (x0, y0), (x1, y1) = cell.bounding_box()
        print(f"{name}: {x1 - x0:.2f} um x {y1 - y0:.2f} um, lengths in um {json.dumps(lengths)}")
        for record in records:
            print(branch_line(record))
        print("  path in pH from each device to its port and to its parts, base | collector | emitter")
        print("\n".join(device_lines(table)))
        failures += over_budget(name, records, budget)
        spaced = subprocess.run([python, __file__, "--wide-space", str(gds_dir / f"{name}.gds")],
                                capture_output=True, text=True)
        if spaced.returncode not in (0, 1) or (spaced.returncode == 1) != bool(spaced.stdout.strip()):
            sys.exit(f"{name}: the wide-line space check did not run:\n{spaced.stdout}{spaced.stderr}")
        spacing += [line for line in spaced.stdout.split("\n") if line.strip()]
        if plot_dir:
            subprocess.run([python, __file__, "--picture", str(gds_dir / f"{name}.gds"),
                            str(Path(plot_dir) / f"{name}.png")], check=True)
    if failures or spacing:
        sys.exit("\n".join(
            (["branch inductance over budget (" + str(BUDGET) + "):"] + failures if failures else [])
            + (["metal space beside a wide line under the kit's rule:"] + spacing if spacing else [])))


if __name__ == "__main__":
    if sys.argv[1] == "--devices":
        klayout_devices(Path(sys.argv[2]))
    elif sys.argv[1] == "--wide-space":
        broken = klayout_wide_space(Path(sys.argv[2]))
        print("\n".join(broken))
        sys.exit(1 if broken else 0)
    elif sys.argv[1] == "--picture":
        klayout_picture(Path(sys.argv[2]), Path(sys.argv[3]))
    else:
        build(Path(sys.argv[1]), sys.argv[2] if len(sys.argv) > 2 else None)
