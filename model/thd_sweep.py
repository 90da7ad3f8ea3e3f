import argparse
import csv
import math
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def number(text):
    return float(text) if text not in ("", None) else math.nan


def read(paths):
    rows = []
    for path in paths:
        with open(path, newline="") as table:
            found = list(csv.DictReader(table))
        if not found:
            sys.exit(f"{path}: no rows")
        rows += found
    corners = {row["corner"] for row in rows}
    if missing := [corner for corner in CORNERS if corner not in corners]:
        sys.exit(f"no rows for {', '.join(missing)}")
    return rows


def merge(args):
    rows = read(args.tables)
    rows.sort(key=lambda row: (CORNERS.index(row["corner"]) if row["corner"] in CORNERS else len(CORNERS),
                               number(row["vout_pp"])))
    with open(args.out, "w", newline="") as table:
        writer = csv.DictWriter(table, list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def plot(args):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = read([args.table])
    figure, axes = plt.subplots(figsize=(7, 4.5))
    for corner in CORNERS:
        own = sorted((row for row in rows if row["corner"] == corner), key=lambda row: number(row["vout_pp"]))
        model = [(number(row["vout_pp"]), number(row["model_thd_db"])) for row in own if row["model_thd_db"]]
        transistors = [(number(row["vout_pp"]), number(row["transistors_thd_db"])) for row in own if row["transistors_thd_db"]]
        axes.plot(*zip(*model), "-", color=COLOURS[corner], label=f"{corner}, model")
        if transistors:
            axes.plot(*zip(*transistors), "o", color=COLOURS[corner], fillstyle="none", label=f"{corner}, transistors")
    axes.axhline(-60, color="grey", linestyle="--", linewidth=0.8)
    axes.axvline(0.8, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("output amplitude (Vpp)")
    axes.set_ylabel("THD at 1 kHz, 4 pF (dB)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, ncol=2)
    figure.tight_layout()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out, dpi=120)


def main():
    parser = argparse.ArgumentParser(description="Tables and plot of THD against output amplitude.")
    commands = parser.add_subparsers(dest="command", required=True)
    joined = commands.add_parser("merge", help="join the corners' tables")
    joined.add_argument("tables", nargs="+")
    joined.add_argument("--out", required=True)
    drawn = commands.add_parser("plot", help="draw THD against amplitude")
    drawn.add_argument("table")
    drawn.add_argument("--out", required=True)
    args = parser.parse_args()
    {"merge": merge, "plot": plot}[args.command](args)


if __name__ == "__main__":
    main()
