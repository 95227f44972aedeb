"""Python model of the macro: access time, written level and read margin against supply, from block runs.

A corner enters through the block runs made at that corner, and mismatch through the sample that
those runs carry, so every function takes the Parameters of one corner and sample and a supply.

The read run is timed at one supply (Parameters.supply). Its gate segments are carried to another
supply as C V / I_eff(V), with I_eff the effective drive current of a kit inverter pair from the
static run's device sweep. The bitline segment's discharge is solved again at the new supply from
C_RBL (read run), the replica cell's current against RBL and the RBL detector's trip (static run, at
the new supply's point of their sweeps). The rest of the read run's replica time is carried as a gate
delay. The static run sweeps its devices over every supply, since those are device curves and not
timed runs."""

import math
from dataclasses import dataclass, field
from pathlib import Path

from . import measure

SUPPLIES = [round(0.9 + 0.02 * index, 2) for index in range(22)]
CODES = range(8)
MIDDLE_CODE = 4
DISCHARGE_CELLS = {0: 4, 1: 2}  # replica cells on RBL in FAST and LOWV
LATE_CELLS = 2  # FAST cells that wait for the mode gate
STEPS = 400


class ModelError(ValueError):
    pass


# BLOCK RUN TABLES

def read_columns(path, names):
    """Named columns of a block run's wrdata file, with at least two points of curve."""
    try:
        columns = measure.read_columns(path, names)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from error
    if len(columns[names[0].lower()]) < 2:
        raise ModelError(f"{path} holds no curve")
    return {name: columns[name.lower()] for name in names}


def by_supply(columns, scale, values, outer="v(gate)"):
    """Split a two-level sweep into one curve per value of the outer sweep, keyed in volts."""
    curves = {}
    for supply, x, y in zip(columns[outer], columns[scale], columns[values]):
        curves.setdefault(round(supply, 3), ([], []))
        curves[round(supply, 3)][0].append(x)
        curves[round(supply, 3)][1].append(y)
    return curves


def interpolate(xs, ys, x):
    """Linear interpolation in a rising table; a point outside it is an error."""
    if len(xs) < 2 or x < xs[0] - 1e-9 or x > xs[-1] + 1e-9:
        raise ModelError(f"{x:.4g} lies outside the table ({xs[0] if xs else 'empty'} to {xs[-1] if xs else ''})")
    return measure.value_at(xs, ys, min(max(x, xs[0]), xs[-1]))


def between_supplies(curves, supply, pick):
    """pick(curve) at the supply, linear between the two supplies of the sweep around it."""
    grid = sorted(curves)
    if not grid or supply < grid[0] - 1e-9 or supply > grid[-1] + 1e-9:
        raise ModelError(f"{supply} V lies outside the swept supplies")
    upper = next(index for index, value in enumerate(grid) if value >= supply - 1e-9)
    if abs(grid[upper] - supply) < 1e-9 or upper == 0:
        return pick(curves[grid[upper]])
    low, high = grid[upper - 1], grid[upper]
    share = (supply - low) / (high - low)
    return (1 - share) * pick(curves[low]) + share * pick(curves[high])


def zero_crossing(xs, ys, downward=False):
    """x where y first changes sign, scanning up the table or down it."""
    order = list(range(len(xs)))[::-1] if downward else list(range(len(xs)))
    for first, second in zip(order, order[1:]):
        if ys[first] == 0:
            return xs[first]
        if (ys[first] < 0) != (ys[second] < 0):
            return xs[first] + (xs[second] - xs[first]) * ys[first] / (ys[first] - ys[second])
    raise ModelError("the curve never crosses zero")


def line_fit(xs, ys):
    """Least-squares slope and intercept."""
    if len(xs) < 2:
        raise ModelError("a line needs two points")
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise ModelError("a line needs two distinct points")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


# PARAMETERS

@dataclass
class Parameters:
    supply: float
    lowv: int
    sequencer_ns: float  # CLK to WLEN plus RBL_DONE to SAE
    wordline_ns: float  # WLEN to the dummy row's far end
    latch_ns: float  # SAE to DOUT, slower of a read 0 and a read 1
    mode_gate_ns: float  # far end to the FAST cells' wordline
    rbl_farad: float
    trip_share: float  # RBL at RBL_DONE over the supply
    dip_share: float  # lowest Q of a stored 1 in a read over the supply
    drive: tuple = ((), ())  # ([supply], [n plus p effective current])
    detector: tuple = ((), ())  # ([supply], [RBL detector trip])
    replica_lag_ns: float = 0.0  # far end to RBL_DONE less the discharge to the detector's trip
    cell: dict = field(default_factory=dict)  # supply: ([RBL], [cell current])
    transfer: dict = field(default_factory=dict)  # supply: ([Q], [QB - Q])
    drivers: dict = field(default_factory=dict)  # code: (open level over supply, ohms)
    load: tuple = (0.0, 0.0)  # written cell: siemens, level of no current
    block_read_ns: float = 0.0
    replica_block_ns: float = 0.0


