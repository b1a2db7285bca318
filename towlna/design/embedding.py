"""Y- and Z-embedding of a stage core: its six-port Y with the neutralization and emitter capacitors added."""

import functools
import re

import numpy as np

from towlna.design import kit
from towlna.network import mixed_mode, s_to_y, y_to_s

# port order of the core runs
PORTS = ("bp", "bn", "cp", "cn", "ep", "en")
MIM_SERIES_OHM = 55e-3
BASE_FEED_DROP = 0.005
EXTRACTED = kit.ROOT / "build" / "extracted"

# mirror current into each stage's ib pin, as the tail loops of lna_bias set it
# The tails are 30 and 50 times the mirror device, for 0.8 and 0.9 mA per Nx unit.
STAGE_IB = {"lna_stage1": 53.3e-6, "lna_stage2": 54.0e-6}


def stage_text(stage):
    return (kit.ROOT / "circuits" / f"{stage}.spice").read_text()


def extracted_path(stage):
    return EXTRACTED / f"{stage}.spice"


def embedding_device(name):
    """True for the parts XCNP1, XCNN1 ... of Cn (or a single XCNP and XCNN), the caps XCNP1A and
    XCNP1B ... of a stacked part, and XCE1, XCE2 ... of Ce."""
    return re.fullmatch(r"XCN[PN]\d*[AB]?|XCE\d+", name.upper()) is not None


def _capacitor_lines(stage):
    """Side (um) of every Cn and Ce part in a stage file, by instance name."""
    sides = {}
    for line in stage_text(stage).splitlines():
        words = line.split()
        if words and embedding_device(words[0]):
            width = re.search(r"\bw=([\d.]+)u", line)
            length = re.search(r"\bl=([\d.]+)u", line)
            if not width or not length or width.group(1) != length.group(1):
                raise ValueError(f"{stage}: {words[0]} is not a square cap_cmim in um")
            sides[words[0].upper()] = float(width.group(1))
    return sides


@functools.lru_cache(maxsize=None)
def capacitor_parts(stage):
    """(Cn part side, Cn parts a side, largest Ce part side, Ce parts) of a stage file, sides in um.

    Cached, because every embedding of a scan asks for it and the file does not change in a run.
    """
    sides = _capacitor_lines(stage)
    groups = {kind: {name: side for name, side in sides.items() if re.fullmatch(kind + r"\d*[AB]?", name)}
              for kind in ("XCNP", "XCNN", "XCE")}
    neutralization_stack(stage)
    groups = {kind: {re.sub(r"[AB]$", "", name): side for name, side in group.items()} if kind != "XCE" else group
              for kind, group in groups.items()}
    if not all(groups.values()):
        raise ValueError(f"{stage}: needs XCNP, XCNN and XCE parts, found {sorted(sides)}")
    if len(groups["XCNP"]) != len(groups["XCNN"]):
        raise ValueError(f"{stage}: {len(groups['XCNP'])} XCNP parts against {len(groups['XCNN'])} XCNN parts")
    if len(set(groups["XCNP"].values()) | set(groups["XCNN"].values())) != 1:
        raise ValueError(f"{stage}: the neutralization parts differ in size")
    return (next(iter(groups["XCNP"].values())), len(groups["XCNP"]),
            max(groups["XCE"].values()), len(groups["XCE"]))


def emitter_ratios(stage):
    """Side of each Ce part, in instance order, against the largest one's.

    Parts on the row's axis may be drawn smaller, split in two of opposite orientation, so a
    scan of Ce moves every part's side by the same factor.
    """
    sides = _capacitor_lines(stage)
    names = sorted((name for name in sides if re.fullmatch(r"XCE\d+", name)), key=lambda name: int(name[3:]))
    largest = max(sides[name] for name in names)
    return tuple(sides[name] / largest for name in names)


@functools.lru_cache(maxsize=None)
def neutralization_stack(stage):
    """2 where every Cn part is two equal cap_cmim in series (XCNP1A and XCNP1B), else 1."""
    sides = _capacitor_lines(stage)
    names = [name for name in sides if re.fullmatch(r"XCN[PN]\d*[AB]?", name)]
    stacked = {name[-1] in "AB" for name in names}
    if len(stacked) != 1:
        raise ValueError(f"{stage}: some Cn parts are stacked and some are not")
    if True not in stacked:
        return 1
    for name in names:
        twin = name[:-1] + ("B" if name.endswith("A") else "A")
        if twin not in sides or sides[twin] != sides[name]:
            raise ValueError(f"{stage}: {name} has no equal twin {twin}")
    return 2


