"""Kit tables: npn13G2 fT, fmax and NFmin, and sg13_lv_nmos gm/ID, against current density."""

import csv

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from towlna.design import kit
from towlna.gain import mason_u
from towlna.spice import port_matrix, read_raw

OUT = kit.ROOT / "build" / "tables"
PLOT = kit.ROOT / "doc" / "plots" / "tables.png"
CORNERS = ("tt", "slow_hot", "slow_cold")

# one npn13G2 of Nx 2, collector held at the base voltage as in the stages
NX = 2
BASE_VOLTS = np.round(np.arange(0.76, 1.005, 0.01), 3)
DENSITY_LIMIT = 2.5e-3
F_TRANSIT = 20e9
F_DESIGN = 122.5e9

NMOS_WIDTH_UM = 10.0
NMOS_FINGERS = 4
NMOS_LENGTHS_UM = (0.13, 0.25)
NMOS_VDS = 0.2


def hbt_deck(corner):
    steps = []
    for volts in BASE_VOLTS:
        steps += [
            f"alter vb dc = {volts}",
            f"alter vc dc = {volts}",
            "op",
            "write op.raw vc#branch v(b)",
            f"sp lin 3 {F_TRANSIT:g} {F_DESIGN:g} 1",
            "write sp.raw y_1_1 y_1_2 y_2_1 y_2_2 nfmin",
        ]
    return "\n".join([
        "* npn13G2 density sweep",
        kit.header(corner),
        "Vb bias_b 0 dc 0.8",
        "Vc bias_c 0 dc 0.8",
        "Lb bias_b b 1",
        "Lc bias_c c 1",
        "Cb port_b b 1",
        "Cc port_c c 1",
        "V1 port_b 0 dc 0 ac 1 portnum 1 z0 50",
        "V2 port_c 0 dc 0 ac 1 portnum 2 z0 50",
        f"XQ c b 0 0 npn13G2 Nx={NX}",
        ".control",
        "set num_threads=1",
        "set appendwrite",
        *steps,
        ".endc",
        ".end",
    ]) + "\n"


def nmos_deck(corner):
    devices = []
    for index, length in enumerate(NMOS_LENGTHS_UM):
        ad, as_, pd, ps = kit.nmos_junctions(NMOS_WIDTH_UM, NMOS_FINGERS)
        devices += [
            f"Vd{index} d{index} 0 dc {NMOS_VDS}",
            f"XM{index} d{index} g 0 0 sg13_lv_nmos w={NMOS_WIDTH_UM}u l={length}u ng={NMOS_FINGERS} "
            f"ad={ad:.4g}p as={as_:.4g}p pd={pd:.4g}u ps={ps:.4g}u",
        ]
    currents = " ".join(f"i(vd{index})" for index in range(len(NMOS_LENGTHS_UM)))
    return "\n".join([
        "* sg13_lv_nmos gm/ID sweep",
        kit.header(corner),
        "Vg g 0 dc 0.5",
        *devices,
        ".control",
        "set num_threads=1",
        "dc vg 0.2 1.0 0.005",
        f"write dc.raw v(g) {currents}",
        ".endc",
        ".end",
    ]) + "\n"


def hbt_table(folder):
    operating = read_raw(folder / "op.raw")
    small_signal = read_raw(folder / "sp.raw")
    if len(operating) != len(BASE_VOLTS) or len(small_signal) != len(BASE_VOLTS):
        raise RuntimeError(f"{folder}: expected {len(BASE_VOLTS)} points of each analysis")
    rows = []
    for volts, op_plot, sp_plot in zip(BASE_VOLTS, operating, small_signal):
        collector = -op_plot.get("i(vc)")[0].real
        frequency = sp_plot.get("frequency").real
        y = port_matrix(sp_plot, "y")
        h21 = y[0, 1, 0] / y[0, 0, 0]
        unilateral = mason_u(y[-1])
        rows.append({
            "base_v": volts,
            "ic_ma": collector * 1e3,
            "density_ma_per_unit": collector / NX * 1e3,
            "ft_ghz": abs(h21) * frequency[0] / 1e9,
            "fmax_ghz": np.sqrt(unilateral) * frequency[-1] / 1e9 if unilateral > 0 else np.nan,
            "nfmin_db": sp_plot.get("nfmin")[-1].real,
        })
    return [row for row in rows if 1e-5 < row["density_ma_per_unit"] * 1e-3 <= DENSITY_LIMIT]


