"""Write-level trim: simulate the write driver on its column and pick the code nearest 2/3 VDD."""

import os
import sys
from pathlib import Path

from . import measure, ngspice

CODES = range(8)
MIDDLE_CODE = 4
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def phase_ns(vdd):
    """Access phase of the mode that runs at this supply: LOWV 20 ns, FAST 5 ns."""
    return 20.0 if vdd < 1.04 else 5.0


def driven(name, node, points, vdd):
    """A bench control through its source resistance and a kit buffer."""
    wave = " ".join(f"{time}n {level * vdd:.4g}" for time, level in points)
    return (f"v{name} {name}_src 0 PWL({wave})\n"
            f"r{name} {name}_src {name}_in 200\n"
            f"x{name} {node} {name}_in vdd 0 sg13g2_buf_2\n")


def deck(vdd, code, header, netlist):
    """A write 1 into a cell storing 0 on column 0 at one trim code.

    WLEN, ASSIST and the column controls switch together as the sequencer's outputs do, so the
    wordline trails ASSIST by the row decoder and driver delay. WLEN spans the access phase less
    0.3 ns of sequencer skew, and the level is read as WLEN falls, with the wordline still up."""
    phase = phase_ns(vdd)
    start, edge = 0.5, 0.1
    wlen_off = start + phase - 0.3
    release = wlen_off + (2.5 if phase > 5 else 1.0)
    stop = release + 0.5
    on = [(0, 0), (start, 0), (start + edge, 1), (release, 1), (release + edge, 0)]
    off = [(0, 1), (start, 1), (start + edge, 0), (release, 0), (release + edge, 1)]
    lines = [
        "* trim search on column 0",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{STDCELLS}"',
        ".options method=gear reltol=1e-4",
        f"vdd vdd 0 {vdd}",
        "vassist vassist 0 0.55",
        driven("pre", "pre0", off, vdd),
        driven("wen", "wen_n", off, vdd),
        driven("dat", "d_n", off, vdd),
        driven("ast", "assist", on, vdd),
        driven("wlen", "wlen", [(0, 0), (start, 0), (start + edge, 1), (wlen_off, 1), (wlen_off + edge, 0)], vdd),
        *[f"vt{bit} t{bit}_src 0 {vdd if code >> bit & 1 else 0}\nrt{bit} t{bit}_src trim{bit} 1k" for bit in range(3)],
        "radd add 0 1k",
        "xdecoder add add add add wlen wlin0 " + " ".join(f"wlin{row}" for row in range(1, 16)) + " vdd 0 row_decoder",
        "xwordline wlin0 wl0 vdd 0 wl_driver",
        "xdriver bl0 d_n wen_n trim0 trim1 trim2 vdd 0 write_driver",
        "xprecharge bl0 pre0 0 precharge",
        "xheader vcell0 assist vdd vassist 0 assist_header",
        "xarray bl0 " + " ".join(["0"] * 15) + " wl0 " + " ".join(["0"] * 15) + " vcell0 " + " ".join(["vdd"] * 7) + " 0 0 sram_array",
        f".ic v(xarray.q_0_0)=0 v(xarray.qb_0_0)={vdd}",
        ".control",
        "save v(bl0) v(xarray.q_0_0) v(xarray.qb_0_0)",
        f"tran 50p {stop}n",
        f"meas tran level find v(bl0) at={wlen_off}n",
        f"meas tran stored find v(xarray.q_0_0) at={stop - 0.1}n",
        f'echo "trim level{code} = $&level"',
        f'echo "trim stored{code} = $&stored"',
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def search(vdd, folder, header, netlist):
    """Levels (V) and stored Q (V) of the codes simulated, by code, and the chosen code."""
    stored = {}

    def level_of(code):
        text = ngspice.run(deck(vdd, code, header, netlist), folder, f"trim_code{code}")
        found = ngspice.results(text, "trim")
        try:
            stored[code] = found[f"stored{code}"]
            return found[f"level{code}"]
        except KeyError as error:
            raise ngspice.SimulationError(f"the trim run printed no {error.args[0]}") from error

    code, levels = measure.rising_nearest(level_of, len(CODES), 2.0 / 3.0 * vdd)
    return levels, stored, code


def main():
    header, netlist, folder = ngspice.environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    levels, stored, code = search(vdd, folder, header, netlist)
    target = 2.0 / 3.0 * vdd
    print(f"trim_code = {code}")
    print(f"level_error_mv = {abs(levels[code] - target) * 1000:.2f}")
    print(f"untrimmed_error_mv = {abs(levels[MIDDLE_CODE] - target) * 1000:.2f}")
    print(f"flipped_at_code = {int(stored[code] > vdd / 2)}")
    print(f"codes_simulated = {len(levels)}")
    for number in sorted(levels):
        print(f"level_code{number}_mv = {levels[number] * 1000:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError, KeyError, ValueError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        sys.exit(1)