def part_capacitance(stage, side, cap_section="typ"):
    """Capacitance of one Cn part of the given cap side, a stack counting as its series value."""
    return kit.mim_capacitance(side, cap_section) / neutralization_stack(stage)


def capacitor_sides(stage):
    """Sides (um) of each equal part of Cn and of Ce drawn in a stage file."""
    cn_side, _, ce_side, _ = capacitor_parts(stage)
    return cn_side, ce_side


def neutralization_parts(stage):
    """How many equal cap_cmim parts make up each half's Cn in a stage file."""
    return capacitor_parts(stage)[1]


def emitter_parts(stage):
    """How many equal cap_cmim parts make up Ce in a stage file."""
    return capacitor_parts(stage)[3]


def _instances(text):
    """(line index, nodes, model) of every subcircuit instance, model lower-cased."""
    found = []
    for index, line in enumerate(text.splitlines()):
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        found.append((index, plain[:-1], plain[-1].lower()))
    return found


def core_lines(stage, text):
    """Lines of a stage netlist without Cn and Ce, with both emitters brought out.

    The devices are found by what they connect, so the same code reads the schematic and
    the flat netlist that extraction writes, whose device and inner net names differ.
    """
    instances = _instances(text)
    emitters = {}
    for _, nodes, model in instances:
        if model == "npn13g2" and (nodes[0], nodes[1]) in (("cp", "bp"), ("cn", "bn")):
            emitters.setdefault(nodes[1], set()).add(nodes[2])
    if any(len(emitters.get(base, ())) != 1 for base in ("bp", "bn")):
        raise ValueError(f"{stage}: cannot tell the pair's emitter nets ({emitters})")
    ep, en = emitters["bp"].pop(), emitters["bn"].pop()

    # a stack's middle net joins its two caps, one on a base and one on the opposite collector
    caps = [(index, nodes[:2]) for index, nodes, model in instances if model == "cap_cmim"]
    middles = {}
    for index, nodes in caps:
        for near, far in (nodes, nodes[::-1]):
            if near not in ("bp", "bn", "cp", "cn", ep, en):
                middles.setdefault(near, []).append((index, far))
    drop = set()
    for index, nodes in caps:
        if set(nodes) in ({"bp", "cn"}, {"bn", "cp"}, {ep, en}):
            drop.add(index)
    for found in middles.values():
        if len(found) == 2 and {far for _, far in found} in ({"bp", "cn"}, {"bn", "cp"}):
            drop.update(index for index, _ in found)
    expected = 2 * neutralization_parts(stage) * neutralization_stack(stage) + emitter_parts(stage)
    if len(drop) != expected:
        raise ValueError(f"{stage}: expected {neutralization_parts(stage)} Cn parts on each half "
                         f"({neutralization_stack(stage)} caps each) and "
                         f"{emitter_parts(stage)} parts of Ce, found {len(drop)} capacitors")

    lines = []
    for index, line in enumerate(text.splitlines()):
        words = line.split()
        if index in drop:
            continue
        if words and words[0].lower() == ".subckt":
            ports = words[2:]
            ports[4:4] = [ep, en]
            line = " ".join([".subckt", f"{stage}_core", *ports])
        elif words and words[0].lower() == ".ends":
            line = f".ends {stage}_core"
        lines.append(line)
    return "\n".join(lines)


def core_text(stage, extracted=None):
    """The pair core of a stage: from its extracted netlist when there is one, else from the schematic."""
    if extracted is None:
        extracted = extracted_path(stage).exists()
    text = extracted_path(stage).read_text() if extracted else stage_text(stage)
    return core_lines(stage, text)


def rebuilt_stage(stage, extracted=None):
    """The stage as its core plus Cn and Ce of the schematic, for checking the nodal sums."""
    lines = [core_text(stage, extracted), f".subckt {stage} bp bn cp cn ib isense vdd vss",
             f"X1 bp bn cp cn ep en ib isense vdd vss {stage}_core"]
    for line in stage_text(stage).splitlines():
        words = line.split()
        if words and embedding_device(words[0]):
            lines.append(line)
    lines.append(f".ends {stage}")
    return "\n".join(lines)


