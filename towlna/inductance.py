"""Partial self-inductance of straight bars, and the metal stack of the kit's ITF file."""

import math
import os
import re
from pathlib import Path

MU0_OVER_2PI_PH_PER_UM = 0.2

ITF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"


def bar_inductance(length, width, thickness):
    """Partial self-inductance (pH) of a straight rectangular bar, sizes in um.

    Grover's formula as Ruehli gives it for a bar of length l and cross-section w by t:
    L = (mu0 l / 2 pi) [ln(2 l / (w + t)) + 1/2 + 0.2235 (w + t) / l].
    """
    if not all(math.isfinite(size) and size > 0 for size in (length, width, thickness)):
        raise ValueError(f"bar needs positive sizes, got l={length} w={width} t={thickness}")
    section = width + thickness
    return MU0_OVER_2PI_PH_PER_UM * length * (
        math.log(2 * length / section) + 0.5 + 0.2235 * section / length)


def read_stack(path=ITF):
    """Bottom height and thickness (um) of every conductor in an ITF file, by layer name.

    ITF lists the layers from the top down. Heights add up over the dielectrics only, and
    each conductor sits at the bottom of the dielectric listed just above it.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no ITF file at {path}")

    layers = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0] not in ("DIELECTRIC", "CONDUCTOR"):
            continue
        thickness = re.search(r"\bTHICKNESS\s*=\s*([0-9.eE+-]+)", line)
        if len(words) < 2 or not thickness:
            raise ValueError(f"{path}:{number}: cannot read a thickness from '{line.strip()}'")
        value = float(thickness.group(1))
        if not value > 0:
            raise ValueError(f"{path}:{number}: thickness {value} of {words[1]} is not positive")
        layers.append((words[0], words[1], value))
    if not any(kind == "CONDUCTOR" for kind, _, _ in layers):
        raise ValueError(f"{path}: no CONDUCTOR layers")

    stack, height = {}, 0.0
    for kind, name, thickness in reversed(layers):
        if kind == "DIELECTRIC":
            height += thickness
        else:
            stack[name] = (height, thickness)
    return stack


def conductor(stack, layer):
    if layer not in stack:
        raise KeyError(f"layer {layer} is not in the ITF stack ({', '.join(sorted(stack))})")
    return stack[layer]


def stack_height(stack, low, high):
    """Height (um) of a via stack from the middle of its lowest metal to the middle of its highest."""
    bottom, top = conductor(stack, low), conductor(stack, high)
    height = (top[0] + top[1] / 2) - (bottom[0] + bottom[1] / 2)
    if not height > 0:
        raise ValueError(f"{high} does not lie above {low}")
    return height


def parallel_mutual(length, distance):
    """Mutual inductance (pH) of two parallel bars of equal length at a centre distance, in um.

    Grover's formula for two filaments side by side:
    M = (mu0 l / 2 pi) [ln(l/d + sqrt(1 + (l/d)^2)) - sqrt(1 + (d/l)^2) + d/l].
    """
    if not all(math.isfinite(size) and size > 0 for size in (length, distance)):
        raise ValueError(f"parallel bars need positive sizes, got l={length} d={distance}")
    ratio = length / distance
    return MU0_OVER_2PI_PH_PER_UM * length * (
        math.log(ratio + math.sqrt(1 + ratio**2)) - math.sqrt(1 + 1 / ratio**2) + 1 / ratio)


def overlap_mutual(first, second, distance):
    """Mutual inductance (pH) of two parallel runs, each a (start, end) span along their common
    direction in um, taken as that of two bars over their overlap; zero where they do not overlap."""
    for span in (first, second):
        if len(span) != 2 or not all(math.isfinite(end) for end in span) or span[0] == span[1]:
            raise ValueError(f"run span {span} is not two different finite ends")
    low = max(min(first), min(second))
    high = min(max(first), max(second))
    if high <= low:
        return 0.0
    return parallel_mutual(high - low, distance)
