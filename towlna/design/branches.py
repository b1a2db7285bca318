"""Extracted stages with the series inductance of each cap_cmim branch, for signoff/towlna_crossed.toml."""

import argparse
import json
import math
import sys
from collections import defaultdict
from pathlib import Path
from typing import NamedTuple

from towlna.design import kit

STAGES = ("lna_stage1", "lna_stage2")
KINDS = ("cn", "ce")
EXTRACTED = kit.ROOT / "build" / "extracted"
ESTIMATES = kit.ROOT / "build" / "gds"
OUT = kit.ROOT / "build" / "branches"
FACTOR = 2.0
MODEL = "cap_cmim"


class BranchError(RuntimeError):
    pass


class Branch(NamedTuple):
    name: str
    kind: str
    nets: frozenset
    inductance_ph: float


class Capacitor(NamedTuple):
    line: int
    name: str
    nodes: tuple
    rest: tuple


def estimates_path(cell, folder=ESTIMATES):
    return Path(folder) / f"{cell}.branches.json"


def extracted_path(cell, folder=EXTRACTED):
    return Path(folder) / f"{cell}.spice"


# estimate file

def read_branches(path, cell):
    path = Path(path)
    try:
        table = json.loads(path.read_text())
    except FileNotFoundError:
        raise BranchError(f"{path}: missing, no branch estimates") from None
    except (ValueError, UnicodeDecodeError) as error:
        raise BranchError(f"{path}: not JSON ({error})") from None
    if not isinstance(table, dict) or table.get("cell") != cell:
        raise BranchError(f"{path}: not the branch estimates of {cell}")
    entries = table.get("branches")
    if not isinstance(entries, list) or not entries:
        raise BranchError(f"{path}: no branches")

    branches = []
    for index, entry in enumerate(entries):
        if not isinstance(entry, dict):
            raise BranchError(f"{path}: branch {index} is not a table")
        name = entry.get("name")
        where = f"{path}: branch {name if isinstance(name, str) else index}"
        if not isinstance(name, str) or not name:
            raise BranchError(f"{where} has no name")
        if entry.get("kind") not in KINDS:
            raise BranchError(f"{where}: kind {entry.get('kind')!r} is neither cn nor ce")
        nets = entry.get("nets")
        if (not isinstance(nets, list) or len(nets) != 2 or not all(isinstance(net, str) and net for net in nets)
                or nets[0].lower() == nets[1].lower()):
            raise BranchError(f"{where}: nets {nets!r} are not two different nets")
        inductance = entry.get("inductance_ph")
        if isinstance(inductance, bool) or not isinstance(inductance, (int, float)):
            raise BranchError(f"{where}: inductance_ph {inductance!r} is not a number")
        # A drawn branch always has some metal, so zero means the estimate is broken.
        if not math.isfinite(inductance) or inductance <= 0:
            raise BranchError(f"{where}: inductance_ph {inductance} is not above zero")
        branches.append(Branch(name, entry["kind"], frozenset(net.lower() for net in nets), float(inductance)))

    names = [branch.name for branch in branches]
    if len(set(names)) != len(names):
        raise BranchError(f"{path}: a branch name repeats")
    return branches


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
    """Lines of the netlist, its capacitors and every name that is used in it, lower-cased."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BranchError(f"{path}: missing, no extracted netlist") from None
    lines = text.splitlines()

    subckts, ends, capacitors, taken = [], 0, [], set()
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

        if MODEL not in (word.lower() for word in words):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        if not head.startswith("x") or len(plain) != 3 or plain[-1].lower() != MODEL or len(group) != 1:
            raise BranchError(f"{path}:{group[0] + 1}: cannot read this {MODEL} line")
        if plain[0].lower() == plain[1].lower():
            raise BranchError(f"{path}:{group[0] + 1}: {words[0]} has both plates on {plain[0]}")
        capacitors.append(Capacitor(group[0], words[0], (plain[0], plain[1]), tuple(words[3:])))

    if len(subckts) != 1 or ends != 1 or not subckts[0] or subckts[0][0] != cell:
        raise BranchError(f"{path}: expected the one subcircuit {cell}")
    if not capacitors:
        raise BranchError(f"{path}: no {MODEL}")
    return lines, capacitors, taken


def unique(name, taken):
    while name.lower() in taken:
        name += "_"
    taken.add(name.lower())
    return name


# mapping

def inductances(capacitors, branches, factor=FACTOR, fixed=None):
    """Series inductance (pH) of every capacitor, by instance name.

    The extraction does not say which drawn part is which instance where several join the
    same two nets, so each instance takes the largest estimate among the branches on its net
    pair, and the counts on each pair must agree. fixed maps kind to a value that replaces
    every estimate of that kind.
    """
    on_pair = defaultdict(list)
    for branch in branches:
        on_pair[branch.nets].append(branch)
    capacitors_on_pair = defaultdict(list)
    for capacitor in capacitors:
        capacitors_on_pair[frozenset(node.lower() for node in capacitor.nodes)].append(capacitor)

    for capacitor in capacitors:
        if not on_pair.get(frozenset(node.lower() for node in capacitor.nodes)):
            raise BranchError(f"{capacitor.name} ({' '.join(capacitor.nodes)}) has no branch")
    for pair, found in on_pair.items():
        named = ", ".join(branch.name for branch in found)
        if len(capacitors_on_pair[pair]) != len(found):
            raise BranchError(f"{len(found)} branches ({named}) but {len(capacitors_on_pair[pair])} "
                              f"capacitors on {' '.join(sorted(pair))}")
        if len({branch.kind for branch in found}) != 1:
            raise BranchError(f"branches {named} on {' '.join(sorted(pair))} differ in kind")

    result = {}
    for pair, found in capacitors_on_pair.items():
        kind = on_pair[pair][0].kind
        if fixed is not None:
            value = fixed[kind]
        else:
            value = factor * max(branch.inductance_ph for branch in on_pair[pair])
        for capacitor in found:
            result[capacitor.name] = value
    return result


def branch_netlist(cell, extracted, estimates, factor=FACTOR, fixed=None):
    """Text of the extracted netlist with an inductor in series with each capacitor."""
    lines, capacitors, taken = read_netlist(extracted, cell)
    values = inductances(capacitors, read_branches(estimates, cell), factor, fixed)

    if fixed is None:
        rule = f"{factor:g} times the branch estimate of {Path(estimates).name}"
    else:
        rule = f"fixed, {fixed['cn']:g} pH on each Cn and {fixed['ce']:g} pH on each Ce part"
    header = [
        f"* {cell}: extraction with each {MODEL} branch's series inductance, {rule}",
        "* Every capacitor takes the largest estimate on its net pair, because the extraction",
        "* does not tell which drawn part is which instance where several join the same nets.",
    ]

    replaced = {}
    for capacitor in capacitors:
        inner = unique(f"{capacitor.name}_l", taken)
        inductor = unique(f"L{capacitor.name}", taken)
        top, bottom = capacitor.nodes
        replaced[capacitor.line] = [
            f"{inductor} {top} {inner} {values[capacitor.name]:g}p",
            " ".join([capacitor.name, inner, bottom, *capacitor.rest]),
        ]

    output = header
    for index, line in enumerate(lines):
        output.extend(replaced.get(index, [line]))
    return "\n".join(output) + "\n", values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m towlna.design.branches")
    parser.add_argument("cells", nargs="*", default=list(STAGES))
    choice = parser.add_mutually_exclusive_group()
    choice.add_argument("--factor", type=float, default=FACTOR, help="times each branch estimate")
    choice.add_argument("--fixed", type=float, nargs=2, metavar=("CN_PH", "CE_PH"),
                        help="one inductance on every Cn and one on every Ce part, in place of the estimates")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED)
    parser.add_argument("--estimates", type=Path, default=ESTIMATES)
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)
    if not math.isfinite(args.factor) or args.factor <= 0:
        parser.error("--factor must be above zero")
    fixed = None
    if args.fixed:
        if not all(math.isfinite(value) and value > 0 for value in args.fixed):
            parser.error("--fixed values must be above zero")
        fixed = dict(zip(KINDS, args.fixed))

    written = {}
    try:
        for cell in args.cells:
            written[cell] = branch_netlist(cell, extracted_path(cell, args.extracted),
                                           estimates_path(cell, args.estimates), args.factor, fixed)
    except BranchError as error:
        sys.exit(f"branches: {error}")

    # written only once every cell has been read, so a failure leaves no half set
    args.out.mkdir(parents=True, exist_ok=True)
    for cell, (text, values) in written.items():
        target = args.out / f"{cell}.spice"
        target.write_text(text)
        listed = ", ".join(f"{name} {value:g} pH" for name, value in values.items())
        print(f"wrote {target}: {listed}")


if __name__ == "__main__":
    main()