def port_deck(title, stage, corner, sweep, netlist, instance, ports, raw):
    """.sp run of a stage netlist at its bias between 50 ohm ports, with ideal bias tees on the bench.

    instance places the netlist's subcircuit on the nodes bp bn cp cn (and any other port)
    with its ib, isense, vdd and ground, and raw names the file the Y matrix is written to.
    """
    vdd = corner["vdd"]
    count = len(ports)
    return "\n".join([
        f"* {title}",
        kit.header(corner),
        netlist,
        f"Vdd vdd 0 dc {vdd}",
        f"Vbias bias_b 0 dc {vdd - BASE_FEED_DROP}",
        f"Iref vdd ib dc {STAGE_IB[stage]:g}",
        "Lbp bias_b bp 1",
        "Lbn bias_b bn 1",
        "Lcp vdd cp 1",
        "Lcn vdd cn 1",
        *[f"Cport{index + 1} port{index + 1} {node} 1" for index, node in enumerate(ports)],
        *[f"Vport{index + 1} port{index + 1} 0 dc 0 ac 1 portnum {index + 1} z0 50"
          for index in range(count)],
        instance,
        # the sense node only meets two resistors here, which ngspice reports as singular
        "Rsense isense 0 1g",
        # So do inner nodes of the extracted sense chain at the first operating point, and the
        # middle plates of stacked Cn parts. One Tohm from every node clears that and is
        # invisible at these frequencies.
        ".option rshunt=1e12",
        ".control",
        "set num_threads=1",
        f"sp {sweep}",
        f"write {raw} " + " ".join(f"y_{i}_{j}" for i in range(1, count + 1) for j in range(1, count + 1)),
        ".endc",
        ".end",
    ]) + "\n"


def core_deck(stage, corner, sweep, extracted=None):
    """Six-port .sp run of the core at its bias."""
    return port_deck(f"{stage} core six-port", stage, corner, sweep, core_text(stage, extracted),
                     f"X1 bp bn cp cn ep en ib isense vdd 0 {stage}_core", PORTS, "core.raw")


def capacitor_admittance(capacitance, omega, inductance=0.0):
    return 1 / (MIM_SERIES_OHM + 1j * omega * inductance + 1 / (1j * omega * capacitance))


def capacitor_two_port(capacitance, omega, inductance=0.0):
    """Y (base, collector) of one neutralization capacitor with its series inductance."""
    y = capacitor_admittance(capacitance, omega, inductance)
    return np.stack([np.stack([y, -y], -1), np.stack([-y, y], -1)], -2)


def stamp(y, a, b, admittance):
    y[..., a, a] += admittance
    y[..., b, b] += admittance
    y[..., a, b] -= admittance
    y[..., b, a] -= admittance


def stamp_two_port(y, base, collector, y2):
    for row, a in enumerate((base, collector)):
        for column, b in enumerate((base, collector)):
            y[..., a, b] += y2[..., row, column]


def embed(y6, omega, neutral, ce_admittance, feedback=0.0):
    """Four-port Y (bp, bn, cp, cn) of the core with Cn, Ce and an extra base-collector capacitance.

    neutral is the Y (base, collector) of one half's Cn branch, wired bp to cn and bn to cp.
    The extra capacitance (negative to take some away) stands in for a change of the pair's
    own Cbc, equal on both halves.
    """
    y = np.array(y6, dtype=complex, copy=True)
    omega = np.asarray(omega, dtype=float)
    stamp_two_port(y, 0, 3, neutral)
    stamp_two_port(y, 1, 2, neutral)
    if np.any(feedback):
        stamp(y, 0, 2, 1j * omega * feedback)
        stamp(y, 1, 3, 1j * omega * feedback)
    stamp(y, 4, 5, ce_admittance)

    outer, inner = slice(0, 4), slice(4, 6)
    return y[..., outer, outer] - y[..., outer, inner] @ np.linalg.solve(y[..., inner, inner], y[..., inner, outer])


def modes(y4):
    """Differential and common-mode S and Y of a four-port (in+, in-, out+, out-)."""
    mixed = mixed_mode(y_to_s(y4, 50.0))
    return {
        "sdd": mixed["dd"],
        "scc": mixed["cc"],
        "ydd": s_to_y(mixed["dd"], 100.0),
        "ycc": s_to_y(mixed["cc"], 25.0),
    }


def pair_cbc(y6, omega):
    """Base-collector capacitance of one half, from the direct b-c term of the core Y."""
    return -np.imag(y6[..., 0, 2]) / omega
