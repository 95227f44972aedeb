#!/usr/bin/env python3

import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
MARKERS = {"tt": "o", "ss": "v", "ff": "^", "sf": "s", "fs": "D"}
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "wanfive_sram.limits.toml"


class RunError(Exception):
    pass


def limits():
    with LIMITS.open("rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    return {"write": rows["write_level"]["max"], "standby": rows["standby"]["max"],
            "margin": (rows["read_margin_fast"]["min"], rows["read_margin_lowv"]["min"]),
            "stretch": (rows["read_margin_stretch"]["min"], rows["read_margin_stretch_lowv"]["min"]),
            "samples": rows["read_margin_fast"]["samples"]}


def printed(path, names):
    """Values of 'name = value' lines in a run's log; every name must be there."""
    if not path.is_file():
        raise RunError(f"missing {path}")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"^(\w+) = (-?[\d.]+(?:e[-+]?\d+)?)\s*$", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"{path} prints no {', '.join(missing)}")
    return found


def folders(bench_folder, pattern):
    if not bench_folder.is_dir():
        raise RunError(f"missing {bench_folder}")
    runs = {}
    for run in sorted(path for path in bench_folder.iterdir() if path.is_dir()):
        match = re.fullmatch(pattern, run.name)
        if not match:
            raise RunError(f"unexpected run folder {run}")
        runs[run] = match
    if not runs:
        raise RunError(f"no runs in {bench_folder}")
    return runs


def save(figure, path):
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"{path}: {path.stat().st_size // 1024} kB")


# WRITTEN LEVEL
def trim_levels(spec):
    """{(corner, vdd): ({code: level_mv}, chosen code)} from the trim runs' command logs."""
    levels = {}
    for run, match in folders(spec / "trim", r"(\w\w)_vdd_([\d.]+)").items():
        values = printed(run / "command.log", ["trim_code", "codes_simulated"])
        by_code = {int(name.removeprefix("level_code").removesuffix("_mv")): value
                   for name, value in values.items() if re.fullmatch(r"level_code\d_mv", name)}
        code = int(values["trim_code"])
        if len(by_code) != int(values["codes_simulated"]) or code not in by_code:
            raise RunError(f"{run} lists {sorted(by_code)} but simulated {values['codes_simulated']:.0f} codes with code {code} chosen")
        levels[(match.group(1), float(match.group(2)))] = (by_code, code)
    absent = [(corner, vdd) for corner in CORNERS for vdd in sorted({vdd for _, vdd in levels}) if (corner, vdd) not in levels]
    if absent:
        raise RunError(f"trim has no runs at {absent}")
    return levels


def plot_trim(levels, bounds, out):
    write_limit = bounds["write"]
    supplies = sorted({vdd for _, vdd in levels})
    colours = dict(zip(supplies, plt.cm.viridis([index / max(len(supplies) - 1, 1) * 0.9 for index in range(len(supplies))])))
    figure, axes = plt.subplots(figsize=(7.0, 3.8))
    axes.axhspan(-write_limit, write_limit, color="0.92", zorder=0)
    for limit in (-write_limit, write_limit):
        axes.axhline(limit, color="red", linewidth=0.8)
    offsets = {corner: (index - 2) * 0.06 for index, corner in enumerate(CORNERS)}
    for (corner, vdd), (by_code, code) in sorted(levels.items()):
        codes = sorted(by_code)
        target = 2000.0 / 3.0 * vdd
        errors = [by_code[number] - target for number in codes]
        shifted = [number + offsets.get(corner, 0) for number in codes]
        axes.plot(shifted, errors, color=colours[vdd], marker=MARKERS.get(corner, "o"), markersize=4, linewidth=0.7)
        axes.plot(code + offsets.get(corner, 0), by_code[code] - target, marker="o", markersize=9,
                  markerfacecolor="none", markeredgecolor="black", markeredgewidth=0.8)
    for vdd in supplies:
        axes.plot([], [], color=colours[vdd], linewidth=2, label=f"{vdd:g} V")
    for corner in CORNERS:
        axes.plot([], [], color="0.3", marker=MARKERS[corner], linestyle="none", markersize=4, label=corner)
    axes.plot([], [], marker="o", markersize=9, markerfacecolor="none", markeredgecolor="black", linestyle="none", label="chosen")
    axes.plot([], [], color="red", linewidth=0.8, label=f"limit +/-{write_limit:g} mV")
    axes.set_xlabel("TRIM code")
    axes.set_ylabel("written level - 2/3 VDD (mV)")
    axes.set_xticks(range(8))
    axes.set_xlim(-0.5, 7.5)
    axes.set_title("Written level at the codes the trim search simulated", fontsize=10)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0), frameon=False)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, out / "trim_levels.png")


# READ MARGIN
def margins(spec, samples_per_point):
    """{mode: {(corner, supply, temp): [margin_mv by sample]}} from the read_margin runs."""
    found = {0: {}, 1: {}}
    pattern = r"(\w\w)_lowv_([01])_temp_(-?\d+)_(?:vdd|vlow)_([\d.]+)_sample_(\d+)"
    for run, match in folders(spec / "read_margin", pattern).items():
        corner, mode, temp, supply, sample = match.groups()
        value = printed(run / "run.log", ["margin_mv"])["margin_mv"]
        found[int(mode)].setdefault((corner, float(supply), int(temp)), {})[int(sample)] = value
    for mode, conditions in found.items():
        supplies = {supply for _, supply, _ in conditions}
        temps = {temp for _, _, temp in conditions}
        absent = [(corner, supply, temp) for corner in CORNERS for supply in supplies for temp in temps
                  if (corner, supply, temp) not in conditions]
        if not conditions or absent:
            raise RunError(f"read_margin with lowv={mode} has no runs at {absent or 'any point'}")
        for condition, samples in conditions.items():
            if sorted(samples) != list(range(1, samples_per_point + 1)):
                raise RunError(f"read_margin at {condition}, lowv={mode}, holds samples {sorted(samples)}")
    return {mode: {condition: [samples[index] for index in sorted(samples)] for condition, samples in conditions.items()}
            for mode, conditions in found.items()}


