"""Pattern bench: trim at this corner and supply, then write and read a checkerboard and its inverse."""

import os
import sys
from pathlib import Path

from . import cosim, harness, measure, ngspice, trim

ROOT = Path.cwd()
WORDS = [(0, 0), (0, 1), (15, 0), (15, 1), (7, 0), (8, 1)]
RESET_CYCLES = 2
SLEEP_CYCLES = 1
# Inputs change with CLK falling, so that their edges and the clock's share the solver's short steps
INPUT_CHANGE = 0.5
DOUTS = [f"v(dout{bit})" for bit in range(8)]
# With KLU the runs at ss stopped on VREF until gmin rose from 1e-12 to 1e-10, 100 pA a volt on
# every junction. A run that still stops is repeated on the slower sparse solver, which has not.
KLU_OPTIONS = [".options rshunt=1e12 klu gmin=1e-10"]
SPARSE_OPTIONS = [".options rshunt=1e12"]
ROWS = COLUMNS = 16
# Wire loads of the extracted array (design notes, Extracted array), lumped on each net
BITLINE_F = "9.05f"
END_WORDLINE_F = "13.2f"
INNER_WORDLINE_F = "15.7f"
VCELL_F = "14.6f"
SAVED = ["v(clk)", "v(xmacro.sae)", "v(xmacro.wl0)", "v(xmacro.pre0)", "v(xmacro.vcell0)", "v(xmacro.bl1)",
         "v(xmacro.vssc)"]


def checkerboard(row, inverse=False):
    """Cell (row, column) holds (row + column) mod 2, and bit b sits in a column of b's parity."""
    word = 0xAA if row % 2 == 0 else 0x55
    return word ^ 0xFF if inverse else word


def schedule():
    """(enable, write, row, half, data) per cycle, and SLEEP per cycle. Each read expects the inverse
    of the read before it, and each phase ends with a write of the word that is read next. Between
    the writes and the reads the macro sleeps, then idles for the wake cycle."""
    reads = [(0, 0), (15, 0), (0, 1), (15, 1), (8, 1), (7, 0)]
    inverse_reads = [(7, 0), (8, 1), (15, 1), (0, 1), (15, 0), (0, 0)]
    idle = (0, 0, 0, 0, 0)
    cycles = [idle] * RESET_CYCLES
    sleep = [0] * RESET_CYCLES
    for order, inverse in ((reads, False), (inverse_reads, True)):
        writes = [word for word in WORDS if word != order[0]] + [order[0]]
        cycles += [(1, 1, row, half, checkerboard(row, inverse)) for row, half in writes]
        cycles += [idle] * (SLEEP_CYCLES + 1)
        cycles += [(1, 0, row, half, checkerboard(row, inverse)) for row, half in order]
        sleep += [0] * len(writes) + [1] * SLEEP_CYCLES + [0] * (1 + len(order))
    return cycles, sleep


def array():
    """spice/sram_array.spice with the extraction's wire load lumped on each bitline, wordline and VCELL."""
    lines = (ROOT / "spice" / "sram_array.spice").read_text().splitlines()
    if lines[-1] != ".ends":
        raise ValueError("spice/sram_array.spice does not end its subcircuit on its last line")
    loads = [f"cbl{column} BL{column} VSS {BITLINE_F}" for column in range(COLUMNS)]
    loads += [f"cwl{row} WL{row} VSS {END_WORDLINE_F if row in (0, ROWS - 1) else INNER_WORDLINE_F}"
              for row in range(ROWS)]
    loads += [f"cvcell{pair} VCELL{pair} VSS {VCELL_F}" for pair in range(COLUMNS // 2)]
    return lines[:-1] + ["", "* WIRE LOADS", *loads, ".ends"]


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


def deck(cycles, sleep, vdd, lowv, code, header, netlist, sequencer, options):
    """The macro deck with numbers filled in; cycle k's clock rises at (k + 1) periods."""
    period = period_ns(lowv)
    program_with_mode = [(*cycle, lowv) for cycle in cycles]
    lines = [
        "* pattern on the macro",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{trim.STDCELLS}"',
        f".include {sequencer}",
        f".include {ROOT / 'spice' / 'wanfive_sram.spice'}",
        *array(),
        *options,
        f".param vsup={vdd} per={period}n",
        *harness.rails(str(vdd)),
        *harness.stimulus(program_with_mode, RESET_CYCLES, code, sleep, INPUT_CHANGE),
        *harness.macro(),
        ".control",
        "save " + " ".join(SAVED + DOUTS),
        # ngspice tightens trtol from 7 to 1 once XSPICE devices are present, which doubled the run's CPU.
        "set xtrtol=7",
        f"tran 50p {(len(cycles) + 1.05) * period}n 0 {period / 20}n",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata pattern.txt " + " ".join(SAVED + DOUTS),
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
        if data >> 1 & 1:
            levels.append(measure.value_at(time, table["v(xmacro.bl1)"], end - 0.05 * period))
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


def main():
    header, netlist, folder = ngspice.environment()
    lowv = int(float(os.environ.get("SIGNOFF_LOWV", "0")))
    vdd = float(os.environ["SIGNOFF_VLOW"] if lowv else os.environ["SIGNOFF_VDD"])
    levels, _, code = trim.search(vdd, folder, header, netlist)
    cycles, sleep = schedule()
    sequencer, delay = sequencer_model(vdd, folder, header, netlist)
    text, starts, period = deck(cycles, sleep, vdd, lowv, code, header, netlist, sequencer, KLU_OPTIONS)
    try:
        ngspice.run(text, folder, "pattern")
        sparse_rerun = 0
    except ngspice.SimulationError as error:
        if "timestep too small" not in (folder / "pattern.log").read_text().lower():
            raise error
        text, starts, period = deck(cycles, sleep, vdd, lowv, code, header, netlist, sequencer, SPARSE_OPTIONS)
        ngspice.run(text, folder, "pattern")
        sparse_rerun = 1
    table = measure.read_table(folder / "pattern.txt", SAVED + DOUTS)
    seconds = [start * 1e-9 for start in starts]
    errors, missing_sae, margins, written = judge(table, cycles, seconds, period * 1e-9, vdd)
    vssc_sleep, vssc_access = vssc_levels(table, cycles, sleep, seconds, period * 1e-9)
    print(f"trim_code = {code}")
    print(f"bridge_delay_ns = {delay:.3f}")
    print(f"sparse_rerun = {sparse_rerun}")
    print(f"bit_errors = {errors}")
    print(f"reads_without_sae = {missing_sae}")
    if margins:
        print(f"wl_low_to_release_ns = {measure.worst(margins) * 1e9:.3f}")
    if written:
        print(f"written_level_mv = {measure.worst(written) * 1000:.1f}")
    print(f"trim_level_mv = {levels[code] * 1000:.1f}")
    print(f"vssc_sleep_mv = {vssc_sleep * 1000:.1f}")
    print(f"vssc_access_mv = {vssc_access * 1000:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError, KeyError, ValueError) as error:
        print(f"pattern failed: {error}", file=sys.stderr)
        sys.exit(1)
