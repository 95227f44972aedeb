"""Sequencer logic bench: the self-checking bench and the reset test, both in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
RTL = ROOT / "rtl" / "sequencer.sv"
MODEL = ROOT / "tb" / "array_model.sv"
BENCHES = {
    "sequencer_tb": ["failures", "checks"],
    "reset_tb": ["unknown_outputs"],
}


class LogicError(RuntimeError):
    pass


def tools():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        raise LogicError(f"not found on PATH: {' '.join(missing)}")


def run(top, folder):
    """Compile and simulate one bench; return its log."""
    image = folder / f"{top}.vvp"
    log = folder / f"{top}.log"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), str(MODEL),
                               str(ROOT / "tb" / f"{top}.sv"), str(RTL)], capture_output=True, text=True)
    if compiled.returncode != 0 or not image.is_file():
        log.write_text(compiled.stdout + compiled.stderr)
        raise LogicError(f"{top} did not compile; see {log}")
    simulated = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    text = simulated.stdout + simulated.stderr
    log.write_text(text)
    if simulated.returncode != 0:
        raise LogicError(f"{top} exited {simulated.returncode}; see {log}")
    return text


def counts(text, names, top):
    found = {}
    for name in names:
        lines = re.findall(rf"^{name} = (\d+)\s*$", text, re.M)
        if len(lines) != 1:
            raise LogicError(f"{top} printed {len(lines)} lines of {name}")
        found[name] = int(lines[0])
    return found


def main():
    tools()
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    found = {}
    for top, names in BENCHES.items():
        text = run(top, folder)
        for line in text.splitlines():
            if line.startswith("FAIL") or "unknown bits" in line:
                print(f"{top}: {line}", file=sys.stderr)
        found.update(counts(text, names, top))
    for name, value in found.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, OSError) as error:
        print(f"logic failed: {error}", file=sys.stderr)
        sys.exit(1)
