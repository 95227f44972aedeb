"""Model bench: block runs for the model's parameters, the access deck on the extracted array, and the comparison."""

import os
import re
import sys
from pathlib import Path

from . import harness, measure, model, ngspice, pattern, trim

ROOT = Path.cwd()
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
# Flip-flops of the sequencer on CLK besides start_q, which the block run carries (build/sequencer.spice)
CLOCKED_FLOPS = 27
SENSE_AMPS = 8
# Charge drawn from the replica bitline while its capacitance is measured
PROBE_AMPS = 30e-6
PROBE_NS = 1.2
CLOCK_NS = 3.5
TIMES = ["clock", "wlen", "far", "fast", "done", "rbl_level", "sense", "read0", "read1", "rbl_farad"]
ACCESS_ECHO = re.compile(r"^(tacc_ns|sae_ns|blm_one_mv|blm_zero_mv)\s*=\s*(\S+)\s*$", re.M)


def flop_clock_farad():
    """Clock pin capacitance of the sequencer's flip-flop, from the kit's typical Liberty."""
    text = LIBERTY.read_text()
    cell = text.index("cell (sg13g2_dfrbpq_1)")
    pin = text.index("pin (CLK)", cell)
    found = re.search(r"\bcapacitance\s*:\s*([0-9.eE+-]+)\s*;", text[pin:pin + 400])
    if not found:
        raise ngspice.SimulationError(f"no CLK capacitance for sg13g2_dfrbpq_1 in {LIBERTY}")
    return float(found.group(1)) * 1e-12


def buffered(name, node, points, supply):
    """A bench control through 200 ohm and a kit buffer, levels as shares of the supply."""
    wave = " ".join(f"{time:.4g}n {level * supply:.4g}" for time, level in points)
    return [f"v{name} {name}_src 0 PWL({wave})", f"r{name} {name}_src {name}_in 200",
            f"xin_{name} {node} {name}_in vdd 0 sg13g2_buf_1"]


def column(name, bitline, wordline, stored):
    """A read column: the read cell, 15 idle cells as their access devices (each holds the opposite
    value, so its Q is at ground for a read 1), wire, the precharge and an idle write driver."""
    lines = [f"xcell_{name} {bitline} {wordline} vdd 0 0 q_{name} qb_{name} sram5t",
             harness.held_low(f"{'qb' if stored else 'q'}_{name}")]
    lines += [f"xidle_{name}_{row} {bitline} 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u"
              for row in range(15)]
    lines += [f"cwire_{name} {bitline} 0 {pattern.BITLINE_F}", f"xprecharge_{name} {bitline} pre 0 precharge",
              f"xdriver_{name} {bitline} vdd vdd 0 0 vdd vdd 0 write_driver"]
    return lines


