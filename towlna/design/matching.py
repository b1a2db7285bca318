"""Mode half-circuit model of the matching networks around the two stages.

The stages enter as their simulated differential or common-mode Y. The networks
are the lumped elements of match_in, match_inter and match_out, seen in one
mode: a per-side shunt admittance y becomes y/2 across the differential port
and 2y on the common-mode port, and a per-side series impedance z becomes 2z
and z/2. Coupled inductor halves of inductance Lh and coupling k give Lh(1+k)
per side in differential mode and Lh(1-k) in common mode, where the centre-tap
resistor adds twice its value per side.
"""

import argparse
from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize

from towlna.design import embedding, gainplane, kit
from towlna.spice import read_raw, port_matrix

F_DESIGN = 122.5e9
INDUCTOR_Q = 15
COUPLING = 0.5
OUT = kit.ROOT / "build" / "matching"
INTERSTAGE = kit.ROOT / "circuits" / "match_inter.spice"


# corners of the tune
# The gain cases are the slow corner and its crossing with the MIM at bcs, where the networks'
# capacitors move the other way. The match is held at every case with margin to the -7 dB row.
GAIN_CASES = ("slow_hot", "slow_hot_cap_bcs")
MATCH_CASES = ("tt", "slow_hot", "fast_cold", "slow_cold", "fast_cold_cap_wcs", "slow_hot_cap_bcs")
MATCH_LIMIT_DB = -12.0

# loss across the stage 1 collectors above the band, per side: an rppd and the least cap_cmim
# in series to a centre node, whose 5 kohm bleed is left out here
TRAP_OHM = 125.0
TRAP_F = 2.13e-15
REFERENCE = {"dd": 100.0, "cc": 25.0}


@dataclass
class Networks:
    """Per-side element values. Inductances are differential-mode values per side, Lh(1+k)."""

    c_in: float
    l_base1: float
    l_collector1: float
    c_inter: float
    l_base2: float
    l_collector2: float
    c_out: float
    r_base_tap: float = 20.0
    r_collector_tap: float = 3.0
    c_pad: float = 5e-15
    c_node: float = 3e-15
    c_detector: float = 5e-15


def series(z):
    one, zero = np.ones_like(z), np.zeros_like(z)
    return np.stack([np.stack([one, z], -1), np.stack([zero, one], -1)], -2)


def shunt(y):
    one, zero = np.ones_like(y), np.zeros_like(y)
    return np.stack([np.stack([one, zero], -1), np.stack([y, one], -1)], -2)


def y_to_abcd(y):
    y11, y12, y21, y22 = y[..., 0, 0], y[..., 0, 1], y[..., 1, 0], y[..., 1, 1]
    delta = y11 * y22 - y12 * y21
    return np.stack([np.stack([-y22 / y21, -1 / y21], -1),
                     np.stack([-delta / y21, -y11 / y21], -1)], -2)


def abcd_to_s(abcd, z0):
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    den = a + b / z0 + c * z0 + d
    s = np.empty(abcd.shape, dtype=complex)
    s[..., 0, 0] = (a + b / z0 - c * z0 - d) / den
    s[..., 0, 1] = 2 * (a * d - b * c) / den
    s[..., 1, 0] = 2 / den
    s[..., 1, 1] = (-a + b / z0 - c * z0 + d) / den
    return s


def inductor_series_r(l_dm):
    """Series resistance of one half, for a differential Q of 15 at 122.5 GHz."""
    return 2 * np.pi * F_DESIGN * l_dm / INDUCTOR_Q


def shunt_inductor(omega, l_dm, r_tap, mode):
    """Port admittance of a centre-tapped shunt inductor in one mode."""
    resistance = inductor_series_r(l_dm)
    if mode == "dd":
        return 1 / (2 * (resistance + 1j * omega * l_dm))
    l_cm = l_dm * (1 - COUPLING) / (1 + COUPLING)
    return 2 / (resistance + 1j * omega * l_cm + 2 * r_tap)


def side_shunt(y_side, mode):
    return y_side / 2 if mode == "dd" else 2 * y_side


def side_series(z_side, mode):
    return 2 * z_side if mode == "dd" else z_side / 2


