"""Running ngspice from a command bench: the kit's header and our cells come from signoff."""

import os
import re
import subprocess
from pathlib import Path

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small"
                   r"|unable to find definition|could not find|no such vector|failed!|mismatched xspice/co-simulator"
                   r"|^\s*warning: (?!redefinition of \.subckt).*ignored", re.I | re.M)
# ngspice only warns when d_cosim finds no compiled design (its path is lowercased), and then waits
# for the co-simulator for ever, so that warning ends the run at once.
HANG = re.compile(r"mismatched xspice/co-simulator", re.I)


class SimulationError(RuntimeError):
    pass


def environment():
    """Header, netlist and folder that signoff hands a command bench."""
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        raise SimulationError(f"{error.args[0]} is not set: run this through signoff") from error


def run(deck_text, folder, name):
    """Write and run one deck in batch mode; any error line in its log fails the run."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)

    lines = []
    with subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, errors="replace") as process:
        for line in process.stdout:
            lines.append(line)
            if HANG.search(line):
                process.kill()
                break
        process.stdout.read()
        returncode = process.wait()
    text = "".join(lines)
    log.write_text(text)
    bad = [line.strip() for line in lines if ERROR.search(line)]
    if bad:
        raise SimulationError(f"{deck}: {bad[0]}")
    if returncode != 0:
        raise SimulationError(f"ngspice exited {returncode} on {deck}; see {log}")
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
