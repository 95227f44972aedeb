from pathlib import Path

import pytest

from wanfive import cosim, measure, ngspice

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sequencer.sv"
VDD = 1.2
PERIOD_NS = 10
OUTPUTS = ["sleep_n", "sae", "pre0", "row0", "col"]


def driven(name, points):
    wave = " ".join(f"{time}n {level * VDD:.3g}" for time, level in points)
    return f"v{name} {name} 0 PWL({wave})"


def deck(subcircuit):
    """Reset, then reads that alternate between words 0 and 3, with RBL_DONE high so that SAE pulses."""
    cycles = 8
    clock = [(0, 0)]
    for index in range(cycles):
        rise = (index + 1) * PERIOD_NS
        clock += [(rise, 0), (rise + 0.1, 1), (rise + PERIOD_NS / 2, 1), (rise + PERIOD_NS / 2 + 0.1, 0)]
    address = [(0, 0)]
    for index in range(2, cycles):
        change = (index + 0.5) * PERIOD_NS
        level = index % 2
        address += [(change, 1 - level), (change + 0.1, level)]
    inputs = ["rst_n", "en", "we", "sleep", *cosim.bits("addr", 5), *cosim.bits("din", 8), "mode", "wl_done", "rbl_done"]
    levels = {name: [(0, 0)] for name in inputs}
    levels["rst_n"] = [(0, 0), (1.5 * PERIOD_NS, 0), (1.5 * PERIOD_NS + 0.1, 1)]
    levels["en"] = [(0, 1)]
    levels["rbl_done"] = [(0, 1)]
    levels["addr0"] = levels["addr1"] = address
    ports = cosim.header_ports(RTL)
    nodes = [node.lower() for name, _, width in ports for node in cosim.bits(name, width)]
    lines = [
        "* sequencer co-simulation",
        subcircuit,
        "xsequencer " + " ".join(nodes) + " vddd 0 sequencer",
        f"vddd vddd 0 {VDD}",
        driven("clk", clock),
        *[driven(name, points) for name, points in levels.items()],
        ".control",
        f"tran 50p {(cycles + 1) * PERIOD_NS}n",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata outputs.txt " + " ".join(f"v({name})" for name in OUTPUTS),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def test_sequencer_runs_from_a_folder_with_capitals(tmp_path):
    folder = tmp_path / "CosimRun"
    folder.mkdir()
    design = cosim.compile_rtl(RTL, folder)
    subcircuit = cosim.subcircuit(cosim.header_ports(RTL), design, VDD, 0.1, 0.05, buffer=None)
    ngspice.run(deck(subcircuit), folder, "cosim")
    table = measure.read_table(folder / "outputs.txt", [f"v({name})" for name in OUTPUTS])
    for name in OUTPUTS:
        values = table[f"v({name})"]
        assert min(values) < 0.1 * VDD and max(values) > 0.9 * VDD, f"{name} never toggled"
    assert len(measure.pulses(table["time"], table["v(sae)"], VDD / 2)) >= 3


def test_missing_design_fails_the_run(tmp_path):
    folder = tmp_path / "CosimRun"
    folder.mkdir()
    subcircuit = cosim.subcircuit(cosim.header_ports(RTL), folder / "absent", VDD, 0.1, 0.05, buffer=None)
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck(subcircuit), folder, "cosim")


def test_design_name_must_survive_lowercasing():
    with pytest.raises(ValueError):
        cosim.subcircuit(cosim.header_ports(RTL), "Sequencer", VDD, 0.1, 0.05)