def nmos_table(folder):
    plot = read_raw(folder / "dc.raw")[0]
    gate = plot.get("v(g)").real
    rows = []
    for index, length in enumerate(NMOS_LENGTHS_UM):
        drain = -plot.get(f"i(vd{index})").real
        transconductance = np.gradient(drain, gate)
        for vgs, current, gm in zip(gate, drain, transconductance):
            if current > 1e-8:
                rows.append({
                    "l_um": length,
                    "vgs_v": vgs,
                    "id_ua": current * 1e6,
                    "density_ua_per_um": current * 1e6 / NMOS_WIDTH_UM,
                    "gm_over_id": gm / current,
                })
    return rows


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" for key, value in row.items()})


def draw(hbt):
    figure, (speed, noise) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    styles = {"tt": "-", "slow_hot": "--", "slow_cold": ":"}
    for name, rows in hbt.items():
        density = [row["density_ma_per_unit"] for row in rows]
        speed.plot(density, [row["ft_ghz"] for row in rows], "C0" + styles[name], label=f"fT {name}")
        speed.plot(density, [row["fmax_ghz"] for row in rows], "C1" + styles[name], label=f"fmax {name}")
        noise.plot(density, [row["nfmin_db"] for row in rows], "C2" + styles[name], label=name)
    for axes in (speed, noise):
        axes.set_xscale("log")
        axes.set_xlabel("collector current density (mA per Nx unit)")
        axes.grid(True, which="both", alpha=0.3)
    speed.set_ylabel("frequency (GHz)")
    speed.legend(fontsize=6, ncol=2)
    noise.set_ylabel("NFmin at 122.5 GHz (dB)")
    noise.legend(fontsize=6)
    figure.suptitle(f"npn13G2, Nx {NX}, self-heating on, Vcb 0 (make tables)", fontsize=9)
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    corners = kit.corners()
    jobs = []
    for name in CORNERS:
        jobs.append((OUT / f"hbt_{name}", hbt_deck(corners[name]), ["op.raw", "sp.raw"]))
        jobs.append((OUT / f"nmos_{name}", nmos_deck(corners[name]), ["dc.raw"]))
    kit.run_decks(jobs)

    hbt = {}
    for name in CORNERS:
        hbt[name] = hbt_table(OUT / f"hbt_{name}")
        write_csv(OUT / f"npn13g2_{name}.csv", hbt[name])
        nmos = nmos_table(OUT / f"nmos_{name}")
        write_csv(OUT / f"nmos_lv_{name}.csv", nmos)

        least = min(hbt[name], key=lambda row: row["nfmin_db"])
        fastest = max(hbt[name], key=lambda row: row["fmax_ghz"])
        print(f"{name}: NFmin {least['nfmin_db']:.2f} dB at {least['density_ma_per_unit']:.2f} mA/unit "
              f"(fT {least['ft_ghz']:.0f} GHz, fmax {least['fmax_ghz']:.0f} GHz); "
              f"fmax {fastest['fmax_ghz']:.0f} GHz at {fastest['density_ma_per_unit']:.2f} mA/unit")
        for target in (0.5, 0.75, 1.0):
            row = min(hbt[name], key=lambda row: abs(row["density_ma_per_unit"] - target))
            print(f"  {row['density_ma_per_unit']:.2f} mA/unit: Vbe applied {row['base_v']:.2f} V, "
                  f"fT {row['ft_ghz']:.0f} GHz, fmax {row['fmax_ghz']:.0f} GHz, NFmin {row['nfmin_db']:.2f} dB")
        for length in NMOS_LENGTHS_UM:
            strong = [row for row in nmos if row["l_um"] == length and row["gm_over_id"] < 12]
            if strong:
                row = strong[0]
                print(f"  nmos L {length} um: gm/ID 12 at {row['density_ua_per_um']:.1f} uA/um, "
                      f"Vgs {row['vgs_v']:.3f} V")

    draw(hbt)
    print(f"wrote {OUT}/*.csv and {PLOT.relative_to(kit.ROOT)}")


if __name__ == "__main__":
    main()
