"""Whole-chain check of the drawn RF cells: Sdd21, Sdd11, NF, mu and the headroom chain.

Run as python -m towlna.design.chain [CORNER ...]. The bench bias is an ideal
50 uA into each ib pin, the detector is 5 fF a side, and the noise run uses
ideal baluns made of controlled sources, so its common mode is shorted.
"""

import sys

import numpy as np

from towlna.design import kit
from towlna.gain import mu_min
from towlna.network import mixed_mode
from towlna.spice import port_matrix, read_raw

OUT = kit.ROOT / "build" / "rf" / "chain"
CELLS = ("match_in", "lna_stage1", "match_inter", "lna_stage2", "match_out")
F_DESIGN = 122.5e9
BAND = (121.5e9, 123.5e9)
OPERATING = ("v(b1p)", "v(c1p)", "v(xs1.ep)", "v(xs1.sp)", "v(ib1)",
             "v(b2p)", "v(c2p)", "v(xs2.ep)", "v(xs2.sp)", "v(ib2)", "i(vdd)")


def amplifier(corner):
    return "\n".join([
        kit.header(corner),
        *[(kit.ROOT / "circuits" / f"{cell}.spice").read_text() for cell in CELLS],
        f"Vdd vdd 0 dc {corner['vdd']}",
        "I1 vdd ib1 dc 50u",
        "I2 vdd ib2 dc 50u",
        "XIN inp inn b1p b1n vdd 0 match_in",
        "XS1 b1p b1n c1p c1n ib1 sense1 vdd 0 lna_stage1",
        "XMID c1p c1n b2p b2n vdd 0 match_inter",
        "XS2 b2p b2n c2p c2n ib2 sense2 vdd 0 lna_stage2",
        "XOUT c2p c2n outp outn vdd 0 match_out",
        "CDP outp 0 5f",
        "CDN outn 0 5f",
    ])


def four_port(corner):
    vectors = " ".join(f"s_{i}_{j}" for i in range(1, 5) for j in range(1, 5))
    return "\n".join([
        "* whole chain, four ports of 50 ohm",
        amplifier(corner),
        *[f"V{index} {node} 0 dc 0 ac 1 portnum {index} z0 50"
          for index, node in enumerate(("inp", "inn", "outp", "outn"), start=1)],
        ".control",
        "set num_threads=1",
        "op",
        f"write op.raw {' '.join(OPERATING)}",
        "sp lin 599 1e9 300e9",
        f"write four.raw {vectors}",
        ".endc",
        ".end",
    ]) + "\n"


def balun(side, node_p, node_n, port):
    """Ideal balun from a single-ended port node onto a pair, common mode held at 0 V."""
    return [
        f"E{side}P x{side}p 0 {port} 0 0.5",
        f"V{side}P x{side}p {node_p} 0",
        f"E{side}N x{side}n 0 {port} 0 -0.5",
        f"V{side}N x{side}n {node_n} 0",
        f"F{side}P {port} 0 V{side}P 0.5",
        f"F{side}N {port} 0 V{side}N -0.5",
    ]


def two_port(corner):
    return "\n".join([
        "* whole chain between ideal baluns, noise figure",
        amplifier(corner),
        "V1 a 0 dc 0 ac 1 portnum 1 z0 100",
        *balun("I", "inp", "inn", "a"),
        "V2 b 0 dc 0 ac 1 portnum 2 z0 100",
        *balun("O", "outp", "outn", "b"),
        ".control",
        "set num_threads=1",
        f"sp lin 9 {BAND[0]:g} {BAND[1]:g} 1",
        "write two.raw s_2_1 nf",
        ".endc",
        ".end",
    ]) + "\n"


def decibels(value):
    return 20 * np.log10(np.abs(value))


def report(name):
    operating = read_raw(OUT / f"{name}_four" / "op.raw")[0]
    value = {key: operating.get(key)[0].real for key in OPERATING}
    print(f"{name}: supply current {-value['i(vdd)'] * 1e3:.2f} mA (with 0.1 mA of bench reference)")
    for stage in ("1", "2"):
        base, emitter, source = value[f"v(b{stage}p)"], value[f"v(xs{stage}.ep)"], value[f"v(xs{stage}.sp)"]
        print(f"  stage {stage}: base {base:.4f} V, collector {value[f'v(c{stage}p)']:.4f} V, "
              f"Vbe {base - emitter:.3f} V, emitter {emitter:.3f} V, tail drop {source * 1e3:.1f} mV, "
              f"tail Vds {emitter - source:.3f} V, ib pin {value[f'v(ib{stage})']:.3f} V")

    plot = read_raw(OUT / f"{name}_four" / "four.raw")[0]
    frequency = plot.get("frequency").real
    modes = mixed_mode(port_matrix(plot, "s"))
    design = int(np.argmin(np.abs(frequency - F_DESIGN)))
    band = (frequency >= BAND[0]) & (frequency <= BAND[1])
    noise = read_raw(OUT / f"{name}_two" / "two.raw")[0]
    nf = noise.get("nf").real
    print(f"  Sdd21 {decibels(modes['dd'][design, 1, 0]):.2f} dB, Sdd11 {decibels(modes['dd'][band, 0, 0]).max():.2f} dB "
          f"(worst in band), NF {nf[len(nf) // 2]:.2f} dB at 122.5 GHz")
    for mode in ("dd", "cc"):
        mu = mu_min(modes[mode])
        at = int(np.argmin(mu))
        print(f"  least mu {mode}: {mu[at]:.6f} at {frequency[at] / 1e9:.1f} GHz")


def main():
    corners = kit.corners()
    names = sys.argv[1:] or list(corners)
    jobs = []
    for name in names:
        jobs.append((OUT / f"{name}_four", four_port(corners[name]), ["op.raw", "four.raw"]))
        jobs.append((OUT / f"{name}_two", two_port(corners[name]), ["two.raw"]))
    kit.run_decks(jobs)
    for name in names:
        report(name)


if __name__ == "__main__":
    main()
