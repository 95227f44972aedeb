#!/usr/bin/env python3
"""Time of every run of a finished signoff run, by bench: the span between the first and the last
file that the run wrote in its folder. Each run is one single-threaded ngspice or command, so on
a machine with no more runs than cores the span is its CPU time."""

import sys
from collections import defaultdict
from pathlib import Path


def spans(spec):
    found = defaultdict(list)
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            times = [item.stat().st_mtime for item in run.rglob("*") if item.is_file()]
            if len(times) < 2:
                sys.exit(f"{run} holds too few files to time")
            found[bench.name].append((max(times) - min(times), run.name))
    return found


def main():
    spec = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/wanfive_sram/spec")
    if not spec.is_dir():
        sys.exit(f"no run folder {spec}")
    total = 0.0
    print("| Bench | Runs | Slowest run | at | Sum |")
    print("|---|---|---|---|---|")
    for bench, runs in sorted(spans(spec).items(), key=lambda item: -sum(span for span, _ in item[1])):
        slowest, where = max(runs)
        bench_sum = sum(span for span, _ in runs)
        total += bench_sum
        print(f"| {bench} | {len(runs)} | {slowest / 60:.1f} min | {where} | {bench_sum / 60:.1f} min |")
    print(f"| all | | | | {total / 60:.1f} min |")


if __name__ == "__main__":
    main()
