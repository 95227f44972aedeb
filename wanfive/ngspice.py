"""Running ngspice from a command bench: the kit's header and our cells come from signoff."""

import os
import re
import subprocess
from pathlib import Path

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small"
                   r"|unable to find definition|could not find|no such vector|failed!|^\s*warning: (?!redefinition of \.subckt).*ignored", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def environment():
    """Header, netlist and folder that signoff hands a command bench."""
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        raise SimulationError(f"{error.args[0]} is not set: run this through signoff") from error


def run(deck_text, folder, name, limit_points=None):
    """Write and run one deck in batch mode; any error line in its log fails the run."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {deck}; see {log}")
    bad = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if bad:
        raise SimulationError(f"{deck}: {bad[0]}")
    return text


def results(text, prefix):
    """Lines `prefix key = value` that a deck echoed, as a dict of floats."""
    found = {}
    for key, value in re.findall(rf"^{re.escape(prefix)}\s+(\S+)\s*=\s*(\S+)\s*$", text, re.M):
        try:
            found[key] = float(value)
        except ValueError as error:
            raise SimulationError(f"{prefix} {key} = {value} is no number") from error
    return found
