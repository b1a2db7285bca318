"""Gain-plane embedding of both stages: U/A loci, the back-off of Cn and Ce, and stability in place.

We run each pair core (the stage without Cn and Ce, emitters brought out) as a
six-port and each matching network as a four-port, at the locked corners and at
the two crossed ones, and sum them into the chain's nodal Y. Cn, Ce and a change
of the pair's own Cbc are then added in Python, so a scan costs no further
simulation. The chain of the drawn cells is run once at tt to check the sum.
"""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from towlna.design import embedding, kit
from towlna.gain import gain_bound, gmax, mason_u, mu_min, rollett_k, u_over_a
from towlna.network import mixed_mode, y_to_s
from towlna.spice import port_matrix, read_raw

OUT = kit.ROOT / "build" / "gainplane"
PLOT = kit.ROOT / "doc" / "plots" / "gainplane.png"
STAGES = ("lna_stage1", "lna_stage2")
F_DESIGN = 122.5e9
BAND = (121.5e9, 123.5e9)
CBC_SHIFTS = (-0.15, 0.0, 0.15)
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
MARGIN_CASES = ("slow_hot", "fast_cold")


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


def simulate(all_cases):
    """Y of each pair core and each matching network at every case.

    ngspice slows down steeply with the port count (sixteen ports took minutes a
    point), so the chain is assembled from these blocks by nodal sums instead.
    """
    jobs = []
    for name, corner in all_cases.items():
        for stage in STAGES:
            jobs.append((OUT / f"core_{stage}_{name}", embedding.core_deck(stage, corner, SWEEP), ["core.raw"]))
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


