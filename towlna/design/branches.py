"""Extracted stages with every npn13G2 on its own base, collector and emitter node, joined to its
capacitor parts and to the stage's ports through the drawn metal's estimated inductance.

The capacitance-only extraction merges each of the six pair nets (bp, bn, cp, cn, ep, en) into one
node. make layout describes the drawing as a graph of pieces (drops, bus runs, emitter lines and
each part's own branch), each with its estimated partial inductance. Here every device terminal
and every capacitor plate on a pair net is taken off the merged node and joined to it through that
graph, with each piece's inductance times a factor. The extraction's own capacitances stay on the
merged node, which the graph puts where the net meets the stage's port (or, for the emitters,
where the emitter line drops to its tail).
"""

import argparse
import glob
import json
import math
import re
import shlex
import sys
from collections import defaultdict, deque
from pathlib import Path
from typing import NamedTuple

from towlna.design import kit

STAGES = ("lna_stage1", "lna_stage2")
KINDS = ("cn", "ce")
PIECE_KINDS = ("drop", "bus", "part", "line")
TERMINALS = ("b", "c", "e")
NETS = {"P": {"b": "bp", "c": "cp", "e": "ep"}, "N": {"b": "bn", "c": "cn", "e": "en"}}
PAIR_NETS = frozenset(net for half in NETS.values() for net in half.values())
EXTRACTED = kit.ROOT / "build" / "extracted"
ESTIMATES = kit.ROOT / "build" / "gds"
EXTRACTIONS = kit.ROOT / "build" / "signoff"
OUT = kit.ROOT / "build" / "branches"
FACTOR = 2.0
MODEL = "cap_cmim"
DEVICE = "npn13g2"
MID = "mid"
SERIES_OHM = 1e-3

# drawn places and extracted ones agree to a few grid steps
PLACE_TOLERANCE_UM = 0.02


class BranchError(RuntimeError):
    pass


class Branch(NamedTuple):
    name: str
    kind: str
    nets: frozenset
    inductance_ph: float


class Device(NamedTuple):
    name: str
    half: str
    x: float
    y: float


class Cap(NamedTuple):
    x: float
    y: float
    side: float
    plates: tuple


class Part(NamedTuple):
    name: str
    kind: str
    nets: tuple
    devices: tuple
    caps: tuple


class Piece(NamedTuple):
    name: str
    start: str
    end: str
    kind: str
    inductance_ph: float


class Drawing(NamedTuple):
    devices: tuple
    parts: tuple
    pieces: tuple


class Instance(NamedTuple):
    line: int
    name: str
    nodes: tuple
    model: str
    rest: tuple


class Placed(NamedTuple):
    model: str
    x: float
    y: float
    side: float
    terminals: tuple


def estimates_path(cell, folder=ESTIMATES):
    return Path(folder) / f"{cell}.branches.json"


def extracted_path(cell, folder=EXTRACTED):
    return Path(folder) / f"{cell}.spice"


def ext_path(cell, folder=EXTRACTIONS):
    """Magic's .ext of the newest extraction of a cell by signoff extract."""
    found = [Path(path) for path in glob.glob(str(Path(folder) / "*extract*" / "cells" / cell / "flat.ext"))]
    if not found:
        raise BranchError(f"no Magic extraction of {cell} under {folder} (run make extract)")
    return max(found, key=lambda path: path.stat().st_mtime)


# estimate file

def _table(path, cell):
    path = Path(path)
    try:
        table = json.loads(path.read_text())
    except FileNotFoundError:
        raise BranchError(f"{path}: missing, no branch estimates") from None
    except (ValueError, UnicodeDecodeError) as error:
        raise BranchError(f"{path}: not JSON ({error})") from None
    if not isinstance(table, dict) or table.get("cell") != cell:
        raise BranchError(f"{path}: not the branch estimates of {cell}")
    return table