def plot_margin(found, bounds, out):
    figure, panels = plt.subplots(1, 2, figsize=(7.6, 3.6), sharey=True)
    for axes, mode, title in zip(panels, (0, 1), ("FAST", "LOWV")):
        conditions = found[mode]
        supplies = sorted({supply for _, supply, _ in conditions})
        temps = sorted({temp for _, _, temp in conditions})
        points = [(supply, temp) for supply in supplies for temp in temps]
        colours = dict(zip(points, ["#4477aa", "#66ccee", "#ee6677", "#ccbb44"]))
        worst = min((value, condition, sample + 1) for condition, values in conditions.items()
                    for sample, value in enumerate(values))
        for index, corner in enumerate(CORNERS):
            for slot, point in enumerate(points):
                values = conditions[(corner, *point)]
                x = index + (slot - 1.5) * 0.18
                axes.scatter([x + (sample % 5 - 2) * 0.02 for sample in range(len(values))], values, s=5,
                             color=colours[point], linewidths=0)
                if worst[1] == (corner, *point):
                    axes.scatter([x + ((worst[2] - 1) % 5 - 2) * 0.02], [worst[0]], s=60, marker="*", color="black", zorder=3)
                    axes.annotate(f"{worst[0]:.1f} mV\n{corner}, {point[0]:g} V, {point[1]} C\nsample {worst[2]}",
                                  (x, worst[0]), xytext=(8, -34), textcoords="offset points", fontsize=7)
        axes.axhline(bounds["margin"][mode], color="red", linewidth=0.9)
        axes.axhline(bounds["stretch"][mode], color="red", linewidth=0.8, linestyle="--")
        axes.set_xticks(range(len(CORNERS)))
        axes.set_xticklabels(CORNERS)
        axes.set_title(f"{title}, {bounds['samples']} samples a point", fontsize=10)
        axes.grid(axis="y", alpha=0.3)
        for point in points:
            axes.scatter([], [], s=12, color=colours[point], label=f"{point[0]:g} V, {point[1]} C")
        axes.legend(fontsize=7, loc="upper left", frameon=False)
    panels[0].set_ylabel("read margin (mV)")
    panels[0].set_ylim(0, None)
    figure.tight_layout()
    save(figure, out / "read_margin.png")


# STANDBY
def standby(spec):
    names = ["i_sleep_zeros_na", "i_sleep_ones_na", "i_awake_na"]
    found = {}
    for run, match in folders(spec / "standby", r"(\w\w)").items():
        found[match.group(1)] = printed(run / "run.log", names)
        deck = run / "run.sp"
        heading = re.match(r"\* run at \w+, ([-\d.]+ V), ([-\d.]+ C)", deck.read_text()) if deck.is_file() else None
        if not heading:
            raise RunError(f"{deck} does not name its supply and temperature")
        found[match.group(1)]["conditions"] = f"{heading.group(1)}, {heading.group(2)}"
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise RunError(f"standby has no run at {', '.join(missing)}")
    return found


def plot_standby(found, bounds, out):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    bars = [("i_sleep_zeros_na", "sleep, all 0s", "#4477aa"), ("i_sleep_ones_na", "sleep, all 1s", "#66ccee"),
            ("i_awake_na", "awake idle, worse pattern", "0.75")]
    for slot, (name, label, colour) in enumerate(bars):
        x = [index + (slot - 1) * 0.26 for index in range(len(CORNERS))]
        axes.bar(x, [found[corner][name] for corner in CORNERS], width=0.26, color=colour, label=label)
    for index, corner in enumerate(CORNERS):
        zeros, ones = found[corner]["i_sleep_zeros_na"], found[corner]["i_sleep_ones_na"]
        x, worse = (index - 0.26, zeros) if zeros >= ones else (index, ones)
        axes.annotate(f"{worse:.3g}", (x, worse), xytext=(0, 3), textcoords="offset points", ha="center", fontsize=7)
    axes.axhline(bounds["standby"], color="red", linewidth=0.9, label=f"limit {bounds['standby']:g} nA")
    axes.set_yscale("log")
    axes.set_xticks(range(len(CORNERS)))
    axes.set_xticklabels([f"{corner}\n{found[corner]['conditions']}" for corner in CORNERS], fontsize=8)
    axes.set_ylabel("array current / 256 (nA)")
    axes.set_title("Array current per cell, standby bench", fontsize=10)
    axes.legend(fontsize=7, loc="upper left", frameon=False)
    axes.grid(axis="y", alpha=0.3, which="both")
    figure.tight_layout()
    save(figure, out / "standby.png")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_datasheet.py SPEC_FOLDER OUTPUT_FOLDER (for example build/signoff/wanfive_sram/spec doc/)")
    spec, out = Path(sys.argv[1]), Path(sys.argv[2])
    if not spec.is_dir():
        sys.exit(f"no run folder {spec}")
    try:
        bounds = limits()
        levels, found, currents = trim_levels(spec), margins(spec, bounds["samples"]), standby(spec)
    except (RunError, OSError, KeyError) as error:
        sys.exit(f"plot_datasheet: {error}")

    out.mkdir(parents=True, exist_ok=True)
    plot_trim(levels, bounds, out)
    plot_margin(found, bounds, out)
    plot_standby(currents, bounds, out)


if __name__ == "__main__":
    main()
