# Design notes

Each entry is a failure met while designing: what failed, its cause and its fix. Figures name the run that gave them. Every figure here comes from the schematic (no layout is drawn yet).

## Sequencer and rows

- **Port order of the synthesised netlist.** The SPICE subcircuit written from Yosys's netlist had its ports in another order than the RTL header, because read_slang does not keep the header's order. `scripts/netlist_to_spice.py` now takes the order from the RTL header.
- **Flip-flops left unmapped.** dfflibmap mapped few of the sequencer's flip-flops, because the kit has only flip-flops with a reset pin. Running `dfflegalize -cell $_DFF_PN0_ 01` first maps them all.
- **Undriven outputs in Yosys's check.** `check -assert` reported undriven nets because Yosys did not know the kit cells. The script now reads the Liberty with `read_liberty -lib` first.
- **Latch check matched the delay cells.** The pattern `sg13g2_dl*` also matched `sg13g2_dlygate*`. It is narrowed to `dlh*` and `dll*`.
- **Precharge released after the wordline.** The first decode run at tt gave the precharge release 0.10 ns after the wordline reached 10 % of VDD. One small gate drove all 16 PRE lines, and ABC neither buffers nor resizes without a delay target. The synthesis script now gives ABC a 500 ps target, a `sg13g2_buf_1` driver and a 15 fF load on every output, and the margin is 0.20 ns at tt (decode bench, FAST).
- **Operating point failed at ss.** In the decode bench gmin and source stepping both failed at ss. The bench ramps its supplies over 1 ns, skips the operating point and sets every flip-flop in a reset cycle.
- **Second wordline pulse in a read.** WLEN is gated by SAE, so RBL_DONE must stay high until RPRE_N precharges the replica bitline again. A stand-in delay chain on WLEN let RBL_DONE fall and the wordline rise a second time. The replica holds RBL_DONE by construction, because its bitline stays discharged until RPRE_N falls.

## Read path and replica

- **Kickback on a stiff reference.** A sizing bench that fed BLM through 1 kohm and VREFM straight from ref_load decided the wrong way with 20 mV of overdrive. The kick of about 170 mV, common to both inputs, decayed at once on the stiff side only. Both inputs must see the same floating impedance, so ref_load feeds VREF through long NMOS devices into a copy of a bitline with both mux legs.
- **Slow StrongARM decision.** The first latch took 0.73 ns at ss with 20 mV of overdrive. Wide latch NMOS held both latch nodes near threshold and high-trip output inverters waited for nearly full swing. Smaller latch devices, a wider enable inverter and input pair, and minimum output inverters gave 0.50 ns (sense amplifier bench, FAST ss).
- **False offset from leakage.** The offset bench showed 38 mV at ff with no mismatch. Cell leakage flowed through a 1 Mohm bitline feed, and the junction device of ref_load leaked through its channel. The bench feed is now 100 kohm and the junction device has both ends on the reference line. The offset at ff without mismatch is now +0.6 mV.
- **Offset over its budget.** The offset run at tt gives a worst of 39.3 mV over 30 samples (seed 3), against the 35 mV budgeted. Most of the sigma of 10.7 mV comes from the input pair. The read swing rows use the measured 39.3 mV, and the input pair is the place to look when this is tightened.
- **Systematic offset follows capacitance balance.** It moved by about 10 mV when the wire load on both sides went from 6 fF to 3.84 fF. The bitline copy in ref_load does not yet carry the precharge and write-driver junctions, and must follow the drawn bitline once it is extracted.
- **ngspice control traps.** `meas` in a control block takes no `v(a,b)`, `<` and `>` inside `let` and `if` are read as redirection (use `lt` and `gt`), `compose` reads a list of negative numbers as one subtraction, and a failed `meas` voids the run until the transient end time covers every sample point.

## Macro benches

- **Pattern bench slow.** The first macro pattern run took over 15 minutes in FAST at tt. The transient step of 20 ps was also the largest internal step, since ngspice takes the smaller of the print step and a fiftieth of the run as its limit. The decks now give the limit explicitly (a twentieth of the clock period), and a FAST pattern run takes about 11 CPU minutes.
- **Timestep too small on VREF.** A LOWV pattern run stopped at 111 ns with the time step collapsing on the VREF node, which had only the 100 ohm bench source resistance and the feed devices' gates on it. The bench now decouples its VREF rail with 1 pF, as a reference rail on a chip would be.

## Cell and write path

- **Write 1 fails in slow mismatch samples at ss, -20 C.** The write rows with 30 fixed-seed samples (first CI run) failed 2 of 30 samples at ss in FAST (1.08 V, 3.5 ns wordline) and 3 of 30 in LOWV (0.9 V, 15 ns wordline). In both, the write 1 does not flip: Q rises only to VDD less a body-affected threshold, and inverter B's pull-down then works near threshold, so its spread dominates. The slowest sample that flipped took 3.32 ns in FAST and 14.0 ns in LOWV, against the reserve of a third of the pulse that the plan asks for. fs and sf pass with the slowest write 1 at 1.20 ns (FAST) and 3.33 ns (LOWV). Inverter B's pull-down must be strengthened against its leakage at ff, or the LOWV pulse lengthened, and this is open.
- **Standby over its limit at ff.** The standby bench gives 7.79 nA per cell at ff, 1.32 V, 85 C, against 1.5 nA, while tt gives 0.14 nA and sf 0.94 nA. The cell's devices are at 0.15 um to 0.3 um width, so the leakage comes from the ff corner's thresholds at 85 C. Longer devices in the leaking paths trade against the write-1 flip above, so both are sized together in the next step.
- **Write level spread.** The divider sets the level within 52 mV of 2/3 VDD at the middle code over all 25 corner and supply points, and within 20.4 mV after trim (trim bench). The largest step between codes is 47 mV at 1.32 V.
