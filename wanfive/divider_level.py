"""Divider level of the drawn write driver against its schematic, at every trim code and both supplies."""

import os
import re
import sys
from pathlib import Path

from . import ngspice

CODES = range(8)
SCHEMATIC = Path("spice/write_driver.spice")


def schematic_copy():
    """The schematic driver under its own name, since signoff drops a deck's copy of a listed cell."""
    text = SCHEMATIC.read_text()
    renamed, count = re.subn(r"^(\.subckt\s+)write_driver\b", r"\1write_driver_schematic", text, flags=re.I | re.M)
    if count != 1:
        raise ngspice.SimulationError(f"{SCHEMATIC} holds {count} write_driver subcircuits, not one")
    return renamed


def deck(supplies, header, netlist):
    """Both drivers writing a 1 (D_N and WEN_N low) with their outputs open, each code by its
    operating point, at each supply in turn."""
    lines = [
        "* divider level, drawn against schematic",
        f'.include "{header}"',
        f'.include "{netlist}"',
        schematic_copy(),
        ".options method=gear reltol=1e-4",
        f"vdd vdd 0 {supplies[0][1]}",
        *[f"vt{bit} trim{bit} 0 0" for bit in range(3)],
        "xdrawn bl_drawn 0 0 trim0 trim1 trim2 vdd 0 write_driver",
        "xschematic bl_schematic 0 0 trim0 trim1 trim2 vdd 0 write_driver_schematic",
        ".control",
    ]
    for mode, supply in supplies:
        lines.append(f"alter vdd dc = {supply}")
        for code in CODES:
            lines += [f"alter vt{bit} dc = {supply * ((code >> bit) & 1)}" for bit in range(3)]
            lines += [
                "op",
                f'echo "divider {mode}_drawn{code} = $&v(bl_drawn)"',
                f'echo "divider {mode}_schematic{code} = $&v(bl_schematic)"',
                "destroy all",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main():
    header, netlist, folder = ngspice.environment()
    supplies = [("fast", float(os.environ["SIGNOFF_VDD"])), ("lowv", float(os.environ["SIGNOFF_VLOW"]))]
    found = ngspice.results(ngspice.run(deck(supplies, header, netlist), folder, "divider_level"), "divider")

    worst = 0.0
    for mode, supply in supplies:
        for code in CODES:
            try:
                drawn, schematic = found[f"{mode}_drawn{code}"], found[f"{mode}_schematic{code}"]
            except KeyError as error:
                raise ngspice.SimulationError(f"the divider run printed no {error.args[0]}") from error
            difference = abs(drawn - schematic) * 1000
            worst = max(worst, difference)
            print(f"{mode}_code{code}_mv = {drawn * 1000:.2f}")
            print(f"{mode}_code{code}_difference_mv = {difference:.3f}")
    print(f"level_difference_mv = {worst:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, KeyError, ValueError) as error:
        print(f"divider_level failed: {error}", file=sys.stderr)
        sys.exit(1)