def read_deck(supply, lowv, header, netlist):
    """One read through the sequencer's CLK-to-WLEN path (the start_q flip-flop and the gates after
    it) and its RBL_DONE-to-SAE gates, the replica, and two sense amplifiers with their DOUT latches,
    one reading a 0 and one a 1 from a cell on the dummy row's far end, whose Q gives the read dip.
    The read cell adds one access gate to the dummy row's 16. Before the clock rises a current pulse
    on the replica bitline gives its capacitance, and the precharge then restores it."""
    phase = 20.0 if lowv or supply < 1.05 else 5.0
    edge = 0.1
    stop = CLOCK_NS + phase
    clock = [(0, 0), (CLOCK_NS, 0), (CLOCK_NS + edge, 1)]
    precharge = [(0, 0), (0.2, 0), (0.2 + edge, 1), (2.0, 1), (2.0 + edge, 0), (CLOCK_NS, 0), (CLOCK_NS + edge, 1)]
    probe_end = 0.5 + PROBE_NS
    lines = [
        "* model block run: read path without the array",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{trim.STDCELLS}"',
        # The operating point failed at ss in FAST with gmin and source stepping, as in the macro decks.
        ".options rshunt=1e12",
        f"vdd vdd 0 {supply}",
        "vref vref_src 0 0.1", "rref vref_src vref 100", "cref vref 0 1p",

        "* CLOCK AND SEQUENCER GATES",
        # These copy the cone of build/sequencer.spice from CLK and RBL_DONE to WLEN and SAE, with the
        # other cells on its nets as loads, and must follow it when the sequencer is synthesised anew.
        f"vclk clk_src 0 PWL({' '.join(f'{time:.4g}n {level * supply:.4g}' for time, level in clock)})",
        "rclk clk_src clk_in 200",
        "xin_clk clk clk_in vdd 0 sg13g2_buf_4",
        f"cflops clk 0 {CLOCKED_FLOPS * flop_clock_farad():.4g}",
        "xclock_load_a clock_load_a 0 0 clk vdd 0 sg13g2_a21oi_1",
        "xclock_load_b clock_load_b clk vdd 0 sg13g2_inv_1",
        "xclock_load_c clock_load_c clk vdd 0 sg13g2_buf_1",
        *buffered("clear", "clear_n", [(0, 0), (0.5, 0), (0.5 + edge, 1)], supply),
        "xstart start_q clk start_d clear_n vdd 0 sg13g2_dfrbpq_1",
        "xtoggle start_d start_q 0 vdd 0 sg13g2_xnor2_1",
        "xend end_q 0 start_q clear_n vdd 0 sg13g2_dfrbpq_1",
        "xactive active_n start_q end_q vdd 0 sg13g2_xnor2_1",
        "xactive_load_a active_load_a 0 active_n vdd 0 sg13g2_nor2_2",
        "xactive_load_b active_load_b 0 0 active_n vdd 0 sg13g2_nand3_1",
        "xdone_n rbl_done_n rbl_done vdd 0 sg13g2_inv_1",
        "xgate gate_n active_n vdd clk vdd 0 sg13g2_nand3b_1",
        "xsense_gate sae_seq 0 rbl_done_n gate_n vdd 0 sg13g2_nor3_1",
        "xdrive_sae sae_seq sae vdd 0 control_driver",
        "csae_wire sae 0 15.8f",
        "xwlen_gate wlen vdd rbl_done gate_n vdd 0 sg13g2_a21oi_1",
        "cwl_done wl_done 0 1f",

        "* ROW DECODER INPUT ON WLEN",
        "xdly1p wlen_1 wlen vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u",
        "xdly1n wlen_1 wlen 0 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u",
        "xdly2p wlen_2 wlen_1 vdd vdd sg13_lv_pmos w=0.6u l=0.2u ad=0.204p as=0.204p pd=1.88u ps=1.88u",
        "xdly2n wlen_2 wlen_1 0 0 sg13_lv_nmos w=0.3u l=0.2u ad=0.102p as=0.102p pd=1.28u ps=1.28u",

        "* REPLICA",
        f"vmode mode_src 0 {lowv * supply}", "rmode mode_src mode 1k",
        *buffered("rpre", "rpre_n", precharge, supply),
        "xreplica wlen mode rpre_n wl_done rbl_done vdd 0 replica",
        f"iprobe xreplica.rbl 0 PWL(0 0 0.5n 0 0.52n {PROBE_AMPS:.4g} {probe_end - 0.02:.4g}n {PROBE_AMPS:.4g} {probe_end:.4g}n 0)",

        "* SENSE ENABLE LOAD",
        *[f"xsaep{index} sae_n{index} sae vdd vdd sg13_lv_pmos w=2.0u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u\n"
          f"xsaen{index} sae_n{index} sae 0 0 sg13_lv_nmos w=1.0u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u"
          for index in range(SENSE_AMPS - 2)],

        "* READ PATHS",
        *buffered("pre", "pre", [(0, 1), (CLOCK_NS, 1), (CLOCK_NS + edge, 0)], supply),
        f"vcol col_src 0 {supply}",
        "xcol col col_src vdd 0 sg13g2_buf_1",
        "xcol_n col_n col vdd 0 sg13g2_inv_1",
    ]
    for bit, stored, wordline in ((0, 0, "0"), (1, 1, "xreplica.dwl_far")):
        lines += column(f"b{bit}", f"bl{bit}", wordline, stored)
        lines += [f"xmux{bit} 0 bl{bit} col col_n blm{bit} 0 col_mux",
                  f"xreference{bit} vref col col_n vrefm{bit} vdd 0 ref_load",
                  f"xsense{bit} blm{bit} vrefm{bit} sae out{bit} out_n{bit} vdd 0 sense_amp",
                  f"xlatch{bit} out{bit} out_n{bit} dout{bit} vdd 0 dout_latch",
                  harness.held_low(f"xlatch{bit}.{'state' if stored else 'state_n'}"),
                  f"xload{bit} load{bit} dout{bit} vdd 0 sg13g2_buf_1", f"cload{bit} load{bit} 0 2f"]
    half = supply / 2
    after = f"td={CLOCK_NS - 0.5}n"
    lines += [
        ".control",
        "save v(clk) v(wlen) v(xreplica.dwl_far) v(xreplica.fast_wl) v(xreplica.rbl) v(rbl_done) v(sae) v(dout0) v(dout1) v(q_b1)",
        f"tran 10p {stop}n 0 0.05n",
        f"meas tran dip min v(q_b1) from={CLOCK_NS}n to={stop}n",
        f"meas tran probe_high when v(xreplica.rbl)={0.95 * supply:.4g} fall=1 td=0.5n",
        f"meas tran probe_low when v(xreplica.rbl)={0.5 * supply:.4g} fall=1 td=0.5n",
        f"meas tran clock when v(clk)={half:.4g} rise=1 {after}",
        f"meas tran wlen when v(wlen)={half:.4g} rise=1 {after}",
        f"meas tran far when v(xreplica.dwl_far)={half:.4g} rise=1 {after}",
        f"meas tran done when v(rbl_done)={half:.4g} rise=1 {after}",
        "meas tran rbl_level find v(xreplica.rbl) at=$&done",
        f"meas tran sense when v(sae)={half:.4g} rise=1 {after}",
        f"meas tran read0 when v(dout0)={half:.4g} fall=1 {after}",
        f"meas tran read1 when v(dout1)={half:.4g} rise=1 {after}",
        f"meas tran fast when v(xreplica.fast_wl)={half:.4g} rise=1 {after}" if not lowv else "let fast = far",
        f"let rbl_farad = {PROBE_AMPS:.4g}*(probe_low - probe_high)/{0.45 * supply:.6g}",
    ]
    for name in ["dip", *TIMES]:
        lines.append(f'echo "model {name} = $&{name}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def dc_deck(supply, header, netlist, devices=True):
    """Static curves over supply: the replica cell's current, a kit inverter pair's currents over Vgs
    and Vds, inverter B's and the RBL detector's transfer curves, then the write driver at every code
    and the written cell's load at the run's own supply."""
    top = model.SUPPLIES[-1]
    lines = [
        "* model block run: static curves",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f"vdd vdd 0 {supply}",
        "vgate gate 0 1.0",
        "vdrain drain 0 0",
        "vq q 0 0",
        "vwrite bitline 0 0",
        "vload load 0 0",
        "vassist vassist 0 0.55",

        "* REPLICA CELL, Q TIED LOW",
        "xdummy drain gate gate 0 0 0 dummy_qb sram5t",
        "* DRIVE OF A KIT-SIZED INVERTER PAIR",
        # The PMOS sits with its source on ground and its gate and drain below it, so one sweep of
        # Vgs and Vds serves both devices.
        "vds ds 0 0",
        "vgs gs 0 0",
        "eds pds 0 ds 0 -1",
        "egs pgs 0 gs 0 -1",
        "vnsense ds nsense 0",
        "xdriven nsense gs 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u",
        "vpsense pds psense 0",
        "xdrivep psense pgs 0 0 sg13_lv_pmos w=1.0u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u",
        "* INVERTER B, Q FORCED",
        "xread 0 0 gate 0 0 q read_qb sram5t",
        "* RBL DETECTOR, SIZED AS IN THE REPLICA",
        "xdetectp detect q gate gate sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u",
        "xdetectn detect q 0 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u",
        "* WRITE DRIVER AND THE WRITTEN CELL",
        *[f"vt{bit} t{bit} 0 0" for bit in range(3)],
        "xdriver bitline 0 0 t0 t1 t2 vdd 0 write_driver",
        f"vwl wl 0 {supply}",
        "xheader vcell vdd vdd vassist 0 assist_header",
        "xwritten load wl vcell 0 0 written_q written_qb sram5t",
        "bset_written written_qb 0 i=v(written_qb)*1m",
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        f"dc vdrain 0 {top} 0.02 vgate {model.SUPPLIES[0]} {top + 0.001} 0.02",
        "wrdata cell.txt v(drain) v(gate) i(vdrain)",
        f"dc vq 0 {top} 0.01 vgate {model.SUPPLIES[0]} {top + 0.001} 0.02",
        "wrdata transfer.txt v(q) v(gate) v(read_qb) v(detect)",
        f"dc vload {0.3 * supply:.4g} {0.9 * supply:.4g} 0.01",
        "wrdata load.txt v(load) i(vload)",
    ]
    if devices:
        # Each point solves the whole deck, so the sweep stays within the levels that I_eff reads
        # (half the lowest supply to the highest), at 20 mV of Vds.
        low = model.SUPPLIES[0] / 2 - 0.01
        lines += [f"dc vds {low:.2f} {top + 0.001} 0.02 vgs {low:.2f} {top + 0.001} 0.01",
                  "wrdata device.txt v(ds) v(gs) i(vnsense) i(vpsense)"]
    for code in range(8):
        lines += [f"alter vt{bit} dc = {supply * (code >> bit & 1)}" for bit in range(3)]
        lines += [f"dc vwrite {0.3 * supply:.4g} {0.9 * supply:.4g} 0.01", f"wrdata driver{code}.txt v(bitline) i(vwrite)"]
    lines += [
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def access_deck(header, netlist):
    """benches/access.sp as it stands, with signoff's header and cells after its default parameters."""
    text = (ROOT / "benches" / "access.sp").read_text()
    lines = text.splitlines()
    defaults = next((index for index, line in enumerate(lines) if line.startswith(".param lowv=")), None)
    if defaults is None:
        raise ngspice.SimulationError("benches/access.sp has no default .param line")
    includes = [f'.include "{header}"', f'.include "{netlist}"', f'.include "{trim.STDCELLS}"']
    lines = lines[:defaults + 1] + includes + lines[defaults + 1:]
    lines = [re.sub(r"^\.include (build|spice)/", rf".include {ROOT}/\1/", line) for line in lines]
    return "\n".join(lines) + "\n"


def transistor_access(folder, header, netlist):
    text = ngspice.run(access_deck(header, netlist), folder, "access")
    found = {key: float(value) for key, value in ACCESS_ECHO.findall(text)}
    if "tacc_ns" not in found or "sae_ns" not in found:
        raise ngspice.SimulationError("the access run printed no tacc_ns or sae_ns")
    return found


def parameters(supply, lowv, folder, header, netlist):
    found = ngspice.results(ngspice.run(read_deck(supply, lowv, header, netlist), folder, "model_read"), "model")
    missing = [name for name in ["dip", *TIMES] if name not in found]
    if missing:
        raise ngspice.SimulationError(f"the read block run printed no {', '.join(missing)}")
    ngspice.run(dc_deck(supply, header, netlist), folder, "model_dc")
    return model.from_runs(supply, lowv, found, folder)


def static_figures(params, supply):
    code = model.trim_code(params, supply)
    target = 2 * supply / 3
    print(f"trim_code = {code}")
    print(f"level_error_mv = {abs(model.written_level(params, supply, code) - target) * 1000:.2f}")
    print(f"untrimmed_error_mv = {abs(model.written_level(params, supply, model.MIDDLE_CODE) - target) * 1000:.2f}")
    print(f"trip_mv = {model.trip_point(params, supply) * 1000:.1f}")


def blocks(supply, lowv, folder, header, netlist):
    """The model's written level and inverter B's trip point from the static block run alone."""
    ngspice.run(dc_deck(supply, header, netlist, devices=False), folder, "model_dc")
    print(f"supply_v = {supply}")
    static_figures(model.static_parameters(supply, lowv, folder), supply)


def supplies():
    """Mode, compared supply and block supply. The block runs take the other mode's supply of the
    corner, so that the model is judged at a supply where none of its runs was made."""
    lowv = int(float(os.environ.get("SIGNOFF_LOWV", "0")))
    vdd, vlow = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VLOW"])
    compared, block = (vlow, vdd) if lowv else (vdd, vlow)
    if abs(compared - block) < 0.01:
        raise model.ModelError(f"the block supply {block} V is the compared supply")
    return lowv, compared, block


def main():
    header, netlist, folder = ngspice.environment()
    if "--blocks" in sys.argv[1:]:
        lowv = int(float(os.environ.get("SIGNOFF_LOWV", "0")))
        blocks(float(os.environ["SIGNOFF_VLOW"] if lowv else os.environ["SIGNOFF_VDD"]), lowv, folder, header, netlist)
        return
    lowv, supply, block = supplies()
    params = parameters(block, lowv, folder, header, netlist)
    at_block = model.access_segments(params, block)
    segments = model.access_segments(params, supply)
    predicted = sum(segments.values())
    measured = transistor_access(folder, header, netlist)
    tacc = measured["tacc_ns"]
    model.write_curve(params, Path(folder) / "curve.csv")

    print(f"access_error_pct = {abs(predicted - tacc) / tacc * 100:.2f}")
    print(f"supply_v = {supply}")
    print(f"block_supply_v = {block}")
    print(f"model_access_ns = {predicted:.4f}")
    print(f"model_block_access_ns = {sum(at_block.values()):.4f}")
    print(f"transistor_access_ns = {tacc:.4f}")
    for name, value in segments.items():
        print(f"{name}_share_pct = {value / predicted * 100:.1f}")
        print(f"{name}_ns = {value:.4f}")
        print(f"{name}_block_ns = {at_block[name]:.4f}")
    print(f"block_read_ns = {params.block_read_ns:.4f}")
    print(f"replica_block_ns = {params.replica_block_ns:.4f}")
    print(f"rbl_ff = {params.rbl_farad * 1e15:.2f}")
    print(f"rbl_level_pct = {params.trip_share * 100:.1f}")
    print(f"transistor_sae_ns = {measured['sae_ns']:.4f}")
    static_figures(params, supply)
    print(f"margin_mv = {model.read_margin(params, supply) * 1000:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError, model.ModelError, KeyError, ValueError, OSError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
