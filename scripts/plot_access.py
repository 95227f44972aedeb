"""Plots access time against supply from a signoff output folder's model runs: doc/access_supply.png."""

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
FIGURE = re.compile(r"^(transistor_access_ns|supply_v)\s*=\s*(\S+)\s*$", re.M)


def run_of(folder, corner, lowv):
    """Model curve and the transistor point of one run folder; a missing file or figure stops the plot."""
    run = folder / "model" / f"{corner}_lowv_{lowv}"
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
    if "transistor_access_ns" not in figures or "supply_v" not in figures:
        sys.exit(f"plot_access: {log_path} lacks the transistor access time or the supply")
    return supply, access, float(figures["supply_v"]), float(figures["transistor_access_ns"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="signoff output folder, such as build/signoff/wanfive_sram/spec")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--out", type=Path, default=Path("doc/access_supply.png"))
    arguments = parser.parse_args()
    corners = arguments.corners.split(",")

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), dpi=90)
    for axis, (lowv, (name, band, limit)) in zip(axes, MODES.items()):
        for corner in corners:
            supply, access, point_supply, point = run_of(arguments.folder, corner, lowv)
            axis.plot(supply, access, color=COLOURS[corner], linewidth=1, label=f"{corner} model")
            axis.plot([point_supply], [point], "o", color=COLOURS[corner], markersize=4)
        axis.axvspan(*band, color="0.92", zorder=0)
        axis.axhline(limit, color="0.5", linestyle="--", linewidth=0.8)
        axis.set_title(f"{name} (limit {limit:g} ns)", fontsize=9)
        axis.set_xlabel("supply (V)", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("CLK to DOUT (ns)", fontsize=8)
    axes[0].legend(fontsize=6, frameon=False)
    figure.text(0.5, 0.005, "lines: model; dots: extracted array on transistors, same run", ha="center", fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.out)


if __name__ == "__main__":
    main()