def from_runs(supply, lowv, found, folder):
    """Parameters from the read block run's echoed times (s) and the static run's tables in folder."""
    folder = Path(folder)
    ns = {name: found[name] * 1e9 for name in ("clock", "wlen", "far", "fast", "done", "sense", "read0", "read1")}
    order = [ns["clock"], ns["wlen"], ns["far"], ns["done"], ns["sense"]]
    if any(later <= earlier for earlier, later in zip(order, order[1:])):
        raise ModelError(f"the read block run's events are out of order: {ns}")
    cell = read_columns(folder / "cell.txt", ["v(drain)", "v(gate)", "i(vdrain)"])
    cell["sink"] = [-value for value in cell["i(vdrain)"]]
    params = Parameters(
        supply=supply, lowv=lowv,
        sequencer_ns=ns["wlen"] - ns["clock"] + ns["sense"] - ns["done"],
        wordline_ns=ns["far"] - ns["wlen"],
        latch_ns=max(ns["read0"], ns["read1"]) - ns["sense"],
        mode_gate_ns=0.0 if lowv else ns["fast"] - ns["far"],
        rbl_farad=found["rbl_farad"],
        trip_share=found["rbl_level"] / supply,
        dip_share=found["dip"] / supply,
        drive=effective_drive(folder),
        detector=detector_trip(folder),
        cell=by_supply(cell, "v(drain)", "sink"),
        transfer=transfer_gap(folder),
        block_read_ns=max(ns["read0"], ns["read1"]) - ns["clock"],
        replica_block_ns=ns["done"] - ns["far"],
    )
    if not 0 < params.rbl_farad < 1e-12 or not 0 < params.trip_share < 1:
        raise ModelError(f"replica capacitance {params.rbl_farad} F or trip share {params.trip_share} is out of range")
    params.replica_lag_ns = params.replica_block_ns - discharge_ns(params, supply)
    params.drivers, params.load = static_runs(folder, supply)
    return params


def transfer_gap(folder):
    """Inverter B's output less its input against Q, at each swept supply."""
    transfer = read_columns(Path(folder) / "transfer.txt", ["v(q)", "v(gate)", "v(read_qb)"])
    transfer["gap"] = [qb - q for q, qb in zip(transfer["v(q)"], transfer["v(read_qb)"])]
    return by_supply(transfer, "v(q)", "gap")


def effective_drive(folder):
    """I_eff = (I(Vgs = V, Vds = V/2) + I(Vgs = V/2, Vds = V)) / 2 of the NMOS and the PMOS of a kit
    inverter pair, summed, at each supply of the model."""
    table = read_columns(Path(folder) / "device.txt", ["v(ds)", "v(gs)", "i(vnsense)", "i(vpsense)"])
    table["pair"] = [abs(n) + abs(p) for n, p in zip(table["i(vnsense)"], table["i(vpsense)"])]
    curves = by_supply(table, "v(ds)", "pair", outer="v(gs)")
    return list(SUPPLIES), [effective_current(curves, supply) for supply in SUPPLIES]


def effective_current(curves, supply):
    """The pair's effective current at one supply, from its curves against Vds, one a Vgs."""
    def current(gate, drain):
        return between_supplies(curves, gate, lambda curve: interpolate(curve[0], curve[1], drain))
    return (current(supply, supply / 2) + current(supply / 2, supply)) / 2


def detector_trip(folder):
    """The RBL detector's trip point, where its output equals its input, at each swept supply."""
    table = read_columns(Path(folder) / "transfer.txt", ["v(q)", "v(gate)", "v(detect)"])
    table["gap"] = [out - q for q, out in zip(table["v(q)"], table["v(detect)"])]
    curves = by_supply(table, "v(q)", "gap")
    supplies = sorted(curves)
    return supplies, [zero_crossing(*curves[supply]) for supply in supplies]


def static_parameters(supply, lowv, folder):
    """Parameters of the static run alone, for the written level and the trip point."""
    drivers, load = static_runs(Path(folder), supply)
    return Parameters(supply=supply, lowv=lowv, sequencer_ns=0.0, wordline_ns=0.0, latch_ns=0.0, mode_gate_ns=0.0,
                      rbl_farad=0.0, trip_share=0.0, dip_share=0.0, drivers=drivers, load=load,
                      transfer=transfer_gap(folder))


def static_runs(folder, supply):
    """The write driver at every code and the written cell's load, from the static run's tables."""
    load = read_columns(folder / "load.txt", ["v(load)", "i(vload)"])
    drivers = {code: thevenin(*columns_of(folder / f"driver{code}.txt", "v(bitline)", "i(vwrite)"), supply) for code in CODES}
    return drivers, cell_load(load["v(load)"], [-value for value in load["i(vload)"]], supply)


def columns_of(path, scale, values):
    table = read_columns(path, [scale, values])
    return table[scale], table[values]