def mim(capacitance, cap_section):
    """A cap_cmim drawn for a typical capacitance, at another MIM corner."""
    return kit.mim_capacitance(kit.mim_side(capacitance), cap_section)


def trap(omega, mode, cap_section="typ", present=True):
    """Port admittance of the collector trap in one mode; in common mode only its bleed would carry current."""
    if mode != "dd" or not present:
        return np.zeros_like(omega, dtype=complex)
    return side_shunt(1 / (TRAP_OHM + 1 / (1j * omega * mim(TRAP_F, cap_section))), mode)


def blocks(net, omega, mode, cap_section="typ", with_trap=True):
    """ABCD of each network in one mode: input, interstage, output.

    The series capacitors and the trap are cap_cmim and follow the case's MIM corner,
    which moves the centre of the networks by about 5%.
    """
    def cap(c):
        return side_shunt(1j * omega * c, mode)

    def coupling(c):
        return series(side_series(1 / (1j * omega * mim(c, cap_section)), mode))

    net_in = (shunt(cap(net.c_pad)) @ coupling(net.c_in)
              @ shunt(shunt_inductor(omega, net.l_base1, net.r_base_tap, mode) + cap(net.c_node)))
    net_inter = (shunt(shunt_inductor(omega, net.l_collector1, net.r_collector_tap, mode) + cap(net.c_node)
                       + trap(omega, mode, cap_section, with_trap))
                 @ coupling(net.c_inter)
                 @ shunt(shunt_inductor(omega, net.l_base2, net.r_base_tap, mode) + cap(net.c_node)))
    net_out = (shunt(shunt_inductor(omega, net.l_collector2, net.r_collector_tap, mode) + cap(net.c_node))
               @ coupling(net.c_out) @ shunt(cap(net.c_pad + net.c_detector)))
    return net_in, net_inter, net_out


def looking_back(abcd, z_source):
    """Impedance at the output of a two-port whose input is terminated by z_source."""
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    return (d * z_source + b) / (c * z_source + a)


def looking_in(abcd, z_load):
    """Impedance at the input of a two-port whose output is terminated by z_load."""
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    return (a * z_load + b) / (c * z_load + d)


def in_place(stage_y, z_base, z_collector, z0):
    """S of a stage between its base and collector nodes with everything else attached."""
    y = np.array(stage_y, dtype=complex, copy=True)
    y[..., 0, 0] += 1 / z_base
    y[..., 1, 1] += 1 / z_collector
    unit = np.broadcast_to(np.eye(2), y.shape)
    return np.linalg.solve(unit + z0 * y, unit - z0 * y)


def chain(net, omega, stage1_y, stage2_y, mode, cap_section="typ", with_trap=True):
    """S of the whole amplifier, and of each stage in place, in one mode.

    In place means between the stage's base and collector nodes, with the
    networks, the other stage and the port terminations attached, as the
    stability testbench taps them.
    """
    net_in, net_inter, net_out = blocks(net, omega, mode, cap_section, with_trap)
    first, second = y_to_abcd(stage1_y), y_to_abcd(stage2_y)
    z0 = REFERENCE[mode]
    return {
        "amp": abcd_to_s(net_in @ first @ net_inter @ second @ net_out, z0),
        "stage1": in_place(stage1_y, looking_back(net_in, z0),
                           looking_in(net_inter @ second @ net_out, z0), z0),
        "stage2": in_place(stage2_y, looking_back(net_in @ first @ net_inter, z0),
                           looking_in(net_out, z0), z0),
    }


def decibels(value):
    return 20 * np.log10(np.abs(value))


