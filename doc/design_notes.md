# Design notes

Each entry is a failure met while designing: what failed, its cause and its fix. Figures name the run that gave them. Figures come from the schematic unless they say that they come from the extracted array.

The sections Column layout, Model, Run time and Critical path name commits of the branches on which the drawn column, the critical path and the model's prediction were built (19634c6, 5de2bbb, 5e46257, 5fdf525, 60c554c, 6bc8d5f, 947ffa2, 95c2508, a6347a2, ddcde9c, e969ae4, 0b26445, 01ae8c8 and 218b200). Those commits did not land: their work was recovered as one uncommitted change on 9e64a45 and landed as 060aa6f to c84b649, so the hashes are not in the history. The runs that they name were made on those branches.

## Sequencer and rows

- **Port order of the synthesised netlist.** The SPICE subcircuit written from Yosys's netlist had its ports in another order than the RTL header, because read_slang does not keep the header's order. `scripts/netlist_to_spice.py` now takes the order from the RTL header.
- **Flip-flops left unmapped.** dfflibmap mapped few of the sequencer's flip-flops, because the kit has only flip-flops with a reset pin. Running `dfflegalize -cell $_DFF_PN0_ 01` first maps them all.
- **Undriven outputs in Yosys's check.** `check -assert` reported undriven nets because Yosys did not know the kit cells. The script now reads the Liberty with `read_liberty -lib` first.
- **Latch check matched the delay cells.** The pattern `sg13g2_dl*` also matched `sg13g2_dlygate*`. It is narrowed to `dlh*` and `dll*`.
- **Precharge released after the wordline.** The first decode run at tt gave the precharge release 0.10 ns after the wordline reached 10 % of VDD. One small gate drove all 16 PRE lines, and ABC neither buffers nor resizes without a delay target. The synthesis script now gives ABC a 500 ps target, a `sg13g2_buf_1` driver and a 15 fF load on every output, and the margin is 0.20 ns at tt (decode bench, FAST).
- **Operating point failed at ss.** In the decode bench gmin and source stepping both failed at ss. The bench ramps its supplies over 1 ns, skips the operating point and sets every flip-flop in a reset cycle.
- **Second wordline pulse in a read.** WLEN is gated by SAE, so RBL_DONE must stay high until RPRE_N precharges the replica bitline again. A stand-in delay chain on WLEN let RBL_DONE fall and the wordline rise a second time. The replica holds RBL_DONE by construction, because its bitline stays discharged until RPRE_N falls.
- **Precharge back at the wake edge after a stopped-clock sleep.** The logic bench (Icarus, LOWV) wrote word 12, stopped the clock low, raised SLEEP 10 ns later so that SLEEP_N fell at once, slept 200 ns, then lowered SLEEP and restarted the clock. Every PRE rose with SLEEP_N at the wake edge in place of CLK falling of the wake cycle (bench time 8,590 ns). The register that holds the precharge off through the wake cycle was loaded only at CLK falling, and this sleep had none. It is now set as soon as SLEEP_N falls and cleared at the next CLK falling with SLEEP_N high, and the bench gives no failure. Yosys maps it to a reset flip-flop that stores the complement, with SLEEP_N on its reset pin. RST_N no longer acts on it, because SLEEP_N already decides it at every CLK falling.

## Read path and replica

- **Kickback on a stiff reference.** A sizing bench that fed BLM through 1 kohm and VREFM straight from ref_load decided the wrong way with 20 mV of overdrive. The kick of about 170 mV, common to both inputs, decayed at once on the stiff side only. Both inputs must see the same floating impedance, so ref_load feeds VREF through long NMOS devices into a copy of a bitline with both mux legs.
- **Slow StrongARM decision.** The first latch took 0.73 ns at ss with 20 mV of overdrive. Wide latch NMOS held both latch nodes near threshold and high-trip output inverters waited for nearly full swing. Smaller latch devices, a wider enable inverter and input pair, and minimum output inverters gave 0.50 ns (sense amplifier bench, FAST ss).
- **False offset from leakage.** The offset bench showed 38 mV at ff with no mismatch. Cell leakage flowed through a 1 Mohm bitline feed, and the junction device of ref_load leaked through its channel. The bench feed is now 100 kohm and the junction device has both ends on the reference line. The offset at ff without mismatch is now +0.6 mV.
- **Offset over its budget.** The offset run at tt gives a worst of 39.3 mV over 30 samples (seed 3), against the 35 mV budgeted. Most of the sigma of 10.7 mV comes from the input pair. The read swing rows use the measured 39.3 mV, and the input pair is the place to look when this is tightened. With the reference line matched to the bitline (below), the worst of 30 samples is 32.7 mV at tt and 34.5 mV at fs, within the 35 mV budget. A systematic part of -4 to -8 mV remains, negative meaning that the amplifier reads a 1 with BLM slightly below VREFM.

Offset bench, schematic, FAST at each corner's supply, 30 samples with the configuration's fixed seeds:

| Corner | Worst (mV) | Mean (mV) | Sigma (mV) |
|---|---|---|---|
| tt | -32.7 | -6.6 | 13.3 |
| ss | -20.5 | -5.7 | 8.7 |
| sf | -30.5 | -4.2 | 13.1 |
| fs | -34.5 | -8.4 | 13.3 |

- **Systematic offset follows capacitance balance.** It moved by about 10 mV when the wire load on both sides went from 6 fF to 3.84 fF. The reference line was also lighter than a bitline by the precharge device and the idle write driver (about 11 fF), and the offset bench's bitline had no driver. ref_load now carries a precharge block held off, an idle write_driver at code 4 (the middle of the trim range) and a junction device sized to the 16 access drains exactly, and the offset bench builds its column from the same blocks. The driver needs its supply, so ref_load gained a VDD port. The copy must follow the drawn bitline once it is extracted.
- **WL_DONE fell before the real wordline.** The dummy row's gate was a NAND2 fed straight from WLEN, while every real row passes the decoder's four-stage WLEN delay and a NAND3, so WL_DONE fell that chain's delay before any real wordline (0.095 ns of release margin at ff in FAST and none at ss and fs in the first landing). The replica now copies the path stage for stage: the delay chain with the gate load of the other 15 row gates on its last stage, a NAND3 with both predecoded inputs tied on, a wl_driver instance, and 16 cells on the wordline wire estimate split around 100 ohm. WL_DONE comes from the far end through an inverter with a weak pull-up, which delays its fall. The replica bitline keeps two discharge cells in LOWV and four in FAST. The decode bench now gives a release margin of 0.28 ns at ff in FAST, the smallest of the ten points (table below).
- **Read margins low from a kick on the reference line.** The first read_path runs gave stored-1 margins of 36 to 83 mV at sf, about 100 mV below the final figures. The bench skips the operating point, which failed at ss in LOWV with gmin and source stepping, and ramps the supply instead. The ramp coupled about 0.2 V onto the reference line through the idle write driver's junctions, and it decays through the feed devices with a time constant of about 4 ns at ss in LOWV, so VREFM still sat near 0.2 V at SAE. The access now starts 30 ns after the ramp, and VREFM at the access start is within 1.3 mV of VREF at every corner and mode. Before the kick was found, a replica with three discharge cells in FAST and one in LOWV was run. It was dropped, because the margins with two and four cells clear the offset by far.
- **SAE fired during the supply ramp.** With the operating point skipped, a kit buffer on the bench's enable left every input of SAE's NOR low for the first 0.25 ns, so the latch fired on grounded inputs and could set DOUT before the read. The enable now reaches the gates through 200 ohm from its source, which holds SAE low from the start.
- **ngspice control traps.** `meas` in a control block takes no `v(a,b)`, `<` and `>` inside `let` and `if` are read as redirection (use `lt` and `gt`), `compose` reads a list of negative numbers as one subtraction, and a failed `meas` voids the run until the transient end time covers every sample point.

Decode bench, schematic, a write of 0xA5 to row 15 then a read of row 0, at each corner's FAST supply and LOWV supply. The release margin runs from the written wordline's far end falling below 10 % of VDD to the first tenth of the earliest release edge (ASSIST, WEN_N, D_N or PRE). The WL_DONE lag runs from the same far-end point to WL_DONE at half VDD.

| Corner | Mode | Precharge lead (ns) | Release margin (ns) | WL_DONE lag (ns) | CLK to SAE (ns) |
|---|---|---|---|---|---|
| tt | FAST | 0.18 | 0.39 | 0.21 | 1.46 |
| tt | LOWV | 0.33 | 0.62 | 0.31 | 2.59 |
| ss | FAST | 0.29 | 0.59 | 0.30 | 2.34 |
| ss | LOWV | 0.57 | 1.00 | 0.46 | 4.40 |
| ff | FAST | 0.13 | 0.28 | 0.16 | 1.04 |
| ff | LOWV | 0.22 | 0.41 | 0.22 | 1.72 |
| sf | FAST | 0.24 | 0.48 | 0.26 | 1.81 |
| sf | LOWV | 0.38 | 0.66 | 0.34 | 2.85 |
| fs | FAST | 0.14 | 0.31 | 0.16 | 1.19 |
| fs | LOWV | 0.28 | 0.56 | 0.27 | 2.33 |

Read path deck, schematic, 30 samples at each corner and mode, both read cells at the far end of the wordline. The margins are BLM above VREFM for the stored 1 and VREFM above BLM for the stored 0, at SAE.

| Corner | Mode | Wrong decisions | Smallest 1 margin (mV) | Smallest 0 margin (mV) | Slowest WLEN to SAE (ns) |
|---|---|---|---|---|---|
| ss | FAST | 0 | 179.7 | 100.4 | 1.57 |
| sf | FAST | 0 | 167.2 | 100.4 | 1.21 |
| fs | FAST | 0 | 342.6 | 99.9 | 0.87 |
| ss | LOWV | 0 | 113.1 | 100.5 | 2.81 |
| sf | LOWV | 0 | 107.4 | 100.8 | 1.83 |
| fs | LOWV | 0 | 213.2 | 100.1 | 1.62 |

The access deck with the new replica and ref_load, schematic, runs to its end at both points tried. At ss, FAST, 1.08 V, -20 C it gives an access time of 3.48 ns, a stored 1 213.6 mV above VREFM and a stored 0 94.6 mV below it at SAE. At sf, LOWV, 0.9 V, -20 C, the point that stopped on VREF in the first landing, it gives 4.56 ns, 137.3 mV and 98.5 mV.

