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


def column():
    """Columns 0 and 1 of the schematic array on transistors, since both sit on VCELL0, and the access
    devices of row 0's other cells on the wordline. The idle columns' precharge holds their bitlines
    at ground. Wire loads are those of the extracted array."""
    lines = [f"xcell_{row}_0 bl0 {'wl0' if row == 0 else '0'} vcell0 0 0 q_{row}_0 qb_{row}_0 sram5t" for row in range(16)]
    lines += [f"xcell_{row}_1 0 {'wl0' if row == 0 else '0'} vcell0 0 0 q_{row}_1 qb_{row}_1 sram5t" for row in range(16)]
    lines += [f"xaccess_0_{column} 0 wl0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u"
              for column in range(2, 16)]
    lines += ["cbl0 bl0 0 9.05f", "cwl0 wl0 0 13.25f", "cvcell0 vcell0 0 15.3f"]
    return lines


def deck(vdd, header, netlist):
    """A write 1 into a cell storing 0 on column 0, repeated over the codes of a bisection.

    WLEN, ASSIST and the column controls switch together as the sequencer's outputs do, so the
    wordline trails ASSIST by the row decoder and driver delay. WLEN spans the access phase less
    0.3 ns of sequencer skew, and the level is read as WLEN falls, with the wordline still up.
    The bisection runs inside one ngspice session so that the kit's models are read once. It
    visits the codes that measure.rising_nearest visits, which checks its result."""
    phase = phase_ns(vdd)
    start, edge = 0.5, 0.1
    wlen_off = start + phase - 0.3
    release = wlen_off + (2.5 if phase > 5 else 1.0)
    stop = release + 0.5
    target = 2.0 / 3.0 * vdd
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
        *[f"vt{bit} t{bit}_src 0 0\nrt{bit} t{bit}_src trim{bit} 1k" for bit in range(3)],
        "radd add 0 1k",
        "xdecoder add add add add wlen wlin0 " + " ".join(f"wlin{row}" for row in range(1, 16)) + " vdd 0 row_decoder",
        "xwordline wlin0 wl0 vdd 0 wl_driver",
        "xdriver bl0 d_n wen_n trim0 trim1 trim2 vdd 0 write_driver",
        "xprecharge bl0 pre0 0 precharge",
        "xheader vcell0 assist vdd vassist 0 assist_header",
        *column(),
        f".ic v(q_0_0)=0 v(qb_0_0)={vdd}",
        ".control",
        "save v(bl0) v(q_0_0)",
        "let low = 0",
        f"let high = {len(CODES)}",
        "while low < high",
        "  let code = floor((low + high)/2)",
        f"  alter @vt0[dc] = {vdd}*(code - 2*floor(code/2))",
        f"  alter @vt1[dc] = {vdd}*(floor(code/2) - 2*floor(code/4))",
        f"  alter @vt2[dc] = {vdd}*floor(code/4)",
        # A bound of 50 ps, a fiftieth or a 25th of the phase gave the same levels to 1 uV (ss, 1.0 V).
        f"  tran 50p {stop}n 0 {phase / 25:.4g}n",
        f"  meas tran level find v(bl0) at={wlen_off}n",
        f"  meas tran stored find v(q_0_0) at={stop - 0.1:.4g}n",
        '  set level = "$&level"',
        '  set stored = "$&stored"',
        # Only the constants plot lasts, so that low, high and code stay the loop's own.
        "  setplot const",
        "  destroy all",
        '  echo "trim level$&code = $level"',
        '  echo "trim stored$&code = $stored"',
        f"  if $level < {target:.12g}",
        "    let low = code + 1",
        "  else",
        "    let high = code",
        "  end",
        "end",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def search(vdd, folder, header, netlist):
    """Levels (V) and stored Q (V) of the codes simulated, by code, and the chosen code."""
    found = ngspice.results(ngspice.run(deck(vdd, header, netlist), folder, "trim_search"), "trim")
    levels = {int(key.removeprefix("level")): value for key, value in found.items() if key.startswith("level")}
    stored = {int(key.removeprefix("stored")): value for key, value in found.items() if key.startswith("stored")}

    def level_of(code):
        if code not in levels or code not in stored:
            raise ngspice.SimulationError(f"the trim run printed no level or stored Q for code {code}")
        return levels[code]

    code, visited = measure.rising_nearest(level_of, len(CODES), 2.0 / 3.0 * vdd)
    if sorted(visited) != sorted(levels):
        raise ngspice.SimulationError(f"the trim run simulated codes {sorted(levels)}, the bisection needs {sorted(visited)}")
    return visited, stored, code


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