def verify(all_cases, chains, sides, cbc):
    """Whole chain of the drawn cells at tt, against the assembled one."""
    corner = all_cases["tt"]
    cells = ["match_in", "lna_stage1", "match_inter", "lna_stage2", "match_out"]
    deck = "\n".join([
        "* whole chain of the drawn cells, four ports",
        kit.header(corner),
        *[(kit.ROOT / "circuits" / f"{cell}.spice").read_text() for cell in cells],
        f"Vdd vdd 0 dc {corner['vdd']}",
        "Iref1 vdd ib1 dc 50u",
        "Iref2 vdd ib2 dc 50u",
        "XIN inp inn b1p b1n vdd 0 match_in",
        "XS1 b1p b1n c1p c1n ib1 sense1 vdd 0 lna_stage1",
        "XMID c1p c1n b2p b2n vdd 0 match_inter",
        "XS2 b2p b2n c2p c2n ib2 sense2 vdd 0 lna_stage2",
        "XOUT c2p c2n outp outn vdd 0 match_out",
        f"CDP outp 0 {DETECTOR_F}",
        f"CDN outn 0 {DETECTOR_F}",
        *[f"Vport{index} {node} 0 dc 0 ac 1 portnum {index} z0 50"
          for index, node in enumerate(("inp", "inn", "outp", "outn"), start=1)],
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
    assembled = chain_figures(chains["tt"], corner, sides, cbc["tt"], 0.0)["gain"]
    print(f"check: Sdd21 at tt of the drawn cells {drawn:.2f} dB, assembled from blocks {assembled:.2f} dB")
    if abs(drawn - assembled) > 0.2:
        raise RuntimeError("the assembled chain does not reproduce the drawn cells")


# embedding of the chain

def stamp(y, a, b, admittance):
    y[..., a, a] += admittance
    y[..., b, b] += admittance
    y[..., a, b] -= admittance
    y[..., b, a] -= admittance


def embedded_chain(y16, omega, sides, cap_section, cbc, shift):
    """Twelve-port Y of the chain with Cn and Ce of both stages and Cbc moved by a fraction."""
    y = np.array(y16, dtype=complex, copy=True)
    for stage in STAGES:
        bp, bn, cp, cn, ep, en = STAGE_NODES[stage]
        cn_side, ce_side = sides[stage]
        neutral = embedding.capacitor_admittance(kit.mim_capacitance(cn_side, cap_section), omega)
        degeneration = embedding.capacitor_admittance(kit.mim_capacitance(ce_side, cap_section), omega)
        stamp(y, bp, cn, neutral)
        stamp(y, bn, cp, neutral)
        stamp(y, ep, en, degeneration)
        if shift:
            stamp(y, bp, cp, 1j * omega * shift * cbc[stage])
            stamp(y, bn, cn, 1j * omega * shift * cbc[stage])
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


def chain_figures(chain, corner, sides, cbc, shift):
    """Gain, match and stability figures of the assembled chain.

    Each mu is kept twice: its least from 1 to 300 GHz, and its least where the
    amplifier has differential gain. The first sits close to 1 at the low end, where
    the coupling capacitors leave every port nearly open and lossless, so a
    margin above 1 can only be asked where the chain is active.
    """
    frequency, y16 = chain
    omega = 2 * np.pi * frequency
    s4 = networks(embedded_chain(y16, omega, sides, corner["cap"], cbc, shift))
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


def margins(chains, all_cases, names, sides, cbc, shifts=CBC_SHIFTS, networks_kept=("amp", "stage1", "stage2")):
    """Least mu over 1 to 300 GHz and least mu where the chain has gain, with where each occurs."""
    overall, active = (np.inf, ""), (np.inf, "")
    for name in names:
        for shift in shifts:
            figures = chain_figures(chains[name], all_cases[name], sides, cbc[name], shift)
            for key, value in figures.items():
                if not isinstance(key, tuple) or key[0] not in networks_kept:
                    continue
                where = f"{key[0]} {key[1]} {name} Cbc {shift:+.0%}"
                if value[0] < overall[0]:
                    overall = (value[0], f"{where} at {value[1] / 1e9:.1f} GHz")
                if value[2] < active[0]:
                    active = (value[2], f"{where} at {value[3] / 1e9:.1f} GHz")
    return overall, active


# bare pair on the gain plane

def pair_modes(core, side_n, side_e, cap_section, shift=0.0, cn=None, ce=None):
    frequency, y6 = core
    omega = 2 * np.pi * frequency
    cbc = embedding.pair_cbc(y6, omega)[design_index(frequency)]
    cn = kit.mim_capacitance(side_n, cap_section) if cn is None else cn
    ce = kit.mim_capacitance(side_e, cap_section) if ce is None else ce
    return frequency, embedding.modes(embedding.embed(y6, omega, cn, ce, shift * cbc))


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


def report_pairs(cores, all_cases, sides):
    print("Bare pair at 122.5 GHz, differential mode (Gmax is MAG where K > 1, else MSG; mu is the least")
    print("from 121.5 to 123.5 GHz; Q load is that of the conjugate load at the collectors)")
    print(f"{'stage':<11}{'case':<19}{'Cbc fF':>7}{'Cn fF':>7}{'Ce fF':>7}{'U dB':>7}{'bound':>7}"
          f"{'Gmax':>7}{'K':>6}{'mu':>6}{'mu-15%':>8}{'mu+15%':>8}{'Q load':>8}")
    for stage in STAGES:
        side_n, side_e = sides[stage]
        for name, corner in all_cases.items():
            frequency, y6 = cores[stage, name]
            index = design_index(frequency)
            cbc = embedding.pair_cbc(y6, 2 * np.pi * frequency)[index]
            _, modes = pair_modes(cores[stage, name], side_n, side_e, corner["cap"])
            sdd = modes["sdd"][index]
            u = mason_u(modes["ydd"][index])
            band = (frequency >= BAND[0]) & (frequency <= BAND[1])
            shifted = [mu_min(pair_modes(cores[stage, name], side_n, side_e, corner["cap"], shift)[1]["sdd"][band]).min()
                       for shift in (-0.15, 0.15)]
            print(f"{stage:<11}{name:<19}{cbc * 1e15:7.2f}{kit.mim_capacitance(side_n, corner['cap']) * 1e15:7.2f}"
                  f"{kit.mim_capacitance(side_e, corner['cap']) * 1e15:7.1f}{10 * np.log10(u):7.2f}"
                  f"{10 * np.log10(gain_bound(u)):7.2f}{10 * np.log10(gmax(sdd)):7.2f}{rollett_k(sdd):6.2f}"
                  f"{mu_min(modes['sdd'][band]).min():6.2f}{shifted[0]:8.2f}{shifted[1]:8.2f}{optimum_load_q(sdd):8.1f}")


# scans on the drawn networks

def acceptable(chains, all_cases, sides, cbc):
    """The back-off rule: mu above 1 from 1 to 300 GHz for the amplifier and each stage in place
    at every locked corner, at least 1.05 for each stage in place at slow_hot and fast_cold,
    and at least 1.02 at the amplifier's ports where it has gain there, each with Cbc -15%,
    0 and +15%, in both modes.

    The amplifier gets the smaller margin because its mu tends to 1 wherever it is nearly
    passive and lossless, which is most of the band outside 100 to 140 GHz.
    """
    overall, _ = margins(chains, all_cases, PRIMARY, sides, cbc)
    stages, _ = margins(chains, all_cases, MARGIN_CASES, sides, cbc, networks_kept=("stage1", "stage2"))
    _, amplifier = margins(chains, all_cases, MARGIN_CASES, sides, cbc, networks_kept=("amp",))
    passed = overall[0] > 1.0 and stages[0] >= 1.05 and amplifier[0] >= AMPLIFIER_MARGIN
    return passed, overall, stages, amplifier


def scan(chains, all_cases, sides, cbc, stage, which, steps):
    rows = []
    for side in steps:
        trial = dict(sides)
        trial[stage] = (side, sides[stage][1]) if which == "Cn" else (sides[stage][0], side)
        passed, overall, stages, amplifier = acceptable(chains, all_cases, trial, cbc)
        slow = chain_figures(chains["slow_hot"], all_cases["slow_hot"], trial, cbc["slow_hot"], 0.0)
        typical = chain_figures(chains["tt"], all_cases["tt"], trial, cbc["tt"], 0.0)
        rows.append((side, slow["gain"], typical["gain"], passed, overall, stages, amplifier))
    good = [row for row in rows if row[3]]
    pick = max(good, key=lambda row: row[1]) if good else None
    return rows, pick


def draw(cores, all_cases, sides):
    figure, axes = plt.subplots(1, 2, figsize=(10, 4.8), dpi=100)
    height = np.linspace(-0.6, 0.6, 200)
    for axis, stage in zip(axes, STAGES):
        side_n, side_e = sides[stage]
        core = cores[stage, "tt"]
        index = design_index(core[0])
        cbc = embedding.pair_cbc(core[1], 2 * np.pi * core[0])[index]

        def point(**embedding_values):
            return u_over_a(pair_modes(core, side_n, side_e, "typ", **embedding_values)[1]["ydd"][index])

        axis.fill_betweenx(height, height ** 2 - 0.25, 1.0, color="0.92", label="K > 1, inside the parabola")
        axis.plot(height ** 2 - 0.25, height, color="0.4", lw=0.8)

        locus = np.array([point(cn=cn) for cn in np.linspace(0, 2.2 * cbc, 200)])
        axis.plot(locus.real, locus.imag, "C0", label="Y-embedding, Cn 0 to 2.2 Cbc")
        for ratio in (0.5, 1.0, 1.5, 2.0):
            mark = point(cn=ratio * cbc)
            axis.plot(mark.real, mark.imag, "C0|", ms=8)
            axis.annotate(f"{ratio:g} Cbc", (mark.real, mark.imag), textcoords="offset points",
                          xytext=(-32, 0), fontsize=7, color="C0")

        locus = np.array([point(ce=ce) for ce in np.geomspace(10e-15, 3e-12, 120)])
        axis.plot(locus.real, locus.imag, "C1", lw=2, label="Z-embedding, Ce 10 fF to 3 pF")

        for name, color in (("tt", "k"), ("slow_hot", "C3"), ("fast_cold", "C2")):
            case = cores[stage, name]
            for shift in CBC_SHIFTS:
                _, modes = pair_modes(case, side_n, side_e, all_cases[name]["cap"], shift)
                mark = u_over_a(modes["ydd"][design_index(case[0])])
                if shift == 0:
                    axis.plot(mark.real, mark.imag, "o", color=color, ms=7, label=f"drawn, {name}")
                else:
                    axis.plot(mark.real, mark.imag, "o", color=color, mfc="none", ms=5)
        axis.set_xlim(-0.45, 0.15)
        axis.set_ylim(-0.45, 0.45)
        axis.set_xlabel("Re U/A")
        axis.set_ylabel("Im U/A")
        axis.set_title(f"{stage}, 122.5 GHz, Cn {kit.mim_capacitance(side_n) * 1e15:.2f} fF, "
                       f"Ce {kit.mim_capacitance(side_e) * 1e15:.0f} fF", fontsize=9)
        axis.grid(True, alpha=0.3)
    axes[1].legend(fontsize=6, loc="lower right")
    figure.suptitle("U/A plane of each pair with its tails; open marks are Cbc -15% and +15% (make gainplane)",
                    fontsize=9)
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT)


def main():
    all_cases = cases()
    sides = {stage: embedding.capacitor_sides(stage) for stage in STAGES}
    cores, chains = simulate(all_cases)

    cbc = {}
    for name in all_cases:
        cbc[name] = {}
        for stage in STAGES:
            frequency, y6 = cores[stage, name]
            cbc[name][stage] = embedding.pair_cbc(y6, 2 * np.pi * frequency)[design_index(frequency)]

    report_pairs(cores, all_cases, sides)

    print("\nBack-off scans on the drawn networks. Gain is Sdd21 at 122.5 GHz. The rule asks mu above 1")
    print("from 1 to 300 GHz for the amplifier and each stage in place at every locked corner, at least")
    print("1.05 for each stage in place and 1.02 for the amplifier where it has gain, at slow_hot and")
    print("fast_cold, both modes, Cbc -15%, 0 and +15%. The pick is the step of highest slow_hot gain")
    print("that meets the rule.")
    picks = {}
    for stage in STAGES:
        side_n, side_e = sides[stage]
        for which, steps in (("Cn", np.round(side_n + np.arange(-0.25, 0.151, 0.05), 3)),
                             ("Ce", np.round(side_e * np.array([0.5, 0.7, 0.85, 1.0, 1.2, 1.5]), 2))):
            rows, pick = scan(chains, all_cases, sides, cbc, stage, which, steps)
            drawn = side_n if which == "Cn" else side_e
            for side, slow, typical, passed, overall, stages, amplifier in rows:
                print(f"  {stage} {which} {kit.mim_capacitance(side) * 1e15:6.1f} fF (side {side:5.2f} um): "
                      f"slow_hot {slow:5.2f} dB, tt {typical:5.2f} dB, mu {overall[0]:6.3f} ({overall[1]}), "
                      f"stages {stages[0]:5.3f}, amplifier {amplifier[0]:6.3f}"
                      f"{'  drawn' if side == drawn else ''}")
            picks[stage, which] = (pick[0] if pick else None, drawn)
    for (stage, which), (pick, drawn) in picks.items():
        if pick is None:
            print(f"pick {stage} {which}: no step meets the rule")
        else:
            note = "as drawn" if np.isclose(pick, drawn) else f"drawn side is {drawn} um"
            print(f"pick {stage} {which}: {kit.mim_capacitance(pick) * 1e15:.2f} fF, side {pick} um ({note})")

    print("\nDrawn design, whole chain: least mu from 1 to 300 GHz / where the chain has gain")
    for name in all_cases:
        for shift in CBC_SHIFTS:
            figures = chain_figures(chains[name], all_cases[name], sides, cbc[name], shift)
            mus = " ".join(f"{network}.{mode} {figures[network, mode][0]:.3f}/{figures[network, mode][2]:.3f}"
                           for network in ("amp", "stage1", "stage2") for mode in ("dd", "cc"))
            print(f"  {name:<18} Cbc {shift:+4.0%}: Sdd21 {figures['gain']:5.2f} dB, "
                  f"Sdd11 {figures['s11']:6.2f} dB, {mus}")

    passed, overall, stages, amplifier = acceptable(chains, all_cases, sides, cbc)
    print(f"back-off rule on the drawn design: {'met' if passed else 'NOT MET'}")
    print(f"  least mu {overall[0]:.4f} ({overall[1]})")
    print(f"  stages in place {stages[0]:.3f} ({stages[1]})")
    print(f"  amplifier where it has gain {amplifier[0]:.3f} ({amplifier[1]})")
    overall, active = margins(chains, all_cases, CROSSED, sides, cbc)
    print(f"crossed corners, Cbc -15% to +15%: least mu {overall[0]:.4f} ({overall[1]}), "
          f"above 1: {'yes' if overall[0] > 1 else 'NO'}")

    verify(all_cases, chains, sides, cbc)
    draw(cores, all_cases, sides)
    print(f"wrote {PLOT.relative_to(kit.ROOT)}")


if __name__ == "__main__":
    main()
