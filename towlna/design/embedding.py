"""Y- and Z-embedding of a stage core: its six-port Y with the neutralization and emitter capacitors added."""

import re

import numpy as np

from towlna.design import kit
from towlna.network import mixed_mode, s_to_y, y_to_s

# port order of the core runs
PORTS = ("bp", "bn", "cp", "cn", "ep", "en")
EMBEDDING_DEVICES = ("XCNP", "XCNN", "XCE")
MIM_SERIES_OHM = 55e-3
BASE_FEED_DROP = 0.005


def stage_text(stage):
    return (kit.ROOT / "circuits" / f"{stage}.spice").read_text()


def capacitor_sides(stage):
    """Sides (um) of the square Cn and Ce capacitors drawn in a stage file."""
    sides = {}
    for line in stage_text(stage).splitlines():
        words = line.split()
        if words and words[0].upper() in EMBEDDING_DEVICES:
            width = re.search(r"\bw=([\d.]+)u", line)
            length = re.search(r"\bl=([\d.]+)u", line)
            if not width or not length or width.group(1) != length.group(1):
                raise ValueError(f"{stage}: {words[0]} is not a square cap_cmim in um")
            sides[words[0].upper()] = float(width.group(1))
    if set(sides) != set(EMBEDDING_DEVICES):
        raise ValueError(f"{stage}: missing {set(EMBEDDING_DEVICES) - set(sides)}")
    if sides["XCNP"] != sides["XCNN"]:
        raise ValueError(f"{stage}: the two neutralization capacitors differ")
    return sides["XCNP"], sides["XCE"]


def core_text(stage):
    """The stage subcircuit without Cn and Ce, with both emitters brought out."""
    lines = []
    for line in stage_text(stage).splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports = words[2:]
            ports[4:4] = ["ep", "en"]
            line = " ".join([".subckt", f"{stage}_core", *ports])
        elif words and words[0].lower() == ".ends":
            line = f".ends {stage}_core"
        elif words and words[0].upper() in EMBEDDING_DEVICES:
            continue
        lines.append(line)
    return "\n".join(lines)


def core_deck(stage, corner, sweep):
    """Six-port .sp run of the core at its bias, with ideal bias tees on the bench."""
    vdd = corner["vdd"]
    return "\n".join([
        f"* {stage} core six-port",
        kit.header(corner),
        core_text(stage),
        f"Vdd vdd 0 dc {vdd}",
        f"Vbias bias_b 0 dc {vdd - BASE_FEED_DROP}",
        "Iref vdd ib dc 50u",
        "Lbp bias_b bp 1",
        "Lbn bias_b bn 1",
        "Lcp vdd cp 1",
        "Lcn vdd cn 1",
        *[f"Cport{index + 1} port{index + 1} {node} 1" for index, node in enumerate(PORTS)],
        *[f"Vport{index + 1} port{index + 1} 0 dc 0 ac 1 portnum {index + 1} z0 50"
          for index in range(len(PORTS))],
        f"X1 bp bn cp cn ep en ib isense vdd 0 {stage}_core",
        # the sense node only meets two resistors here, which ngspice reports as singular
        "Rsense isense 0 1g",
        ".control",
        "set num_threads=1",
        f"sp {sweep}",
        "write core.raw " + " ".join(f"y_{i}_{j}" for i in range(1, 7) for j in range(1, 7)),
        ".endc",
        ".end",
    ]) + "\n"


def capacitor_admittance(capacitance, omega):
    return 1 / (MIM_SERIES_OHM + 1 / (1j * omega * capacitance))


def embed(y6, omega, cn, ce, feedback=0.0):
    """Four-port Y (bp, bn, cp, cn) of the core with Cn, Ce and an extra base-collector capacitance.

    The extra capacitance (negative to take some away) stands in for a change of
    the pair's own Cbc, equal on both halves.
    """
    y = np.array(y6, dtype=complex, copy=True)
    omega = np.asarray(omega, dtype=float)

    def stamp(a, b, admittance):
        y[..., a, a] += admittance
        y[..., b, b] += admittance
        y[..., a, b] -= admittance
        y[..., b, a] -= admittance

    if cn > 0:
        stamp(0, 3, capacitor_admittance(cn, omega))
        stamp(1, 2, capacitor_admittance(cn, omega))
    if np.any(feedback):
        stamp(0, 2, 1j * omega * feedback)
        stamp(1, 3, 1j * omega * feedback)
    if np.isfinite(ce):
        stamp(4, 5, capacitor_admittance(ce, omega))
    else:
        stamp(4, 5, 1e6)

    outer, inner = slice(0, 4), slice(4, 6)
    yaa = y[..., outer, outer]
    yab = y[..., outer, inner]
    yba = y[..., inner, outer]
    ybb = y[..., inner, inner]
    return yaa - yab @ np.linalg.solve(ybb, yba)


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
