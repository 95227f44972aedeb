"""Plots access time against supply from the model runs of signoff output folders: doc/access_supply.png."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
COLOURS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:green", "fs": "tab:orange"}
MODES = {0: ("FAST", (1.08, 1.32), 5.0), 1: ("LOWV", (0.9, 1.0), 15.0)}
FIGURES = ["supply_v", "block_supply_v", "transistor_access_ns", "model_access_ns", "model_block_access_ns"]
FIGURE = re.compile(rf"^({'|'.join(FIGURES)})\s*=\s*(\S+)\s*$", re.M)


def run_of(folders, corner, lowv):
    """Model curve and figures of one mode's run, from the first folder that holds it; a missing file
    or figure stops the plot."""
    runs = [folder / "model" / f"{corner}_lowv_{lowv}" for folder in folders]
    run = next((run for run in runs if run.is_dir()), runs[0])
    curve_path, log_path = run / "curve.csv", run / "command.log"
    for path in (curve_path, log_path):
        if not path.is_file():
            sys.exit(f"plot_access: {path} is missing")
    with curve_path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"plot_access: {curve_path} holds no rows")
    supply = [float(row["supply_v"]) for row in rows]
    access = [float(row["access_ns"]) for row in rows]
    figures = dict(FIGURE.findall(log_path.read_text()))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        sys.exit(f"plot_access: {log_path} lacks {', '.join(missing)}")
    return supply, access, {name: float(figures[name]) for name in FIGURES}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folders", type=Path, nargs="+",
                        help="signoff output folders, such as build/signoff/wanfive_sram/spec, searched in order")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--out", type=Path, default=Path("doc/access_supply.png"))
    arguments = parser.parse_args()
    corners = arguments.corners.split(",")

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.7), dpi=90)
    for axis, (lowv, (name, band, limit)) in zip(axes, MODES.items()):
        for corner in corners:
            supply, access, figures = run_of(arguments.folders, corner, lowv)
            colour = COLOURS[corner]
            axis.plot(supply, access, color=colour, linewidth=1, label=f"{corner} model")
            axis.plot([figures["block_supply_v"]], [figures["model_block_access_ns"]], "s", color=colour, markersize=4,
                      markerfacecolor="none")
            axis.plot([figures["supply_v"]], [figures["transistor_access_ns"]], "o", color=colour, markersize=4)
            axis.plot([figures["supply_v"]], [figures["model_access_ns"]], "x", color=colour, markersize=6)
        axis.axvspan(*band, color="0.92", zorder=0)
        axis.axhline(limit, color="0.5", linestyle="--", linewidth=0.8)
        axis.set_title(f"{name} (limit {limit:g} ns)", fontsize=9)
        axis.set_xlabel("supply (V)", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("CLK to DOUT (ns)", fontsize=8)
    axes[0].legend(fontsize=6, frameon=False)
    figure.text(0.5, 0.005, "lines: model, from block runs at the squares' supply (the other mode's)\n"
                "crosses: model at the compared supply; dots: extracted array on transistors there, same run",
                ha="center", fontsize=7)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.out)


if __name__ == "__main__":
    main()