def _number(value, where, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BranchError(f"{where}: {value!r} is not a number")
    # a drawn piece always has some metal, so zero means the estimate is broken
    if positive and value <= 0:
        raise BranchError(f"{where}: {value} is not above zero")
    return float(value)


def _list(table, key, path):
    entries = table.get(key)
    if not isinstance(entries, list) or not entries:
        raise BranchError(f"{path}: no {key}")
    if not all(isinstance(entry, dict) for entry in entries):
        raise BranchError(f"{path}: an entry of {key} is not a table")
    return entries


def _name(entry, where):
    name = entry.get("name")
    if not isinstance(name, str) or not name:
        raise BranchError(f"{where} has no name")
    return name


def read_branches(path, cell):
    """Each part's own branch estimate, for the budget of make layout and make gainplane."""
    path = Path(path)
    branches = []
    for index, entry in enumerate(_list(_table(path, cell), "branches", path)):
        where = f"{path}: branch {entry.get('name', index)}"
        name = _name(entry, where)
        if entry.get("kind") not in KINDS:
            raise BranchError(f"{where}: kind {entry.get('kind')!r} is neither cn nor ce")
        nets = entry.get("nets")
        if (not isinstance(nets, list) or len(nets) != 2 or not all(isinstance(net, str) and net for net in nets)
                or nets[0].lower() == nets[1].lower()):
            raise BranchError(f"{where}: nets {nets!r} are not two different nets")
        inductance = _number(entry.get("inductance_ph"), f"{where}: inductance_ph")
        branches.append(Branch(name, entry["kind"], frozenset(net.lower() for net in nets), inductance))

    names = [branch.name for branch in branches]
    if len(set(names)) != len(names):
        raise BranchError(f"{path}: a branch name repeats")
    return branches


def read_drawing(path, cell):
    """Devices, capacitor parts and the piece graph of a drawn stage, checked to hang together."""
    path = Path(path)
    table = _table(path, cell)

    devices = []
    for index, entry in enumerate(_list(table, "devices", path)):
        where = f"{path}: device {entry.get('name', index)}"
        name = _name(entry, where)
        if entry.get("half") not in NETS:
            raise BranchError(f"{where}: half {entry.get('half')!r} is neither P nor N")
        devices.append(Device(name, entry["half"], _number(entry.get("x_um"), f"{where}: x_um", False),
                              _number(entry.get("y_um"), f"{where}: y_um", False)))
    by_name = {device.name: device for device in devices}
    if len(by_name) != len(devices):
        raise BranchError(f"{path}: a device name repeats")

    parts = []
    for index, entry in enumerate(_list(table, "parts", path)):
        where = f"{path}: part {entry.get('name', index)}"
        name = _name(entry, where)
        kind = entry.get("kind")
        if kind not in KINDS:
            raise BranchError(f"{where}: kind {kind!r} is neither cn nor ce")
        nets, owners = entry.get("nets"), entry.get("devices")
        if (not isinstance(nets, list) or len(nets) != 2 or not set(nets) <= PAIR_NETS or nets[0] == nets[1]):
            raise BranchError(f"{where}: nets {nets!r} are not two different pair nets")
        if not isinstance(owners, list) or len(owners) != 2 or not all(owner in by_name for owner in owners):
            raise BranchError(f"{where}: devices {owners!r} are not two drawn devices")
        for net, owner in zip(nets, owners):
            if net not in NETS[by_name[owner].half].values():
                raise BranchError(f"{where}: device {owner} has no terminal on {net}")

        caps = []
        for number, cap in enumerate(entry.get("caps") or []):
            spot = f"{where} cap {number}"
            if not isinstance(cap, dict):
                raise BranchError(f"{spot} is not a table")
            plates = cap.get("plates")
            if not isinstance(plates, list) or len(plates) != 2 or not all(isinstance(p, str) for p in plates):
                raise BranchError(f"{spot}: plates {plates!r} are not two names")
            caps.append(Cap(_number(cap.get("x_um"), f"{spot}: x_um", False),
                            _number(cap.get("y_um"), f"{spot}: y_um", False),
                            _number(cap.get("side_um"), f"{spot}: side_um"), tuple(plates)))
        if len(caps) == 1:
            if set(caps[0].plates) != set(nets):
                raise BranchError(f"{where}: its one cap joins {caps[0].plates}, not {nets}")
        elif len(caps) == 2:
            on = [set(cap.plates) - {MID} for cap in caps]
            if any(cap.plates.count(MID) != 1 for cap in caps) or sorted(next(iter(s)) for s in on) != sorted(nets):
                raise BranchError(f"{where}: a stack needs one cap on each net, both on the middle plate")
        else:
            raise BranchError(f"{where}: {len(caps)} caps, a part has one or a stack of two")
        parts.append(Part(name, kind, tuple(nets), tuple(owners), tuple(caps)))
    if len({part.name for part in parts}) != len(parts):
        raise BranchError(f"{path}: a part name repeats")

    pieces = []
    for index, entry in enumerate(_list(table, "pieces", path)):
        where = f"{path}: piece {entry.get('name', index)}"
        name = _name(entry, where)
        start, end = entry.get("from"), entry.get("to")
        if not isinstance(start, str) or not isinstance(end, str) or not start or not end or start == end:
            raise BranchError(f"{where}: from {start!r} to {end!r} are not two nodes")
        if entry.get("kind") not in PIECE_KINDS:
            raise BranchError(f"{where}: kind {entry.get('kind')!r} is not one of {', '.join(PIECE_KINDS)}")
        pieces.append(Piece(name, start, end, entry["kind"], _number(entry.get("inductance_ph"), f"{where}: inductance_ph")))
    if len({piece.name for piece in pieces}) != len(pieces):
        raise BranchError(f"{path}: a piece name repeats")

    drawing = Drawing(tuple(devices), tuple(parts), tuple(pieces))
    check_graph(drawing, path)
    return drawing


def terminal_nodes(drawing):
    """Every node the graph must join to its pair net: device terminals and part plates."""
    nodes = {}
    for device in drawing.devices:
        for terminal in TERMINALS:
            nodes[f"{device.name}.{terminal}"] = NETS[device.half][terminal]
    for part in drawing.parts:
        for net in part.nets:
            nodes[f"{part.name}.{net}"] = net
    return nodes


def adjacency(pieces):
    links = defaultdict(list)
    for piece in pieces:
        links[piece.start].append((piece.end, piece))
        links[piece.end].append((piece.start, piece))
    return links


def check_graph(drawing, where):
    """Each pair net's pieces form one tree that reaches every terminal and plate on that net and
    no other pair net, with no loose end."""
    links = adjacency(drawing.pieces)
    required = terminal_nodes(drawing)
    for node, count in ((node, len(found)) for node, found in links.items()):
        if count == 1 and node not in required and node not in PAIR_NETS:
            raise BranchError(f"{where}: node {node} is a loose end")

    seen = set()
    for net in sorted(PAIR_NETS):
        if net not in links:
            raise BranchError(f"{where}: no piece reaches {net}")
        component, edges, queue = {net}, set(), deque([net])
        while queue:
            node = queue.popleft()
            for other, piece in links[node]:
                edges.add(piece.name)
                if other not in component:
                    component.add(other)
                    queue.append(other)
        if component & PAIR_NETS != {net}:
            raise BranchError(f"{where}: the pieces join {net} to {sorted(component & PAIR_NETS - {net})}")
        if len(edges) != len(component) - 1:
            raise BranchError(f"{where}: the pieces of {net} close a loop")
        for node, owner in required.items():
            if owner == net and node not in component:
                raise BranchError(f"{where}: {node} is not joined to {net}")
        seen |= component
    stray = {node for node in links if node not in seen}
    if stray:
        raise BranchError(f"{where}: pieces joined to no pair net: {', '.join(sorted(stray))}")


def path_inductance(drawing, node, net):
    """Sum of the pieces (pH) on the tree path from a node to its pair net."""
    links = adjacency(drawing.pieces)
    queue, total = deque([node]), {node: 0.0}
    while queue:
        here = queue.popleft()
        if here == net:
            return total[here]
        for other, piece in links[here]:
            if other not in total:
                total[other] = total[here] + piece.inductance_ph
                queue.append(other)
    raise BranchError(f"{node} does not reach {net}")


# extracted netlist

def statements(text):
    """Groups of physical line indices, one group a statement, '+' lines joined to theirs."""
    groups = []
    for index, line in enumerate(text.splitlines()):
        if line.lstrip().startswith("+") and groups:
            groups[-1].append(index)
        else:
            groups.append([index])
    return groups


def read_netlist(path, cell):
    """Lines of the netlist, its npn13G2 and cap_cmim instances and every name used in it, lower-cased."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BranchError(f"{path}: missing, no extracted netlist") from None
    lines = text.splitlines()

    subckts, ends, found, taken = [], 0, [], set()
    for group in statements(text):
        words = " ".join(lines[index].lstrip().lstrip("+") for index in group).split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            subckts.append(words[1:])
        elif head == ".ends":
            ends += 1
        taken.update(word.lower() for word in words if "=" not in word)

        lowered = [word.lower() for word in words]
        model = next((name for name in (MODEL, DEVICE) if name in lowered), None)
        if model is None:
            continue
        plain = [word for word in words[1:] if "=" not in word]
        terminals = 2 if model == MODEL else 4
        if (not head.startswith("x") or len(plain) != terminals + 1 or plain[-1].lower() != model
                or len(group) != 1):
            raise BranchError(f"{path}:{group[0] + 1}: cannot read this {model} line")
        rest = tuple(word for word in words[1:] if "=" in word)
        found.append(Instance(group[0], words[0], tuple(plain[:-1]), plain[-1], rest))

    if len(subckts) != 1 or ends != 1 or not subckts[0] or subckts[0][0] != cell:
        raise BranchError(f"{path}: expected the one subcircuit {cell}")
    return lines, found, taken


# Magic's extraction

def read_ext(path):
    """Place (um), side and terminal names of every npn13G2 and cap_cmim in a Magic .ext file.

    A device line gives its model, its lower-left corner in the file's units, its parameters,
    a substrate node and then a node, a length and an attribute for each terminal.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BranchError(f"{path}: missing, no Magic extraction") from None
    unit = None
    placed = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words[:1] == ["scale"]:
            if len(words) != 4:
                raise BranchError(f"{path}:{number}: cannot read the scale")
            # the length scale is in centimicrons
            unit = float(words[3]) * 0.01
            continue
        if words[:1] != ["device"] or len(words) < 3 or words[2].lower() not in (DEVICE, MODEL):
            continue
        if unit is None:
            raise BranchError(f"{path}:{number}: a device comes before the scale")
        try:
            tokens = shlex.split(line)
            x, y = float(tokens[3]), float(tokens[4])
        except (ValueError, IndexError):
            raise BranchError(f"{path}:{number}: cannot read this device line") from None
        after = tokens[7:]
        params = {}
        while after and "=" in after[0]:
            key, _, value = after.pop(0).partition("=")
            params[key] = value
        if not after or (len(after) - 1) % 3:
            raise BranchError(f"{path}:{number}: cannot read the terminals of this device line")
        terminals = tuple(after[1::3])
        model = tokens[2].lower()
        side = 0.0
        if model == MODEL:
            if params.get("w") != params.get("l") or "w" not in params or len(terminals) != 2:
                raise BranchError(f"{path}:{number}: not a square two-terminal {MODEL}")
            side = float(params["w"]) * unit
        elif len(terminals) != 3:
            raise BranchError(f"{path}:{number}: {DEVICE} without three terminals")
        placed.append(Placed(model, x * unit, y * unit, side, terminals))
    if unit is None:
        raise BranchError(f"{path}: no scale line")
    return placed


def match_places(drawn, extracted, what):
    """Pairs (drawn index, extracted index) of the same place, up to one common offset."""
    if len(drawn) != len(extracted):
        raise BranchError(f"{len(drawn)} {what} drawn, {len(extracted)} in the extraction")
    order_d = sorted(range(len(drawn)), key=lambda k: (round(drawn[k][0], 2), round(drawn[k][1], 2)))
    order_e = sorted(range(len(extracted)), key=lambda k: (round(extracted[k][0], 2), round(extracted[k][1], 2)))
    dx = extracted[order_e[0]][0] - drawn[order_d[0]][0]
    dy = extracted[order_e[0]][1] - drawn[order_d[0]][1]
    pairs = []
    for k in order_d:
        x, y = drawn[k][0] + dx, drawn[k][1] + dy
        near = [j for j in range(len(extracted))
                if abs(extracted[j][0] - x) < PLACE_TOLERANCE_UM and abs(extracted[j][1] - y) < PLACE_TOLERANCE_UM]
        if len(near) != 1:
            raise BranchError(f"no single extracted {what} at the drawn place ({drawn[k][0]:.3f}, {drawn[k][1]:.3f}) um")
        pairs.append((k, near[0]))
    if len({j for _, j in pairs}) != len(pairs):
        raise BranchError(f"two drawn {what} map to one extracted place")
    return pairs


def check_extraction(drawing, placed):
    """The extraction has every drawn device and cap at its place, on the nets the drawing claims.

    Magic names the merged nets in its own way, so the names of the base and collector nets are
    learnt from the devices, whose half is known from the drawing, and then every cap plate is
    checked against them. The npn13G2 terminals come base, emitter, collector in the .ext.
    """
    devices = [item for item in placed if item.model == DEVICE]
    names = {}

    def learn(name, net):
        if names.setdefault(name, net) != net:
            raise BranchError(f"extracted node {name} is on {names[name]} and on {net}")

    for k, j in match_places([(d.x, d.y) for d in drawing.devices], [(p.x, p.y) for p in devices], "npn13G2"):
        base, emitter, collector = devices[j].terminals
        half = NETS[drawing.devices[k].half]
        learn(base, half["b"])
        learn(collector, half["c"])

    caps = [(part, cap) for part in drawing.parts for cap in part.caps]
    extracted = [item for item in placed if item.model == MODEL]
    middles = {}
    for k, j in match_places([(cap.x, cap.y) for _, cap in caps], [(p.x, p.y) for p in extracted], MODEL):
        part, cap = caps[k]
        found = extracted[j]
        if abs(found.side - cap.side) > PLACE_TOLERANCE_UM:
            raise BranchError(f"{part.name}: drawn side {cap.side} um, extracted {found.side:.3f} um")
        for plate, name in zip(cap.plates, found.terminals):
            if plate == MID:
                if names.get(name) is not None:
                    raise BranchError(f"{part.name}: its middle plate is on {names[name]} in the extraction")
                if middles.setdefault(part.name, name) != name:
                    raise BranchError(f"{part.name}: its two caps do not share a middle plate")
            else:
                learn(name, plate)
    if len(set(middles.values())) != len(middles):
        raise BranchError("two stacks share one middle plate in the extraction")


# mapping

def assign(drawing, instances, where):
    """Drawn device or cap for every extracted instance, by the nets it joins.

    The devices of one half are identical in the extraction, and so are the parts of one kind
    and orientation, so within such a class the instances are taken in order. A stack is known
    by its middle net, which joins its two caps and nothing else.
    """
    devices = defaultdict(list)
    for device in drawing.devices:
        devices[tuple(NETS[device.half][t] for t in ("c", "b", "e"))].append(device)
    singles, stacks = defaultdict(list), defaultdict(list)
    for part in drawing.parts:
        if len(part.caps) == 1:
            singles[part.caps[0].plates].append(part)
        else:
            stacks[frozenset(part.caps[0].plates + part.caps[1].plates) - {MID}].append(part)

    npn = [item for item in instances if item.model.lower() == DEVICE]
    caps = [item for item in instances if item.model.lower() == MODEL]
    found_devices, found_singles, found_stacks = defaultdict(list), defaultdict(list), defaultdict(list)
    for item in npn:
        found_devices[tuple(node.lower() for node in item.nodes[:3])].append(item)
    middle = defaultdict(list)
    for item in caps:
        nodes = tuple(node.lower() for node in item.nodes)
        if set(nodes) <= PAIR_NETS:
            found_singles[nodes].append(item)
        elif len(set(nodes) & PAIR_NETS) == 1:
            middle[next(node for node in nodes if node not in PAIR_NETS)].append(item)
        else:
            raise BranchError(f"{where}: {item.name} ({' '.join(item.nodes)}) is on no pair net")
    for net, items in middle.items():
        if len(items) != 2:
            raise BranchError(f"{where}: middle net {net} joins {len(items)} caps, not two")
        found_stacks[frozenset(node.lower() for item in items for node in item.nodes) - {net}].append(items)

    mapping = {}
    for drawn, found, what in ((devices, found_devices, DEVICE), (singles, found_singles, "single cap_cmim"),
                               (stacks, found_stacks, "cap_cmim stack")):
        for key in set(drawn) | set(found):
            if len(drawn.get(key, [])) != len(found.get(key, [])):
                raise BranchError(f"{where}: {len(drawn.get(key, []))} drawn and {len(found.get(key, []))} "
                                  f"extracted {what} on {' '.join(sorted(key))}")
            for thing, item in zip(drawn[key], found[key]):
                if isinstance(item, list):
                    for cap in item:
                        mapping[cap.name] = thing
                else:
                    mapping[item.name] = thing
    return mapping


def unique(name, taken):
    while name.lower() in taken:
        name += "_"
    taken.add(name.lower())
    return name


def spice_node(node, taken, names):
    """A SPICE node for a graph node: pair nets keep their name, the others get a fresh one."""
    if node in PAIR_NETS:
        return node
    if node not in names:
        names[node] = unique("br_" + re.sub(r"[^A-Za-z0-9]", "_", node), taken)
    return names[node]


def branch_netlist(cell, extracted, estimates, ext, factor=FACTOR):
    """Text of the extracted netlist with every device and plate on its own node, and a summary."""
    if not math.isfinite(factor) or factor < 0:
        raise BranchError(f"factor {factor} is not a number at or above zero")
    drawing = read_drawing(estimates, cell)
    check_extraction(drawing, read_ext(ext))
    lines, instances, taken = read_netlist(extracted, cell)
    mapping = assign(drawing, instances, extracted)
    names = {}

    replaced = {}
    for item in instances:
        thing = mapping.get(item.name)
        if thing is None:
            raise BranchError(f"{extracted}: {item.name} is not drawn")
        if isinstance(thing, Device):
            own = [spice_node(f"{thing.name}.{t}", taken, names) for t in ("c", "b", "e")]
            nodes = own + [item.nodes[3]]
        else:
            nodes = [spice_node(f"{thing.name}.{node.lower()}", taken, names) if node.lower() in PAIR_NETS else node
                     for node in item.nodes]
        replaced[item.line] = " ".join([item.name, *nodes, item.model, *item.rest])

    # Each piece also carries 1 mohm, far under its metal's own resistance, because with bare
    # inductors, which are zero-volt branches at DC, the operating point took three times as long.
    inductors = []
    for piece in drawing.pieces:
        base = re.sub(r"[^A-Za-z0-9]", "_", piece.name)
        inductor, resistor, inner = (unique(prefix + base, taken) for prefix in ("L", "R", "br_l_"))
        inductors += [f"{inductor} {spice_node(piece.start, taken, names)} {inner} {factor * piece.inductance_ph:.4g}p",
                      f"{resistor} {inner} {spice_node(piece.end, taken, names)} {SERIES_OHM:g}"]

    header = [
        f"* {cell}: extraction with each device and capacitor plate on its own node, joined",
        f"* through {factor:g} times the drawn pieces' estimated inductance ({Path(estimates).name})",
    ]
    output = list(header)
    for index, line in enumerate(lines):
        if line.split()[:1] and line.split()[0].lower() == ".ends":
            output.extend(inductors)
        output.append(replaced.get(index, line))

    summary = {}
    for device in drawing.devices:
        summary[device.name] = {NETS[device.half][t]: factor * path_inductance(drawing, f"{device.name}.{t}",
                                                                             NETS[device.half][t])
                                for t in TERMINALS}
    return "\n".join(output) + "\n", summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m towlna.design.branches")
    parser.add_argument("cells", nargs="*", default=list(STAGES))
    parser.add_argument("--factor", type=float, default=FACTOR, help="times each piece's estimate")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED)
    parser.add_argument("--estimates", type=Path, default=ESTIMATES)
    parser.add_argument("--ext", type=Path, default=EXTRACTIONS,
                        help="folder under which signoff extract left Magic's .ext files")
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)
    if not math.isfinite(args.factor) or args.factor < 0:
        parser.error("--factor must be at or above zero")

    written = {}
    try:
        for cell in args.cells:
            written[cell] = branch_netlist(cell, extracted_path(cell, args.extracted),
                                           estimates_path(cell, args.estimates), ext_path(cell, args.ext),
                                           args.factor)
    except BranchError as error:
        sys.exit(f"branches: {error}")

    # written only once every cell has been read, so a failure leaves no half set
    args.out.mkdir(parents=True, exist_ok=True)
    for cell, (text, summary) in written.items():
        target = args.out / f"{cell}.spice"
        target.write_text(text)
        print(f"wrote {target}, path to each port net in pH:")
        for device, paths in summary.items():
            print(f"  {device:4} " + "  ".join(f"{net} {value:6.2f}" for net, value in paths.items()))


if __name__ == "__main__":
    main()
