"""Write-level trim: simulate the write driver on its column at all eight codes and pick the nearest to 2/3 VDD."""

import os
import sys
from pathlib import Path

from . import measure, ngspice

CODES = range(8)
MIDDLE_CODE = 4
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def write_pulse_ns(vdd):
    """Wordline time of a write: LOWV runs a 20 ns access phase, FAST a 5 ns one."""
    return 15.0 if vdd < 1.04 else 3.5


def driven(name, node, points, vdd):
    """A bench control through its source resistance and a kit buffer."""
    wave = " ".join(f"{time}n {level * vdd:.4g}" for time, level in points)
    return (f"v{name} {name}_src 0 PWL({wave})\n"
            f"r{name} {name}_src {name}_in 200\n"
            f"x{name} {node} {name}_in vdd 0 sg13g2_buf_2\n")


def deck(vdd, header, netlist, codes=CODES):
    """One ngspice run: a write 1 into a cell storing 0 on column 0, repeated for each code."""
    pulse = write_pulse_ns(vdd)
    wl_on, wl_off = 1.0, 1.0 + pulse
    release = wl_off + 1.0
    stop = release + 0.5
    edge = 0.1
    lines = [
        "* trim search on column 0",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{STDCELLS}"',
        ".options method=gear reltol=1e-4",
        f"vdd vdd 0 {vdd}",
        "vassist vassist 0 0.55",
        driven("pre", "pre0", [(0, 1), (0.3, 1), (0.3 + edge, 0), (release, 0), (release + edge, 1)], vdd),
        driven("wen", "wen_n", [(0, 1), (0.5, 1), (0.5 + edge, 0), (release, 0), (release + edge, 1)], vdd),
        driven("dat", "d_n", [(0, 1), (0.5, 1), (0.5 + edge, 0), (release, 0), (release + edge, 1)], vdd),
        driven("ast", "assist", [(0, 0), (0.5, 0), (0.5 + edge, 1), (release, 1), (release + edge, 0)], vdd),
        driven("wlin", "wlin0", [(0, 1), (wl_on, 1), (wl_on + edge, 0), (wl_off, 0), (wl_off + edge, 1)], vdd),
        "vt0 t0_src 0 0",
        "vt1 t1_src 0 0",
        "vt2 t2_src 0 0",
        "rt0 t0_src trim0 1k",
        "rt1 t1_src trim1 1k",
        "rt2 t2_src trim2 1k",
        "xdriver bl0 d_n wen_n trim0 trim1 trim2 vdd 0 write_driver",
        "xprecharge bl0 pre0 0 precharge",
        "xheader vcell0 assist vdd vassist 0 assist_header",
        "xwordline wlin0 wl0 vdd 0 wl_driver",
        "xarray bl0 " + " ".join(["0"] * 15) + " wl0 " + " ".join(["0"] * 15) + " vcell0 " + " ".join(["vdd"] * 7) + " 0 0 sram_array",
        f".ic v(xarray.q_0_0)=0 v(xarray.qb_0_0)={vdd}",
        ".control",
        "save v(bl0) v(xarray.q_0_0) v(xarray.qb_0_0)",
    ]
    for code in codes:
        lines += [f"alter vt{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(3)]
        lines += [
            f"tran 50p {stop}n",
            f"meas tran level find v(bl0) at={wl_off - 0.05}n",
            f"meas tran stored find v(xarray.q_0_0) at={stop - 0.1}n",
            f'echo "trim level{code} = $&level"',
            f'echo "trim stored{code} = $&stored"',
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def search(vdd, folder, header, netlist):
    """Levels of all codes in volts and the chosen code."""
    text = ngspice.run(deck(vdd, header, netlist), folder, "trim")
    found = ngspice.results(text, "trim")
    try:
        levels = [found[f"level{code}"] for code in CODES]
        stored = [found[f"stored{code}"] for code in CODES]
    except KeyError as error:
        raise ngspice.SimulationError(f"the trim run printed no {error.args[0]}") from error
    target = 2.0 / 3.0 * vdd
    return levels, stored, measure.nearest(levels, target)


def main():
    header, netlist, folder = ngspice.environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    levels, stored, code = search(vdd, folder, header, netlist)
    target = 2.0 / 3.0 * vdd
    print(f"trim_code = {code}")
    print(f"level_error_mv = {abs(levels[code] - target) * 1000:.2f}")
    print(f"untrimmed_error_mv = {abs(levels[MIDDLE_CODE] - target) * 1000:.2f}")
    steps = [abs(upper - lower) * 1000 for lower, upper in zip(levels, levels[1:])]
    print(f"largest_step_mv = {max(steps):.2f}")
    print(f"flipped_at_code = {int(stored[code] > vdd / 2)}")
    for number, level in enumerate(levels):
        print(f"level_code{number}_mv = {level * 1000:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError, KeyError, ValueError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        sys.exit(1)
