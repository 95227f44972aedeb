"""Pattern bench: trim, wake from a settled sleep, then write and read back a checkerboard and its inverse."""

import os
import sys
from pathlib import Path

from . import cosim, harness, measure, ngspice, trim

ROOT = Path.cwd()
# Written in this order with the checkerboard and in the reverse order with its inverse
WORDS = [(15, 0), (0, 0), (15, 1), (0, 1), (7, 0), (8, 1)]
# Read right after the wake, before any write
HELD_WORD = (7, 0)
RESET_CYCLES = 2
# Inputs change with CLK falling, so that their edges and the clock's share the solver's short steps
INPUT_CHANGE = 0.5
DOUTS = [f"v(dout{bit})" for bit in range(8)]
ROWS = COLUMNS = 16
# Wire loads of the extracted array (design notes, Extracted array), lumped on each net
BITLINE_F = "9.05f"
END_WORDLINE_F = "13.25f"
INNER_WORDLINE_F = "15.75f"
VCELL_F = "15.3f"
SLEEP_NODES = ["xmacro.vssc", *[f"xmacro.bl{column}" for column in range(COLUMNS)]]
SAVED = ["v(clk)", "v(xmacro.sae)", "v(xmacro.wl0)", "v(xmacro.pre0)", "v(xmacro.vcell0)", "v(xmacro.bl0)",
         "v(xmacro.vssc)"]
# Sequencer outputs in reset and sleep, as fractions of the supply; every other output is low
SLEEP_OUTPUTS = {"WEN_N": 1, "D_N": 1, "COL_N": 1}
REVIEW_WORDS = 32
# Longest time step in ns, in both modes. A written cell flips slowly on the 0.55 V assist, and steps
# of 0.77 ns and more into that flip ended in a NaN that ngspice keeps in every retry, since it restarts
# the kit's OSDI devices from the failed iterate (design notes, Time-step stop in a LOWV write at ss).
# Steps of 0.67 ns carried the LOWV writes through and 0.5 ns stopped once in FAST; this is half that.
FLIP_STEP_NS = 0.25
REVIEW_SAVED = ["v(vref)", "v(xmacro.xreference0.refline)", "v(xmacro.vrefm0)", "v(xmacro.blm0)"]


def checkerboard(row, inverse=False):
    """Cell (row, column) holds (row + column) mod 2, and bit b sits in a column of b's parity."""
    word = 0xAA if row % 2 == 0 else 0x55
    return word ^ 0xFF if inverse else word


def schedule():
    """(enable, write, row, half, data) per cycle, SLEEP per cycle, and the word each row holds at the
    start. The macro starts asleep with the inverse checkerboard stored and is reset in its sleep.
    After the wake cycle it reads one word that the sleep held, then writes each of the six words
    with the checkerboard and reads it in the next cycle, and then does the same with the inverse.
    Every write flips every bit of its word, and every read expects the inverse of the read before it."""
    idle = (0, 0, 0, 0, 0)
    stored = {row: checkerboard(row, inverse=True) for row in range(ROWS)}
    cycles = [idle] * (RESET_CYCLES + 1)
    sleep = [1] * RESET_CYCLES + [0]
    cycles.append((1, 0, *HELD_WORD, stored[HELD_WORD[0]]))
    for order, inverse in ((WORDS, False), (list(reversed(WORDS)), True)):
        for row, half in order:
            word = checkerboard(row, inverse)
            cycles += [(1, 1, row, half, word), (1, 0, row, half, word)]
    sleep += [0] * (len(cycles) - len(sleep))
    return cycles, sleep, stored


