"""The sequencer's RTL run in Icarus through d_cosim, as a drop-in for its synthesised netlist.

Each input passes an adc_bridge at half the supply and each output a dac_bridge into the kit buffer
that drives it in the synthesised netlist, so the blocks around it see the same driver. The bridges
carry the delay that the caller measures on the kit cells at the corner, since the RTL has none."""

import json
import re
import subprocess
from pathlib import Path

BUFFER = "sg13g2_buf_1"


def header_ports(rtl):
    """(name, direction, width) of the sequencer's ports as its RTL header declares them."""
    text = re.sub(r"//[^\n]*", "", Path(rtl).read_text())
    header = re.search(r"\bmodule\s+sequencer\b[^(]*\((.*?)\)\s*;", text, re.S)
    if header is None:
        raise ValueError(f"{rtl} has no module sequencer")
    found = []
    for declaration in header.group(1).split(","):
        match = re.fullmatch(r"\s*(input|output)\s+(?:logic|wire)?\s*(?:\[(\d+):(\d+)\])?\s*(\w+)\s*", declaration)
        if match is None:
            raise ValueError(f"{rtl}: cannot read the port declaration '{declaration.strip()}'")
        direction, high, low, name = match.groups()
        width = abs(int(high) - int(low)) + 1 if high is not None else 1
        found.append((name, direction, width))
    return found


def ports(netlist_json, rtl):
    """(name, direction, width) of the sequencer's ports, in the order of its RTL header, checked
    against the synthesised netlist."""
    module = json.loads(Path(netlist_json).read_text())["modules"]["sequencer"]["ports"]
    declared = header_ports(rtl)
    netlist = sorted((name, port["direction"], len(port["bits"])) for name, port in module.items())
    if sorted(declared) != netlist:
        raise ValueError(f"the RTL ports {declared} differ from the netlist ports {netlist}")
    return declared


def bits(name, width):
    """SPICE node names, least significant bit first, as the synthesised subcircuit has them."""
    return [name] if width == 1 else [f"{name}{index}" for index in range(width)]


def compile_rtl(rtl, folder, name="sequencer"):
    """Compile the RTL for Icarus; the command file gives the timescale that ivlng needs."""
    folder = Path(folder)
    commands = folder / "sequencer_cosim.f"
    commands.write_text("+timescale+1ns/1ps\n")
    target = folder / name
    result = subprocess.run(["iverilog", "-g2012", "-c", str(commands), "-o", str(target), str(rtl)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed on {rtl}: {result.stderr.strip()}")
    return target


def subcircuit(port_list, vvp, vdd, delay_ns, edge_ns, buffer=BUFFER):
    """A .subckt sequencer with the synthesised netlist's ports, VDDD and VSS last. vvp is the compiled
    design's name inside the folder that ngspice runs in, since ngspice lowercases the path in
    sim_args and a folder with a capital letter would lose the design. buffer=None leaves the kit
    buffers out, for a run without the kit's models."""
    vvp = Path(vvp).name
    if vvp != vvp.lower():
        raise ValueError(f"the compiled design's name {vvp} does not survive ngspice's lowercasing")
    inputs = [(name, width) for name, direction, width in port_list if direction == "input"]
    outputs = [(name, width) for name, direction, width in port_list if direction == "output"]
    nodes = [node for name, _, width in port_list for node in bits(name, width)]
    lines = [".subckt sequencer " + " ".join(nodes) + " VDDD VSS"]
    digital_in, digital_out = [], []
    for name, width in inputs:
        for node in bits(name, width):
            lines.append(f"ain_{node} [{node}] [d_{node}] bridge_in")
        digital_in += [f"d_{node}" for node in reversed(bits(name, width))]
    for name, width in outputs:
        for node in bits(name, width):
            if buffer:
                lines.append(f"aout_{node} [d_{node}] [a_{node}] bridge_out")
                lines.append(f"xbuf_{node} {node} a_{node} VDDD VSS {buffer}")
            else:
                lines.append(f"aout_{node} [d_{node}] [{node}] bridge_out")
        digital_out += [f"d_{node}" for node in reversed(bits(name, width))]
    lines += [
        f"acosim [{' '.join(digital_in)}] [{' '.join(digital_out)}] sequencer_rtl",
        f'.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["./{vvp}"]',
        f".model bridge_in adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g}"
        f" rise_delay={delay_ns:.4g}n fall_delay={delay_ns:.4g}n",
        f".model bridge_out dac_bridge out_low=0 out_high={vdd:.4g} out_undef={vdd / 2:.4g}"
        f" t_rise={edge_ns:.4g}n t_fall={edge_ns:.4g}n",
        ".ends sequencer",
    ]
    return "\n".join(lines) + "\n"


def delay_deck(vdd, header, netlist, stdcells):
    """Clock to Q of the kit flop that holds the sequencer's state, into one gate input, at this corner."""
    return "\n".join([
        "* kit flop delay for the d_cosim bridges",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{stdcells}"',
        f"vdd vdd 0 {vdd}",
        f"vclk clk_src 0 PULSE(0 {vdd} 2n 0.1n 0.1n 1.9n 4n)",
        "rclk clk_src clk_in 200",
        "xclock clk clk_in vdd 0 sg13g2_buf_1",
        f"vdata data 0 PWL(0 {vdd} 3n {vdd} 3.1n 0)",
        f"vreset reset 0 PWL(0 0 1n 0 1.1n {vdd})",
        "xflop q clk data reset vdd 0 sg13g2_dfrbpq_1",
        "xload load q q vdd 0 sg13g2_nand2_1",
        ".control",
        "tran 5p 8n",
        f"meas tran rise trig v(clk) val={vdd / 2} rise=1 targ v(q) val={vdd / 2} rise=1 td=1.5n",
        f"meas tran fall trig v(clk) val={vdd / 2} rise=2 targ v(q) val={vdd / 2} fall=1 td=1.5n",
        "let delay_ns = (rise + fall)/2*1e9",
        'echo "cosim delay_ns = $&delay_ns"',
        ".endc",
        ".end",
        "",
    ])
