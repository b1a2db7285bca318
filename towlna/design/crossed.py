"""Runs of `make crossed` and the table of their figures."""

import re
import sys
import tomllib
from pathlib import Path

CONFIG = Path("design/crossed.toml")

# the shortest bench of each block
BENCHES = ("sparam", "stability", "tran", "sense", "buffer")

# The testmode bench takes about 30 minutes a corner on the extracted stages, so it runs only where the detector
# step is least (least gain, smallest load) or its swing is largest (most gain, largest load).
TESTMODE = ("cap_bcs_hbt_wcs", "ff_low_hot", "ss_high_cold", "ff_res_wcs")

SUMMARY = (
    ("sparam", "gain_db", "Sdd21 (dB)"),
    ("sparam", "s11_db", "Sdd11 (dB)"),
    ("stability", "mu_min", "least mu"),
    ("stability", None, "least mu with gain"),
    ("tran", "gain_db", "tone gain (dB)"),
    ("tran", "stage1_error_pct", "stage 1 current (%)"),
    ("tran", "stage2_error_pct", "stage 2 current (%)"),
    ("tran", "tail_vds_mv", "tail Vds (mV)"),
    ("sense", "s1_full_mv", "sense 1 full (mV)"),
    ("sense", "s2_full_mv", "sense 2 full (mV)"),
    ("buffer", "phase_margin_deg", "buffer PM (deg)"),
    ("buffer", "follow_error_mv", "buffer error (mV)"),
    ("testmode", "det_delta_mv", "detector step (mV)"),
    ("testmode", "det_off_mv", "detector level (mV)"),
)

FIGURE_LINE = re.compile(r"^(\w+) ([\w.-]+): (\w+=\S+(?:, \w+=\S+)*)\s*$")
ROW_LINE = re.compile(r"^row ([\w-]+), ([^:]+): (.*)$")


class CrossedError(RuntimeError):
    pass


def crossings(config=CONFIG):
    with open(config, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    if not corners:
        raise CrossedError(f"{config} has no corner")
    return [corner["name"] for corner in corners]


def plan(corners):
    unknown = set(TESTMODE) - set(corners)
    if unknown:
        raise CrossedError(f"testmode is planned at unknown corners {sorted(unknown)}")
    runs = [(corner, bench) for corner in corners for bench in BENCHES]
    return runs + [(corner, "testmode") for corner in corners if corner in TESTMODE]


def read_log(text, bench, corner):
    """Figures and missed rows of one run; None for the figures if the run printed none."""
    figures = None
    missed = []
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) == bench and match.group(2) == corner:
            figures = {}
            for pair in match.group(3).split(", "):
                name, value = pair.split("=")
                figures[name] = float(value)
        match = ROW_LINE.match(line)
        if match and not match.group(2).startswith("met"):
            missed.append(f"{match.group(1)} ({match.group(2)})")
    return figures, missed


def least_with_gain(figures):
    values = [value for name, value in figures.items() if name.startswith("mu_") and name.endswith("_gain")]
    if not values:
        raise CrossedError("the stability run printed no least mu with gain")
    return min(values)


def cell(value):
    if isinstance(value, str):
        return value
    return f"{value:.4g}" if abs(value) < 1e4 else f"{value:.3e}"


def markdown(heading, rows):
    lines = ["| " + " | ".join(heading) + " |", "|" + "---|" * len(heading)]
    lines += ["| " + " | ".join(cell(value) for value in row) + " |" for row in rows]
    return "\n".join(lines)


def table(folder, corners, schematic=False):
    folder = Path(folder)
    results = {}
    failed = []
    for corner, bench in plan(corners):
        log = folder / f"{corner}.{bench}.log"
        if not log.exists():
            failed.append(f"{bench} at {corner}: no log")
            continue
        figures, missed = read_log(log.read_text(), bench, corner)
        if figures is None:
            failed.append(f"{bench} at {corner}: no figures, see {log}")
            continue
        results[corner, bench] = (figures, missed)

    # summary, one row a crossing
    planned = plan(corners)
    summary = []
    missed = []
    for corner in corners:
        row = [corner]
        for bench, name, _ in SUMMARY:
            if (corner, bench) not in results:
                row.append("failed" if (corner, bench) in planned else "not run")
                continue
            figures = results[corner, bench][0]
            row.append(least_with_gain(figures) if name is None else figures.get(name, "absent"))
        corner_missed = [row_name for (where, _), (_, rows) in results.items() if where == corner for row_name in rows]
        row.append(", ".join(corner_missed) or "none")
        missed += corner_missed
        summary.append(row)
    if schematic:
        source = "Every block from its schematic (signoff sim --schematic)."
    else:
        source = "Each block as signoff/towlna.toml sets it: extracted where it names a layout, else the schematic."
    text = [source, markdown(["Crossing"] + [entry[2] for entry in SUMMARY] + ["rows missed"], summary)]

    # every figure, one table a bench
    for bench in BENCHES + ("testmode",):
        ran = [corner for corner in corners if (corner, bench) in results]
        if not ran:
            continue
        names = list(results[ran[0], bench][0])
        rows = [[corner] + [results[corner, bench][0].get(name, "absent") for name in names] for corner in ran]
        text.append(f"{bench}\n\n" + markdown(["Crossing"] + names, rows))

    if failed:
        text.append("Runs that printed no figures:\n\n" + "\n".join(f"- {entry}" for entry in failed))
    output = "\n\n".join(text) + "\n"
    (folder / "table.md").write_text(output)
    return output, failed, missed


def main(arguments):
    if arguments == ["plan"]:
        for corner, bench in plan(crossings()):
            print(corner, bench)
        return 0
    if len(arguments) in (2, 3) and arguments[0] == "table" and arguments[2:] in ([], ["--schematic"]):
        output, failed, missed = table(arguments[1], crossings(), schematic=len(arguments) == 3)
        print(output, end="")
        return 1 if failed or missed else 0
    print("usage: python -m towlna.design.crossed plan | table FOLDER [--schematic]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