def review_schedule(words=REVIEW_WORDS):
    """Writes every word and then reads every word, awake from the start. Word w (row w // 2, half
    w % 2) takes a value of its own, (0x9D w) xor 0x5A, so every bit is written both ways, and the
    array starts with each word's inverse stored, so every write flips every bit of its word."""
    idle = (0, 0, 0, 0, 0)
    data = [(0x9D * word ^ 0x5A) & 0xFF for word in range(words)]
    cycles = [idle] * RESET_CYCLES
    cycles += [(1, 1, word // 2, word % 2, data[word]) for word in range(words)]
    cycles += [(1, 0, word // 2, word % 2, data[word]) for word in range(words)]
    inverse = [word ^ 0xFF for word in data] + [0]
    stored = {row: (inverse[2 * row], inverse[2 * row + 1]) for row in range((words + 1) // 2)}
    return cycles, [0] * len(cycles), stored


def preset(stored):
    """Operating-point pulls that store each row's word in the array, released from the first time
    step. A row holds one word in both halves, or a (half 0, half 1) pair. A cell's low node is pulled
    to VSSC and not to ground, so that the operating point finds VSSC where the array's leakage and
    the open footer settle it."""
    lines = []
    for row, words in stored.items():
        for half, word in enumerate(words if isinstance(words, tuple) else (words, words)):
            for bit in range(8):
                node = f"{'qb' if word >> bit & 1 else 'q'}_{row}_{harness.column(bit, half)}"
                lines.append(f"bpreset_{row}_{harness.column(bit, half)} {node} VSSC i=time > 0 ? 0 : (v({node})-v(VSSC))*1m")
    return lines


def array(stored=None):
    """spice/sram_array.spice with the extraction's wire load lumped on each bitline, wordline and VCELL,
    and the stored words preset if there are any."""
    lines = (ROOT / "spice" / "sram_array.spice").read_text().splitlines()
    if lines[-1] != ".ends":
        raise ValueError("spice/sram_array.spice does not end its subcircuit on its last line")
    loads = [f"cbl{column} BL{column} VSS {BITLINE_F}" for column in range(COLUMNS)]
    loads += [f"cwl{row} WL{row} VSS {END_WORDLINE_F if row in (0, ROWS - 1) else INNER_WORDLINE_F}"
              for row in range(ROWS)]
    loads += [f"cvcell{pair} VCELL{pair} VSS {VCELL_F}" for pair in range(COLUMNS // 2)]
    presets = ["", "* PRESET", *preset(stored)] if stored else []
    return lines[:-1] + ["", "* WIRE LOADS", *loads, *presets, ".ends"]


def program():
    return schedule()[0]


def period_ns(lowv):
    return 40.0 if lowv else 10.0


def sequencer_model(vdd, folder, header, netlist):
    """The sequencer's RTL through d_cosim, its bridges delayed by the kit flop's clock to Q here.
    The pattern's figures are bit errors, which the RTL's order of events decides; the access,
    power and decode benches keep the synthesised netlist for its delays and current."""
    text = ngspice.run(cosim.delay_deck(vdd, header, netlist, trim.STDCELLS), folder, "cosim_delay")
    delay = ngspice.results(text, "cosim")["delay_ns"]
    if not 0 < delay < 5:
        raise ngspice.SimulationError(f"kit flop delay of {delay} ns is out of range")
    vvp = cosim.compile_rtl(ROOT / "rtl" / "sequencer.sv", folder)
    ports = cosim.ports(ROOT / "build" / "sequencer.json", ROOT / "rtl" / "sequencer.sv")
    path = Path(folder) / "sequencer_cosim.spice"
    path.write_text(cosim.subcircuit(ports, vvp, vdd, delay, 0.05))
    return path, delay


def sleep_deck(stored, vdd, lowv, header, netlist):
    """An operating point of the macro asleep, its sequencer's outputs held at their sleep levels, its
    inputs on VSS through 1 Mohm, and the DOUT latches set, so that no node is left to the shunts."""
    ports = cosim.header_ports(ROOT / "rtl" / "sequencer.sv")
    nodes = [(node, SLEEP_OUTPUTS.get(name, lowv if name == "MODE_Q" else 0))
             for name, direction, width in ports if direction == "output" for node in cosim.bits(name, width)]
    lines = [
        "* macro asleep",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{trim.STDCELLS}"',
        f".include {ROOT / 'spice' / 'wanfive_sram.spice'}",
        *array(stored),
        ".subckt sequencer " + " ".join(node for name, _, width in ports for node in cosim.bits(name, width)) + " VDDD VSS",
        *[f"v{node} {node} VSS {level * vdd:.4g}" for node, level in nodes],
        *[f"r{node} {node} VSS 1meg" for name, direction, width in ports if direction == "input"
          for node in cosim.bits(name, width)],
        ".ends",
        *harness.OPTIONS,
        *harness.rails(str(vdd)),
        *harness.macro(),
        *harness.latches(0),
        ".control",
        "op",
        *[f'echo "sleep {name} = $&v({name})"' for name in SLEEP_NODES],
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def sleep_levels(stored, vdd, lowv, folder, header, netlist):
    """VSSC and the floating bitlines where the array's leakage and the open footer settle them."""
    text = ngspice.run(sleep_deck(stored, vdd, lowv, header, netlist), folder, "sleep_level")
    found = ngspice.results(text, "sleep")
    return {name: found[name] for name in SLEEP_NODES}


def settled(levels):
    """Operating-point pulls that start the run from the settled sleep, released from the first time step."""
    return [f"bsettle_{name.replace('.', '_')} {name} 0 i=time > 0 ? 0 : (v({name})-{level:.6g})*1m"
            for name, level in levels.items()]


def deck(program, vdd, lowv, code, header, netlist, sequencer, saved, levels=None):
    """The macro deck with numbers filled in; cycle k's clock rises at (k + 1) periods."""
    cycles, sleep, stored = program
    period = period_ns(lowv)
    program_with_mode = [(*cycle, lowv) for cycle in cycles]
    first_read = next(cycle[4] for cycle in cycles if cycle[0] and not cycle[1])
    lines = [
        "* pattern on the macro",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{trim.STDCELLS}"',
        f".include {sequencer}",
        f".include {ROOT / 'spice' / 'wanfive_sram.spice'}",
        *array(stored),
        *harness.OPTIONS,
        f".param vsup={vdd} per={period}n",
        *harness.rails(str(vdd)),
        *harness.stimulus(program_with_mode, RESET_CYCLES, code, sleep, INPUT_CHANGE),
        *harness.macro(),
        *harness.latches(first_read ^ 0xFF),
        *settled(levels or {}),
        ".control",
        "save " + " ".join(saved),
        # ngspice tightens trtol from 7 to 1 once XSPICE devices are present, which doubled the run's CPU.
        "set xtrtol=7",
        f"tran 50p {(len(cycles) + 1.05) * period}n 0 {FLIP_STEP_NS}n",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata pattern.txt " + " ".join(saved),
        ".endc",
        ".end",
        "",
    ]
    starts = [(index + 1) * period for index in range(len(cycles))]
    return "\n".join(lines), starts, period


def judge(table, cycles, starts, period, vdd):
    """Bit errors over every read (a read with no SAE pulse loses its whole word), and the write timing."""
    time = table["time"]
    if time[-1] < starts[-1] + 0.99 * period:
        raise measure.MeasureError("the pattern run stopped before its last cycle ended")
    errors = missing_sae = 0
    for cycle, start in zip(cycles, starts):
        enable, write, _, _, expected = cycle
        if not enable or write:
            continue
        if not measure.pulses(time, table["v(xmacro.sae)"], vdd / 2, start, start + period):
            missing_sae += 1
            errors += 8
            continue
        sample = start + 0.95 * period
        word = sum((measure.value_at(time, table[f"v(dout{bit})"], sample) > vdd / 2) << bit for bit in range(8))
        errors += bin(word ^ expected).count("1")
    margins, levels = [], []
    for cycle, start in zip(cycles, starts):
        enable, write, row, half, data = cycle
        if not (enable and write and row == 0 and half == 0):
            continue
        end = start + period / 2
        wordline_low = measure.crossing(time, table["v(xmacro.wl0)"], 0.1 * vdd, "fall", end, start + period)
        releases = [measure.crossing(time, table["v(xmacro.vcell0)"], 0.6, "rise", start + 0.2 * period, start + period)]
        if data & 1:
            releases.append(measure.crossing(time, table["v(xmacro.pre0)"], 0.1 * vdd, "rise", start + 0.2 * period, start + period))
        margins.append(min(releases) - wordline_low)
        if data & 1:
            levels.append(measure.value_at(time, table["v(xmacro.bl0)"], end - 0.05 * period))
    return errors, missing_sae, margins, levels


def vssc_levels(table, cycles, sleep, starts, period):
    """Highest VSSC in sleep, and highest VSSC during any access. The macro enters sleep as soon as
    SLEEP rises in the low phase of the access before it, so that access is only taken until then."""
    time, vssc = table["time"], table["v(xmacro.vssc)"]
    below = [value * -1 for value in vssc]
    asleep = [-measure.window_min(time, below, start, start + period)
              for start, flag in zip(starts, sleep) if flag]
    following = list(sleep[1:]) + [0]
    accesses = [-measure.window_min(time, below, start, start + (INPUT_CHANGE if entry else 1.0) * period)
                for start, cycle, entry in zip(starts, cycles, following) if cycle[0]]
    return measure.worst(asleep, lowest=False), measure.worst(accesses, lowest=False)


def wake(table, sleep, starts):
    """VSSC at the start of the run, at the wake edge and at the first access edge after it."""
    time, vssc = table["time"], table["v(xmacro.vssc)"]
    woken = sleep.index(0)
    return (measure.value_at(time, vssc, time[1]), measure.value_at(time, vssc, starts[woken]),
            measure.value_at(time, vssc, starts[woken + 1]))


def stopped(folder, saved, cycles, vdd, lowv):
    """Figures of a review run that stopped: where it stopped, and the reads it finished."""
    table = measure.read_table(folder / "pattern.txt", saved)
    period = period_ns(lowv) * 1e-9
    done = [index for index in range(len(cycles)) if (index + 2) * period <= table["time"][-1]]
    errors, missing_sae, _, _ = judge(table, cycles[:len(done)], [(index + 1) * period for index in done], period, vdd)
    print(f"end_time_ns = {table['time'][-1] * 1e9:.1f}")
    print(f"reads_done = {sum(1 for cycle in cycles[:len(done)] if cycle[0] and not cycle[1])}")
    print(f"bit_errors = {errors}")
    print(f"reads_without_sae = {missing_sae}")


def main():
    """Under signoff, --at words=32 runs the review program of every word in place of the pattern,
    and --at synthesised=1 runs the synthesised sequencer in place of its RTL."""
    header, netlist, folder = ngspice.environment()
    lowv = int(float(os.environ.get("SIGNOFF_LOWV", "0")))
    review = int(float(os.environ.get("SIGNOFF_WORDS", "0")))
    synthesised = int(float(os.environ.get("SIGNOFF_SYNTHESISED", "0")))
    vdd = float(os.environ["SIGNOFF_VLOW"] if lowv else os.environ["SIGNOFF_VDD"])
    trim_levels, _, code = trim.search(vdd, folder, header, netlist)
    program = review_schedule(review) if review else schedule()
    saved = SAVED + DOUTS + (REVIEW_SAVED if review else [])
    if synthesised:
        sequencer, delay = ROOT / "build" / "sequencer.spice", None
    else:
        sequencer, delay = sequencer_model(vdd, folder, header, netlist)
    cycles, sleep, stored = program
    levels = sleep_levels(stored, vdd, lowv, folder, header, netlist) if any(sleep) else {}
    text, starts, period = deck(program, vdd, lowv, code, header, netlist, sequencer, saved, levels)
    try:
        ngspice.run(text, folder, "pattern")
    except ngspice.SimulationError:
        if review:
            stopped(folder, saved, cycles, vdd, lowv)
        raise
    table = measure.read_table(folder / "pattern.txt", saved)
    seconds = [start * 1e-9 for start in starts]
    errors, missing_sae, margins, written = judge(table, cycles, seconds, period * 1e-9, vdd)
    print(f"trim_code = {code}")
    if delay is not None:
        print(f"bridge_delay_ns = {delay:.3f}")
    print(f"bit_errors = {errors}")
    print(f"reads_without_sae = {missing_sae}")
    if margins:
        print(f"wl_low_to_release_ns = {measure.worst(margins) * 1e9:.3f}")
    if written:
        print(f"written_level_mv = {measure.worst(written) * 1000:.1f}")
    print(f"trim_level_mv = {trim_levels[code] * 1000:.1f}")
    if any(sleep):
        start_level, woken, first_access = wake(table, sleep, seconds)
        vssc_sleep, vssc_access = vssc_levels(table, cycles, sleep, seconds, period * 1e-9)
        print(f"vssc_settled_mv = {levels['xmacro.vssc'] * 1000:.1f}")
        print(f"vssc_sleep_mv = {vssc_sleep * 1000:.1f}")
        print(f"vssc_sleep_drift_mv = {(woken - start_level) * 1000:.2f}")
        print(f"vssc_first_access_mv = {first_access * 1000:.2f}")
        print(f"vssc_access_mv = {vssc_access * 1000:.2f}")
    print(f"end_time_ns = {table['time'][-1] * 1e9:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError, KeyError, ValueError) as error:
        print(f"pattern failed: {error}", file=sys.stderr)
        sys.exit(1)
