"""The macro in its bench: supplies, inputs through kit buffers, DOUT loads, and a cycle program.

Times and levels are written with the deck parameters `per` (clock period) and `vsup` (mode supply),
so one text serves a generated deck and a deck that a script fills with numbers."""

from pathlib import Path

SUPPLY = "{lowv*vlow + (1-lowv)*vdd}"
# The configuration's gear and reltol 1e-4 apply. A deck override to reltol 1e-3 let the time step
# collapse at ss and fs; the 1 Tohm shunt on every node stays, since without it the operating point
# finds singular rows at internal nodes of the kit's PSP103 and r3_cmc models. KLU solves the macro
# with the extracted array several times faster than the default sparse solver, whose fill-in grows
# with the array's coupling capacitors.
OPTIONS = [".options rshunt=1e12 klu"]
BITS = 8
EDGE = "0.1n"
# Reads of the access deck, (row, mux half): word. Row 15 on half 1 puts the far corner,
# column 15, on bit 7, and the two words differ in every bit.
READS = {(15, 1): 0x55, (0, 0): 0xAA}
CRITICAL_BIT = 7


def held_low(net):
    """Pulls a net to ground through 1 kohm in the operating point alone. This does the work of .ic,
    which ngspice handles by clearing each .ic row in every iteration, 78 s of an access run's 245."""
    return f"bset_{net.replace('.', '_')} {net} 0 i=time > 0 ? 0 : v({net})*1m"


def column(bit, half):
    """Array column of data bit `bit` in mux half `half`."""
    return 4 * (bit // 2) + bit % 2 + 2 * half


def latches(word):
    """DOUT latch states that hold `word`."""
    return [held_low(f"xmacro.xlatch{bit}.{'state_n' if word >> bit & 1 else 'state'}") for bit in range(BITS)]


def edge_times(cycles, change=0.75):
    """Inputs change a quarter period ahead of each rising clock edge, or at another share of the
    period before it; cycle k rises at (k+1) per."""
    return [f"{index + change}*per" for index in range(len(cycles))]


def pwl(name, levels, times, node, buffer="sg13g2_buf_1"):
    points, level = [f"0 {{{levels[0]}*vsup}}"], levels[0]
    for when, value in zip(times, levels):
        if value != level:
            points += [f"{{{when}}} {{{level}*vsup}}", f"{{{when}+{EDGE}}} {{{value}*vsup}}"]
            level = value
    return [f"v{name} {name}_src 0 PWL({' '.join(points)})",
            f"r{name} {name}_src {name}_in 200",
            f"xin_{name} {node} {name}_in vbench 0 {buffer}"]


def clock(cycles):
    points = ["0 0"]
    for index in range(len(cycles)):
        rise = f"{index + 1}*per"
        points += [f"{{{rise}}} 0", f"{{{rise}+{EDGE}}} {{vsup}}", f"{{{rise}+per/2}} {{vsup}}", f"{{{rise}+per/2+{EDGE}}} 0"]
    return [f"vclk clk_src 0 PWL({' '.join(points)})", "rclk clk_src clk_in 200", "xin_clk clk clk_in vbench 0 sg13g2_buf_4"]


def rails(supply=SUPPLY):
    """VDD, VDDD and the bench rail are separate sources, so each current can be read alone."""
    return [f"vdd vdd 0 {supply}", f"vddd vddd 0 {supply}", f"vbench vbench 0 {supply}",
            "vassist vassist 0 0.55", "vref vref_src 0 0.1", "rref vref_src vref 100", "cref vref 0 1p"]


def stimulus(cycles, reset_cycles, trim_code, sleep=None, change=0.75):
    """cycles: (enable, write, row, half, data, mode). RST_N is low through all but the last reset cycle.
    sleep holds SLEEP for each cycle, low throughout if it is left out."""
    times = edge_times(cycles, change)
    lines = clock(cycles)
    lines += pwl("rst_n", [0 if index < reset_cycles - 1 else 1 for index in range(len(cycles))], times, "rst_n")
    lines += pwl("en", [cycle[0] for cycle in cycles], times, "en")
    lines += pwl("we", [cycle[1] for cycle in cycles], times, "we")
    lines += pwl("sleep", sleep or [0] * len(cycles), times, "sleep")
    lines += pwl("addr0", [cycle[3] for cycle in cycles], times, "addr0")
    for bit in range(4):
        lines += pwl(f"addr{bit + 1}", [cycle[2] >> bit & 1 for cycle in cycles], times, f"addr{bit + 1}")
    for bit in range(BITS):
        lines += pwl(f"din{bit}", [cycle[4] >> bit & 1 for cycle in cycles], times, f"din{bit}")
    lines += pwl("mode", [cycle[5] for cycle in cycles], times, "mode")
    for bit in range(3):
        lines += [f"vtrim{bit} trim{bit}_src 0 {{{trim_code >> bit & 1}*vsup}}", f"rtrim{bit} trim{bit}_src trim{bit} 1k"]
    return lines


def macro(top="wanfive_sram"):
    """The macro instance and one kit buffer input on each DOUT."""
    lines = [f"xload{bit} load{bit} dout{bit} vbench 0 sg13g2_buf_1\ncload{bit} load{bit} 0 2f" for bit in range(BITS)]
    lines.append("xmacro clk rst_n en we sleep addr0 addr1 addr2 addr3 addr4 " + " ".join(f"din{bit}" for bit in range(BITS))
                 + " mode trim0 trim1 trim2 " + " ".join(f"dout{bit}" for bit in range(BITS))
                 + f" vdd 0 vddd vassist vref {top}")
    return lines


def includes(root=Path("."), critical=False):
    """The sequencer and the macro top, or the top on the critical-path array with that array and its loads."""
    files = ["wanfive_sram_critical", "sram_critical", "array_tile_load"] if critical else ["wanfive_sram"]
    return [f".include {root / 'build' / 'sequencer.spice'}"] + [f".include {root / 'spice' / name}.spice" for name in files]
