"""Gain-plane embedding of both stages: U/A loci, the back-off of Cn and Ce, and stability in place.

We run each pair core (the stage without Cn and Ce, emitters brought out) as a
six-port and each matching network as a four-port, at the locked corners and at the
two crossed ones, and sum them into the chain's nodal Y. The core comes from the
extracted netlist when build/extracted holds one (--schematic to skip it), so the
drawn parasitics are in it. Cn, Ce, the series inductance of their drawn branches and
a change of the pair's own Cbc are then added in Python, so a scan costs no further
simulation. The chain of the drawn cells is run once at tt to check the sum.
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import numpy as np

from towlna.design import branches, embedding, kit
from towlna.gain import gain_bound, gmax, mason_u, mu_min, rollett_k, u_over_a
from towlna.network import mixed_mode, y_to_s
from towlna.spice import port_matrix, read_raw

OUT = kit.ROOT / "build" / "gainplane"
PLOT = kit.ROOT / "doc" / "plots" / "gainplane.png"
BRANCHES = kit.ROOT / "build" / "gds"
BUDGET = kit.ROOT / "design" / "branch_budget.toml"
STAGES = ("lna_stage1", "lna_stage2")
F_DESIGN = 122.5e9
BAND = (121.5e9, 123.5e9)

# Cbc of the pair moved by the kit's HBT area spread at the locked corners. The crossings
# already sit at the corner's Cbc, so the fixed-seed samples of the crossed sign-off cover
# the area spread there, and only the drawn cross coupling is moved, by its extraction error.
CBC_SHIFT = 0.15
COUPLING_ERROR = 0.2
SHIFTS = (-1, 0, 1)

# Series inductance of each Cn and Ce branch, as multiples of the estimate that make layout
# takes from the drawn metal and via stacks. The rule must hold from none to twice the
# estimate; the budget search goes further to find how much a branch may grow.
COVER = 2.0
FACTORS = (0.0, 0.5, 1.0, 1.5, COVER)
SCAN_FACTORS = (0.0, 1.0, COVER)
BUDGET_FACTORS = (2.5, 3.0, 3.5, 4.0, 5.0, 6.0)
MIN_MIM_SIDE = 1.14
SHOWN = 8

# Least Sdd21 at slow_hot that a pick may leave on the assembled chain: the specification's 10 dB
# and 1 dB for what a new drawing of the capacitors and the mismatch will take.
GAIN_FLOOR_DB = 11.0
TIE_DB = 0.3
STAGE_MARGIN = 1.05
AMPLIFIER_MARGIN = 1.02
SWEEP = "lin 599 1e9 300e9"

# nodes of the assembled chain: pads, then each stage's bases and collectors, then the emitters
NODES = ("inp", "inn", "outp", "outn", "b1p", "b1n", "c1p", "c1n",
         "b2p", "b2n", "c2p", "c2n", "e1p", "e1n", "e2p", "e2n")
STAGE_NODES = {"lna_stage1": (4, 5, 6, 7, 12, 13), "lna_stage2": (8, 9, 10, 11, 14, 15)}
MATCH_NODES = {"match_in": (0, 1, 4, 5), "match_inter": (6, 7, 8, 9), "match_out": (10, 11, 2, 3)}
PAD_PORTS = (0, 1, 2, 3)
DETECTOR_F = 5e-15

PRIMARY = ("tt", "slow_hot", "fast_cold", "slow_cold")
CROSSED = ("fast_cold_cap_wcs", "slow_hot_cap_bcs")
BRANCH_NETS = {frozenset(("bp", "cn")): "cnp", frozenset(("bn", "cp")): "cnn", frozenset(("ep", "en")): "ce"}


def cases():
    """The locked corners and the two crossed ones, where MIM and HBT move apart."""
    corners = kit.corners()
    result = {name: corners[name] for name in ("tt", "slow_hot", "fast_cold", "slow_cold")}
    result["fast_cold_cap_wcs"] = kit.crossed(corners["fast_cold"], "wcs", "bcs")
    result["slow_hot_cap_bcs"] = kit.crossed(corners["slow_hot"], "bcs", "wcs")
    return result


# decks

def match_deck(cell, corner):
    """Four-port .sp run of a matching network; its taps are biased from the bench supply."""
    return "\n".join([
        f"* {cell} four-port",
        kit.header(corner),
        (kit.ROOT / "circuits" / f"{cell}.spice").read_text(),
        f"Vdd vdd 0 dc {corner['vdd']}",
        *[f"Vport{index} port{index} 0 dc 0 ac 1 portnum {index} z0 50" for index in range(1, 5)],
        *[f"Cport{index} port{index} n{index} 1" for index in range(1, 5)],
        "* DC paths for the pad nodes, which have none of their own",
        *[f"Rdc{index} n{index} 0 1G" for index in range(1, 5)],
        f"X1 n1 n2 n3 n4 vdd 0 {cell}",
        ".control",
        "set num_threads=1",
        f"sp {SWEEP}",
        "write match.raw " + " ".join(f"y_{i}_{j}" for i in range(1, 5) for j in range(1, 5)),
        ".endc",
        ".end",
    ]) + "\n"


def core_source():
    """True where both stages have an extracted netlist; a mix of the two is refused."""
    if "--schematic" in sys.argv[1:]:
        return False
    present = [embedding.extracted_path(stage).exists() for stage in STAGES]
    if any(present) and not all(present):
        raise RuntimeError("only one stage is extracted; run signoff extract on both")
    return all(present)


def simulate(all_cases, extracted):
    """Y of each pair core and each matching network at every case.

    ngspice slows down steeply with the port count (sixteen ports took minutes a
    point), so the chain is assembled from these blocks by nodal sums instead.
    """
    jobs = []
    for name, corner in all_cases.items():
        for stage in STAGES:
            jobs.append((OUT / f"core_{stage}_{name}", embedding.core_deck(stage, corner, SWEEP, extracted),
                         ["core.raw"]))
        for cell in MATCH_NODES:
            jobs.append((OUT / f"{cell}_{name}", match_deck(cell, corner), ["match.raw"]))
    kit.run_decks(jobs)

    cores, chains = {}, {}
    for name in all_cases:
        for stage in STAGES:
            plot = read_raw(OUT / f"core_{stage}_{name}" / "core.raw")[0]
            cores[stage, name] = (plot.get("frequency").real, port_matrix(plot, "y"))
        frequency = cores[STAGES[0], name][0]
        omega = 2 * np.pi * frequency
        y16 = np.zeros((len(frequency), len(NODES), len(NODES)), dtype=complex)
        for stage in STAGES:
            nodes = np.array(STAGE_NODES[stage])
            y16[:, nodes[:, None], nodes[None, :]] += cores[stage, name][1]
        for cell, nodes in MATCH_NODES.items():
            plot = read_raw(OUT / f"{cell}_{name}" / "match.raw")[0]
            if not np.allclose(plot.get("frequency").real, frequency):
                raise RuntimeError(f"{cell} at {name} was swept on other frequencies")
            nodes = np.array(nodes)
            y16[:, nodes[:, None], nodes[None, :]] += port_matrix(plot, "y")
        for pad in (2, 3):
            y16[:, pad, pad] += 1j * omega * DETECTOR_F
        chains[name] = (frequency, y16)
    return cores, chains


def verify(all_cases, chained, design, extracted):
    """Whole chain at tt, each stage as its core with the drawn Cn and Ce, against the assembled one."""
    corner = all_cases["tt"]
    cells = ["match_in", "lna_stage1", "match_inter", "lna_stage2", "match_out"]

    def netlist(cell):
        if cell in STAGES:
            return embedding.rebuilt_stage(cell, extracted)
        return (kit.ROOT / "circuits" / f"{cell}.spice").read_text()

    deck = "\n".join([
        "* whole chain of the drawn cells, four ports",
        kit.header(corner),
        *[netlist(cell) for cell in cells],
        f"Vdd vdd 0 dc {corner['vdd']}",
        f"Iref1 vdd ib1 dc {embedding.STAGE_IB['lna_stage1']:g}",
        f"Iref2 vdd ib2 dc {embedding.STAGE_IB['lna_stage2']:g}",
        "XIN inp inn b1p b1n vdd 0 match_in",
        "XS1 b1p b1n c1p c1n ib1 sense1 vdd 0 lna_stage1",
        "XMID c1p c1n b2p b2n vdd 0 match_inter",
        "XS2 b2p b2n c2p c2n ib2 sense2 vdd 0 lna_stage2",
        "XOUT c2p c2n outp outn vdd 0 match_out",
        f"CDP outp 0 {DETECTOR_F}",
        f"CDN outn 0 {DETECTOR_F}",
        *[f"Vport{index} {node} 0 dc 0 ac 1 portnum {index} z0 50"
          for index, node in enumerate(("inp", "inn", "outp", "outn"), start=1)],
        # the middle plates of the Cn stacks have no DC path of their own
        ".option rshunt=1e12",
        ".control",
        "set num_threads=1",
        f"sp lin 3 {BAND[0]:g} {BAND[1]:g}",
        "write chain.raw " + " ".join(f"s_{i}_{j}" for i in range(1, 5) for j in range(1, 5)),
        ".endc",
        ".end",
    ]) + "\n"
    kit.run_deck(OUT / "chain_tt", deck, ["chain.raw"])
    plot = read_raw(OUT / "chain_tt" / "chain.raw")[0]
    drawn = 20 * np.log10(np.abs(mixed_mode(port_matrix(plot, "s"))["dd"][1, 1, 0]))
    assembled = chained.figures("tt", design)["gain"]
    print(f"check: Sdd21 at tt of the drawn cells {drawn:.2f} dB, assembled from blocks {assembled:.2f} dB")
    if abs(drawn - assembled) > 0.2:
        raise RuntimeError("the assembled chain does not reproduce the drawn cells")


# branches and drawn coupling

def branch_estimates():
    """Series inductance estimate (H) of every drawn Cn and Ce part, from make layout.

    Keyed by stage and by branch: cnp (bp to cn), cnn (bn to cp) and ce, one value a part.
    """
    result = {}
    for stage in STAGES:
        kinds = {kind: [] for kind in BRANCH_NETS.values()}
        for branch in branches.read_branches(branches.estimates_path(stage, BRANCHES), stage):
            kind = BRANCH_NETS.get(branch.nets)
            if kind is None or branch.kind != kind[:2]:
                raise RuntimeError(f"{stage}: branch {branch.name} joins {sorted(branch.nets)}")
            kinds[kind].append(branch.inductance_ph * 1e-12)
        counts = part_counts(stage)
        found = {kind: len(values) for kind, values in kinds.items()}
        if found != counts:
            raise RuntimeError(f"{stage}: the drawing has {found} parts and the schematic {counts}")
        result[stage] = kinds
    return result


def part_counts(stage):
    cn_parts, ce_parts = embedding.neutralization_parts(stage), embedding.emitter_parts(stage)
    return {"cnp": cn_parts, "cnn": cn_parts, "ce": ce_parts}


def scaled(estimates, factor):
    return {stage: {kind: [factor * value for value in values] for kind, values in kinds.items()}
            for stage, kinds in estimates.items()}


def drawn_coupling(stage):
    """Extracted coupling from each base to the opposite collector, mean of the two halves."""
    total = 0.0
    for line in embedding.extracted_path(stage).read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].upper().startswith("C") and set(words[1:3]) in ({"bp", "cn"}, {"bn", "cp"}):
            total += float(words[3])
    if total <= 0:
        raise RuntimeError(f"{stage}: no base-to-opposite-collector coupling in the extracted netlist")
    return total / 2


def cbc_change(name, cbc, coupling, shift):
    """Capacitance (F) added from each base to its own collector for a shift of -1, 0 or +1."""
    if name in CROSSED:
        return {stage: shift * COUPLING_ERROR * coupling[stage] for stage in STAGES}
    return {stage: shift * CBC_SHIFT * cbc[stage] for stage in STAGES}


# embedding of the chain

stamp = embedding.stamp


def parallel_parts(capacitance, omega, inductances):
    return sum(embedding.capacitor_admittance(capacitance, omega, inductance) for inductance in inductances)


def embedded_chain(chain, omega, design, cap_section, change, inductance):
    """Twelve-port Y of the chain with Cn and Ce of both stages, and Cbc moved.

    design maps each stage to its (Cn part side, Ce part side) in um, change to the capacitance
    added from each base to its own collector, and inductance to the series inductance of
    every part of each branch (cnp, cnn, ce).
    """
    _, y16 = chain
    y = np.array(y16, dtype=complex, copy=True)
    for stage in STAGES:
        bp, bn, cp, cn, ep, en = STAGE_NODES[stage]
        cn_side, ce_side = design[stage]
        parts = inductance[stage]
        neutral = embedding.part_capacitance(stage, cn_side, cap_section)
        stamp(y, bp, cn, parallel_parts(neutral, omega, parts["cnp"]))
        stamp(y, bn, cp, parallel_parts(neutral, omega, parts["cnn"]))
        ratios = embedding.emitter_ratios(stage)
        stamp(y, ep, en, sum(embedding.capacitor_admittance(kit.mim_capacitance(ce_side * ratio, cap_section), omega,
                                                             inductance)
                             for ratio, inductance in zip(ratios, parts["ce"], strict=True)))
        if change[stage]:
            stamp(y, bp, cp, 1j * omega * change[stage])
            stamp(y, bn, cn, 1j * omega * change[stage])
    outer, inner = slice(0, 12), slice(12, 16)
    return y[..., outer, outer] - y[..., outer, inner] @ np.linalg.solve(y[..., inner, inner], y[..., inner, outer])


def open_ports(y, keep, terminated=()):
    """Y at some ports with the others open, after 50 ohm is put on the terminated ones."""
    loaded = np.array(y, dtype=complex, copy=True)
    for port in terminated:
        loaded[..., port, port] += 1 / 50.0
    z = np.linalg.inv(loaded)
    keep = np.array(keep)
    return np.linalg.inv(z[..., keep[:, None], keep[None, :]])


def networks(y12):
    """Four-port S of the amplifier and of each stage in place, as the stability testbench taps them."""
    return {
        "amp": y_to_s(open_ports(y12, (0, 1, 2, 3))),
        "stage1": y_to_s(open_ports(y12, (4, 5, 6, 7), PAD_PORTS)),
        "stage2": y_to_s(open_ports(y12, (8, 9, 10, 11), PAD_PORTS)),
    }


def chain_figures(chain, corner, design, change, inductance):
    """Gain, match and stability figures of the assembled chain.

    Each mu is kept twice: its least from 1 to 300 GHz, and its least where the
    amplifier has differential gain. The first sits close to 1 at the low end, where
    the coupling capacitors leave every port nearly open and lossless, so a
    margin above 1 can only be asked where the chain is active.
    """
    frequency = chain[0]
    omega = 2 * np.pi * frequency
    return twelve_port_figures(frequency, embedded_chain(chain, omega, design, corner["cap"], change, inductance))


def twelve_port_figures(frequency, y12):
    """chain_figures of a chain already reduced to its pads and the stage ports."""
    s4 = networks(y12)
    amp = mixed_mode(s4["amp"])["dd"]
    active = np.abs(amp[:, 1, 0]) > 1
    design = int(np.argmin(np.abs(frequency - F_DESIGN)))
    band = (frequency >= BAND[0]) & (frequency <= BAND[1])
    result = {
        "gain": 20 * np.log10(np.abs(amp[design, 1, 0])),
        "s11": np.max(20 * np.log10(np.abs(amp[band, 0, 0]))),
    }
    for network, s in s4.items():
        modes = mixed_mode(s)
        for mode in ("dd", "cc"):
            mu = mu_min(modes[mode])
            at = int(np.argmin(mu))
            inside = int(np.argmin(np.where(active, mu, np.inf)))
            result[network, mode] = (mu[at], frequency[at], mu[inside], frequency[inside])
    return result


class Chains:
    """The assembled chains with what every embedding of them needs."""

    def __init__(self, chains, all_cases, cbc, coupling, estimates):
        self.chains, self.cases, self.cbc = chains, all_cases, cbc
        self.coupling, self.estimates = coupling, estimates

    def figures(self, name, design, shift=0, factor=0.0):
        change = cbc_change(name, self.cbc[name], self.coupling, shift)
        return chain_figures(self.chains[name], self.cases[name], design, change,
                             scaled(self.estimates, factor))

    def sweep(self, design, names, factors=FACTORS):
        """Figures at each case, Cbc shift and multiple of the inductance estimates."""
        return {(name, shift, factor): self.figures(name, design, shift, factor)
                for name in names for shift in SHIFTS for factor in factors}


# every device on its own node

DEVICE_PORTS = ("bp", "bn", "cp", "cn")


def device_stage_deck(stage, corner, factor):
    """Four-port .sp run of a drawn stage as make branches builds it, Cn and Ce included, with
    every device joined to its parts and ports through factor times the drawn pieces."""
    text, _ = branches.branch_netlist(stage, branches.extracted_path(stage), branches.estimates_path(stage, BRANCHES),
                                      branches.ext_path(stage), factor)
    return embedding.port_deck(f"{stage} with every device on its own node, four-port", stage, corner, SWEEP, text,
                               f"X1 bp bn cp cn ib isense vdd 0 {stage}", DEVICE_PORTS, "stage.raw")


class DeviceChains:
    """The chain with each drawn stage as its four-port on the device model, at each multiple of
    the drawn pieces' inductance, and the pair's Cbc moved at the stage ports."""

    def __init__(self, chains, cores, all_cases, cbc, coupling, factors):
        self.cases, self.cbc, self.coupling, self.factors = all_cases, cbc, coupling, factors
        self.frequency, self.matches, self.stages = {}, {}, {}
        for name in all_cases:
            frequency, y16 = chains[name]
            matches = np.array(y16, dtype=complex, copy=True)
            for stage in STAGES:
                nodes = np.array(STAGE_NODES[stage])
                matches[:, nodes[:, None], nodes[None, :]] -= cores[stage, name][1]
            self.frequency[name], self.matches[name] = frequency, matches[:, :12, :12]

        jobs, keys = [], []
        for name, corner in all_cases.items():
            for stage in STAGES:
                for factor in factors:
                    folder = OUT / f"device_{stage}_{name}_x{factor:g}"
                    jobs.append((folder, device_stage_deck(stage, corner, factor), ["stage.raw"]))
                    keys.append((stage, name, factor, folder))
        kit.run_decks(jobs)
        for stage, name, factor, folder in keys:
            plot = read_raw(folder / "stage.raw")[0]
            if not np.allclose(plot.get("frequency").real, self.frequency[name]):
                raise RuntimeError(f"{stage} at {name} was swept on other frequencies")
            self.stages[stage, name, factor] = port_matrix(plot, "y")

    def figures(self, name, shift=0, factor=0.0):
        frequency = self.frequency[name]
        omega = 2 * np.pi * frequency
        y = np.array(self.matches[name], dtype=complex, copy=True)
        change = cbc_change(name, self.cbc[name], self.coupling, shift)
        for stage in STAGES:
            nodes = np.array(STAGE_NODES[stage][:4])
            y[:, nodes[:, None], nodes[None, :]] += self.stages[stage, name, factor]
            if change[stage]:
                bp, bn, cp, cn = nodes
                stamp(y, bp, cp, 1j * omega * change[stage])
                stamp(y, bn, cn, 1j * omega * change[stage])
        return twelve_port_figures(frequency, y)

    def sweep(self, names, factors):
        return {(name, shift, factor): self.figures(name, shift, factor)
                for name in names for shift in SHIFTS for factor in factors}


def margins(figures, names, networks_kept=("amp", "stage1", "stage2")):
    """Least mu over 1 to 300 GHz and least mu where the chain has gain, with where each occurs."""
    overall, active = (np.inf, ""), (np.inf, "")
    for (name, shift, factor), values in figures.items():
        if name not in names:
            continue
        for key, value in values.items():
            if not isinstance(key, tuple) or key[0] not in networks_kept:
                continue
            where = f"{key[0]} {key[1]} {name} {shift_text(name, shift)} L x{factor:g}"
            if value[0] < overall[0]:
                overall = (value[0], f"{where} at {value[1] / 1e9:.1f} GHz")
            if value[2] < active[0]:
                active = (value[2], f"{where} at {value[3] / 1e9:.1f} GHz")
    return overall, active


def shift_text(name, shift):
    if name in CROSSED:
        return f"coupling {shift * COUPLING_ERROR:+.0%}"
    return f"Cbc {shift * CBC_SHIFT:+.0%}"


# bare pair on the gain plane

def emitter_capacitance(stage, side, cap_section="typ"):
    return sum(kit.mim_capacitance(side * ratio, cap_section) for ratio in embedding.emitter_ratios(stage))


def neutralization_capacitance(stage, side, cap_section="typ"):
    """Cn of one half, all its parts together."""
    return part_counts(stage)["cnp"] * embedding.part_capacitance(stage, side, cap_section)


def pair_modes(core, stage, side_n, side_e, cap_section, shift=0.0, cn=None, ce=None):
    frequency, y6 = core
    omega = 2 * np.pi * frequency
    cbc = embedding.pair_cbc(y6, omega)[design_index(frequency)]
    cn = neutralization_capacitance(stage, side_n, cap_section) if cn is None else cn
    neutral = embedding.capacitor_two_port(cn, omega)
    ce = emitter_capacitance(stage, side_e, cap_section) if ce is None else ce
    y4 = embedding.embed(y6, omega, neutral, embedding.capacitor_admittance(ce, omega), shift * cbc)
    return frequency, embedding.modes(y4)


def design_index(frequency):
    return int(np.argmin(np.abs(frequency - F_DESIGN)))


def optimum_load_q(sdd):
    """Loaded Q (|B|/G) of the load that conjugately matches the output, where K > 1."""
    s11, s12, s21, s22 = sdd[0, 0], sdd[0, 1], sdd[1, 0], sdd[1, 1]
    delta = s11 * s22 - s12 * s21
    b2 = 1 + abs(s22) ** 2 - abs(s11) ** 2 - abs(delta) ** 2
    c2 = s22 - delta * np.conj(s11)
    if b2 ** 2 < 4 * abs(c2) ** 2:
        return np.nan
    gamma = (b2 - np.sqrt(b2 ** 2 - 4 * abs(c2) ** 2)) / (2 * c2)
    admittance = (1 - gamma) / (1 + gamma) / 100.0
    return abs(admittance.imag) / admittance.real


def report_pairs(cores, all_cases, design):
    print("Bare pair at 122.5 GHz, differential mode (Gmax is MAG where K > 1, else MSG; mu is the least")
    print("from 121.5 to 123.5 GHz; Q load is that of the conjugate load at the collectors)")
    print(f"{'stage':<11}{'case':<19}{'Cbc fF':>7}{'Cn fF':>7}{'Ce fF':>7}{'U dB':>7}{'bound':>7}"
          f"{'Gmax':>7}{'K':>6}{'mu':>6}{'mu-15%':>8}{'mu+15%':>8}{'Q load':>8}")
    for stage in STAGES:
        side_n, side_e = design[stage]
        for name, corner in all_cases.items():
            frequency, y6 = cores[stage, name]
            omega = 2 * np.pi * frequency
            index = design_index(frequency)
            cbc = embedding.pair_cbc(y6, omega)[index]
            cn = neutralization_capacitance(stage, side_n, corner["cap"])
            _, modes = pair_modes(cores[stage, name], stage, side_n, side_e, corner["cap"])
            sdd = modes["sdd"][index]
            u = mason_u(modes["ydd"][index])
            band = (frequency >= BAND[0]) & (frequency <= BAND[1])
            shifted = [mu_min(pair_modes(cores[stage, name], stage, side_n, side_e, corner["cap"], shift)[1]["sdd"][band]).min()
                       for shift in (-0.15, 0.15)]
            print(f"{stage:<11}{name:<19}{cbc * 1e15:7.2f}{cn * 1e15:7.2f}"
                  f"{emitter_capacitance(stage, side_e, corner['cap']) * 1e15:7.1f}{10 * np.log10(u):7.2f}"
                  f"{10 * np.log10(gain_bound(u)):7.2f}{10 * np.log10(gmax(sdd)):7.2f}{rollett_k(sdd):6.2f}"
                  f"{mu_min(modes['sdd'][band]).min():6.2f}{shifted[0]:8.2f}{shifted[1]:8.2f}{optimum_load_q(sdd):8.1f}")


# scans on the drawn networks

def rule(figures, names):
    """The back-off rule on a set of sweep figures: mu above 1 from 1 to 300 GHz for the amplifier
    and each stage in place, at least 1.05 for each stage in place and at least 1.02 at the
    amplifier's ports where it has gain, in both modes.

    The amplifier gets the smaller margin because its mu tends to 1 wherever it is nearly
    passive and lossless, which is most of the band outside 100 to 140 GHz.
    """
    overall, _ = margins(figures, names)
    stages, _ = margins(figures, names, networks_kept=("stage1", "stage2"))
    _, amplifier = margins(figures, names, networks_kept=("amp",))
    passed = overall[0] > 1.0 and stages[0] >= STAGE_MARGIN and amplifier[0] >= AMPLIFIER_MARGIN
    return passed, overall, stages, amplifier


def reach(figures, names, factors=FACTORS):
    """The largest multiple of the inductance estimates up to which the rule holds, or None."""
    reached = None
    for limit in factors:
        kept = {key: value for key, value in figures.items() if key[2] <= limit}
        if not rule(kept, names)[0]:
            break
        reached = limit
    return reached


def grade(chained, design, factors=FACTORS):
    """How far a design meets the rule: the largest multiple of the estimates it holds at, on the
    locked corners and on all six cases, with the Cbc shifts."""
    names = tuple(chained.cases)
    figures = chained.sweep(design, names, factors)
    plain = {key: value for key, value in figures.items() if key[2] == 0.0 and key[1] == 0}
    return {
        "locked": reach(figures, PRIMARY, factors),
        "six": reach(figures, names, factors),
        "least": margins(plain, names)[0],
        "rule": rule(figures, names),
    }


def merit(gains, graded):
    """Order of preference: held to twice the estimates on all six cases, then slow_hot gain at the
    floor, then how far it holds on all six cases and on the locked corners, then the gain at the
    worse of slow_hot and its crossing."""
    def level(limit):
        return -1.0 if limit is None else min(limit, COVER)
    return (level(graded["six"]) >= COVER, gains["slow_hot"] >= GAIN_FLOOR_DB, level(graded["six"]),
            level(graded["locked"]), min(gains["slow_hot"], gains["slow_hot_cap_bcs"]))


def scan(chained, design, stage, cn_steps, ce_steps):
    """Grade every pair of Cn and Ce sides of one stage, the other stage as given; pick by merit."""
    rows = []
    for cn_side in cn_steps:
        for ce_side in ce_steps:
            trial = dict(design)
            trial[stage] = (cn_side, ce_side)
            gains = {name: chained.figures(name, trial)["gain"] for name in ("slow_hot", "slow_hot_cap_bcs", "tt")}
            rows.append(((cn_side, ce_side), gains, grade(chained, trial, SCAN_FACTORS)))
    rows.sort(key=lambda row: merit(row[1], row[2]), reverse=True)
    good = [row for row in rows if row[2]["locked"] is not None]
    if not good:
        return rows, None

    # Sides within 0.3 dB of the best that hold as far are as good, because each retune of the
    # networks moves the gain of neighbouring sides by about that much. Keep the drawn sides if
    # they are among them, else take the smallest capacitors, since a large Ce costs area and
    # bottom-plate load on one emitter.
    best = merit(good[0][1], good[0][2])
    ties = [row for row in good if merit(row[1], row[2])[:-1] == best[:-1]
            and merit(row[1], row[2])[-1] >= best[-1] - TIE_DB]
    drawn = [row for row in ties if np.allclose(row[0], design[stage])]
    return rows, (drawn or sorted(ties, key=lambda row: row[0][0] ** 2 + row[0][1] ** 2))[0]


def held(limit):
    return "no" if limit is None else f"to {limit:g} times the estimates"


def budget(reached, estimates):
    """The per-branch budget from the largest multiple of the estimates at which the rule still
    holds on all six cases: half that multiple times each estimate, so each budget is covered twice.

    Where the rule does not hold with twice the estimates, the budget is the drawn estimates
    themselves, so that a longer branch still fails make layout, and the file says it is not proven.
    """
    scale = reached / COVER if reached is not None and reached >= COVER else 1.0
    limits = {}
    for stage, kinds in estimates.items():
        limits[stage] = {"cn_ph": scale * max(kinds["cnp"] + kinds["cnn"]) * 1e12,
                         "ce_ph": scale * max(kinds["ce"]) * 1e12}
    return limits


def write_budget(reached, limits):
    lines = ["# Generated by make gainplane (towlna.design.gainplane); do not edit.",
             "# Largest series inductance estimate (pH) that make layout accepts for a Cn or Ce branch."]
    if reached is not None and reached >= COVER:
        lines += [f"# The back-off rule holds on all six process cases with every branch at up to {reached:g} times",
                  "# its estimate, so each branch may grow to the value below and still be covered twice."]
    else:
        held_to = "with no series inductance either" if reached is None else f"only to {reached:g} times the estimates"
        lines += [f"# NOT PROVEN: the back-off rule does not hold with twice the estimates ({held_to}).",
                  "# The values are the drawn estimates, so that a longer branch still fails make layout."]
    for stage, kinds in limits.items():
        lines += ["", f"[{stage}]"] + [f"{key} = {np.ceil(value * 100) / 100:.2f}" for key, value in kinds.items()]
    BUDGET.write_text("\n".join(lines) + "\n")


def draw(cores, all_cases, design):
    figure, axes = plt.subplots(1, 2, figsize=(10, 4.8), dpi=100)
    height = np.linspace(-0.6, 0.6, 200)
    for axis, stage in zip(axes, STAGES):
        side_n, side_e = design[stage]
        core = cores[stage, "tt"]
        index = design_index(core[0])
        cbc = embedding.pair_cbc(core[1], 2 * np.pi * core[0])[index]

        def point(**embedding_values):
            return u_over_a(pair_modes(core, stage, side_n, side_e, "typ", **embedding_values)[1]["ydd"][index])

        axis.fill_betweenx(height, height ** 2 - 0.25, 1.0, color="0.92", label="K > 1, inside the parabola")
        axis.plot(height ** 2 - 0.25, height, color="0.4", lw=0.8)

        locus = np.array([point(cn=cn) for cn in np.linspace(1e-18, 2.2 * cbc, 200)])
        axis.plot(locus.real, locus.imag, "C0", label="Y-embedding, Cn 0 to 2.2 Cbc")
        for ratio in (0.5, 1.0, 1.5, 2.0):
            mark = point(cn=ratio * cbc)
            axis.plot(mark.real, mark.imag, "C0|", ms=8)
            axis.annotate(f"{ratio:g} Cbc", (mark.real, mark.imag), textcoords="offset points",
                          xytext=(-32, 0), fontsize=7, color="C0")

        locus = np.array([point(ce=ce) for ce in np.geomspace(10e-15, 3e-12, 120)])
        axis.plot(locus.real, locus.imag, "C1", lw=2, label="Z-embedding, Ce 10 fF to 3 pF")

        for name, color in (("tt", "k"), ("slow_hot", "C3"), ("fast_cold", "C2"),
                            ("fast_cold_cap_wcs", "C4"), ("slow_hot_cap_bcs", "C5")):
            case = cores[stage, name]
            for shift in SHIFTS:
                _, modes = pair_modes(case, stage, side_n, side_e, all_cases[name]["cap"], shift * CBC_SHIFT)
                mark = u_over_a(modes["ydd"][design_index(case[0])])
                if shift == 0:
                    axis.plot(mark.real, mark.imag, "o", color=color, ms=7, label=f"drawn, {name}")
                else:
                    axis.plot(mark.real, mark.imag, "o", color=color, mfc="none", ms=5)
        axis.set_xlim(-0.45, 0.15)
        axis.set_ylim(-0.45, 0.45)
        axis.set_xlabel("Re U/A")
        axis.set_ylabel("Im U/A")
        axis.set_title(f"{stage}, 122.5 GHz, Cn {neutralization_capacitance(stage, side_n) * 1e15:.2f} fF, "
                       f"Ce {emitter_capacitance(stage, side_e) * 1e15:.0f} fF", fontsize=9)
        axis.grid(True, alpha=0.3)
    axes[1].legend(fontsize=6, loc="lower right")
    source = "extracted pair" if core_source() else "schematic pair"
    figure.suptitle(f"U/A plane of each pair with its tails, {source}; open marks are Cbc -15% and +15% "
                    "(make gainplane)", fontsize=9)
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT)


def main():
    all_cases = cases()
    design = {stage: embedding.capacitor_sides(stage) for stage in STAGES}
    extracted = core_source()
    if not extracted:
        raise RuntimeError("make gainplane needs the extracted stages and their branch estimates")
    print("pair cores from the extracted netlists in build/extracted")
    cores, chains = simulate(all_cases, extracted)

    cbc = {}
    for name in all_cases:
        cbc[name] = {}
        for stage in STAGES:
            frequency, y6 = cores[stage, name]
            cbc[name][stage] = embedding.pair_cbc(y6, 2 * np.pi * frequency)[design_index(frequency)]
    coupling = {stage: drawn_coupling(stage) for stage in STAGES}
    estimates = branch_estimates()
    chained = Chains(chains, all_cases, cbc, coupling, estimates)

    report_pairs(cores, all_cases, design)

    print("\nSeries inductance estimated from the drawing (make layout), pH a part")
    for stage, kinds in estimates.items():
        print(f"  {stage}: " + ", ".join(f"{kind} " + " ".join(f"{value * 1e12:.2f}" for value in values)
                                        for kind, values in kinds.items())
              + f"; drawn cross coupling {coupling[stage] * 1e15:.3f} fF a half")

    print("\nBack-off scans on the drawn networks. Gain is Sdd21 at 122.5 GHz. The rule asks mu above 1")
    print("from 1 to 300 GHz for the amplifier and each stage in place, at least 1.05 for each stage in")
    print("place and 1.02 for the amplifier where it has gain, both modes, at the six process cases, with")
    print(f"Cbc moved {CBC_SHIFT:.0%} either way at the locked corners and the drawn cross coupling moved")
    print(f"{COUPLING_ERROR:.0%} either way at the crossings, and every Cn and Ce part with none, once and twice")
    print("its estimated series inductance. Stage 2 is scanned with stage 1 as drawn, then stage 1 with")
    print(f"stage 2 as picked. The pick holds to twice the estimates, then keeps {GAIN_FLOOR_DB:g} dB at slow_hot,")
    print("then has the most gain at the worse of slow_hot and its crossing.")
    picks = dict(design)
    for stage in reversed(STAGES):
        side_n, side_e = design[stage]
        cn_steps = [side for side in np.round(side_n + np.arange(-0.25, 0.101, 0.025), 3) if side >= MIN_MIM_SIDE]
        ce_steps = np.round(side_e * np.array([0.85, 1.0, 1.25]), 2)
        rows, pick = scan(chained, picks, stage, cn_steps, ce_steps)
        shown = rows[:SHOWN] + [row for row in rows[SHOWN:] if np.allclose(row[0], design[stage])]
        print(f"  {stage}, {len(rows)} pairs of sides, the best {SHOWN} and the drawn one:")
        for (cn_side, ce_side), gains, graded in shown:
            least = graded["least"]
            print(f"    Cn {neutralization_capacitance(stage, cn_side) * 1e15:5.2f} fF ({cn_side:5.3f} um a part), "
                  f"Ce {emitter_capacitance(stage, ce_side) * 1e15:6.1f} fF ({ce_side:5.2f} um a part): "
                  f"slow_hot {gains['slow_hot']:5.2f} dB, crossed {gains['slow_hot_cap_bcs']:5.2f} dB, "
                  f"tt {gains['tt']:5.2f} dB; locked {held(graded['locked'])}, six cases {held(graded['six'])}; "
                  f"least mu {least[0]:6.3f} ({least[1]})"
                  f"{'  drawn' if np.allclose((cn_side, ce_side), design[stage]) else ''}")
        if pick is None:
            print(f"lumped scan, {stage}: no pair of sides meets the rule on the locked corners")
        else:
            picks[stage] = pick[0]
            cn_side, ce_side = pick[0]
            note = "as drawn" if np.allclose(pick[0], design[stage]) else f"drawn {design[stage][0]} and {design[stage][1]} um"
            print(f"lumped scan, best for {stage}: Cn {neutralization_capacitance(stage, cn_side) * 1e15:.2f} fF (side {cn_side} um a part), "
                  f"Ce {emitter_capacitance(stage, ce_side) * 1e15:.1f} fF (side {ce_side} um a part) ({note})")

    print("\nDrawn design, whole chain, none and twice the estimated inductance: least mu from 1 to 300 GHz /")
    print("where the chain has gain")
    for name in all_cases:
        for shift in SHIFTS:
            for factor in (0.0, COVER):
                figures = chained.figures(name, design, shift, factor)
                mus = " ".join(f"{network}.{mode} {figures[network, mode][0]:.3f}/{figures[network, mode][2]:.3f}"
                               for network in ("amp", "stage1", "stage2") for mode in ("dd", "cc"))
                print(f"  {name:<18} {shift_text(name, shift):<15} L x{factor:g}: Sdd21 {figures['gain']:5.2f} dB, "
                      f"Sdd11 {figures['s11']:6.2f} dB, {mus}")

    graded = grade(chained, design)
    print(f"lumped model, each part at the stage ports: the rule with up to twice the estimates is "
          f"{'met' if graded['rule'][0] else 'not met'}; held on the locked corners {held(graded['locked'])}, "
          f"on all six cases {held(graded['six'])}")

    # The verdict and the budget come from the drawn stages with every device on its own node.
    names = tuple(all_cases)
    factors = FACTORS + BUDGET_FACTORS
    print("\nDrawn stages with every device on its own node (make branches at each multiple of the drawn")
    print("pieces' inductance), Cbc moved at the stage ports")
    devices = DeviceChains(chains, cores, all_cases, cbc, coupling, factors)
    figures = devices.sweep(names, factors)
    for name in names:
        for factor in (0.0, 1.0, COVER):
            values = figures[name, 0, factor]
            mus = " ".join(f"{network}.{mode} {values[network, mode][0]:.3f}/{values[network, mode][2]:.3f}"
                           for network in ("amp", "stage1", "stage2") for mode in ("dd", "cc"))
            print(f"  {name:<18} L x{factor:g}: Sdd21 {values['gain']:5.2f} dB, Sdd11 {values['s11']:6.2f} dB, {mus}")
    kept = {key: value for key, value in figures.items() if key[2] <= COVER}
    passed, overall, stages, amplifier = rule(kept, names)
    reached = reach(figures, names, factors)
    print(f"back-off rule on the drawn design, every device on its own node, up to twice the estimates: "
          f"{'met' if passed else 'NOT MET'}; held on the locked corners {held(reach(figures, PRIMARY, factors))}, "
          f"on all six cases {held(reached)}")
    print(f"  least mu {overall[0]:.4f} ({overall[1]})")
    print(f"  stages in place {stages[0]:.3f} ({stages[1]})")
    print(f"  amplifier where it has gain {amplifier[0]:.3f} ({amplifier[1]})")
    for network in ("amp", "stage1", "stage2"):
        _, active = margins(kept, names, networks_kept=(network,))
        print(f"  least mu where the chain has gain, {network}: {active[0]:.3f} ({active[1]})")
    gains = [figures[name, 0, 0.0]["gain"] for name in PRIMARY]
    print(f"gain spread over the locked corners: {min(gains):.2f} to {max(gains):.2f} dB, "
          f"{max(gains) - min(gains):.2f} dB (assembled chain, no inductance)")

    limits = budget(reached, estimates)
    write_budget(reached, limits)
    print(f"budget: the rule holds {held(reached)}; wrote {BUDGET.relative_to(kit.ROOT)}"
          f"{'' if reached is not None and reached >= COVER else ' with the drawn estimates, not proven'}")

    verify(all_cases, chained, design, extracted)
    draw(cores, all_cases, design)
    print(f"wrote {PLOT.relative_to(kit.ROOT)}")
    if not passed:
        sys.exit("the back-off rule is not met on the drawn design with twice the estimated inductance")


if __name__ == "__main__":
    main()