# ACCESS TIME

def on_table(table, supply):
    supplies, values = table
    return interpolate(list(supplies), list(values), supply)


def stage_scale(params, supply):
    """A gate's delay goes as C V / I_eff(V), so t(V) = t(V0) (V / V0) (I_eff(V0) / I_eff(V))."""
    return supply / params.supply * on_table(params.drive, params.supply) / on_table(params.drive, supply)


def cell_current(params, rbl, supply):
    """Replica cell current (A) with RBL at rbl and its wordline at the supply."""
    return between_supplies(params.cell, supply, lambda curve: interpolate(curve[0], curve[1], rbl))


def discharge_ns(params, supply):
    """Wordline far end to RBL at the detector's trip: C_RBL dV/dt = -N I_cell(V), from the supply down.

    With a constant current this is C_RBL (V - V_trip) / (N I_cell). In FAST two of the four cells
    join after the mode gate, whose lag scales as a gate delay."""
    cells = DISCHARGE_CELLS[params.lowv]
    late = params.mode_gate_ns * stage_scale(params, supply) if cells > LATE_CELLS else 0.0
    level, trip = supply, on_table(params.detector, supply)
    if not 0 < trip < supply:
        raise ModelError(f"the RBL detector trips at {trip:.3f} V on a {supply} V supply")
    step = (level - trip) / STEPS
    elapsed = 0.0
    while level > trip + 1e-12:
        count = cells if elapsed >= late else cells - LATE_CELLS
        current = count * cell_current(params, level - step / 2, supply)
        if current <= 0:
            raise ModelError(f"no replica cell current at RBL = {level:.3f} V")
        elapsed += params.rbl_farad * step / current * 1e9
        level -= step
    return elapsed


def replica_ns(params, supply):
    """Far end to RBL_DONE: the discharge, and the lag that the read run shows beyond it (the
    detector's switching and the dummy row's rise at its cells), carried as a gate delay."""
    return discharge_ns(params, supply) + params.replica_lag_ns * stage_scale(params, supply)


def access_segments(params, supply):
    """Access time (ns) as its four segments."""
    scale = stage_scale(params, supply)
    return {
        "sequencer": params.sequencer_ns * scale,
        "wordline": params.wordline_ns * scale,
        "bitline": replica_ns(params, supply),
        "latch": params.latch_ns * scale,
    }


def access_ns(params, supply):
    return sum(access_segments(params, supply).values())


# WRITTEN LEVEL

def thevenin(bitline, current, supply):
    """Driver as its open level over the supply and its output resistance, fitted from 1/2 to 5/6 VDD."""
    points = [(level, amps) for level, amps in zip(bitline, current) if 0.5 * supply <= level <= 0.84 * supply]
    slope, intercept = line_fit([level for level, _ in points], [amps for _, amps in points])
    if slope >= 0:
        raise ModelError("the write driver's current does not fall with the bitline level")
    return -intercept / slope / supply, -1.0 / slope


def cell_load(bitline, current, supply):
    """Written cell's load as a conductance and the level where it draws nothing, near 2/3 VDD."""
    points = [(level, amps) for level, amps in zip(bitline, current) if 0.5 * supply <= level <= 0.84 * supply]
    slope, intercept = line_fit([level for level, _ in points], [amps for _, amps in points])
    if slope <= 0:
        raise ModelError("the written cell's load does not rise with the bitline level")
    return slope, -intercept / slope


def written_level(params, supply, code):
    """Divider against the cell: (r V - V_bl) / R = G (V_bl - V_0), so V_bl = (r V + R G V_0) / (1 + R G)."""
    ratio, resistance = params.drivers[code]
    conductance, rest = params.load
    return (ratio * supply + resistance * conductance * rest) / (1 + resistance * conductance)


def trim_code(params, supply):
    """The code whose written level is nearest 2/3 VDD, as the trim procedure picks it."""
    return measure.nearest([written_level(params, supply, code) for code in CODES], 2 * supply / 3)


# READ MARGIN

def trip_point(params, supply):
    """Inverter B's trip point, where its output QB equals its input Q."""
    return between_supplies(params.transfer, supply, lambda curve: zero_crossing(*curve))


def read_margin(params, supply):
    """The stored 1's lowest Q in a read less inverter B's trip point. The dip is a share of the
    supply, since the pull-up and the access device that set it both scale with it."""
    return params.dip_share * supply - trip_point(params, supply)


# SUPPLY CURVE

def write_curve(params, path):
    lines = ["supply_v,access_ns,trim_code,written_level_v,read_margin_mv"]
    for supply in SUPPLIES:
        code = trim_code(params, supply)
        lines.append(f"{supply:.2f},{access_ns(params, supply):.4f},{code},{written_level(params, supply, code):.4f},"
                     f"{read_margin(params, supply) * 1000:.1f}")
    Path(path).write_text("\n".join(lines) + "\n")