def design(stage_modes, with_trap=True, trials=8, seed=1):
    """Element values that give the most gain at 122.5 GHz at the worse gain case, with the match held.

    stage_modes maps a case to (MIM corner, omega, stage 1 Ydd, stage 2 Ydd) over the band,
    whose middle point is 122.5 GHz. Nelder-Mead from a fixed start and seeded restarts;
    values are per side.
    """
    def cost(log_values):
        net = Networks(*np.exp(log_values))
        gains, total = [], 0.0
        for name, (cap_section, omega, first, second) in stage_modes.items():
            s = chain(net, omega, first, second, "dd", cap_section, with_trap)["amp"]
            if name in GAIN_CASES:
                gains.append(decibels(s[len(omega) // 2, 1, 0]))
            if name == "tt":
                total -= 0.1 * decibels(s[:, 1, 0]).min()
            total += 3 * np.sum(np.maximum(decibels(s[:, 0, 0]) - MATCH_LIMIT_DB, 0))
        return total - min(gains)

    start = np.log([27e-15, 41e-12, 68e-12, 20e-15, 100e-12, 62e-12, 17e-15])
    generator = np.random.default_rng(seed)
    best = None
    for trial in range(trials):
        guess = start + (generator.normal(0, 0.4, start.size) if trial else 0)
        result = minimize(cost, guess, method="Nelder-Mead", options={"maxiter": 3000})
        if best is None or result.fun < best.fun:
            best = result
    return Networks(*np.exp(best.x))


def stage_modes(all_cases, extracted):
    """Differential Y of both embedded stages over the band at every case, cores at their own current."""
    sides = {stage: embedding.capacitor_sides(stage) for stage in gainplane.STAGES}
    sweep = f"lin 21 {gainplane.BAND[0]:g} {gainplane.BAND[1]:g}"
    jobs = [(OUT / f"core_{stage}_{name}", embedding.core_deck(stage, corner, sweep, extracted), ["core.raw"])
            for name, corner in all_cases.items() for stage in gainplane.STAGES]
    kit.run_decks(jobs)
    result = {}
    for name, corner in all_cases.items():
        ydd = []
        for stage in gainplane.STAGES:
            plot = read_raw(OUT / f"core_{stage}_{name}" / "core.raw")[0]
            core = (plot.get("frequency").real, port_matrix(plot, "y"))
            frequency, modes = gainplane.pair_modes(core, stage, *sides[stage], corner["cap"])
            ydd.append(modes["ydd"])
        if abs(frequency[len(frequency) // 2] - F_DESIGN) > 1e6:
            raise RuntimeError("the band sweep has no point at 122.5 GHz")
        result[name] = (corner["cap"], 2 * np.pi * frequency, *ydd)
    return result


def main():
    parser = argparse.ArgumentParser(prog="python -m towlna.design.matching")
    parser.add_argument("--schematic", action="store_true", help="stages from their schematics")
    args = parser.parse_args()
    # tune with the collector trap only where match_inter draws one
    with_trap = any(line.split()[:1] == ["XRTRP"] for line in INTERSTAGE.read_text().splitlines())

    all_cases = gainplane.cases()
    extracted = not args.schematic and all(embedding.extracted_path(stage).exists() for stage in gainplane.STAGES)
    modes = stage_modes({name: all_cases[name] for name in MATCH_CASES}, extracted)
    net = design(modes, with_trap)

    print(f"stages from their {'extraction' if extracted else 'schematics'}, "
          f"ib {', '.join(f'{value * 1e6:.1f} uA' for value in embedding.STAGE_IB.values())}, "
          f"trap {'in' if with_trap else 'out'}")
    for name in ("c_in", "c_inter", "c_out"):
        value = getattr(net, name)
        print(f"{name}: {value * 1e15:.2f} fF, cap_cmim side {kit.mim_side(value):.2f} um")
    for name in ("l_base1", "l_collector1", "l_base2", "l_collector2"):
        value = getattr(net, name)
        print(f"{name}: {value * 1e12:.1f} pH a side, halves of {value / (1 + COUPLING) * 1e12:.1f} pH "
              f"with {inductor_series_r(value):.2f} ohm")
    for name, (cap_section, omega, first, second) in modes.items():
        s = chain(net, omega, first, second, "dd", cap_section, with_trap)["amp"]
        print(f"{name}: Sdd21 {decibels(s[len(omega) // 2, 1, 0]):.2f} dB at 122.5 GHz, "
              f"{decibels(s[:, 1, 0]).min():.2f} dB least in the band, "
              f"Sdd11 {decibels(s[:, 0, 0]).max():.2f} dB (model)")


if __name__ == "__main__":
    main()