- **Stored 0 at the top supply and at ff.** The stored-0 rows of the access deck hold the supply at 1.08 V and 0.9 V, while leakage onto a stored 0 is largest at the top of each range, and the read mismatch rows had left out ff. The read_path deck carries the whole read path for seconds a run, so two project rows now read its stored-0 margin at 1.32 V (FAST) and 1.0 V (LOWV) at every corner, and the read mismatch rows name ff. Nominal runs at all five corners (read_path, schematic, 10 runs, about 65 s of CPU in all): the stored-0 margin is 98.85 to 100.75 mV, least at ff in FAST (98.85 mV) and in LOWV (99.29 mV), and the stored-1 margin at least 165.9 mV (sf, LOWV, 1.0 V). With 30 samples at ff (read_path, schematic, each mode's own supply): no wrong decision in either mode, a stored 1 285.7 to 331.6 mV and a stored 0 98.55 to 98.96 mV in FAST, 184.2 to 228.1 mV and 99.05 to 99.37 mV in LOWV. These runs used the cell before the Sleep section's changes. In the CI check of 4a5e9ba, with the new cell and SAE through its control driver, the stored-0 rows read at least 98.5 mV (FAST, 1.32 V) and 99.3 mV (LOWV, 1.0 V), both at ff, and no read_path sample decided wrong at ss, sf, fs or ff.

One decode run takes about 40 s of CPU, one read_path run about 6 s and one offset run about 10 s, each counted over the whole signoff run. One access run took 330 to 375 s.

## Macro benches

- **Pattern bench slow.** The first macro pattern run took over 15 minutes in FAST at tt. The transient step of 20 ps was also the largest internal step, since ngspice takes the smaller of the print step and a fiftieth of the run as its limit. The decks now give the limit explicitly (a twentieth of the clock period), and a FAST pattern run takes about 11 CPU minutes.
- **Timestep too small on VREF.** The macro runs at ss and fs (pattern, both modes) and at sf, LOWV, -20 C (access) stop with the time step collapsing on the VREF node. VREF reaches 16 feed devices of ref_load, long NMOS with no voltage across them while their gates switch. Attempts so far: 1 pF on the bench's VREF rail (the runs still stopped), gmin at 1e-10 (stopped earlier), trapezoidal integration (stopped at 3.5 ns), and a 1 Tohm shunt on every node, which carried one ss run past its first failure point but not the whole set. The decks keep the 1 pF and the shunt. The cause was found later, and it is not VREF: a NaN from one Newton iterate in a write's flip, which ngspice keeps in every retry (Time-step stop in a LOWV write at ss, The cause).

## Cell and write path

The cell in this landing has an access device of 0.2/0.39 um, inverter A at 0.3/0.13 (pull-up) and 0.15/0.13 (pull-down), and inverter B at 0.4/0.52 (pull-up) and 0.6/0.52 (pull-down).

- **Write 1 stalled at ss, 1.08 V with the first cell.** Q reached only 0.33 V and QB stayed at 0.7 V, because QB lagged VCELL when the assist dropped it and the first driver's tap tree held the bitline at 0.44 V. ASSIST now rises 0.6 ns (FAST) or 1.8 ns (LOWV) ahead of the wordline, the 0.55 V header device is 8 um wide with its body on VCELL, the driver was redesigned (below), and inverter B's pull-down was lengthened. The kit's lv NMOS grows stronger near threshold with length, which is the unusual part of this choice.
- **Write 0 took 3 ns at ss.** Q's fall pushed QB to -0.25 V through inverter B's gate capacitance, and the weak pull-up then had to recharge it. Inverter B's pull-up is now 0.4 um wide at 0.52 um, weak at full VDD (a low trip point) but strong enough at the 0.55 V assist level.
- **Read margin fell to 4 mV at ss, 0.9 V** with a 0.3 um access device. A 0.2 um access device and a 0.3 um pull-up in inverter A give 263 mV without mismatch.
- **Write 1 failed in mismatch samples at ss.** With inverter B's pull-down at 0.45/0.39, the first CI run failed 2 of 30 samples at ss in FAST and 3 of 30 in LOWV, where Q rises only to VDD less a body-affected threshold and the pull-down works near threshold. At 0.6/0.52 the write bench flips every sample at ss, fs and sf in both modes, but the slowest write 1 at ss takes 2.82 ns of the 3.5 ns FAST wordline and 11.9 ns of the 15 ns LOWV one, so the plan's reserve of a third of the pulse is not met.
- **Write driver without a tap tree.** Transmission-gate tap switches measured about 8 kohm each at ss, -20 C when passing 0.75 V, and about 28 kohm for a tree and output gate. The driver output is instead one fixed node of the kit rppd divider, wired to the bitline, and each TRIM bit moves a resistor segment from the upper leg to the lower one through PMOS switches near VDD and NMOS switches near VSS. An NMOS at the foot, driven by NOR(D_N, WEN_N), leaves the divider floating when the column is not written, so it draws no current and never lifts a bitline. The divider draws 19 uA at tt and 23 uA at ff while writing, and its idle output adds about 11 fF to the bitline.
- **Assist header returns its inverter to the global ground.** Its port list has no VSS, so its inverter uses node 0. A VSS port belongs in the next revision of the block's ports.
- **Standby cannot meet its limit with the specified access length.** The standby bench gives 10.2 nA per cell at ff, 1.32 V, 85 C (all 0s, the worse; 6.75 nA with all 1s) against 1.5 nA, and 0.22 nA at tt. The kit's lv NMOS leaks more as it gets longer at ff and 85 C: at W 0.15 um it leaks 0.53 nA at L 0.13 um, 2.75 nA at 0.26, 4.68 nA at 0.39 and 5.64 nA at 0.52 um (leakage deck on one device). An access device of three to four times minimum length therefore leaks over 4 nA by itself into a grounded bitline, which contradicts the plan's standby budget and review finding R9. The ways out change the architecture (bitlines left floating in standby, a lower VCELL in standby, or a shorter access device) and need a review of their own.

Write flip times without mismatch (write bench, wordline 3.5 ns in FAST at the corner's supply and 15 ns in LOWV at its low supply, ns from the wordline's rise to Q and QB crossing):

| Corner | FAST write 1 | FAST write 0 | LOWV write 1 | LOWV write 0 |
|---|---|---|---|---|
| tt | 0.35 | 0.70 | 0.77 | 0.82 |
| ss | 1.45 | 1.30 | 4.61 | 1.88 |
| ff | 0.19 | 0.45 | 0.37 | 0.52 |
| sf | 0.49 | 0.69 | 0.84 | 0.81 |
| fs | 0.25 | 0.71 | 0.68 | 0.93 |

Every write held after VCELL returned, and the bitline of a write-0 column rose no higher than 45 mV.

## Layout

The array is drawn by `scripts/draw_array.py` (`make layout`) from the kit's PCells: nmos and pmos for the five devices, whose sizes the script reads from `spice/sram5t.spice`, and ptap1 for the substrate ties. Every gate runs along the rows. Across an even column, from its left edge, a cell holds the substrate tie under the VSS line, the wordline contact, the access device under its bitline, the n devices under the VSSC line, a 1 um gap with the two gate fingers that cross-couple the inverters, and the p devices, with the VCELL line and an n-well tie on the right edge. Odd columns are mirrored, so a column pair shares one n-well, one VCELL line and its well ties, and neighbouring pairs share a VSS line and substrate tie. Odd rows are mirrored, so the sources of both inverters and the bitline contact sit on the row edges and are shared with the next row. The bitlines, VSSC, VCELL and VSS run on Metal2 along the columns, and each wordline on Metal3 along its row. VSSC lines join in a Metal3 bar below the array and VSS lines in one above it, where the port labels are.

The kit's ntap1 carries nBuLay, so the well tie is drawn from plain layers. Inverter B's NMOS can widen to 1.0 um without any other change (DRC and LVS clean at 4.475 um pitch).

| Figure (extracted array, signoff/sram_array.toml) | Result | Schematic estimate |
|---|---|---|
| Cell pitch | 4.125 um along a row, 2.2 um along a column | 2.5 and 1.2 um |
| Array size, with the VSSC and VSS bars | 66.6 um by 37.8 um, 2517.5 um2 (array_area) | |
| DRC, kit KLayout deck (antenna and density rules not run) | 0 errors | |
| LVS, Magic and netgen | circuits match uniquely, 1280 devices | |
| Wiring capacitance, whole array | 661.3 fF | |
| One bitline | 9.05 fF (3.26 fF to VSSC, 2.13 fF to VSS, 2.9 fF to the wordlines) | 3.84 fF |
| One wordline | 13.25 fF at rows 0 and 15, 15.75 fF inside | 8 fF |
| One VCELL net | 15.3 fF, with no well junction in the extraction | 12 fF |
| drc, lvs, pex time | 27, 2 and 2 s of wall time in one `signoff run signoff/sram_array.toml -j 2` on a loaded machine | |

The capacitances are sums over every capacitor on the net in `build/extracted/sram_array.spice` (`signoff extract signoff/sram_array.toml`), which carries capacitance only. The bitline's figure is more than twice the estimate because each bitline runs 0.5 um from its VSSC line and under 16 wordlines.

The configuration of kind analog, `signoff/sram_array.toml`, holds the array at the five corners of the macro's lock. Its bench reads row 0 with a checkerboard in the row and the opposite values in the other 15 rows. A kit buffer drives the wordline, and each bitline carries the kit devices of its precharge device, its mux leg and the sense amplifier's input gate. The row asks for 160 mV on a stored 1's bitline 1.5 ns after the wordline crosses half supply, the budget for a 1 at SAE in FAST.

| Corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| bl_one_mv, worst of 8 columns (limit 160 mV) | 688.1 | 502.3 | 867.9 | 555.1 | 823.6 |
| bl_zero_mv, worst of 8 columns | 0.40 | 0.42 | 1.16 | 0.59 | 0.29 |

These come from `signoff run signoff/sram_array.toml` on the extracted array with inverter A's pull-up at 0.45/0.26 um, FAST at each corner's supply. The wider pull-up added 0.05 um to the pitch along a row. The sleep decks take the new VCELL and VSSC loads (15.3 and 124.3 fF). The other decks that copy the extraction's wire loads still carry 14.6 fF for VCELL and 13.2 and 15.7 fF for the wordlines. The planted fault `tests/faults/bitline_via_dropped.patch` drops the bitline via from the cell, and lvs catches it (every bitline lacks its 16 access devices). DRC also fails on it, since the bitline's Metal1 pad is then under the minimum area.

Failures met on the way:

- **Empty PCells.** The pmos PCell divided by zero when the finger count was given as '1u', and KLayout wrote the GDS with an empty device and exited 0. `SystemExit` with a message also leaves `klayout -zz` with status 0. The script passes the count as '1', checks that every variant drew an active area, and leaves with `sys.exit(1)` otherwise.
- **First DRC run, eight rules.** Act.d (ties of 0.3 by 0.3 um under 0.122 um2), pSD.b (0.13 um between the implants of the two p devices), pSD.k (the tie's implant under 0.25 um2), M1.d and M2.d (via pads of 0.061 and 0.058 um2), M2.c1 and M3.c1 (no endcap on the last vias of the VSSC lines and the VSS bar) and Gat.b (0.16 um between the two gate-finger pads). The ties are 0.36 um square with 0.6 um of pSD, one pSD shape covers both p devices, the via pads meet the area rules, the edge lines and bars run 0.05 um past their vias, and the fingers sit 0.5 um apart.
- **Schematic blocks in the analog bench.** The first bench loaded the array with the precharge, write driver, mux, sense amplifier, assist header and wordline driver blocks. signoff failed the row because those blocks have no layout ("met on the schematic"), so the bench now uses kit devices only. It leaves out the idle write driver, whose divider loads a bitline with 36 fF at 100 MHz and 10 fF at 1 GHz (AC run of the schematic driver, tt). With the schematic blocks the swing at tt was 505 mV, and 704 mV with the write drivers removed (direct ngspice runs of the first bench, tt). The earlier note of about 11 fF for the idle driver is low, and ref_load and the benches that copy a bitline must follow both this load and the extracted 9.05 fF of wire.
- **Slow extracted bench.** The first run took 3 min 47 s of CPU at tt with ngspice's default solver. With KLU (`.options klu`) the same deck took 28 s and gave the same figures (bl_one_mv 504.759 mV in both). KLU is no cure for the macro decks, though: the access run at tt, FAST, 85 C with the extracted array stopped on VREF at 10.7 ns with KLU, where the default solver finished.
- **Access bench on the extracted array.** At tt (access bench, `signoff sim --corner tt`) the schematic array gave 2.39 and 2.35 ns in FAST at -20 and 85 C, and 3.76 ns in LOWV at 85 C, while LOWV at -20 C stopped on VREF. With the extracted array only FAST at 85 C finished (2.34 ns, 123.8 mV for a 1 and 84.5 mV for a 0 at SAE, against 160.3 and 85.9 mV on the schematic), and the other three points stopped on VREF. The heavier bitline lowers the swing of a 1 by about a quarter, and the VREF stop of the macro decks now reaches tt.
- **The layout fault in the models configuration.** A `[[fault]]` with fails = "lvs" in `signoff/wanfive_sram.toml` is refused, because kind models has no drawn checks. The fault stands in `signoff/sram_array.toml`.

## Column layout

The column blocks are drawn by `scripts/draw_column.py` (`make layout`), which reads each block's sizes from its schematic in `spice/` and places kit PCells in rows. Rows and horizontal Metal2 track zones stack from the top of a block down. A row sends its source and drain stripes to the zone on one side and its gate contacts to the other, a net with tracks in several zones is joined by a Metal3 column, and the columns are symmetric about the block's centre. The column of one bit, from the array's edge down, holds a precharge on each bitline, the two write drivers one above the other (each is wider than a bitline pitch), the mux, ref_load, the sense amplifier, the output latch and the D_N driver (`doc/column.png`, `make picture`).

Matching in the sense amplifier:

- The input pair is one PCell of eight fingers in the order A A B B B B A A, between dummies on VDD, so both halves share a centroid and their drains sit between tail stripes.
- The latch devices stand side by side in one orientation, the reset row is mirrored about the centre, and each latch net's Metal3 column mirrors its partner's. A supply dummy between the latch halves gives every latch stripe a supply neighbour.
- Where the latch NMOS and PMOS differ in length, the gaps of both rows are set so that each device stands over its partner and the two share their gate columns.
- LEFT and RIGHT run in the outermost assigned columns, four columns away from SAE and SAE_N, and the VDD track lies between the pair's input tracks and its drains.

| Block | Area (um2) | Row | Worst at the five corners | Run |
|---|---|---|---|---|
| precharge | 4.08 | precharge fall, within 0.5 ns | 0.441 ns (ss, LOWV) | CI of 5dd455f |
| write_driver | 432.39 | divider level against the schematic, within 5 mV | 0.52 mV (fs) | CI of 5dd455f |
| col_mux | 11.22 | BLM at SAE through the mux, at least 160 mV | 378.7 mV (ss, LOWV) | CI of 5dd455f |
| ref_load | 540.55 | kickback on VREFM within 10 % of BLM's | 7.33 % (fs, FAST) | CI of 5dd455f |
| sense_amp | 214.45 | offset over 30 samples within 40 mV | 33.7 mV (ff) | CI of 5dd455f |
| dout_latch | 48.94 | sense output to DOUT within 0.35 ns in FAST | 0.322 ns (ss) | CI of 5dd455f |
| control_driver | 39.51 | output edge into 71 fF, within 0.25 ns | 0.203 ns (ss, LOWV) | CI of 5dd455f |

Every figure in this table comes from the extracted layout. DRC and LVS each take about 6 to 15 s for a block on a loaded machine.

### Sense amplifier offset

The offset row failed on the first cut at every corner (-110.8 to 103.1 mV at ff, sigma 41 mV, extracted), and so did the schematic (-68.5 to 51.6 mV at ff). The kit's mismatch model draws a 2 nm length error and a 4 nm width error for each device whatever its area, on top of a threshold error of 2.2 mV um (PMOS) and 3.9 mV um (NMOS) over the root of the gate area. At L = 0.13 um the length error alone moved the offset by 11 mV per device of the input pair and 10 mV per cross-coupled PMOS, and those PMOS counted at the input about one to one, because the pair's drains reached VDD before the latch regenerated. The sensitivities were found with a deck of our own that shifts one device at a time by 10 mV of threshold or 2 nm of length (schematic, ff, no mismatch), and the kit's sigmas turn them into an estimate of the offset's sigma: 30 mV for the first cut, whose block bench gave -68.5 to 51.6 mV at ff on the schematic.

| Attempt | Sizes (W/L in um) | Block row, extracted, 30 samples | Result |
|---|---|---|---|
| 1 | tail 1/0.13, pair 4/0.2, latch PMOS 1/0.13, latch NMOS 0.3/0.26 | tt -39.0 to 11.5, ss -25.9 to 6.1, ff -55.2 to 19.5, sf -40.5 to 12.4, fs -38.7 to 10.2 mV | missed, and DRC failed on Via1 (V1.a, V1.b) |
| 2 | attempt 1 with latch NMOS 0.3/0.2, latch rows aligned by gaps | tt -34.6 to 13.5, ss -18.0 to 8.4, ff -54.8 to 19.5, sf -36.7 to 14.5, fs -33.3 to 12.5 mV | missed, DRC and LVS clean |
| 3 | attempt 2 with pair 6/0.2, redrawn against the systematic offset | tt -12.6 to 27.8, ss -9.5 to 21.5, ff -20.1 to 33.7, sf -14.8 to 26.5, fs -11.4 to 29.6 mV | met, kept |

Every attempt was `signoff run signoff/sense_amp.toml -j 2` (164 to 191 s of CPU, 87 to 103 s of wall time). Attempts 1 and 2 were runs of the working tree on 19634c6, and attempt 3 is 60c554c.

- **Weak tail.** A 1 um tail in place of 4 um keeps the pair's overdrive low, so the pair has more gain ahead of the latch, and the decision still ends well inside the 2.9 ns window. The estimate fell from 17 to 14 mV between a 2 um and a 1 um tail (pair 4/0.26 um). From the sizes of attempt 1 with a 0.13 um latch NMOS (14.2 mV), a 0.6 um tail made it worse (18.8 mV), and so did a 2 um latch PMOS (15.5 mV).
- **Long devices for the length error.** The pair went to L = 0.2 um, the longest whose eight fingers and dummies fit the column's 8.25 um, and the latch NMOS to 0.2 um. Longer latch PMOS made matters worse (36 mV at 0.5/0.26 um), since they slow the current into the latch nodes. A strong latch NMOS (1/0.26 um) clamps both nodes near threshold and decides on its own mismatch (33 mV).
- **Via1 overlap in attempt 1.** A 0.26 um latch NMOS under 0.13 um PMOS put the two rows' gate columns 135 nm apart, and the gate contacts' Via1 pads merged. The rows are now aligned by their gaps, which costs 70 nm of width per device, so the NMOS stayed at 0.2 um to fit.
- **Systematic offset in attempt 2.** The drawn block sat 10 to 14 mV below the schematic at every corner (-10.1 mV nominal at tt against 0.05 mV on the schematic). With the extraction's coupling capacitors removed in turn, LEFT's 0.73 fF to SAE_N against RIGHT's 0.53 fF to SAE gave about -18 mV at ff, because SAE_N falls as SAE rises, and BLM's 0.26 fF to LEFT (0.05 fF from VREFM to RIGHT) gave about -6 mV. The reset zone's SAE_N track had lain next to LEFT, the LEFT and RIGHT columns lay two columns from SAE_N and SAE, and the BLM track lay next to the pair's LEFT track. Attempt 3 puts SAE_N at the far end of the reset zone, mirrors the reset row, moves LEFT and RIGHT to columns 8 and SAE and SAE_N to columns 4, and puts VDD between the pair and its input tracks. The nominal offset of the extracted block is then 2.4 mV at ff and 3.5 mV at tt.
- **Larger pair.** A 6 um pair brought the estimate from 13 to 11 mV at ff. The offset bench's bitline is fed through 100 kohm and the decision rests on charge, so the larger gate adds kickback, which the next point shows.

The cost in the macro (schematic column). Attempts 1 and 2 ran as copies of 60c554c with their sizes, attempt 3 at 60c554c.

| Bench, ss unless named | Main | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|---|
| offset, tt, 30 samples | -32.7 to 17.3 mV | 9.2 to 35.2 mV (sigma 6.9) | 8.3 to 34.8 mV (sigma 6.9) | 13.3 to 35.5 mV (sigma 5.7) |
| offset, ff, 30 samples | -52.3 to 25.8 mV (sigma 19.3) | 8.0 to 45.2 mV (sigma 9.8) | 5.8 to 45.2 mV (sigma 9.8) | 11.7 to 44.2 mV (sigma 8.3) |
| tacc FAST, -20 and 85 C | 2.98 ns (worst) | 3.16 and 3.12 ns | 3.16 and 3.12 ns | 3.22 and 3.17 ns |
| tacc LOWV, -20 and 85 C | 5.68 ns (worst) | 6.04 and 5.32 ns | 6.06 and 5.32 ns | 6.18 and 5.41 ns |
| blm_one_mv and blm_zero_mv, least, FAST | | 170.5 and 91.1 mV | 170.5 and 91.1 mV | 161.9 and 88.2 mV |
| blm_one_mv and blm_zero_mv, least, LOWV | | 127.8 and 98.1 mV | 127.8 and 98.1 mV | 121.3 and 97.5 mV |
| read_path, 2 samples | | no wrong decision, read_zero_full 100.6 and 100.7 mV | no wrong decision, 100.6 and 100.7 mV | no wrong decision, 100.5 and 100.6 mV |

The runs were `signoff sim signoff/wanfive_sram.toml offset --corner tt --samples 30 -j 2` (and `--corner ff`), `access --corner ss --at lowv=0,1 -j 2` and `read_path --corner ss --samples 2 -j 2`. An access run took 1,528 to 1,717 s of CPU (13 to 14.5 min of wall time), an offset run 56 to 89 s and a read_path run 22 to 34 s of wall time. The sweep `--at lowv=0,1` runs both modes for every row of the access bench, so its FAST row reports the LOWV points as misses.

In the macro the offset lost half its spread but moved 20 to 27 mV positive, and attempt 1 with its 4 um pair moved as far, so the shift comes with the weak tail and the longer pair rather than the wider pair. The macro simulates ref_load's schematic, which carries no wire (an ideal capacitor there would fail LVS), so the reference line is about 9 fF lighter than the bitline, and the slower decision leaves the pair's kickback longer on the lighter line. That is the likely cause, and no run has separated it yet. The drawn ref_load balances the two lines (next section), and the offset bench should be rerun once the macro takes its layout. Every read still decided right, and the access grew by 0.24 ns in FAST and 0.5 ns in LOWV. With the drawn ref_load in the macro, the offset bench gave -25.5 to 14.8 mV at tt (30 samples, CI of 0b26445), centred again.

### Reference load kickback

The ref_kick row missed by 17 to 34 % on the first cut, VREFM stepping less than BLM. The reference line's wiring extracted to 32.2 fF. Standing alone below the devices, the copied bitline adds 0.38 fF a row (about 6 fF for its 16 rows), so most of the line was ref_load's own routing: the write driver's output drops 31 um on Metal3 from its track above the divider, across the divider's resistors (6.3 fF to dn4 through a column beside the driver's own), and the REFLINE column was forced to the block's edge, so it ran past the whole copy, with tracks reaching across the block to it.

The drop now takes a column whose neighbours are free (2.0 fF to dn4), the REFLINE column sits next to its pins, and the copy moved below the devices. That left 11.5 fF with no copy rows at all, so the copy was removed. The line extracts to 9.61 fF (8.1 fF outside the drawn precharge and write driver, against the array bitline's 9.05 fF), and ref_load shrank from 834.92 to 540.55 um2. With the copy at 0 and 4 rows the row gave 9.6 to 11.0 % and 8.8 to 13.7 % (tt and fs, `signoff sim signoff/ref_load.toml ref_kick --corner tt,fs`), and without it 1.95 to 7.33 % at all five corners. In the macro the bitline also passes through the column's blocks, which the row's read column leaves out.

- **Misplaced wells of an instance.** The wells that a placed block adds to its parent were moved by the block's placement without its shift to the origin. The driver's own cell holds its well, so the extra box had fallen harmlessly under the copied bitline, and it fell on the devices once the copy moved (NW.c, NW.e, pSD.c and a VREF to VSS short in LVS). The shift is now added.
- **Tie line short.** The copy's VSSC line rose across the REFLINE track when the copy was placed below the devices. It rose from the tie line on the other side until the copy was removed.

### Output latch delay

The drawn latch gave 0.363 ns at ss (FAST, 1.08 V, -20 C) against 0.251 ns on the schematic. The PMOS gates and the NMOS gates had each their own zone of four tracks, so every Metal3 column of STATE, STATE_N and DOUT spanned eight tracks between the rows. Both rows now send their gates to one shared zone, and the block is 1.9 um shorter. No size changed.

| Net (extracted wire, fF) | STATE | STATE_N | OUT | OUT_N | DOUT |
|---|---|---|---|---|---|
| First cut | 3.67 | 4.44 | 2.37 | 0.91 | 1.48 |
| Shared gate zone | 2.71 | 3.39 | 1.06 | 0.70 | 1.33 |

The row gives 0.322 ns at ss, 0.193 ns at tt, 0.132 ns at ff, 0.238 ns at sf and 0.157 ns at fs (`signoff run signoff/dout_latch.toml -j 2`, 5de2bbb), and the block's area fell from 60.44 to 48.94 um2.

### In the macro

Every instance of a drawn block in the macro decks takes its extraction. Against the schematic column of 9e64a45 the CI of 0b26445 gave, at ss, 3.97 against 2.98 ns of access in FAST and 7.68 against 5.68 ns in LOWV, with the SAE time unchanged (1.847 against 1.852 ns at tt, FAST, -20 C, by hand on the critical path), so the added time lies between SAE and DOUT: the resized sense amplifier, its drawn wiring and the drawn output latch. The stored-1 swing at SAE fell from 123.0 to 77.1 mV (sf, LOWV, 85 C), since the bitline now carries the drawn precharge, write driver and mux, and the LOWV read margin from 206.5 to 140.7 mV (fs, -20 C, sample 19), under its 150 mV stretch, with the drawn idle write drivers on the read_margin deck's column. The supply current rose from 139.8 to 192 uA at tt. By hand on the critical path (`signoff sim ... power --corner tt`, first-cut sense amplifier), the schematic column gave 154.3 uA, the six other drawn blocks alone 169.6 uA, the drawn sense amplifier alone 177.8 uA, and all seven 193.2 uA. The drawn sense amplifier charges about 49 fF a read more than its schematic, and the drawn write drivers and control drivers the rest. Every binding row still holds, the supply current with 8 uA to spare against its 200 uA limit and 62 uA over the plan's budget of 130 uA.

### First cut

- **A fraction of a fF decided the latch.** On the schematic at tt without mismatch, 0.5 fF more on XL moved the offset from -0.1 to -73 mV, and an earlier drawing moved about 250 mV per fF of XL.
- **First drawing slow and unbalanced.** The latch nets carried 8 to 9 fF of wire and LEFT 3.6 fF more than RIGHT, which gave 38 mV of nominal offset at ss with a 1.9 ns decision window. The decision was timed 2.9 ns after SAE as the macro's bench does, and the block was redrawn compact and mirrored.
- **Coupling into the latch.** SAE coupled 2.5 fF onto XL through adjacent Metal3 columns, fixed by mirrored latch columns. The pair's drains coupled about 3 fF into XL and XR, fixed by keeping them apart and flanking each latch net by its buffer's net (LEFT to XL 0.4 fF, nominal offset -1.4 mV at tt).
- **Divider width.** Unequal neighbours need 0.9 um of pitch (Sal.d, Gat.b) and equal ones 0.68 um, so the one-row divider is 7.72 um wide and the write driver 8.12 um. The column stacks the two drivers.
- **Small DRC fixes.** ptap1's pSD was grown for pSD.k, an ntap's well for NW.e, and placements were snapped to 10 nm in the odd 4.125 um width.

## Sleep

In sleep the sequencer opens array_footer and the array ground VSSC rises on the array's own leakage until a clamp referenced to VDD stops it. The footer is a 96 um NMOS in 32 fingers, about 15 ohm at ss, 0.9 V, -20 C. The clamp is a 2/0.13 um PMOS source follower from VSSC to VSS, with its body on VSSC. Its gate hangs three NMOS diodes (0.15/0.13 um) below VDD, fed from VDD by a PMOS that SLEEP_N turns on and biased by the off current of a 0.6/0.52 um NMOS, so the chain draws nothing while awake and about 17 nA at ff, 1.32 V in sleep (0.07 nA a cell). Diodes and bias are NMOS of one kind, so their ratio, and with it the drop, moves little between sf and fs. VSSC then stops about 0.6 V below VDD at ff, 1.32 V, where leakage must be cut, and 0.36 to 0.6 V below VDD at the low supplies, where retention needs the cell supply (tables below). At the cold corners the leakage charges VSSC slowly: at ss, 0.9 V, -20 C it comes within 1 mV of its final level after about 6 ms (a copy of the retention run that reads VSSC along the sleep), and the sleep testbenches run 8 ms of sleep. They print the drift of VSSC over the last tenth of the sleep (at most 0.14 mV in this landing's runs, at ss), and a drift above 1 mV runs a measure that cannot succeed, which voids the run. When SLEEP_N rises the chain turns off, the clamp's gate falls on its bias, and the footer returns VSSC to within 10 mV of ground in at most 1.9 ns (retention bench, every corner).

The sequencer samples SLEEP at CLK rising. With CLK low and no access under way it enters sleep at once, which covers a stopped clock. In sleep every PRE, wordline, ASSIST and SAE is low, so the bitlines float. The first edge after SLEEP falls closes the footer and takes no access, the precharge returns at CLK falling of that cycle, and the next edge takes the first access. RST_N does not change the sleep state. ASSIST, WEN_N and D_N now each come from a toggle pair that is set at CLK rising and released with the write, as the access window is. The synthesised sequencer grew from 108 to 190 kit cells, 40 of them flip-flops.

Standby per cell in sleep (standby bench, schematic, every current from VDD and from the assist rail where it sources, VSSC settled, one run at each corner at its own supply):

| Corner | All 0s | All 1s | VSSC, all 0s | VSSC, all 1s | Awake, clock stopped |
|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 0.022 nA | 0.018 nA | 602 mV | 555 mV | 0.25 nA |
| ss, 1.08 V, -20 C | 0.0007 nA | 0.0009 nA | 535 mV | 557 mV | 0.02 nA |
| ff, 1.32 V, 85 C | 1.410 nA | 0.954 nA | 701 mV | 433 mV | 9.60 nA |
| sf, 1.08 V, 85 C | 0.368 nA | 0.199 nA | 483 mV | 422 mV | 1.13 nA |
| fs, 1.32 V, -20 C | 0.004 nA | 0.006 nA | 652 mV | 804 mV | 0.46 nA |

At ff, all 0s, the 361 nA of the array splits into about 227 nA in the cells (inverter B's pull-down and inverter A's pull-up), 35 nA from the VCELL nets into the assist rail through the headers' 0.55 V devices (0.14 nA a cell), 17 nA in the clamp's reference chain, and about 82 nA (0.32 nA a cell) in the idle write drivers and precharge devices of the floating bitlines. The cells' share and the chain's come from DC sweeps of one cell of each state and of the footer with VSSC forced (scaled to 256 cells), the assist share from the bench's rail current, and the rest by difference.

The macro's top still wires the footer without its VDD port. On a copy whose top passes VDD to the footer (`xfooter VSSC SLEEP_N VDD VSS array_footer`), the pattern bench at tt, FAST read back without error (trim code 3, no read without SAE, VSSC within 7.3 mV of ground in the accesses, 606 s of CPU), and the power deck at tt read back without error and drew 111.2 uA (252 s of CPU). The other macro decks were not run with this cell and footer.

The bench now types the array out from sram5t with the extraction's wire loads, and at ff it reads 4.1553 nA per cell against 4.1524 nA with the extracted array (one run each). A run now takes about 15 s of CPU. The planted fault that puts the cell's pull-down sources back on VSS (`tests/faults/cell_sources_on_vss.patch`) is now judged on the standby row. By hand on a patched copy, the standby bench read 9.61 nA per cell at ff against 1.41 nA without it, and the row missed there.

Retention and hold in sleep (retention and hold benches, schematic, VSSC settled, then woken and read from the cell nodes). The table gives VDD - VSSC, the worse of the two arrays, from one nominal run at each corner, and no cell lost its data in any of them:

| Corner | FAST, 1.08 V | LOWV, 0.9 V | Hold, 0.8 V |
|---|---|---|---|
| tt, 27 C | 544.2 mV | 462.4 mV | 416.8 mV |
| ss, -20 C | 523.5 mV | 473.3 mV | 445.0 mV |
| ff, 85 C | 509.2 mV | 425.7 mV | 381.4 mV |
| sf, 85 C | 596.8 mV | 520.6 mV | 475.6 mV |
| fs, -20 C | 472.3 mV | 420.4 mV | 361.1 mV |

VDD - VSSC is least at fs at every supply, so the mismatch rows run there. With 30 fixed-seed samples at fs no cell lost its data at 1.08 V (least 459.5 mV), 0.9 V (least 402.3 mV) or 0.8 V (least 333.1 mV). The cell's stored 0 is the weaker state: a DC sweep of one cell with VSSC raised loses a stored 0 at 0.23 to 0.28 V of cell supply at sf and 0.15 to 0.2 V at tt and ff, and keeps it to the end of the sweep at ss and fs. A retention run costs about 19 s of CPU and a hold run about 22 s (92 runs of the fs mismatch rows took 33.6 CPU minutes).

The pattern bench now sleeps for three cycles after the writes of each phase and idles for the wake cycle before its reads. At tt it read back without error in both modes (trim code 3, no read without SAE). In three cycles at tt the leakage barely lifts VSSC from where the footer's gate edge leaves it, so the printed sleep level is -18.6 mV (FAST) and -13.2 mV (LOWV). VSSC stays within 1.2 mV of ground in every read, and within 5.8 mV above and 21.2 mV below it in the writes (FAST). One pattern run took 2336 s of CPU in FAST and 1854 s in LOWV, against about 11 minutes before the sleep cycles and the larger sequencer.

- **VSSC moved 22 mV in a write with a 24 um footer.** The first footer was 24 um (about 60 ohm at ss). In every write cycle of the FAST pattern at tt VSSC rose to 21.8 mV about 1.3 ns after CLK fell and dipped to -31 mV about 0.9 ns after CLK rose (15.1 mV peak in LOWV). Both coincide with the assist edges, when four VCELL pairs of 32 cells each swing between 1.2 V and 0.55 V and their cells pass the displacement current through the footer. Reads stayed within 4 mV. At 96 um the peak fell to 5.8 mV (FAST) and 4.0 mV (LOWV), while the dip only fell to -21.2 mV. The wider footer costs 0.04 nA per cell at ff in sleep (4.12 to 4.16 nA) and leaves retention unchanged.
- **Standby misses its limit at ff.** Sleep brings the worst case from 11.20 nA to 4.16 nA per cell (all 0s), against 1.5 nA. A source 0.35 V above the body cuts the off current of an NMOS with its gate on the source only about four times in this kit (single device at ff, 85 C, Vds 0.97 V: 1.88 to 0.49 nA per um at L 0.13 um, 13.2 to 3.2 nA per um at L 0.52 um). The fortyfold cut holds only where the gate also sits below the source, as for the access devices. In a cell that stores 0, Q sits on VSSC, so inverter B's pull-down (0.6/0.52 um) still leaks 2.0 nA. Inverter A's pull-up (0.3/0.13 um) leaks 1.26 nA whatever VSSC is, because the kit's lv PMOS leaks 4.3 nA per um at L 0.13 um and 0.32 nA per um at L 0.52 um at ff. The assist headers' 0.55 V devices (8 um) leak 135 nA from VCELL into the assist rail, 0.53 nA per cell, and the rest (idle write drivers, precharge devices) is about 0.3 nA.
- **A higher VSSC does not close it.** With VSSC held by a source at ff, the cells alone draw 3.3 nA per cell at 0.35 V, 2.3 nA at 0.5 V, 1.85 nA at 0.6 V, 1.52 nA at 0.7 V and 1.28 nA at 0.8 V (all 0s, operating points of the array with floating bitlines), before the headers' 0.53 nA. Without the clamp VSSC rose to 0.93 V at ff and the bench read 1.07 nA, with 0.39 V left across the cells and both arrays at the same VSSC, which suggests that the data did not hold. The row needs a longer pull-up in inverter A, less leakage in inverter B's pull-down, and a less leaky 0.55 V header device.
- **The operating point took gmin stepping.** The first retention runs spent 55 s of CPU, most of it in the operating point. Setting both nodes of every cell at the start cut a run to about 21 s.
- **`.ic` on the extracted array.** On the extracted array the operating point of a retention run took 137 s in 45 iterations, because ngspice clears the row of each of the 1,024 `.ic` nodes against all of about 13,000 equations in every iteration. The sleep decks now type out the array from sram5t and set each cell node to its data through 1 kohm by a behavioural current that is zero from the first time step, which gives the same figures to the last printed digit with an operating point of about 1 s. The precharge is on until SLEEP, so the operating point starts with the bitlines and VSSC at ground, and the awake current is read just before SLEEP rises.
- **VSSC read after the wake.** The first retention deck read VSSC at the instant SLEEP_N rose, and ngspice's interpolation returned the woken level. The benches now read it 1 us before the wake.
- **Awake current with the precharge off.** The first standby deck kept PRE low in its awake run, which left the bitlines floating. With the clock stopped the precharge is on, and the deck now raises PRE for that run.
- **The planted fault could not be judged.** In the faults check of a `signoff run --only faults`, both the clean copy and the copy with `tests/faults/cell_sources_on_vss.patch` ran the standby bench into "IC on non-existent node" on the extracted array's cell nodes and then ".ic syntax error", so no run gave a value. The decks no longer use those nodes, but the standby row misses at ff without the fault, so the fault still has no entry and stands in the pending list. The judged circuit fault is now a sense amplifier with its inputs swapped (Circuit fault, below).
- **ngspice control traps.** `max(a, b)` with two vectors is an error, vectors of the first transient are out of reach after `reset` and the second `tran`, an `avg` measure over the last tenth failed until the step limit was a fiftieth of the run, and `$&` prints a time with seven digits, which loses 10 ns at 20 ms. The wake time is therefore measured from SLEEP_N with trig and targ.

### Standby attempts

Each attempt below is a standby run at ff, 1.32 V, 85 C on the schematic array (`signoff sim ... standby --corner ff`), all 0s the worse. Attempts 0 to 4 used the one-diode clamp unless they say otherwise, and none of them was kept, because each traded the standby row against a row that the cell already met. Attempts 5 to 7 used the three levers together, and attempt 6 is the landed design.

| Attempt | Change | Standby per cell | What it costs |
|---|---|---|---|
| 0 | landing cell, one-diode clamp | 4.15 nA (VSSC 357 mV) | |
| 1 | inverter A pull-up 0.4/0.26 um, header 0.55 V device at L 0.26 um | 2.97 nA (VSSC 341 mV) | weaker read hold and write assist, not run |
| 2 | inverter A pull-up 0.5/0.52, inverter B pull-down 0.3/0.52, header device at L 0.52 | 2.18 nA (VSSC 319 mV) | the write 1 at ss failed with a 0.45/0.39 pull-down in the first landing, so a 0.3/0.52 one is not expected to pass |
| 3 | attempt 2 with a clamp of two stacked diodes | 1.26 nA (VSSC 549 mV) | as attempt 2, and VDD - VSSC falls toward the retention limit at the cold corners |
| 4 | landing cell with the two-diode clamp alone | 2.54 nA (VSSC 659 mV; 608 mV at ss) | 0.47 V left across the cells at ss, 1.08 V, less at 0.9 V |
| 5 | inverter A pull-up 0.45/0.26 um, header 0.55 V device 10/0.26 um, clamp a PMOS follower on three hv PMOS diodes below VDD | 1.697 nA (VSSC 591 mV) | the hv devices are outside the specification's sg13_lv rule, so no other row was run |
| 6 | attempt 5 with the three diodes sg13_lv NMOS (0.15/0.13 um) on an off 0.6/0.52 um NMOS | 1.410 nA (VSSC 701 mV) | kept: every row below met |
| 7 | attempt 6 with inverter A's pull-up at 0.45/0.39 um | 1.318 nA | read_margin_lowv at fs, 0.9 V, -20 C fell to 167.5 mV (5 samples), so it was not kept |

Rows run against attempt 6 (schematic, this landing's write deck with the drive of the previous landing, fixed seeds):

| Row | Run | Result |
|---|---|---|
| standby | every corner, nominal | 1.410 nA at ff, met (limit 1.5 nA); the target of 1.0 nA is missed |
| write_mismatch_*, write_reserve_* | ss, 30 samples, each mode | no failed write; slowest flip 55.9 % of the pulse in FAST (a write 0) and 59.4 % in LOWV (a write 1), against 51.5 % and 52.3 % for the previous cell in the notes below, with the first landing's wire loads |
| write_mismatch_*, write_reserve_* | fs and sf, 2 samples, each mode | no failed write; at most 22.9 % |
| read_margin_lowv | fs, 0.9 V, -20 C, 30 samples | 206.2 mV (167.0 mV with the previous cell) |
| read_margin_* | every corner and point of the rows, 5 samples | least 332.2 mV in FAST and 232.0 mV in LOWV, both at fs, -20 C |
| read_mismatch_* | ss, sf, fs and ff, 2 samples, each mode | no wrong decision |
| read_zero_full_* | every corner, nominal | least 98.9 mV (FAST) and 99.3 mV (LOWV), both at ff |
| retention_*, hold_* | tables above | no lost cell |

The write reserve is what the longer pull-up costs. Its larger gate loads QB in a write 1, and its greater strength at the assist level most likely slows the write 0 that is now the slowest flip in FAST. A wider header device (14 in place of 10 um) did not help the write 0 (47.5 against 46.5 % at ss, FAST, nominal), so the header stays at 10 um. The drive of the write controls changes in parallel with this landing, and the write rows must be rerun with it. The cell gives the rest of the way to 1.0 nA only by a longer pull-up again (attempt 7) or a higher VSSC, and retention at fs and hold at 0.8 V leave little room for the second.

- **The hv diodes of attempt 5.** The first VDD-referenced clamp took its drop from three sg13_hv PMOS diodes. The specification allows sg13_lv devices only, and a chain of lv PMOS diodes on an NMOS bias gave the least cell supply at sf (DC sweeps of one cell and the footer: 230 mV at 0.8 V with three 0.15/1 um diodes), because a slow NMOS bias and fast PMOS diodes shrink every drop together. NMOS diodes on an NMOS bias do not see that skew (DC sweep: 473 mV at sf, 0.8 V, and VSSC 720 mV at ff, 1.32 V).

## Write with the VCELL neighbour written the other way

The write bench writes a cell and its VCELL neighbour with opposite values in the same cycle, both ways round, on two loaded columns that share the header. WLEN, ASSIST and the column controls switch together, as the sequencer's outputs do, so the wordline trails ASSIST by the real row decoder and wordline driver delay, and the wordline pulse is the one the macro gives (4.79 ns in FAST at ss, 1.08 V, and 19.8 ns in LOWV at 0.9 V). The bench prints the slowest of the four flips as a share of the wordline pulse and the highest VCELL during the writes.

- **The reserve at ss follows from the real pulse.** The first landing's bench used a fixed 3.5 ns (FAST) and 15 ns (LOWV) wordline, so its slowest write 1 at ss (2.82 ns and 11.9 ns) missed the reserve of a third of the pulse. With the pulse that the decode path gives, 30 samples at ss take at most 51.5 % of the pulse in FAST and 52.3 % in LOWV (write bench, schematic, ss, wire loads of the first landing), within the two thirds of the project rows.
- **A fresh 1 lifts the shared VCELL.** During the writes VCELL rises to 650 mV in FAST and 600 mV in LOWV at ss, from the 0.55 V rail, while the neighbour's write 0 is under way. Every sample still flips and holds.
- **Step limit.** A step limit of a hundredth of the phase (0.2 ns in LOWV) moved the slowest flip by under 1 % against a 50 ps limit and cut a LOWV run from 10.6 s to 6.6 s of CPU.

## Read margin under the read load

- **The read_margin deck left the read column off its bitlines.** Each bitline carried its precharge, an idle write driver and 15 idle access devices, while in a read it also carries its mux and, behind it, the sense amplifier's input. With the mux, the sense amplifier (SAE low), ref_load and the output latch on both bitlines, wired as bits 0 and 1 of the top level, the margin at fs, LOWV, 0.9 V, -20 C fell from 140.7 mV to 85.1 mV (sample 19 of CI's 30; three samples under 100 mV; `signoff sim ... read_margin --corner fs --samples 30`, 20 ps step grid). The load keeps the bitline near ground for longer while the access device pulls the stored 1 down, and both cells of the VCELL pair draw their read current through one header: VCELL sagged to 853 mV with the 2 um full-VDD header device. At fs, cold and 0.9 V, inverter A's slow pull-up has the least strength against the fast access device. No sample flipped.
- **The deck's step limit read the loaded dip too deep.** With a step limit of a fiftieth of the pulse (400 ps in LOWV) the same sample read 77.6 mV, against 85.0 mV with a 5 ps limit. A PWL source whose corners fall every 50 ps from the wordline's start to 2.2 ns holds the step there and reads within 0.9 mV of a 5 ps limit at seven points. A 20 ps grid to 2.4 ns read the same but cost 43 % more a run, because ngspice takes four or five points after each breakpoint.
- **Fix: the header's full-VDD device is 6 um wide, in place of 2 um.** It holds VCELL at 882 mV in the same read, and the margin there is 130.4 mV (deck as landed, sample 19). Its gate puts 13.7 fF on ASSIST in place of 6.9 fF (one header, tt, 1.2 V, gate charge over a full swing), so ASSIST carries 71 fF, the load that the control drivers and the decode deck are sized for.

Attempts, each at fs, LOWV, 0.9 V, -20 C with CI's 30 samples on the loaded deck with a 20 ps grid (the unmended circuit read 85.1 mV there), and the rows each was run against:

| Attempt | Read margin | Other rows | Kept |
|---|---|---|---|
| inverter A's pull-up 0.5/0.26 um (was 0.45/0.26) | 133.1 mV | write at ss, 30 samples: write_reserve_fast 68.1 % (limit 66.7), _lowv 59.7 %; standby 1.440 nA at ff | no, write reserve |
| inverter A's pull-up 0.55/0.26 um | 177.7 mV | write at ss: write_reserve_fast 80.0 %, _lowv 61.7 %; standby 1.457 nA | no, write reserve |
| inverter A's pull-up 0.6/0.26 um | 216.2 mV | not run | no, as above |
| inverter A's pull-up 0.45/0.22 and 0.45/0.20 um | 123.4 and 144.2 mV | not run; a shorter pull-up is stronger at the 0.55 V assist level too, which the wider ones show costs the write 0 | no |
| inverter B's pull-up 0.4/0.6 and 0.4/0.7 um (was 0.4/0.52), a lower trip point | 90.2 and 95.1 mV | not run | no, short of 100 mV |
| access device 0.2/0.45 um (was 0.2/0.39) | 113.8 mV | not run; a longer access device cuts the read current behind read_swing_lowv (77.1 mV against 60 mV in the last CI) and both writes | no |
| header full-VDD device 4 um | 116.8 mV | not run | no, least margin of the header sizes |
| header full-VDD device 8 um | 139.3 mV | write at ss: write_reserve_fast 56.5 %, _lowv 57.8 %, no failed write; standby 1.442 nA | no, 84 fF on ASSIST, over the 71 fF of the control driver's row |
| header full-VDD device 4 um and inverter A's pull-up 0.5/0.26 um | 165.5 mV | not run; the pull-up alone missed the write reserve | no |
| header full-VDD device 6 um | 131.1 mV | read_margin at all five corners, 30 samples: 256.3 mV FAST, 131.1 mV LOWV; write at ss, fs and sf, 30 samples: no failed write, write_reserve 57.2 % FAST and 57.8 % LOWV; standby 1.436 nA at ff | yes |

A wider pull-up in inverter A would also widen the cell, since its active sets the cell's pitch, and with it every drawn column block. The header is a schematic block.

- **The loaded deck cost four times the old one.** Eight runs at once at the five corners (`--samples 2`, 80 runs), user time: 1.24 s a run for the old deck and 5.4 s for the first loaded one. The output latches, whose inputs both sit low in a read, left ngspice to gmin stepping in the read's operating point and in both trip sweeps, and a defined start by `.nodeset` removes that. The 30 idle access devices and the 14 gates of the row are one instance each with `m`, 41 of the deck's 296 kit devices; their copies share one mismatch draw, which moved the margin by 0.6 mV in sample 19. With the 50 ps grid the deck takes 2.6 s a run (same 80 runs). ref_load and the latch moved the margin by 1.4 mV at fs, FAST, 1.08 V, -20 C and cost a third of a run, and stay because the bench copies the top level's wiring.
- **In the CI check of ecdcf71** the read_margin runs took 57.1 minutes of spans against 20.3 for 5dd455f, and the whole .ci/run 90.5 minutes on 8 cores against 56.5. The flow and the offset and read_path benches, whose decks this change did not touch, took 46 to 72 % longer than in the check of 5dd455f, so most of that growth is the machine (README, CPU time). Side by side after that check, the access bench's four runs at tt took 1,045 s of user time on 55a4911 and 1,041 s on ecdcf71 (`signoff sim ... access --corner tt -j 3`, both at once), with the same access times to 0.1 ps, so the wider header device costs the macro decks nothing.

## Time step on VREF

With the macro decks taking the configuration's reltol 1e-4 in place of their own 1e-3, the access run at sf, LOWV, 0.9 V, -20 C ran to its end (4.09 ns, a stored 1 81 mV above VREFM at SAE) on the first landing's blocks. With the matched reference line and the extracted array, all four access points at tt ran to their end (2.72 ns FAST and 4.69 ns LOWV at -20 C). - **The stop came back with KLU.** KLU solves the macro with the extracted array several times faster than the sparse solver, whose fill-in grows with the array's 5,711 coupling capacitors (an access run at sf, FAST took 19 CPU minutes with the sparse solver and under 2 with KLU). With KLU the pattern at ss stopped on VREF in both modes (at 193 ns in FAST and 966 ns in LOWV), while the sparse solver ran the FAST one to its end without error in 1,331 s. Variants of the FAST run at ss with KLU: no shunt (the operating point failed), no 1 pF on the VREF rail (stopped at 203 ns), one shared VREF feed ahead of the eight reference lines (stopped at 223 ns), 10 ohm in place of 100 ohm on the rail (stopped at 213 ns), abstol 1e-11 (stopped at 193 ns), trtol 1 (ran to its end in 1,174 s, no bit error) and gmin 1e-10 (ran to its end in 727 s, no bit error). The pattern deck takes gmin 1e-10 and repeats a run that still stops on the sparse solver. The access and power decks run on KLU at the default gmin; the twelve access points at ss, sf and fs that were run before the whole run all ran to their end.

## Pattern on the schematic array

The pattern rows ask for the schematic array, but the pattern bench had listed sram_array, so signoff handed it the extracted array with its 5,711 coupling capacitors. The bench now copies the schematic array, spice/sram_array.spice, into its deck and puts the extraction's wire loads on each net (bitline 9.05 fF, wordlines 0 and 15 13.2 fF and the inner ones 15.7 fF, VCELL 14.6 fF). With it both runs at ss went to their end on KLU with gmin 1e-10 and read back without error, FAST with trim code 2 and LOWV with code 3 (pattern bench, one run each), where the LOWV run on the extracted array had stopped on VREF and its sparse rerun had passed the bench's time limit. The trim search builds only the written column (columns 0 and 1 whole, since both sit on VCELL0, and the access gates of row 0's other cells): at tt, 1.2 V, code 4 the level was 832.317 mV with it and with the whole schematic array.

- **VSSC during an access counted the sleep.** The macro enters sleep as soon as SLEEP rises in the low phase of the last write, so VSSC starts to rise inside that cycle, and the printed vssc_access_mv took that rise for an access (89.6 mV at ss, FAST). The access before a sleep is now taken only up to the SLEEP edge (4.07 mV FAST and 3.02 mV LOWV at ss, from the same runs' waveforms).

## Circuit fault

`tests/faults/sense_inputs_swapped.patch` wires the sense amplifier's input pair the wrong way round, a slip of the kind a netlist edit makes. In the patched copy of a `signoff run --only faults` the power run at tt read 16 bits wrong, every bit of both reads, and still met its supply current, so power_read_errors fails on it. The faults check reruns only that row, one run at tt. The clean copy of that `--only faults` run started the whole spec and was stopped. In the landing's CI check the faults check passed in 362 s: the patched copy read 16 bits wrong at tt.

## Model

The model (`wanfive/model.py`) adds four segments for the access time: the sequencer (CLK to WLEN, and RBL_DONE to SAE), the wordline (WLEN to the dummy row's far end), the bitline (C_RBL dV/dt = -N I_cell(V) from VDD to the replica bitline's level at RBL_DONE, N = 4 in FAST and 2 in LOWV) and the latch (SAE to the slower DOUT). The written level is the write driver's Thevenin ratio at the code against the written cell's load line, and the read margin is the lowest Q of a stored 1 in a read less inverter B's trip point. Its parameters come from two block runs that the model bench makes at the row's corner: a read run (the sequencer's gates from CLK and RBL_DONE to WLEN and SAE, the replica, and two whole read paths) and a static run (cell current, gate drive, inverter B's transfer curve, the write driver at each code). The read run copies the synthesised netlist's cone from start_q to WLEN and SAE by hand, so it must follow a resynthesis that changes that cone; model_access would show a stale copy as a growing error.

- **Sequencer segment 0.35 ns short.** The first read run tied the inverted `active` input of the NAND3B low, so CLK reached WLEN through two gates. With the start_q flip-flop and the XNOR that forms `active`, CLK to SAE went from 1.265 to 1.612 ns (tt, FAST, 1.2 V) against 1.617 ns in the access deck, and the model's error at tt from 15.1 % to 0.8 %.
- **Operating point failed at ss, FAST.** gmin and source stepping failed in the read run, as in the macro decks. `rshunt=1e12` lets it converge.
- **A stored 0 read as 1 at ss (LOWV) and fs (FAST).** The read columns' precharge was held off before the access, so the floating bitlines took a level set by leakage. The precharge now stays on until the clock edge, as in the macro.
- **Static read dip too pessimistic.** The first margin model balanced the pull-up against the access device with the bitline held at ground and found no stable 1 at or below 1.04 V at tt, while the read_margin bench meets 100 mV with mismatch at every corner, because the bitline charges during the wordline's rise. The margin now takes the lowest Q in the read run, which carries a loaded bitline (510.4 mV at tt, 1.2 V, against 488.9 mV from the read_margin deck without mismatch).
- **First circuit fault moved no row.** The access device at minimum length (0.13 in place of 0.39 um) moved the read run's dip only from 757.8 to 718.0 mV (tt, LOWV, 0.95 V), because the replica's cells speed up with it and the wordline falls sooner. The planted fault is the write divider's fixed upper segment drawn ten times too long, judged by the project row model_write_level on the short bench model_blocks. By hand on a patched copy, that row missed at all ten points (294.9 to 495.7 mV, code 7 everywhere), against 0.02 to 21.47 mV clean.

### Prediction across supply (design review E7)

The model used to sum segments that its block runs measured at the very supply where model_access judged it, so the row said little. The read and static block runs are now made at the other mode's supply of the corner (vlow for FAST, vdd for LOWV), and the model carries each segment to the mode's own supply, where model_access compares it with the access deck. The static run also sweeps a kit inverter pair over Vgs and Vds, the replica cell against RBL and the RBL detector's transfer curve at every supply from 0.9 to 1.32 V, since these are device curves and not timed runs. Gate segments (sequencer, wordline, mode gate, latch) are carried as C V / I_eff(V), with I_eff = (I(V, V/2) + I(V/2, V)) / 2 for the NMOS plus the PMOS. The bitline segment's discharge is solved again at the new supply down to the detector's trip, and the rest of the replica's time is carried as a gate delay.

In the model runs of a6347a2 on the whole extracted array (`signoff sim signoff/wanfive_sram.toml model --corner C`, both modes at every corner, 1,656 s of CPU for the ten runs) the error was 0.01 to 3.22 %, worst at ss, FAST (3.075 against 2.979 ns at 1.08 V, block runs at 0.9 V). At the compared supply the sequencer takes 45 to 47 % of the access time, the wordline 21 to 24 %, the bitline 10 to 12 % and the latch 20 to 23 %. The figures of the landing's CI run are in the datasheet.

- **On-current scaling and a fixed RBL share missed by 8.4 % at tt, LOWV.** With the block runs at 1.2 V, delay as V / I_on(V) and RBL's level at RBL_DONE as a fixed share of the supply gave 3.026 ns against 3.304 ns at 0.95 V (3.44 % in FAST). A switching gate spends half its swing at half gate drive, so I_on at full drive understates its slowing (tt gate segments speed up 0.56 to 0.58 from 0.95 to 1.2 V, I_on gives 0.597, I_eff 0.570). RBL at RBL_DONE is 4.1 % of the supply at 0.95 V and 13.7 % at 1.2 V, because the detector lags more at low supply while RBL keeps falling. The fix is I_eff, the detector's static trip from the static run, and the replica's remaining time carried as a gate delay: 1.43 % and 0.73 % at tt.
- **Regeneration time as C/gm does not fit the latch segment.** From 0.95 to 1.2 V at tt the latch segment speeds up by a factor of 0.563, while gm at half the supply gives 0.315 and gm at full drive 0.82. At ss the StrongARM part speeds up 0.450 against I_eff's 0.546, which is most of the error at ss. The latch segment stays a gate delay.
- **Device sweep cost 9 s a run.** Each DC point solves the whole static deck. The sweep now covers 0.44 to 1.32 V only (10 mV in Vgs, 20 mV in Vds), which changes I_eff by at most 0.01 %.

Not checked: the model bench's static figures (trim_code, level_error_mv, margin_mv) are now evaluated at the compared supply from driver fits made at the block supply, and no row reads them or compares them with a transistor run. The replica's remaining time (its read-run delay less the discharge) is 55 to 70 % of the bitline segment, so that segment rests mostly on the gate carry.

## Logic bench and flow

- **Icarus keyword.** A variable named `cell`, a Verilog configuration keyword, stopped the compile. The bench's store is `store`.
- **Wordlines unknown at power-up.** The behavioural decoder followed its inputs with `always @(selected)`, and a net already at 0 at time 0 raised no event. Each follower now also takes its input once at 1 ps.
- **Resets that never acted.** With RST_N at 0 from time 0 no negative edge fired. Both benches start RST_N unknown and drive it low at 0.5 to 1 ns.
- **Two Icarus versions.** /usr/local/bin has Icarus 13 and /usr/bin Icarus 12, which rejects `return` in a task and whole-array assignment. The benches avoid both and give the same counts on each.
- **Sleep asked for during a write's release.** The first stopped-clock case raised SLEEP 1 ns after CLK fell, while a LOWV write still held its window, and expected SLEEP_N low at once. The sequencer rightly waits for the release, so the bench stops the clock 10 ns before SLEEP rises.
- **Fanout of the precharge gate.** The first flow run had no routing or antenna violation, but its final metrics showed a NOR2 of the write window driving 16 PRE gates and RPRE_N, 17 loads against the Liberty limit of 8. The resizer takes the net for a clock net and leaves it. The flow now splits every net of more than 8 loads after the clock tree (`flow/fanout.tcl`), and the bench counts Liberty slew, capacitance and fanout limits with the routing and antenna violations.
- **Hold margin.** A hold margin of 0.1 in place of 0.05 ns made hold worse (0.0089 against 0.0126 ns). The worst hold path is the removal check of SLEEP_N's register against CLK through the sleep entry gate, which timing repair does not touch, and the margin stays at 0.05.

## Run time

The plan first held the whole `signoff run` to 150 CPU minutes and holds the .ci/run to 60 minutes on 8 cores. The run costs about three times the first figure and, since the column was drawn, misses the second (README, CPU time), so both stay open with the attempts below.

### Where a run's CPU goes

- **The kit's PSP103 is the cost.** signoff writes a `.spiceinit` that loads the kit's OSDI modules for every run, and every kit transistor is a PSP103 instance with model cards of its own. A read_margin sample (tt, 1.08 V, -20 C, sample 1) took 0.96 s of ngspice CPU with signoff's file. With the same file less its `psp103.osdi` line the run took 0.30 s because it did not simulate at all: ngspice reported the model type psp103va as unknown and stopped. The previous landing's notes read that shorter run as an equally good one with the same margin, which was wrong, and the figures of that comparison are withdrawn. The OSDI model is the only PSP103 on this machine, so its cost stands: about 33 ms a Newton iteration for the 3,700 transistors of an access run (tt, FAST, 85 C, 4,006 transient iterations, `rusage all`).
- **Every kit device expands the kit's parameter library.** `sg13_lv_nmos` and `sg13_lv_pmos` include their model cards inside the subcircuit, so each instance adds about 130 deck lines. Parsing and expansion take about 1 s for a read_margin sample, 5 s for a read_path run, 9 to 13 s for a sleep deck with two typed-out arrays and 36 s for an access run.
- **`.ic` on many nodes is dear in the operating point.** ngspice clears the row of every `.ic` node against every equation in each iteration. With 1,024 cell nodes and about 13,000 equations, one iteration took 2.6 s with the sparse solver, against 30 ms of device load, and the operating point of a retention run took 137 s. The access deck still set its 256 read-column cells and 8 DOUT latches by `.ic`: its operating point took 346 iterations and 80 s of load, against 9.7 s for the same 341 iterations without `.ic`, so 78 s of a 245 s run (tt, FAST, 85 C, KLU, measured alone). It now sets them as the sleep decks do.
- **A `reset` expands the netlist again.** The offset bisection altered a parameter and reset the circuit at each of its nine steps.
- **Time points bunch at events.** In the macro decks a read's CLK edge costs about 150 points in the next 2.5 ns, and each reset edge, CLK fall and input change 50 to 70. Idle stretches cost about 2 points a nanosecond. Saved nodes cost nothing measurable.
- signoff's own Python took 0.12 s of CPU a run (16 read_margin runs).

### What each bench does now

Figures are CPU a run, from `/usr/bin/time` around `signoff sim` or around ngspice on a copy of a run's deck, on the 8-core machine while other simulations ran, so they read up to about a third high.

| Bench | Change | Before | After |
|---|---|---|---|
| read_margin | idle cells as their access devices, 90 fF for their load on VCELL, step limit a fiftieth of the pulse, trip point from a 50 mV sweep refined in 5 mV steps | 4.1 s | 1.85 s |
| read_path | idle cells as their access devices, source on the stored level | 15 s | 13.7 s |
| write | other cells of the row as access gates, writes 1 ns into the run and 2 ns after each release in place of whole idle phases | 18.4 s | 16 s |
| offset | source altered in place of `alterparam` and `reset`, 100 ps step limit, idle cells as their access devices | 30 s | 11 s |
| trim | written column only, all codes of the bisection in one ngspice session, step limit a 25th of the phase | 138.6 s (ss, 1.0 V) | 15.7 s |
| standby | array typed out from sram5t, data set in the operating point without `.ic`, 8 ms of sleep, awake current read before SLEEP | 408 s (tt) | 26 s |
| retention | as standby | 561 s (ss, 2 samples) | 55 s (ss, 2 samples) |
| decode | KLU, an operating point in place of a supply ramp with `uic`, inputs at CLK falling, run ends before the read's CLK fall | 243.5 s (ss, LOWV) | 107 s |
| access | no read that only sets DOUT (latches start on the complement), inputs at CLK falling, run ends at the CLK fall after the last read | 467 s (tt, FAST, 85 C) | 337 s |
| access | cell and latch states set by a pull in the operating point in place of `.ic` (this landing) | 245 s (tt, FAST, 85 C, operating point 82 s) | 189 s (operating point 13 s), same four figures to six digits at all four tt points |
| power | no idle fifth cycle, inputs at CLK falling | 464 s | 384 s |
| pattern | schematic array typed out from sram5t, one sleep cycle in place of three, inputs at CLK falling, trim on the written column | 1,106 s (tt, FAST) | 1,027 s |

Details that bear on the figures:

- **Read margin.** With nominal models the reduced deck's margin was within 3 mV of the whole-column deck at all five corners (tt 1.2 V: 488.9 against 490.6 mV, ss LOWV 314.5 against 317.1, ff 608.3 against 608.1, sf LOWV 403.9 against 406.0, fs 513.7 against 510.7). Without the 90 fF the dip was 26 mV deeper, because the idle cells' storage nodes hold VCELL up during the read. Without the two idle write drivers it was 56 mV shallower, so both drivers stay whole. A 50 mV sweep alone put the trip point 15 mV off in one sample (tt, 1.32 V, -20 C, sample 2: 520.4 against 505.6 mV from a 2 mV sweep); the refined sweep agreed with the 2 mV one. At ss LOWV the dip was 557.5 mV with a 50 ps step limit and 556.5 mV with 200 and 400 ps.
- **Write.** The other cells of both columns stay whole. A lumped 135 fF for them on VCELL made the write 0 3.6 % slower and the write 1 2 % faster, and the neighbour written the other way depends on that charge. A step limit of a fiftieth of the phase saved 10 % but moved the slowest flip 2.3 % earlier, so a hundredth stays. The flip of a write 1 at tt, FAST, 1.08 V moved from 0.581 to 0.578 ns.
- **Read path.** At tt (2 samples, both modes) the margins stayed within the sample spread (FAST stored 1 254.4 to 274.0 mV against 255.5 to 276.9 mV). What is left is the row decoder (160 devices), the replica with its 30 dummy cells, two write drivers and the sense path, about 550 device instances.
- **Sleep decks.** Each node of each cell is pulled to its data through 1 kohm by a behavioural current that is zero from the first time step, which does the work of `.ic` without its cost. The figures match the `.ic` version to the last printed digit (retention at ss, standby at ff), and standby at ff reads 4.1553 nA per cell against 4.1524 nA on the extracted array. Leaving out the idle write drivers moved VSSC of the all-1s array by 13 mV, so they stay.
- **Access.** The measured read of row 15 is now the first after reset, where VREFM sits about 7 mV higher at SAE, so the stored-1 figure is stricter than before (224.1 against 230.4 mV at tt, FAST, 85 C); tacc moved by under 0.1 ps.
- **Pattern.** The trim inside a run fell from 73 s to about 15 s, but a 30-cycle run still needs about 7,000 accepted points at 3.5 to 5 iterations each, 16 to 17 CPU minutes at every corner run. The extracted array was no dearer a point than the schematic one at tt with KLU.

### CPU budget attempts

1. The first landing's levers (a bisecting trim, a read_margin step limit and coarser sweep, shorter access and power programs, the sequencer's RTL through d_cosim in the pattern): the landing's .ci/run took 437 CPU minutes of user time.
2. This landing's cuts, in the table above, with the pattern and trim on the schematic array as their rows ask: the landing's .ci/run took 496 CPU minutes of user time and 68.8 minutes on 8 cores. Each bench's single run got cheaper, but the pattern now runs to its end at ss in both modes (20.2 minutes at ss, FAST in that run), and the spans of the access, write and read_path runs in the check read higher than in the previous one, with all eight cores loaded by the macro decks at once (README, CPU time).
3. Tolerances, measured and not applied, since the configuration holds reltol 1e-4 for the time-step stops on VREF: reltol 1e-3 cut a write run from 12.0 to 8.8 s (the write 1 flip moved from 0.630 to 0.617 ns) and a retention run from 28.7 to 20.2 s with the same figures. Even at that rate the whole run stays far above 150 minutes.

4. This landing: the access deck's 264 `.ic` nodes, which cost 78 s of a 245 s run in the operating point, became pulls that act in the operating point alone (table above). The four access runs at tt gave the same tacc, SAE time and read swings to six digits. A pattern run at tt, FAST with `rusage all` (852 s of CPU) spent 822 s in its transient: 7,055 accepted and 2,417 rejected time points, 36,317 Newton iterations at 20.7 ms of device load each, so nothing of its cost sits outside the transistors and the time step. The landing's .ci/run (acc3907) took 460 CPU minutes of user time against 514 for e4b05cd, with the model bench (44.8 minutes of spans) and the flow (2.5) added, and the access runs' spans fell from 121.5 to 83.5 minutes (README, CPU time).

5. The standby landing: the pattern shrank from 30 to 28 cycles with one wake from a settled sleep (ten runs, 173.4 to 130.9 minutes of spans), and the write deck went onto KLU (same figures to six digits, 44.9 against 52.6 s of CPU for four runs at ss, FAST). The write deck's real control loads, the read path at ff, and retention and hold at every corner with samples at fs added runs. The .ci/run of 4a5e9ba took 353 CPU minutes of user time and 48.8 minutes on 8 cores, within the plan's 60 minutes there. The access and model runs' spans fell from 83.5 to 48.7 and from 44.8 to 27.7 minutes with the control drivers in their decks, and single runs before and after were not compared. KLU gave nothing on the read_path deck (31.5 s for four runs either way), so that deck keeps the default solver.

Note on the figures: the spans in a CI check are taken with all eight cores busy, and a run costs more CPU there than alone. The same access deck (tt, FAST, 85 C, before this landing's change) took 245 s of CPU with one other simulation running, and 488 s as its span in the check of e4b05cd. A machine with two cores runs two simulations at a time, so its sum would lie between the two. The budget is still compared with the CI check's own figure.

6. The drawn column and the critical path (this landing). The access, power and model decks take the critical path of the extracted array, 13 % less CPU for an access run measured side by side (Critical path). Every bench that uses a column block now simulates the block's extraction, in which each finger of a wide device and each dummy is a PSP103 instance of its own among thousands of coupling capacitors. In the macro the drawn blocks hold 216 transistors more than their schematics (eight sense amplifiers 104, of them 32 dummies; sixteen control drivers 64; the split devices of 24 write drivers, the reference loads' included, 48), against about 2,650 in the pattern deck. The .ci/run of 0b26445 took 480 CPU minutes of user time and 65.6 minutes on 8 cores, against 343 and 47.4 for 9e64a45: pattern 136.5 to 179.8 minutes of spans, write 32.2 to 59.5, read_path 22.4 to 37.8, retention 25.6 to 36.5, hold 14.5 to 20.3 and access 47.9 to 63.7 (README, CPU time). The run now misses the plan's 60 minutes on 8 cores as well as the issue's 45, and both stand in `signoff/pending`.

7. Where the growth came from, and the configurations' scheduling (this stop). The spans of item 6 were taken while the eight drawn blocks' configurations ran beside the macro's, one core each, so up to sixteen runs shared eight cores. Side by side, on c84b649 against a copy whose configuration lists the seven column blocks without layout keys (so they simulate their schematics), `signoff sim` at tt, user time from `/usr/bin/time` around each command, with up to eight other simulations of these comparisons running:

| Bench at tt | Runs | Schematic column | Drawn column | Change |
|---|---|---|---|---|
| pattern | 2 | 1,898 s | 2,089 s | +10.1 % |
| access | 4 | 555 s | 603 s | +8.6 % |
| write, one run's deck with ngspice alone | 1 | 13.8 s | 16.2 s | +17 % |
| read_path | 6 (`--samples 2`) | 37.1 s | 42.2 s | +14 % |
| hold | 3 (`--samples 2`) | 78.2 s | 92.5 s | +18 % |
| retention | 6 (`--samples 2`) | 146.0 s | 154.4 s | +6 % |

So the drawn column costs 6 to 18 % of a bench that uses it, about 40 CPU minutes of a whole run, not the third or more that the spans showed. The 216 extra transistors are 8 % of the pattern deck, and the dummies that bare poly would remove are 32 of them (1 %), so neither of the layout levers named below can give more than a few per cent. Copies of that one write deck run at once gave 14.3 s of user time a run alone, 16.0 s with eight at once and 17.1 s with sixteen at once: a loaded machine costs 12 % more a run, and a machine with twice as many runs as cores 7 % more again. `make signoff` now runs the eight block configurations one after another on one core beside the macro's (nine runs on eight cores, in place of up to sixteen). The effect on the whole run is in the README's CPU time, from the check of this stop.

What is left is the number of transistors that the locked rows put on the OSDI model: 1,200 read_margin, 180 read_path and 180 write samples, the whole macro in ten pattern runs, and the critical path in twenty access runs. The levers not yet tried are in the drawn blocks (a wide device drawn as one finger where the column's width allows, and dummies drawn as bare poly so that the extraction holds no device for them), worth a few per cent at most (item 7) and each a worse layout, and in the sequencer, whose 2,150 kit transistors are half of every access, power and model deck.

## Critical path

The access and power benches, and through benches/access.sp the model bench's access run, simulate the critical path of the array: the extracted tiles on the read rows and on the critical bit's columns, with the rest of the array as loads. signoff hands a deck the whole extraction of a listed drawn block, so the array is drawn from tiles, and the tiles are the leaves that the macro's configuration lists.

### Tiles

`scripts/draw_array.py` draws three leaves and writes each alone to `build/gds`. The tile grid starts one row up from the cell grid, so that every bitline contact lies inside a tile:

| Leaf | Rows | Size between cell edges | Area with lines and ties | Wiring |
|---|---|---|---|---|
| `array_end_bottom` | 0 | 8.25 by 2.2 um | 27.61 um2 | 5.80 fF |
| `array_tile` | 2b-1 (mirrored) and 2b, b = 1 to 7 | 8.25 by 4.4 um | 47.08 um2 | 10.99 fF |
| `array_end_top` | 15 (mirrored) | 8.25 by 2.2 um | 27.61 um2 | 5.80 fF |

Areas and wiring are from pex in `signoff run signoff/sram_array.toml` (e969ae4). The array places, on each column pair, the bottom end tile, seven two-row tiles and the top end tile, all unmirrored, flattens them and adds the edge lines, bars and port labels on top. A KLayout XOR of every layer and label against the array of main (9e64a45) found no difference, so the array's figures under Layout stand. That run of `signoff/sram_array.toml` passes drc, lvs and pex of all four layouts, the array_read row (688.1, 502.3, 867.9, 555.1 and 823.6 mV at tt, ss, ff, sf and fs, the same to the digit) and the planted fault.

| Port | Net |
|---|---|
| BL0, BL1 | bitlines of the tile's even and odd column |
| WL0, WL1 (WL on an end tile) | wordlines of its rows, lower first |
| VCELL | the column pair's cell supply |
| VSSC | array ground, one Metal2 line a column |
| VSS | substrate and the two tie lines on the tile's sides |

- Two tiles now meet only on inverter B's sources (VSSC and VCELL), whose contacts each tile counts whole. The access devices of a two-row tile share their bitline contact inside the tile, and the extraction splits it between them (ad 59f, pd 0.74u each). An end tile's own contact is on the array's edge and belongs to it alone.
- The VSSC and VCELL vias sit on every tile edge, so those lines run 0.145 um past both edges for the Metal2 endcap (M2.c1). The bitline runs past an edge only where its via is, on the array's outer edge of the end tiles, and is flush elsewhere, so that a two-row tile's bitline carries 1.121 fF against 1.131 fF for an eighth of the whole array's. In the array the neighbouring tile or the array's own lines cover the extended metal, which the XOR confirms.
- VSSC and VSS come in two pieces each, which the array's bars join. Both configurations list every tile under `joined`.
- The tiles' schematics are generated by `scripts/gen_array.py`. `spice/sram_array.spice` stays typed out from sram5t, because the pattern bench reads it as its schematic array and presets `q_ROW_COLUMN` in it, and the array_read bench presets the same names in the flat extraction. Tile instances would name a node `xtile_B_C.q_R_C` in the schematic and `xtile_B_C_q_R_C` in the extraction.

### Critical-path array

`spice/sram_critical.spice` (`scripts/gen_array.py`) counts tiles in bands: band 0 is row 0, band b holds rows 2b-1 and 2b, and band 8 is row 15. It holds the extracted end tiles across rows 0 and 15 (the read rows of the access deck) and the extracted two-row tiles on tile column 6 and 7 (columns 12 to 15, bits 6 and 7 in both mux halves). That is 30 of the 72 tiles, 440 transistors and 1,828 coupling capacitors, against 1,280 and 5,711 for the whole array. The other 42 tiles are `array_tile_load` from the hand-written `spice/array_tile_load.spice`: four access devices whose sources the instance ties to VCELL or VSSC, the stored level of the access deck, each net's wiring from the two-row tile's extraction lumped to VSS, and on VCELL the charge of the tile's four cells as well (21.59 fF, from a transient of the extracted tile as below). `spice/wanfive_sram_critical.spice` (`scripts/gen_top.py --critical`) is the macro top on that array. The access deck presets only the cells of extracted tiles. The power deck's words moved from rows 1 and 14 to rows 0 and 15, which are drawn across the array, and their addresses still differ in every bit.

Of the decks and bench programs, only two still name `sram_array` (grep of benches, spice, scripts and wanfive): the array_read bench of the array's own configuration, and the pattern bench, which includes the whole-array top `spice/wanfive_sram.spice` and types its array out of `spice/sram_array.spice` with its own loads.

### Against the whole extracted array

The access bench on main (9e64a45, whole extracted array) against this branch (critical path on the shifted tiles, 5fdf525), `signoff sim signoff/wanfive_sram.toml access --corner tt -j 2` and `--corner ss -j 2`, each figure from the extracted tiles or array with every other block on its schematic. Each cell gives the whole array's figure, then the critical path's. The whole array's runs were repeated on a copy of main for this table and gave the figures of its earlier runs to the digit.

| Run | tacc_ns | sae_ns | blm_one_mv | blm_zero_mv |
|---|---|---|---|---|
| tt, FAST, 1.08 V, -20 C | 2.3401 / 2.3382 | 1.8515 / 1.8500 | 206.57 / 205.18 (-0.68 %) | 95.11 / 95.24 (+0.13 %) |
| tt, FAST, 1.08 V, 85 C | 2.3450 / 2.3449 | 1.8642 / 1.8643 | 189.29 / 187.82 (-0.78 %) | 90.81 / 90.94 (+0.14 %) |
| tt, LOWV, 0.9 V, -20 C | 4.0303 / 4.0297 | 3.1873 / 3.1866 | 152.34 / 151.44 (-0.59 %) | 99.53 / 99.64 (+0.11 %) |
| tt, LOWV, 0.9 V, 85 C | 3.6894 / 3.6898 | 2.9449 / 2.9457 | 144.94 / 143.99 (-0.66 %) | 98.19 / 98.28 (+0.08 %) |
| ss, FAST, 1.08 V, -20 C | 2.9786 / 2.9791 | 2.3325 / 2.3321 | 185.54 / 184.41 (-0.61 %) | 95.70 / 95.84 (+0.15 %) |
| ss, FAST, 1.08 V, 85 C | 2.9725 / 2.9721 | 2.3492 / 2.3491 | 173.27 / 171.97 (-0.75 %) | 92.73 / 92.88 (+0.16 %) |
| ss, LOWV, 0.9 V, -20 C | 5.6815 / 5.6815 | 4.4008 / 4.4019 | 130.76 / 130.07 (-0.52 %) | 99.58 / 99.70 (+0.12 %) |
| ss, LOWV, 0.9 V, 85 C | 5.0564 / 5.0565 | 4.0007 / 4.0020 | 130.04 / 129.08 (-0.74 %) | 98.11 / 98.22 (+0.12 %) |

tacc and the SAE time agree within 0.03 %, the stored-0 swing within 0.2 % and the stored-1 swing within 0.8 %, low at every point. The extracted columns now read their stored 1 within 0.2 % of the whole array (bits 6 and 7 at tt, FAST, 85 C: 188.97 and 196.16 mV against 189.29 and 196.43 mV), so blm_one is set by the columns of load tiles, 0.8 % low.

| CPU, user time from `/usr/bin/time` | Whole array | Critical path |
|---|---|---|
| access, tt, four runs | 747.9 s, 836.8 s (repeat) | 550.7 s (5e46257, first attempt), 626.0 s (95c2508), 694.1 s (947ffa2), 697.5 s (5fdf525) |
| access, ss, four runs | 704.6 s, 844.8 s (repeat) | 549.7 s (95c2508), 718.9 s (947ffa2), 703.4 s (5fdf525) |
| access, tt, FAST, 85 C, one ngspice run of a copy of each run folder, both at once (95c2508) | 139.8 s | 121.6 s |

The four-run totals ran beside other helpers' simulations and moved by a quarter between runs of the same deck, so only the side-by-side pair compares the decks. The totals of 947ffa2 ran as two benches at once, each one run at a time (`-j 1`), on the busiest stretch of the session. Those of 5fdf525 and the repeats of the whole array ran one bench at a time at `-j 2`, in that order, beside the simulations of other work on the machine.

Attempts:

1. First run (5e46257, tt). Every even bit read as a 1 and every odd bit weak. The models configuration listed the tile without `joined`, so `signoff sim` handed the deck Magic's own net names and the second VSSC piece as a net of its own (`vssc_`). The presets then pulled new, unconnected nodes, and the odd column of every tile had a floating ground. With `joined` the sim netlist carries the schematic's names and one VSSC (6bc8d5f). FAST then gave tacc within 0.13 % and blm_one 2.1 and 2.7 % low at tt.
2. Load tiles with the bitline junction that the whole array's extraction gives an access device whose contact is shared with the next row (ad 59f, pd 0.74u, against 0.068p and 1.08u before). At tt, FAST, 85 C (one ngspice run of a copy of the run folder) the columns on load tiles gained 0.7 mV, and blm_one stayed at 184.2 mV, set by the extracted columns. Kept (95c2508).
3. 6 fF more on VCELL for each load cell, as the read_margin deck carries for its idle cells: 0.3 mV more on the load columns and no change on blm_one. The power deck needs that charge, and the load tiles carried the measured 21.67 fF a tile (947ffa2).
4. A check of the cause, not kept: load tiles with 1.101 fF on each bitline, so that a column of six load tiles and two extracted tiles carries the whole array's 9.05 fF of bitline wire. At tt, FAST, 85 C the load columns rose from 185.2 to 187.7 mV (whole array 189.3 mV), and the extracted columns stayed at 184.2 mV.
5. Tile grid shifted by one row (e969ae4, 5fdf525), which the table above gives. On the first grid (rows 0 and 1, 2 and 3, and so on) every bitline contact sat on a tile's top or bottom edge. Extracted alone, every tile counted the whole contact, its pad and its diffusion (0.104 um2 against 0.059 um2 per device where the whole array splits it), and its bitline carried 1.222 fF of wiring, so an extracted column was 9.78 fF and 16 whole contacts against the array's 9.05 fF, and blm_one read 1.8 to 2.7 % low. On the shifted grid a column of two end tiles and seven two-row tiles carries 9.08 fF (2 x 0.616 + 7 x 1.121 fF), the doubled contacts are inverter B's sources on VSSC and VCELL, and the load tiles take the new tile's extraction (bitline 1.121 fF, wordline 2.059 fF with the coupling of its two wordlines, VSSC 2.037 fF, VCELL 21.59 fF).

### Power and model

| Command (tt) | Whole array, 9e64a45 | Critical path |
|---|---|---|
| `signoff sim ... power --corner tt -j 1`: i_avg_ua, read_errors | 139.83, 0 | 154.61, 0 (95c2508); 154.31, 0 (947ffa2); 154.12, 0 (5fdf525, rows 0 and 15) |
| CPU (user, one run) | 263.9 s | 223.6 s (95c2508); 267.6 s (947ffa2); 316.3 s (5fdf525) |
| `signoff sim ... model --corner tt`: access_error_pct FAST, LOWV | 2.50, 2.71 | 2.47, 2.71 (95c2508, `-j 2`); 2.50, 2.72 (5fdf525, `-j 1`) |
| transistor_access_ns FAST, LOWV | 1.8558, 3.3040 | 1.8552, 3.3039 (95c2508); 1.8557, 3.3044 (5fdf525) |
| CPU (user, two runs) | 290.8 s | 257.2 s (95c2508); 359.4 s (5fdf525) |

The runs of 5fdf525 ran side by side, power and model at `-j 1` each, and the model run took the tiles from the models configuration's `cell` list. The power deck's words are on rows 0 and 15 there, and the whole array was not run with its words on those rows, so the 154.12 uA compares with the critical path's earlier figures only. The paragraphs below are of the first tile grid.

The supply current moved by more than the access figures, and three causes were found, each from one ngspice run of copies of the run folders (tt, FAST):

- Rows 1 and 14 in place of 5 and 10 moved the whole array's figure from 139.83 to 139.31 uA.
- The deck left the cells of the other mux half in the accessed rows to the operating point. An access drives every bitline of its row, and those cells sat at 0 in the whole array and partly at 1 on the critical path, where the bitlines of the half not selected rose to 0.58 V in the writes and 0.29 V in the reads. The deck now holds those cells at the complement of the word (ddcde9c). With the same states the whole array read 157.43 uA and the critical path 142.95 uA. The supply-current figure of the whole-array deck rested on that chance: 139.8 uA with those cells at 0, 157.4 uA with four of eight at 1.
- The rest was VCELL. A write's assist takes the VCELL of four pairs to 0.55 V and back, and moves the charge of every cell on them, while the load tiles carried only the VCELL wire (2.05 fF). A transient of the extracted tile alone (two cells at 1, two at 0, tt, 27 C) drew 21.67 fF of charge over the step from 1.2 to 0.55 V. With that on the load tiles (947ffa2) the critical path reads 154.31 uA, 2.0 % under the whole array's 157.43 uA in the same states.

The planted fault `tests/faults/sense_inputs_swapped.patch`, applied to a copy of ddcde9c, gave 16 read errors in `signoff sim ... power --corner tt` on the critical path, so power_read_errors still catches it.

The models configuration's model bench lists the three tiles in place of `sram_array` in its `cell` list, and the model run of 5fdf525 ran from it unchanged.

### Where an access run's CPU goes

`rusage all` in a copy of the run folder of tt, FAST, 85 C, both copies run side by side, on the first tile grid (95c2508, 704 array transistors against 608 on the shifted grid):

| Part | Whole array | Critical path |
|---|---|---|
| Transistors in the deck (kit devices, counted through the hierarchy) | 4,864 | 4,288 |
| of which the array | 1,280 | 704 |
| of which the sequencer's kit cells | 2,150 | 2,150 |
| Circuit equations | 18,285 | 16,269 |
| Parsing and subcircuit expansion | 13.4 s | 11.7 s |
| Operating point (353 iterations) | 10.1 s | 8.1 s |
| Transient, 745 accepted and 298 rejected points, about 4,040 iterations | 121.7 s | 106.5 s |
| of which device load | 106.7 s (26.4 ms an iteration) | 96.6 s (23.9 ms an iteration) |
| of which matrix factor | 8.8 s | 4.5 s |
| Whole run (user) | 139.8 s | 121.6 s |

The time points and iterations are the same, so the saving is the device load of 576 transistors and half the factor time of the dropped coupling capacitors, 13 % of a run measured side by side (95c2508). Device load is still 80 % of the run, and the synthesised sequencer is now half the deck's transistors. The totals of whole benches above are too noisy to add to this. In the CI check of 0b26445, with the drawn column blocks extracted as well, the access runs took 63.7 minutes of spans against 47.9 in the check of 9e64a45, and the whole .ci/run 65.6 minutes (Run time). The sequencer is the next large share of every macro deck.

## Control drivers

The sequencer's kit cells are one-drive cells, and several of its outputs reach a whole row of column blocks. Each such line now passes a `control_driver` beside the sequencer, an inverter pair on VDD with a 2/1 um input stage (6.0 fF of gate) and an 8/4 um output stage. The input is under two inv_1 inputs, so the kit cell sees a light load, and the output stage is a fanout of four on the input stage. One size serves every line, from D_N (29 fF) to SLEEP_N (141 fF), because SLEEP_N has no edge that the access waits for.

Loads were measured as the gate charge of each line's blocks over a full swing (tt, 1.2 V), with a wire at the extracted array's 0.24 fF/um (its wordline, 15.7 fF over 65.8 um). Column lines cross the array, and row lines run about 10 um to the decoder and replica. The drivers sit beside the sequencer, so a driven port sees the driver's input and a 5 um hop.

| Line | Blocks | Gates | Wire | Load | Sequencer cell | Driven |
|---|---|---|---|---|---|---|
| WEN_N0, WEN_N1 | eight write drivers writing 1 (22.4 fF when writing 0) | 54.7 fF | 15.8 fF | 71 fF | inv_1 on ASSIST | yes |
| D_N0 to D_N7 | two write drivers | 13.5 fF | 15.8 fF | 29 fF | xnor2_1 | yes |
| ASSIST0, ASSIST1 | four assist headers | 54.8 fF | 15.8 fF | 71 fF | xor2_1 | yes |
| COL, COL_N | eight muxes and eight reference loads | 38.0 fF | 15.8 fF | 54 fF | dfrbpq_1, inv_1 | yes |
| SAE | eight sense amplifiers | 47.8 fF | 15.8 fF | 64 fF | nor3_1 | yes |
| SLEEP_N | footer, 96 um | 124.7 fF | 15.8 fF | 141 fF | dfrbpq_1 | yes |
| PRE0 to PRE15 | one precharge device | 1.0 fF | 15.8 fF | 17 fF | a21oi_1 | no |
| ROW0 to ROW3 | row decoder | 5.6 fF | 2.4 fF | 8 fF | dfrbpq_1 | no |
| WLEN | row decoder and replica | 3.6 fF | 2.4 fF | 6 fF | a21oi_1 | no |
| RPRE_N, MODE_Q | replica | 1.9, 2.2 fF | 2.4 fF | 4.3, 4.6 fF | buf_2, dfrbpq_1 | no |

COL and COL_N were not on the review's list but carry 54 fF each, so they are driven as well. The flow's SDC and the decode bench carry the loads of this table (7.2 fF on a driven port).

Each kit cell alone into its line against the same cell through the driver (ss, 0.9 V, -20 C, nominal, one run of a short deck of these paths):

| Line | Cell alone, delay / 10-90 % edge | Through the driver |
|---|---|---|
| SAE, nor3_1 rising | 2.06 ns / 3.14 ns (after an inv_1) | 1.04 ns / 0.21 ns |
| SLEEP_N, inv_1 standing for the flop | 1.10 to 1.20 ns / 1.70 ns | 0.57 to 0.58 ns / 0.30 ns |
| WEN_N, inv_1 | 0.65 to 0.68 ns / 0.89 ns | 0.50 to 0.51 ns / 0.19 ns |
| D_N, xnor2_1 into 16 fF | 0.41 to 0.45 ns / 0.46 to 0.60 ns | 0.57 to 0.61 ns / 0.10 to 0.12 ns |

In a copy of the write bench that saves the control nodes (ss, 1.08 V, -20 C, nominal) the xor2_1 takes 210 ps, the driver on ASSIST 243 ps (95 ps edge), the inv_1 97 ps and the driver on WEN_N 179 ps (100 ps edge). ASSIST at the headers leads the wordline by 525 ps there, and VCELL reaches 0.6 V 813 ps after it, after the wordline, because the header's own inverter drives the 8 um 0.55 V device.

A driver leaks 29.8 nA with its output low (the 8 um PMOS) and 18.8 nA with it high, at ff, 1.32 V, 85 C (operating point of one driver). In sleep ASSIST, SAE, SLEEP_N and one of COL and COL_N are low and the other eleven lines high, about 356 nA from VDD in all. The standby row counts the array alone, so this is not in it, but it is as large as the array's budget.

- **Write bench driven harder than the macro.** The write deck gave ASSIST, WEN_N and each D_N its own buf_1, a quarter of the real load, and led the wordline with WLEN through a buf_1. It now passes each control through the kit cells of the synthesised netlist (xor2_1, inv_1 on ASSIST, xnor2_1, and xnor2_1, nand3b_1 and a21oi_1 for WLEN with CLK on the nand3b_1) and a control_driver, into all eight write drivers on WEN_N, a second driver on each D_N, the four headers on ASSIST (the three others with their VCELL wire and 32 cells as 159 fF) and the wire of the table. The window is released 1 ns (FAST) or 2.5 ns (LOWV) after CLK falls. The wordline now rises later after ASSIST than in the macro, so the bench errs on the slow side: 525 ps against 670 ps in the decode bench at ss, FAST.
- **SAE, COL, COL_N and SLEEP_N on one-drive cells.** SAE rose with a 3.1 ns edge from its nor3_1 at ss, 0.9 V, -20 C, and SLEEP_N with 1.7 ns into the footer. They pass the same driver. The driven lines keep their plain names at the blocks, so the benches that probe SAE see it at the sense amplifiers.
- **Precharge lead thinned by the PRE wire.** With 17 fF on each PRE line in place of 4 fF, the decode bench's precharge lead at ff, FAST fell to 0.050 ns. The same run with 4 fF on PRE and the drivers in place gives 0.139 ns (0.130 ns in the last whole run), so the wire takes it, not the drivers. PRE is not driven, because a driver would delay its fall further. A stronger gate than the a21oi_1 that synthesis gives PRE would restore the lead.

Write rows with the real drive (write bench, schematic, 30 samples at ss, fs and sf, FAST at 1.08 V and LOWV at 0.9 V, neighbour written the other way). No write failed in any of the 180 runs.

| Corner | FAST slowest flip | FAST VCELL in the write | LOWV slowest flip | LOWV VCELL in the write |
|---|---|---|---|---|
| ss, before | 51.43 % | 652.5 mV | 51.73 % | 601.7 mV |
| ss | 52.73 % (sample 13) | 671.0 mV | 51.08 % (sample 13) | 612.0 mV |
| fs | 21.27 % | 672.2 mV | 12.03 % | 611.7 mV |
| sf | 16.02 % | 615.1 mV | 6.24 % | 574.5 mV |

The "before" row is the previous write bench at ss, 30 samples, run on this branch. Without mismatch at ss the write 1 takes 1.450 ns against 1.424 ns in FAST (30.3 % of the pulse against 29.7 %, VCELL 661 mV against 648 mV) and 4.717 ns against 4.701 ns in LOWV (24.1 % against 23.7 %). The slowest write 1 at ss takes 2.53 ns of a 4.73 to 4.82 ns wordline in FAST and 10.0 ns of 19.4 to 19.7 ns in LOWV. The review's scaled figure of about 63 % came from the kit cells driving the whole load directly, and the drivers bring the edges back to about 0.1 ns.

Decode bench with the drivers and the loads of the table (schematic, nominal):

| Corner | Mode | Precharge lead | Release margin | CLK to wordline | CLK to SAE | ASSIST ahead of the wordline |
|---|---|---|---|---|---|---|
| tt | FAST | 0.083 ns | 0.516 ns | 1.109 ns | 1.621 ns | 0.435 ns |
| tt | LOWV | 0.153 ns | 0.842 ns | 2.011 ns | 2.934 ns | 0.770 ns |
| ss | FAST | 0.143 ns | 0.795 ns | 1.821 ns | 2.631 ns | 0.670 ns |
| ss | LOWV | 0.270 ns | 1.369 ns | 3.509 ns | 5.037 ns | 1.271 ns |
| ff | FAST | 0.050 ns | 0.366 ns | 0.782 ns | 1.147 ns | 0.329 ns |
| ff | LOWV | 0.093 ns | 0.562 ns | 1.302 ns | 1.931 ns | 0.539 ns |
| sf | FAST | 0.094 ns | 0.625 ns | 1.404 ns | 2.032 ns | 0.570 ns |
| sf | LOWV | 0.144 ns | 0.896 ns | 2.225 ns | 3.247 ns | 0.909 ns |
| fs | FAST | 0.069 ns | 0.424 ns | 0.883 ns | 1.305 ns | 0.345 ns |
| fs | LOWV | 0.144 ns | 0.770 ns | 1.794 ns | 2.625 ns | 0.656 ns |

Both decode rows stay above 0 at every point, least at ff, FAST. The flow with the new SDC (flow bench, one run) has no violation, a setup slack of 0.728 ns and a hold slack of 0.0099 ns, against 0.665 and 0.0095 ns with 15 fF on every output.

The driven SAE also shortens the read. The access bench on the macro (one run each as signoff sim runs it, FAST, 1.08 V, nominal, against the previous macro top) gives 2.979 ns against 3.573 ns without the drivers at ss, -20 C, and 1.861 ns against 2.162 ns at ff, 85 C. SAE now fires earlier in the bitline's rise, so the stored-1 swing at SAE falls from 209.2 to 185.9 mV (ss) and from 238.4 to 203.0 mV (ff), and the stored-0 margin moves from 94.8 to 95.7 mV (ss) and from 86.9 to 88.5 mV (ff), all above the rows' 60 mV.

- **Model block run without the SAE driver.** The model bench's read block run copies the sequencer's cone from RBL_DONE to SAE and drives the sense enables straight from the nor3_1. With the driver in the macro its model_access at ss missed, 20.07 % in FAST and 19.89 % in LOWV (model 3.577 ns against 2.979 ns on transistors in FAST). A copy of the block run with the nor3_1 into a control_driver and 15.8 fF of wire on SAE gives 2.62 % and 2.98 % at ss. The block run has to take the driver as the macro does.

The drivers draw the control lines' charge from VDD, where the sequencer drew it from VDDD, which the supply-current row leaves out. The power bench (tt, FAST, 100 MHz, one run) reads 138.16 uA against 109.47 uA with the previous macro top, within the 200 uA limit but above the plan's budget of 130 uA. No read was wrong in either run.

A write run costs about twice its former CPU (11.6 s against 6.0 s at ss, nominal, one run at a time), for the eight more write drivers and three more headers. A decode run at fs, LOWV took 74.5 s against 67.7 s.

With the cell of the Sleep section (inverter A's pull-up 0.45/0.26 um, the header's 0.55 V device 10/0.26 um) and these drivers together, the write bench at ss, 30 samples, gives no failed write and a slowest flip of 61.16 % of the wordline pulse in FAST (1.08 V, sample 16) and 58.70 % in LOWV (0.9 V, sample 13), against the rows' 66.7 % (write bench, schematic, merged branches). The longer pull-up costs most of the step from 52.7 % and 51.1 %.

The read_path deck and the model's read block run now take SAE through a control_driver with 15.8 fF of wire, as the macro does, and WLEN still falls on the sequencer's own SAE. At ss (nominal, FAST) the model's access time is 2.9007 ns against 2.9786 ns on transistors, 2.62 % (model bench, extracted array). At ss the read_path deck gives no wrong decision in 30 samples in either mode and a stored-0 margin of 100.49 to 100.83 mV at each mode's top supply (read_path, schematic).

## Pattern wake, co-simulation path and the VREF stop

The pattern now starts asleep. Every row holds the inverse of the physical checkerboard from the operating point, the sequencer is reset in its sleep, SLEEP falls before the third cycle, and that cycle is the wake. The macro then reads one word that the sleep held, writes each of the six words with the checkerboard and reads it in the next cycle, and then does the same with the inverse in the reverse order. Every write flips every bit of its word, each expected word is the inverse of the one read before it, and every run wakes from a settled VSSC, reads across the wake, and reads each word right after its write. The run is 28 cycles against 30 before. The written level and release margin are taken on BL0, which the inverse of row 0 writes to 1.

- **Checkerboard only stored.** The first schedule of this change stored the checkerboard by the operating point, read it after the wake and wrote only its inverse (21 cycles), so the checkerboard itself was never written, which the pattern rows ask for. The schedule above writes both and reads one stored word after the wake, for 7 more cycles. The figures in the tables below come from the 21-cycle schedule.

VSSC and the floating bitlines start where the array's leakage and the open footer settle them. A short operating point of the macro, with its sequencer replaced by sources at the reset and sleep levels (SLEEP_N, PRE, WLEN, ASSIST, SAE and RPRE_N low, WEN_N, D_N and COL_N high), gives VSSC and the 16 bitline levels, and the pattern deck pulls those nodes there through 1 kohm in its own operating point, released from the first time step. The extra operating point costs about 41 s of CPU a run, most of it reading the macro. A drift of VSSC over the sleep, and VSSC at the first access edge, are printed with the other figures.

| Run (pattern bench, schematic array, nominal) | Bit errors | Reads without SAE | VSSC settled | Drift in sleep | VSSC at first access | Highest VSSC in an access | CPU |
|---|---|---|---|---|---|---|---|
| tt, FAST, 1.2 V | 0 | 0 | 307.2 mV | -0.53 mV | 0.00 mV | 5.93 mV | 577 s |
| ss, LOWV, 0.9 V, -20 C | 0 | 0 | 259.2 mV | 0.00 mV | 0.00 mV | 2.94 mV | 528 s |

The tt figure matches the standby bench's settled levels at 1.2 V (312 mV for all 0s, 303 mV for all 1s). Both runs kept trim code 3 (written level 788.6 mV at tt, 600.8 mV at ss). The CPU is the user time of the whole `signoff sim` run, trim search and sleep operating point included. The previous pattern took 1,106 s (tt, FAST) and 18.6 minutes (ss, LOWV).

- **Sleep level from the macro's own operating point.** The first version let the pattern deck's operating point find VSSC with the footer open. The d_cosim outputs are all low until Icarus first runs, so in that operating point WEN_N and D_N were low, every write driver held its bitline near 2/3 VDD, and the result was not the sleep state: VSSC came out at 13.0 mV at ss, LOWV (against 259.2 mV from the sleep-state operating point), although it happened to agree at tt. The sleep level now comes from the separate operating point above.
- **Sleep operating point failed at ss, FAST.** The first sleep deck left the macro's inputs on nothing but the 1 Tohm shunts and the DOUT latches free, and at ss, 1.08 V, -20 C gmin stepping, source stepping and the transient operating point all failed. The stub sequencer now ties its inputs to VSS through 1 Mohm and the DOUT latches are set, and the same point converged by source stepping (VSSC 332.8 mV, 50 s of CPU).

The sleep deck alone, with the checkerboard stored, converged at every point the pattern rows run (nominal, by hand through the corner's kit sections).

| Point | VSSC | BL0 | Point | VSSC | BL0 |
|---|---|---|---|---|---|
| tt, 1.2 V | 307.2 mV | 389.9 mV | tt, 0.95 V | 285.4 mV | 252.6 mV |
| ss, 1.08 V | 332.8 mV | 200.2 mV | ss, 0.9 V | 259.2 mV | 113.7 mV |
| ff, 1.32 V | 329.1 mV | 457.4 mV | ff, 1.0 V | 314.8 mV | 395.4 mV |
| sf, 1.08 V | 372.3 mV | 1058.2 mV | sf, 0.9 V | 366.7 mV | 881.9 mV |
| fs, 1.32 V | 319.4 mV | 528.6 mV | fs, 1.0 V | 272.9 mV | 286.7 mV |

The compiled RTL is passed to d_cosim as `./sequencer`, relative to the run folder, since ngspice lowercases the path in `sim_args`. The subcircuit writer refuses a design name with a capital letter. With no design behind d_cosim, ngspice prints 'mismatched XSPICE/co-simulator input counts: 21/0' and then waits with no CPU for ever (seen on a deck with a missing design), so the wrapper ends the run at that line and fails it. tests/test_cosim.py runs the RTL for nine cycles of reset and reads from a folder named CosimRun under pytest's temporary path, and fails unless SLEEP_N, SAE, PRE0, ROW0 and COL toggle and SAE pulses at least three times. The three co-simulation tests take about 0.1 s.

### The time-step stop on VREF

The review program is reached through the pattern bench with `--at words=32` (for example `signoff sim signoff/wanfive_sram.toml pattern --corner ss --at lowv=1 --at words=32 -j 1`). It resets the macro awake, writes all 32 words and then reads them in the same order, word w (row w div 2, half w mod 2) holding (0x9D w) xor 0x5A, so every bit is written both ways. It runs once, on KLU with the macro decks' own options (1 Tohm shunt, default gmin) and no sparse rerun. A run that stops prints where it stopped and the bit errors of the reads it finished. `--at synthesised=1` puts the synthesised sequencer in place of d_cosim, in the pattern and in the review program.

What we measured (review program, schematic array, LOWV, 0.9 V, -20 C, nominal):

| Run | Sequencer | Step limit | VREF rail | Result |
|---|---|---|---|---|
| ss | RTL | 2 ns (a twentieth of the period) | 0.1 V, 100 ohm, 1 pF | stopped at 326.6 ns, 6.6 ns into the write of word 5, node named VREF |
| ss | synthesised | 2 ns | 0.1 V, 100 ohm, 1 pF | stopped at 566.5 ns, 6.5 ns into the write of word 11, node named VREF |
| ss, by hand | RTL | 2 ns | 0.1 V source on the pin | stopped at 446.0 ns, 6.0 ns into the write of word 8, node named TRIM0 |
| ss, by hand to 345 ns | RTL | 0.4 ns | 0.1 V, 100 ohm, 1 pF | past 326.6 ns to 345 ns, 188 s of CPU |
| ss | RTL | 0.4 ns (a hundredth) | 0.1 V, 100 ohm, 1 pF | ran to its end (2,682 ns), 0 bit errors in 32 reads, every read with its SAE pulse, 1,674 s of CPU |
| fs, 1.0 V (the corner's LOWV supply) | RTL | 0.4 ns | 0.1 V, 100 ohm, 1 pF | ran to its end (2,682 ns), 0 bit errors in 32 reads, every read with its SAE pulse, 1,697 s of CPU |
| fs, 0.9 V | RTL | 0.4 ns | 0.1 V, 100 ohm, 1 pF | ran to its end (2,682 ns), 0 bit errors in 32 reads, every read with its SAE pulse, 1,611 s of CPU |

- **The named node is not the cause.** ngspice names the first node, in the order the deck creates them, that fails its convergence test. VREF is the first node of the deck that no source holds, and with VREF held by a source the next such node, TRIM0 behind its 1 kohm, was named instead, in the same phase of another write. Across the stopped write VREF moved by 0.12 mV (100.127 to 100.007 mV) and the reference line by 2.9 mV.
- **The stop starts at the flip of a written cell at the assist level.** In the stopped write of word 5 the cell in row 2, column 2 was being written to 1 with VCELL at 0.551 V and its bitline at 0.58 V. Over the last accepted step, 0.87 ns long, its Q rose from 0.30 to 0.37 V and QB fell from 0.65 to 0.56 V, which is the start of the regenerative flip, slow at ss, -20 C with 0.55 V across the cell. The next step did not converge, and the time step was cut until it fell below the smallest that ngspice allows (2.5e-21 s reported). All three stops fall 6.0 to 6.6 ns into a write, where the written cells flip.
- **Step limit.** With time steps held to a hundredth of the period, the same program at ss ran to its end on KLU at the default gmin, and every read was right. This is a limit on the time step, not a cure in the circuit. The same deck took 188 s of CPU to 345 ns with the 0.4 ns limit and 181 s to 330 ns with the 2 ns one, and no whole program has run with the 2 ns limit to compare. The pattern bench keeps its limit of a twentieth of the period, gmin 1e-10 and the sparse rerun, since the limit has not been run on the pattern at every corner.
- **The limit is not enough in FAST with the synthesised sequencer.** The pattern at ss, FAST, 1.08 V, -20 C with the synthesised sequencer (`--at synthesised=1`, the review run for the real drive) stopped on KLU with gmin 1e-10 and again on the sparse solver, the second time at 122.9 ns, 2.9 ns into the write of row 8, half 1, with a step limit of 0.5 ns (a twentieth of the 10 ns period). The whole run took 1,303 s of CPU. So the stop follows the written cell's flip at ss whichever sequencer runs, and a step limit moves it rather than removes it. The stop stays open: the next step is a deck that holds one written column and its row at ss, -20 C, where the flip can be stepped through at a fixed small step to see which device's model the Newton iteration cannot follow.

## Time-step stop in a LOWV write at ss (E11)

We looked for the cause of the stop with decks cut from the review program's own deck (ss, LOWV, 0.9 V, -20 C, RTL sequencer, KLU, default gmin, 1 Tohm shunt, step limit 2 ns, schematic array with the lumped wire loads), run to 345 ns, one thread each. The first round (the table below) placed the stop but did not find its cause; the second round (The cause, at the end of this section) found it.

The review program takes whatever state its operating point leaves in each cell, so whether a write flips a cell depends on that state. For the cut decks we therefore pulled each word to its inverse in the operating point (the pattern's preset pulls, released from the first step), so that every written bit flips its cell.

| Deck (cut review program, ss, LOWV, 0.9 V, -20 C, nominal) | Result | ngspice CPU |
|---|---|---|
| blocks before the control drivers and the new cell, header and footer | stopped at 166.5 ns (write of word 1) | not recorded |
| as above with the control drivers | stopped at 326.3 ns (write of word 5) | not recorded |
| as above with the current cell alone | ran to 345 ns, row 2 column 2 held 1 from the operating point | not recorded |
| current blocks, every written bit flips | stopped at 166.6 ns (write of word 1) | 157 s |
| same, 40 Newton iterations a time point in place of 10 | stopped at 166.6 ns | 156 s |
| same, bitline 3 load 9.10 fF in place of 9.05 fF | stopped at 166.6 ns | 156 s |
| same, gmin 1e-10 (the pattern's KLU option) | stopped at 206.6 ns (write of word 2) | 122 s |
| same, step limit 0.4 ns (a hundredth of the period) | ran to 345 ns, row 2 column 2 flipped to 1 in the write of word 5 | 260 s |

The whole review program on the current blocks, without the preset (`signoff sim ... pattern --corner ss --at lowv=1 --at words=32 -j 1`, review program limit set to a twentieth for the run), ran to its end at 2,682 ns with 0 bit errors in 32 reads and every read with its SAE pulse. Its ngspice process had used 1,351 s of CPU six minutes before it ended, and the final figure was not recorded. The same program cut to six words, with the same limit, also ran to its end (602 ns, 0 bit errors). The fs run at 0.9 V was started and stopped unfinished to free a core for the cut decks.

- **The stop is still there on the current blocks.** The new cell, header and footer only moved it, because the operating point left the cells of the earlier stops holding 1. With every written bit flipping, the current blocks stop in the second write, that of word 1 (0xC7).
- **Every stop has the same state.** The written cells (row 0, columns 2 and 3 at 166.6 ns, row 2, column 2 at 326.3 ns) sat at Q 0.322 V and QB 0.628 V, 3.4 to 3.6 ns after their wordline rose, with VCELL1 at 0.550 to 0.551 V and the bitline at 0.571 V and still rising. The last accepted step was 0.77 to 0.90 ns long. Every sequencer output that was saved (WLEN, RPRE_N, ASSIST1, WEN_N1, D_N0, PRE2, COL, COL_N), WL_DONE, RBL_DONE and VSSC were steady over that step, and the write driver's divider nodes followed the bitline.
- **More iterations do not help.** With 40 Newton iterations a point the stop fell on the same time to six digits, so the iteration fails from the accepted point even as the step is cut to the smallest that ngspice allows. This points to the solution at the accepted point, or a device that cannot be solved near it, and not to a slow Newton iteration.
- **Not a symmetry of the pair.** Both cells on VCELL1 are written to 1 in the writes of words 1 and 5 and move identically, but a 0.5 % larger load on one of the two bitlines did not move the stop, and the write of word 2 (0x60), where gmin 1e-10 stopped, writes no pair the same way.
- **The same phase of the write.** With every bit flipping, the last accepted point fell 6.601 ns after the clock edge both at default gmin (word 1) and at gmin 1e-10 (word 2), and the earlier stops fell 6.0 to 6.6 ns in. The next deck should record the time the failing step aims at, and every node, at that point, to see whether a breakpoint or one device's model sits there.
- **Nodes moving at the stop.** A deck that saved every node from 164 ns (156 s of CPU) stopped at the same point. Over the last accepted step the fastest nodes were the QB nodes of row 0's cells written to 0, column 7 rising at 0.25 V/ns from -9 mV and columns 10 and 11 (one VCELL) at 0.17 V/ns from -84 mV, below VSS, so the written 0s flip in the same step as the written 1s. Next came the divider nodes of the unselected half's write drivers 1, 5, 8 and 12, which float with both switches off and rose at 50 mV/ns with their bitlines.
- **What the write deck lacks.** The write bench runs with a step limit of a hundredth of the phase (0.2 ns in LOWV) on the sparse solver, so it never takes the 0.8 to 0.9 ns steps that reach this state. It also never writes both cells of one VCELL to 1 in the same cycle.

### The cause: a NaN from one Newton iterate, kept by every retry

Second round, on the same cut deck with every written bit flipping (r_new_flip, ss, LOWV, 0.9 V, -20 C, stop at 166.601 ns with the 2 ns limit), one thread a run:

| Deck | Result | ngspice CPU |
|---|---|---|
| `set ngdebug` | the operating point's first Newton pass gave NaN on VREF and used up ngspice's ten NaN warnings; gmin and source stepping failed and the pseudo-transient operating point passed; stopped at 166.601 ns | about 160 s |
| operating point by pseudo-transient alone (`optran 0 0 0 100n 10u 0`), `set ngdebug` | no NaN in the operating point; every one of the ten warned retries at 166.601 ns had VREF at NaN; stopped at 166.601 ns | about 160 s |
| kit poly resistors of the write drivers replaced by linear resistors with their area and fringe capacitance | operating point by dynamic gmin stepping at once; stopped at 126.7 ns, 6.7 ns into the first write | 68 s |
| step limit 1.0 ns | stopped at 126.7 ns | 137 s |
| step limit 0.667 ns | ran to 345 ns | 270 s |
| step limit 0.5 ns | ran to 345 ns | 273 s |
| step limit 0.4 ns, no 1 pF on VREF | ran to 345 ns | 277 s |
| step limit 0.4 ns, no 1 Tohm shunt | ran to 345 ns; the operating point warned of singular rows at a PSP103 noise node and an r3_cmc contact node and passed by pseudo-transient | 246 s |
| step limit 0.4 ns, neither | ran to 345 ns | 243 s |
| step limit 2 ns, trtol 3 for the XSPICE deck (`set xtrtol=3`) | ran to 345 ns | 342 s |
| step limit 2 ns, trtol 1 | ran to 345 ns | 422 s |

- **The stop is a NaN, not a small step.** With the operating point found without a NaN, the ngdebug warnings show VREF at NaN in every retry of the failing time point, while the step was cut by eight each time from 0.87 ns to 2.5e-21 s. VREF is named because it is the first node of the deck that no source holds; ngspice warns of the first NaN node alone, so the other nodes were not seen.
- **Why no retry recovers.** As read in ngspice's public source (the transient loop, the Newton iteration and the OSDI load), ngspice starts a retried time point from the last Newton iterate. Its own transistor models take their first iterate at a new point from their stored states (the predictor), but the OSDI devices, which here are all the kit's transistors (PSP103) and poly resistors (r3_cmc), evaluate at that last iterate. Once an iterate holds a NaN, every later solve does, at any step. The Verilog-A sources of PSP103 and r3_cmc in the kit carry no `$limit`, so nothing bounds a Newton step either.
- **Where the NaN comes from, as far as the runs show.** ngspice prints no Newton iterate, so the iterate that first held a NaN was not seen. Every stop fell where written cells on the 0.55 V assist pass slowly through their switching point, after a step of 0.77 to 0.90 ns, about as long as their flip. Across that point the two inverters of a cell hold each other in balance, the linearised loop gain of the pair is near one and the Jacobian near singular, so one update can put far more than the supply on a node. One kit NMOS and one kit PMOS at ss, -20 C, their terminals held by sources, gave currents up to 4e91 A and NaN at 3 of 50 bias points with drain and gate from -1 MV to 1 MV (a throw-away deck, not kept). The operating point's first Newton pass gave NaN as well, which ngspice cleared by starting again from its pseudo-transient.
- **Not VREF, the rail or a node of the circuit.** Without the 1 pF on VREF, without the 1 Tohm shunt, or without either, the write went through once the step was limited, and with the poly resistors made linear the stop came earlier. No node of the circuit is left to capacitors alone and no block of it was changed.
- **The measure.** The pattern bench and its review program take no step longer than 0.25 ns in either mode (a fortieth of the FAST period, a hundred-and-sixtieth of the LOWV one): the longest step that carried every flip through was 0.667 ns in LOWV, and a FAST pattern with the synthesised sequencer stopped at 0.5 ns, so 0.25 ns keeps a factor of two below it. A lower trtol also carries the write, at 1.3 to 1.6 times the CPU of the step limit. The pattern now runs once on KLU with the macro decks' own options, with no gmin of 1e-10 and no rerun on the sparse solver. The 1 Tohm shunt stays for the operating point, whose kit-model noise and contact nodes are singular without it, and the 1 pF stays as the reference pin's decoupling in the bench.
- **The review program now flips every bit.** It presets each word's inverse in the operating point, so every write of the 32 flips all eight cells and none can pass by leaving a cell as it was.

Runs with the measure in place (pattern bench as committed with this note: KLU, the 1 Tohm shunt, default gmin, 0.25 ns step limit, no sparse rerun; schematic array, -20 C, one thread a run, CPU from /usr/bin/time around `signoff sim ... -j 1`):

| Run | Result | CPU |
|---|---|---|
| review program, every bit flipping, ss, LOWV, 0.9 V (`--at lowv=1 --at vlow=0.9 --at words=32`) | ran to its end (2,682 ns), 0 bit errors in 32 reads, every read with its SAE pulse | 2,321 s |
| review program, fs, LOWV, 0.9 V | ran to its end (2,682 ns), 0 bit errors | 2,160 s |
| review program, ss, FAST, 1.08 V | ran to its end (670.5 ns), 0 bit errors | about 1,760 s |
| pattern, ss, LOWV | 0 bit errors, written level 600.8 mV, VSSC 371.6 mV settled | 1,072 s |
| pattern, ss, FAST | 0 bit errors | 868 s |
| pattern, tt, FAST | 0 bit errors | 736 s |
| pattern with the synthesised sequencer (`--at synthesised=1`), ss, both modes | 0 bit errors in each mode; the FAST point stopped earlier at 122.9 ns with a 0.5 ns limit | 3,412 s for both |

So the review program of the design review's case E11 runs to its end on the first solver at ss and fs, and the pattern no longer needs gmin 1e-10 or the sparse solver. The 0.25 ns limit costs the pattern CPU: the ss, LOWV run took 1,072 s against a 15.1-minute span in the CI check of 4a5e9ba (with the 2 ns limit, on a loaded machine, so the two figures are not measured alike).

## Two layout builds at once

- **What failed.** In the .ci/run of 1f0c2d9 the planted fault divider_segment_decimal was not judged: its build (`make layout` in the fault's copy) stopped in `draw_array.py` with `FileNotFoundError: /tmp/bondpad_code_pre.py` from the kit's PCell library, and every PCell then drew nothing. The macro's faults group ended ERROR (3 of 4), so the run failed although its 36 rows passed.
- **Cause.** The kit's PCell library, loaded as KLayout starts, writes each preprocessed PCell module to a fixed name in the temporary folder, imports it and deletes it. The two faults whose build is `make layout` ran at once, and one KLayout deleted the file that the other was about to import. Six copies of the project drawing the array at once with TMPDIR=/tmp, six rounds: 2 of 36 runs failed this way.
- **Fix.** `make layout` gives its KLayout runs a temporary folder of their own (`mktemp -d`) and removes it after. Six copies running `make layout` at once, six rounds (72 KLayout runs): no failure. KLayout's LayoutDiff found every drawn GDS the same as before the change.
