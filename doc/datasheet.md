# wanfive_sram datasheet

wanfive_sram is a 32-word by 8-bit single-port SRAM macro for an accelerator's local buffer on IHP SG13G2, built from sg13_lv MOS only. Each bit is a five-transistor cell on a single bitline that rests at ground. A read releases the bitline and a stored 1 charges it through the cell's long access device. A write grounds the bitline for a 0 or drives it to about 2/3 VDD for a 1, while a PMOS header drops the written columns' cell supply to the 0.55 V VASSIST rail so that a grounded bitline can pull a stored 1 down. Eight StrongARM latches sense the bits against VREF, fired by a replica bitline, and a sequencer synthesised to the kit's standard cells times every event. A sleep state raises the array ground to cut leakage and keeps the data.

The 256 cells form a 16 by 16 array. ADDR[4:1] selects a row and ADDR[0] one half of a 2:1 column mux, so each word is eight cells of one row.

## Block diagram

```
 CLK RST_N EN WE SLEEP ADDR[4:0] DIN[7:0] MODE    TRIM[2:0]  VASSIST  VREF
  |                                                  |          |       |
 sequencer (kit cells, VDDD)                         |          |       |
  |-- ROW[3:0], WLEN --> row_decoder --> wl_driver x16 -- WL[15:0] --+  |
  |-- PRE[15:0], WEN_N[1:0], D_N[7:0] --> precharge x16              |  |
  |                                       write_driver x16 <---------|--+-- TRIM
  |-- ASSIST[1:0] ---------------------> assist_header x8 -- VCELL[7:0]
  |                              sram_array 16x16 (drawn) -- BL[15:0]
  |-- SLEEP_N --> array_footer ------- VSSC (cell pull-down sources)
  |-- WLEN, RPRE_N --> replica --> WL_DONE, RBL_DONE --> SAE         |
  |-- COL -------------------------------------------- col_mux x8 -- BLM[7:0]
                        sense_amp x8 (VREF through ref_load) --> dout_latch x8 --> DOUT[7:0]
```

![Drawn 16 by 16 array](sram_array.png)

The array is drawn from the kit's PCells by `scripts/draw_array.py` and pictured by `make picture`. It measures 66.60 by 37.80 um (the layout step of the run named under Results), with 4.125 by 2.200 um cells. It is built from tiles (a two-row tile of two columns, and a one-row tile at each end), which the access and power benches take one by one on the critical path.

![Drawn column blocks of one bit](column.png)

The read and write column of one bit is drawn by `scripts/draw_column.py`: a precharge device and a write driver for each of the bit's two columns, the mux, ref_load, the sense amplifier, the output latch and the bit's D_N control driver, shown here side by side in column order. Each block fits the bit's 8.25 um share of the array's width. The sense amplifier's input pair is common-centroid between dummies, its latch pairs are drawn alike and mirrored, and the write driver's divider segments stand in one row with the two legs interleaved. Every instance of a drawn block in the macro takes its extraction, so all sixteen control drivers do. The row decoder, wordline drivers, replica, assist headers and footer stay schematic.

## Ports

| Pin | Direction | Description |
|---|---|---|
| CLK | in | access while high, precharge while low |
| RST_N | in | reset, active low. It drops the wordline and SAE at once, and the access that it interrupts ends once CLK is low (a write once WL_DONE has fallen too); the address, write and data registers clear at CLK rising while it is low. SLEEP_N, the precharge hold behind it and MODE_Q are not reset: they take their value from SLEEP and MODE at CLK rising (SLEEP_N also falls at once if SLEEP is high while CLK is low and no access is under way), so at least one CLK rising edge must come while RST_N is low |
| EN | in | access enable, sampled at CLK rising |
| WE | in | 1 for a write, sampled with EN |
| ADDR[4:0] | in | ADDR[4:1] row, ADDR[0] mux half |
| DIN[7:0] | in | write data |
| DOUT[7:0] | out | data of the last read, held until the next read |
| MODE | in | 0 FAST, 1 LOWV |
| SLEEP | in | 1 keeps the data with VSSC raised and the bitlines floating |
| TRIM[2:0] | in | write level code, static for a given mode and supply |
| VDD, VSS | supply | array and periphery |
| VDDD | supply | sequencer only, at the VDD voltage |
| VASSIST | bench rail | write assist, 0.55 V |
| VREF | bench rail | sense reference, 0.1 V |

VDDD is separate so that the supply current row can leave the sequencer out. That row writes and reads the words 0x55 and 0xAA, half of whose bits are 1, and data with more 1s draws more: every written 1 turns on its column's write divider, and every read 1 charges its bitline. The benches load each DOUT with one kit buffer input.

## Operating modes

| Mode | MODE | VDD | Clock | Access phase | Replica discharge cells |
|---|---|---|---|---|---|
| FAST | 0 | 1.08 to 1.32 V | 100 MHz | 5 ns | 4 |
| LOWV | 1 | 0.9 to 1.0 V | 25 MHz | 20 ns | 2 |

Both modes are specified from -20 to 85 C. The clock runs at half duty in both. MODE is sampled at CLK rising and may change between cycles, but TRIM must then change with it.

## Cycle

The sequencer samples EN, WE, ADDR and DIN at CLK rising. The access takes the high phase, and every bitline returns to ground in the low phase.

A read releases the precharge of every column, then raises the selected wordline through the decoder. The replica bitline, discharged by cells that copy the read current, raises RBL_DONE and fires SAE. SAE ends the wordline, the latches decide, and DOUT changes. Read access time is measured from CLK rising to DOUT at half supply and is given under Results (access_fast, access_lowv).

A write of a 1 drives the column from its write driver to the TRIM level, and a write of a 0 keeps its precharge on. In both cases ASSIST switches with WLEN, so the written half's cell supply (VCELL) falls toward VASSIST while the decoder raises the wordline. WLEN falls at CLK falling, and the columns, the driver and the assist are released only after WL_DONE, the far end of the dummy row, has fallen. The other mux half sees the wordline as a read, which is why the read margin is held over a whole wordline pulse.

An idle cycle (EN low) moves no wordline, assist, driver or SAE. RST_N clears the wordline at once, and a write that it interrupts still waits for WL_DONE before its columns are released.

## Write level trim

The write level is a tap of a kit poly-resistor divider, and TRIM moves segments between its legs. Level rises with the code, and code 4 is the middle of the range. The code is static and must be chosen for the mode and supply in use, since a change of either moves the level. `wanfive/trim.py` picks it: it simulates the write driver on its column, with the selected cell being written, over the codes of a bisection and keeps the code nearest 2/3 VDD. The pattern bench runs the same procedure at its own corner and supply before it writes. The codes that the trim runs chose at each corner and supply are listed under Results, where 0.9 and 1.0 V are LOWV supplies and 1.08 to 1.32 V are FAST ones.

## Sleep

While SLEEP is high, every PRE, wordline, ASSIST and SAE is low, the footer opens, and VSSC, the source of the cells' pull-down devices, rises on the array's own leakage until a clamp stops it about 0.6 V below VDD. The clamp is a PMOS source follower from VSSC to VSS whose gate sits three NMOS diodes below VDD, switched on by SLEEP_N alone, so its reference draws nothing while the macro is awake. The bitlines float. The raised VSSC puts a negative gate voltage on the access devices and back-biases the cells' NMOS, and with the long inverter A pull-up (0.45/0.26 um) and the long 0.55 V header device (10/0.26 um) it holds the array's standby under the limit at ff.

- SLEEP takes effect at the next CLK rising edge, or at once while CLK is low and no access is under way, so a stopped clock does not hold it off.
- After SLEEP falls, SLEEP_N rises at the next CLK rising edge and the footer grounds VSSC during that high phase. The bitlines are grounded again at that cycle's CLK falling.
- The first access after SLEEP falls is taken at the second rising edge. An access requested in the wake cycle is ignored.

Because VSSC follows VDD, the cell supply left in sleep is least at fs, and retention is checked in sleep at every corner at each mode's low supply (1.08 V and 0.9 V), with mismatch samples at fs (retention_flips, retention_supply and the retention_mismatch rows under Results). hold_0v8 is the same check at a 0.8 V supply. The standby row counts the array with its footer, clamp, headers and the column blocks on the floating bitlines. The 16 control drivers beside the sequencer are outside it, and they leak about 356 nA together in sleep at ff, 1.32 V, 85 C (an operating point of one driver in each output state, summed over the sixteen lines' sleep levels; design notes, Control drivers).

## Results

Every figure below comes from one run, the landing's CI check: a whole `signoff run` of every configuration (`signoff/wanfive_sram.toml`, `signoff/sram_array.toml` and one for each drawn column block) on a clean clone, at the commit that the first line of the tables names. `python3 scripts/datasheet_table.py ROOT --write doc/datasheet.md` rewrites the tables from the checkout ROOT of a finished run.

Each row gives its figure at the worst point that signoff found, with the corner, mode, supply, temperature and mismatch sample of that run. Stretch rows are printed and gate nothing, and reported rows (the untrimmed write level, the sense offset, the array area and the cell supply left in sleep) have no limit. For a reported row, the figure is the range over all its runs, with the points of the least and greatest value. The Netlist column says what the row's runs simulated, as read from each run's netlist.

| Netlist | What the runs simulated |
|---|---|
| extracted critical path of the array, extracted column blocks | Magic's capacitance-only extraction of the array's tiles on the read rows and the critical bit's columns, with load tiles elsewhere, and of the drawn column blocks, with the other blocks schematic |
| extracted column blocks | the drawn precharge, write driver, mux, ref_load, sense amplifier, output latch and control driver from their extraction, the array typed out from the cell with the extraction's wire loads, and the other blocks schematic |
| extracted and the names of blocks | those drawn blocks from their extraction and the rest schematic; in a block's own configuration, that block alone |
| schematic | schematic blocks on transistors, with the extraction's bitline, wordline and VCELL capacitance where the bench copies the array's loads |
| layout | the drawn GDS |
| model against the critical path | the Python model, compared with the access deck on the critical path |

These tables were generated by `scripts/datasheet_table.py` from the signoff run of commit ecdcf71, which ended PASS for wanfive_sram, and PASS for sram_array, PASS for precharge, PASS for write_driver, PASS for col_mux, PASS for ref_load, PASS for sense_amp, PASS for dout_latch, PASS for control_driver.

### Specification rows

| Row | Condition | Limit | Worst | At | Bench | Netlist | Status |
|---|---|---|---|---|---|---|---|
| access_fast | Read access, CLK to DOUT, FAST at 1.08 V, extracted array on transistors | at most 5 ns | 3.9719 ns | ss, FAST, 1.08 V, -20 C | access | extracted critical path of the array, extracted column blocks | met |
| access_lowv | Read access, CLK to DOUT, LOWV at 0.9 V, extracted array on transistors | at most 15 ns | 7.6756 ns | ss, LOWV, 0.9 V, -20 C | access | extracted critical path of the array, extracted column blocks | met |
| read_margin_fast | Read margin, stored 1 above the opposite inverter's trip point over a full read wordline pulse, FAST, full cell supply, fixed-seed mismatch | at least 100 mV | 254.59 mV | fs, FAST, 1.08 V, -20 C, sample 19 | read_margin | extracted precharge, write_driver, col_mux, ref_load, sense_amp, dout_latch | met |
| read_margin_lowv | Read margin, as above, LOWV, full cell supply, fixed-seed mismatch | at least 100 mV | 130.4 mV | fs, LOWV, 0.9 V, -20 C, sample 19 | read_margin | extracted precharge, write_driver, col_mux, ref_load, sense_amp, dout_latch | met |
| function_typical | Main function on transistors at the typical corner alone: checkerboard and inverse at six words, FAST, after trim: bit errors | at most 0 | 0 | tt, FAST, 1.2 V, 27 C | pattern | extracted column blocks | met |
| pattern_fast | Checkerboard and inverse at six words (both end rows, both mux halves), schematic array, FAST, after trim: bit errors | at most 0 | 0 | all 5 runs | pattern | extracted column blocks | met |
| pattern_lowv | Checkerboard and inverse at six words, schematic array, LOWV, after trim: bit errors | at most 0 | 0 | all 5 runs | pattern | extracted column blocks | met |
| write_level | Written bitline level after trim, distance from 2/3 VDD, every corner and supply | at most 40 mV | 19.21 mV | sf, 1.32 V, 85 C | trim | extracted precharge, write_driver | met |
| standby | Array standby current divided by 256 (fast corner: 1.32 V, 85 C) | at most 1.5 nA | 1.4356 nA | ff, 1.32 V, 85 C | standby | extracted precharge, write_driver | met |
| supply_current | Average supply current of array and periphery, no bench rails or sequencer, 100 MHz alternating read and write, FAST, words 0x55 and 0xAA (half the bits 1) | at most 200 uA | 195.39 uA | tt, FAST, 1.2 V, 27 C | power | extracted critical path of the array, extracted column blocks | met |
| model_access | Python model's read access time against the extracted array on transistors | at most 15 % | 5.65 % | ss, LOWV, 0.9 V, -20 C | model | model against the critical path | met |
| logic_bench | Sequencer: self-checking bench around the macro's model, both modes: failures | at most 0 | 0 | one run, no corner | logic | RTL | met |
| logic_reset | Sequencer: reset test in Icarus, outputs that are unknown after reset | at most 0 | 0 | one run, no corner | logic | RTL | met |
| flow_violations | Sequencer through the kit's stock OpenROAD flow: routing and DRC violations | at most 0 | 0 | one run, no corner | flow | sequencer netlist | met |
| flow_setup_slack | Sequencer: worst setup slack at the slow corner with a 5% derate | at least 0 ns | 0.7277 ns | one run, no corner | flow | sequencer netlist | met |
| flow_hold_slack | Sequencer: worst hold slack at the fast corner with a 5% derate | at least 0 ns | 0.0099 ns | one run, no corner | flow | sequencer netlist | met |

### Stretch and reported rows

| Row | Condition | Limit | Worst | At | Bench | Netlist | Status |
|---|---|---|---|---|---|---|---|
| read_margin_stretch | Read margin of 150 mV or more, FAST, fixed-seed mismatch | at least 150 mV | 254.59 mV | fs, FAST, 1.08 V, -20 C, sample 19 | read_margin | extracted precharge, write_driver, col_mux, ref_load, sense_amp, dout_latch | met (stretch) |
| read_margin_stretch_lowv | Read margin of 150 mV or more, LOWV, fixed-seed mismatch | at least 150 mV | 130.4 mV | fs, LOWV, 0.9 V, -20 C, sample 19 | read_margin | extracted precharge, write_driver, col_mux, ref_load, sense_amp, dout_latch | not met |
| hold_0v8 | Hold with the array at a 0.8 V standby supply: bit flips | at most 0 | 0 | all 5 runs | hold | extracted precharge, write_driver | met (stretch) |
| write_level_untrimmed | Written bitline level at the middle trim code, distance from 2/3 VDD (reported) | reported | 2.06 to 49.28 mV | ff, 1.32 V, 85 C; ss, 1.08 V, -20 C | trim | extracted precharge, write_driver | reported |
| sense_offset | Sense amplifier input offset, untrimmed, fixed-seed mismatch (reported) | reported | -25.469 to 14.844 mV | tt, 1.2 V, 27 C, sample 30; tt, 1.2 V, 27 C, sample 26 | offset | extracted precharge, write_driver, col_mux, ref_load, sense_amp, dout_latch | reported |
| array_area | Area of the drawn 16x16 array (reported) | reported | 2517.5 um2 | the bounding box of sram_array | sram_array | layout | reported |
| retention_supply | Cell supply left in sleep, VDD - VSSC, at each mode's low supply (reported) | reported | 420.45 to 596.76 mV | fs, LOWV, 0.9 V, -20 C; sf, FAST, 1.08 V, 85 C | retention | extracted precharge, write_driver | reported |
| retention_mismatch_supply_fast | Cell supply left in sleep, VDD - VSSC, at 1.08 V, FAST, fixed-seed mismatch (reported) | reported | 461.17 to 497.48 mV | fs, FAST, 1.08 V, -20 C, sample 4; fs, FAST, 1.08 V, -20 C, sample 10 | retention | extracted precharge, write_driver | reported |
| retention_mismatch_supply_lowv | Cell supply left in sleep, VDD - VSSC, at 0.9 V, LOWV, fixed-seed mismatch (reported) | reported | 402.25 to 437.07 mV | fs, LOWV, 0.9 V, -20 C, sample 6; fs, LOWV, 0.9 V, -20 C, sample 22 | retention | extracted precharge, write_driver | reported |
| hold_supply | Cell supply left in sleep at a 0.8 V supply, VDD - VSSC (reported) | reported | 361.11 to 475.63 mV | fs, 1.32 V, -20 C; sf, 1.08 V, 85 C | hold | extracted precharge, write_driver | reported |

### Project rows

| Row | Condition | Limit | Worst | At | Bench | Netlist | Status |
|---|---|---|---|---|---|---|---|
| write_mismatch_fast | Writes of a cell and its VCELL neighbour the opposite way, both ways round, FAST at 1.08 V, fixed-seed mismatch: failed writes | at most 0 | 0 | all 90 runs | write | extracted precharge, write_driver, control_driver | met |
| write_mismatch_lowv | Writes of a cell and its VCELL neighbour the opposite way, both ways round, LOWV at 0.9 V, fixed-seed mismatch: failed writes | at most 0 | 0 | all 90 runs | write | extracted precharge, write_driver, control_driver | met |
| power_read_errors | Bits read wrong in the supply-current run, 100 MHz alternating read and write, FAST | at most 0 | 0 | tt, FAST, 1.2 V, 27 C | power | extracted critical path of the array, extracted column blocks | met |
| write_reserve_fast | Slowest write flip over the wordline pulse, neighbour written the other way, FAST at 1.08 V, fixed-seed mismatch | at most 66.7 % | 57.202 % | ss, FAST, 1.08 V, -20 C, sample 19 | write | extracted precharge, write_driver, control_driver | met |
| write_reserve_lowv | Slowest write flip over the wordline pulse, neighbour written the other way, LOWV at 0.9 V, fixed-seed mismatch | at most 66.7 % | 57.771 % | ss, LOWV, 0.9 V, -20 C, sample 23 | write | extracted precharge, write_driver, control_driver | met |
| read_swing_fast | BLM above VREFM at SAE for a stored 1, worst bit, FAST at 1.08 V | at least 60 mV | 117.89 mV | sf, FAST, 1.08 V, 85 C | access | extracted critical path of the array, extracted column blocks | met |
| read_swing_lowv | BLM above VREFM at SAE for a stored 1, worst bit, LOWV at 0.9 V | at least 60 mV | 77.427 mV | sf, LOWV, 0.9 V, 85 C | access | extracted critical path of the array, extracted column blocks | met |
| read_zero_fast | VREFM above BLM at SAE for a stored 0, worst bit, FAST at 1.08 V | at least 60 mV | 87.581 mV | ff, FAST, 1.08 V, 85 C | access | extracted critical path of the array, extracted column blocks | met |
| read_zero_lowv | VREFM above BLM at SAE for a stored 0, worst bit, LOWV at 0.9 V | at least 60 mV | 94.746 mV | sf, LOWV, 0.9 V, 85 C | access | extracted critical path of the array, extracted column blocks | met |
| decode_precharge_lead | Every released precharge below 10 % of VDD before the selected wordline reaches 10 %, write and read | at least 0 ns | 0.04966 ns | ff, FAST, 1.32 V, 85 C | decode | extracted control_driver | met |
| decode_release_margin | ASSIST, WEN_N, D_N and PRE released only after the written wordline's far end is below 10 % of VDD | at least 0 ns | 0.36611 ns | ff, FAST, 1.32 V, 85 C | decode | extracted control_driver | met |
| read_mismatch_fast | Stored 1 and stored 0 read through column, mux, ref_load and sense amplifier, SAE from the replica, FAST: wrong decisions | at most 0 | 0 | all 120 runs | read_path | extracted column blocks | met |
| read_mismatch_lowv | Stored 1 and stored 0 read through column, mux, ref_load and sense amplifier, SAE from the replica, LOWV: wrong decisions | at most 0 | 0 | all 120 runs | read_path | extracted column blocks | met |
| read_zero_full_fast | VREFM above BLM at SAE for a stored 0, read path with 15 stored 1s on its column, FAST at 1.32 V | at least 60 mV | 99.38 mV | fs, FAST, 1.32 V, -20 C | read_path | extracted column blocks | met |
| read_zero_full_lowv | VREFM above BLM at SAE for a stored 0, read path with 15 stored 1s on its column, LOWV at 1.0 V | at least 60 mV | 100.31 mV | fs, LOWV, 1 V, -20 C | read_path | extracted column blocks | met |
| model_write_level | Python model's written level after trim, distance from 2/3 VDD, block runs | at most 40 mV | 18.43 mV | fs, FAST, 1.32 V, -20 C | model_blocks | extracted write_driver | met |
| retention_flips | Array in sleep at each mode's low supply (FAST 1.08 V, LOWV 0.9 V), VSSC settled, then woken: cells that lost their data | at most 0 | 0 | all 10 runs | retention | extracted precharge, write_driver | met |
| retention_mismatch_fast | Array in sleep at 1.08 V, FAST, VSSC settled, then woken: cells that lost their data, fixed-seed mismatch | at most 0 | 0 | all 30 runs | retention | extracted precharge, write_driver | met |
| retention_mismatch_lowv | Array in sleep at 0.9 V, LOWV, VSSC settled, then woken: cells that lost their data, fixed-seed mismatch | at most 0 | 0 | all 30 runs | retention | extracted precharge, write_driver | met |
| hold_mismatch | Array in sleep at a 0.8 V supply, VSSC settled, then woken: cells that lost their data, fixed-seed mismatch | at most 0 | 0 | all 30 runs | hold | extracted precharge, write_driver | met |

### Drawn array and column

| Row | Condition | Limit | Worst | At | Bench | Netlist | Status |
|---|---|---|---|---|---|---|---|
| array_bitline_swing | Bitline of a stored 1, 1.5 ns after its wordline crosses half supply, worst of 8 columns, extracted array with the kit devices of precharge, mux and sense input, FAST | at least 160 mV | 502.29 mV | ss, FAST, 1.08 V, -20 C | array_read | extracted sram_array | met |
| precharge_fall | Bitline written to 2/3 VDD, grounded below 50 mV after PRE rises from a kit a21oi_1, column as kit access drains and the extracted array's bitline wire | at most 0.5 ns | 0.44078 ns | ss, LOWV, 0.9 V, -20 C | precharge_fall | extracted precharge | met |
| divider_level | Largest difference of the drawn divider's level from its schematic's, over the eight trim codes, FAST and LOWV supplies | at most 5 mV | 0.52 mV | fs, 1.32 V, -20 C | divider_level | extracted write_driver | met |
| mux_blm_one | BLM at SAE (1.5 ns after the wordline in FAST, 4.5 ns in LOWV) for a stored 1 through the mux, column as kit devices and the extracted array's bitline wire | at least 160 mV | 378.66 mV | ss, LOWV, 0.9 V, -20 C | mux_follow | extracted col_mux | met |
| ref_kick_match | Step on VREFM from 0.9 fC of kickback against the same kick on BLM of a read column (drawn precharge, write driver and mux, kit access drains, the extracted array's bitline wire) | at most 10 % | 7.3291 % | fs, FAST, 1.32 V, -20 C | ref_kick | extracted ref_load | met |
| sense_offset | Input offset of the drawn sense amplifier alone, fixed-seed mismatch, VREFM at 0.1 V, FAST | at most 40 mV | 33.74 mV | ff, 1.32 V, 85 C, sample 12 | sense_offset | extracted sense_amp | met |
| latch_delay | Sense output to DOUT, slower of set and clear, into one kit buffer input, FAST | at most 0.35 ns | 0.322 ns | ss, FAST, 1.08 V, -20 C | latch_delay | extracted dout_latch | met |
| driver_edge | Output edge, 10 to 90 %, slower of rise and fall, into a 71 fF column control line, input from a kit buf_1 | at most 0.25 ns | 0.20254 ns | ss, LOWV, 0.9 V, -20 C | driver_edge | extracted control_driver | met |

| Block | drc | lvs | pex |
|---|---|---|---|
| sram_array | no violation; no violation; no violation; no violation | 10 devices and 6 ports match; 10 devices and 6 ports match; 20 devices and 7 ports match; 1280 devices and 42 ports match | 5.805 fF and 0 resistors of wiring in build/signoff/sram_array/netlists/array_end_bottom.spice; 5.805 fF and 0 resistors of wiring in build/signoff/sram_array/netlists/array_end_top.spice; 10.99 fF and 0 resistors of wiring in build/signoff/sram_array/netlists/array_tile.spice; 661.3 fF and 0 resistors of wiring in build/signoff/sram_array/netlists/sram_array.spice |
| precharge | no violation | 1 devices and 3 ports match | 0.5083 fF and 0 resistors of wiring in build/signoff/precharge/netlists/precharge.spice |
| write_driver | no violation | 29 devices and 8 ports match | 104.8 fF and 0 resistors of wiring in build/signoff/write_driver/netlists/write_driver.spice |
| col_mux | no violation | 2 devices and 6 ports match | 1.545 fF and 0 resistors of wiring in build/signoff/col_mux/netlists/col_mux.spice |
| ref_load | no violation; no violation; no violation; no violation | 2 devices and 6 ports match; 1 devices and 3 ports match; 35 devices and 6 ports match; 29 devices and 8 ports match | 1.545 fF and 0 resistors of wiring in build/signoff/ref_load/netlists/col_mux.spice; 0.5083 fF and 0 resistors of wiring in build/signoff/ref_load/netlists/precharge.spice; 129.2 fF and 0 resistors of wiring in build/signoff/ref_load/netlists/ref_load.spice; 104.8 fF and 0 resistors of wiring in build/signoff/ref_load/netlists/write_driver.spice |
| sense_amp | no violation | 21 devices and 7 ports match | 53.21 fF and 0 resistors of wiring in build/signoff/sense_amp/netlists/sense_amp.spice |
| dout_latch | no violation | 10 devices and 5 ports match | 7.651 fF and 0 resistors of wiring in build/signoff/dout_latch/netlists/dout_latch.spice |
| control_driver | no violation | 4 devices and 4 ports match | 5.987 fF and 0 resistors of wiring in build/signoff/control_driver/netlists/control_driver.spice |

### Planted faults

| Fault | Caught by | Status |
|---|---|---|
| write_release_on_wlen | spec:logic_bench: 1252 (at most 0) at tt | caught |
| divider_segment_decimal | spec:model_write_level: 501.04 mV (at most 40) at fs lowv=0; 10 values from 295.05 to 501.04, 10 outside | caught |
| cell_sources_on_vss | spec:standby: 9.64421 nA (at most 1.5) at ff; 5 values from 0.019444 to 9.6442, 1 outside | caught |
| sense_inputs_swapped | spec:power_read_errors: 16 (at most 0) at tt lowv=0 | caught |
| bitline_via_dropped | lvs:array_end_bottom: 12 nets in the layout, 10 in the schematic | caught |
| sense_tail_via_dropped | lvs:sense_amp: sg13_lv_pmos: 15 in the layout, 10 in the schematic (parallel ones as one); 20 nets in the layout, 15 in the schematic | caught |

### Model against the access deck

| Corner | Mode | Block runs at | Compared at | Model | Access deck | Error |
|---|---|---|---|---|---|---|
| tt | FAST | 0.95 V | 1.2 V | 2.425 ns | 2.406 ns | 0.75 % |
| tt | LOWV | 1.2 V | 0.95 V | 4.197 ns | 4.293 ns | 2.22 % |
| ss | FAST | 0.9 V | 1.08 V | 4.101 ns | 3.972 ns | 3.26 % |
| ss | LOWV | 1.08 V | 0.9 V | 7.242 ns | 7.676 ns | 5.65 % |
| ff | FAST | 1 V | 1.32 V | 1.666 ns | 1.693 ns | 1.57 % |
| ff | LOWV | 1.32 V | 1 V | 2.750 ns | 2.801 ns | 1.83 % |
| sf | FAST | 0.9 V | 1.08 V | 2.990 ns | 2.985 ns | 0.16 % |
| sf | LOWV | 1.08 V | 0.9 V | 4.579 ns | 4.709 ns | 2.75 % |
| fs | FAST | 1 V | 1.32 V | 2.015 ns | 1.969 ns | 2.35 % |
| fs | LOWV | 1.32 V | 1 V | 3.741 ns | 3.904 ns | 4.16 % |

### Trim codes chosen

| Corner | 0.9 V | 1 V | 1.08 V | 1.2 V | 1.32 V |
|---|---|---|---|---|---|
| tt | 3 | 3 | 3 | 3 | 4 |
| ss | 3 | 2 | 2 | 3 | 3 |
| ff | 2 | 3 | 3 | 4 | 4 |
| sf | 2 | 2 | 3 | 3 | 4 |
| fs | 3 | 3 | 3 | 3 | 4 |

## Plots

The plots are made by `scripts/plot_datasheet.py` from the spec folder of the same run (`build/signoff/wanfive_sram/spec`), and it stops without writing any plot if a run it needs is missing.

### Access time against supply

![Access time against supply](access_supply.png)

`scripts/plot_access.py` draws the model's access time against supply from 0.9 to 1.32 V at each corner and mode, from the model bench's runs of the run named above. Each curve comes from block runs at the other mode's supply of that corner (square), and the model carries it to other supplies through the static run's device curves. The cross is the model at the compared supply, where no block run was made, and the dot is the access deck on the critical path of the extracted array there, from the same run. The table Model against the access deck under Results gives every point.

### Written level against trim code

![Written level against trim code](trim_levels.png)

Each line is one trim run at one corner and supply (schematic column, write driver and selected cell on transistors). It shows only the codes that the run's bisection simulated, three a run, and the other five codes at that point were not simulated. The ringed point is the chosen code. Its distance from 2/3 VDD is the write_level row, and the distance at code 4 is the write_level_untrimmed row.

### Read margin over the mismatch samples

![Read margin over the mismatch samples](read_margin.png)

Every read_margin run is drawn, with 30 fixed-seed mismatch samples at each corner, at both supplies of the mode and at both ends of the temperature range. Both bitlines of the VCELL pair read a 1 on the same row, each with its precharge, idle write driver, mux on the read half, sense amplifier (SAE low), ref_load and output latch. The star marks the worst sample of each mode. The solid line is the 100 mV limit and the dashed line the 150 mV stretch target.

### Standby in sleep

![Standby current per cell](standby.png)

The standby bench puts the whole array in sleep, once storing all 0s and once all 1s, and divides every current into it, VASSIST included, by 256. The bar labels give the worse pattern at each corner. The grey bars are the awake idle current with the clock stopped, which is reported and not gated. The 1.5 nA limit is met at every corner, with 1.44 nA at ff against the plan's 1.0 nA target.

## Open items

The run above ended SIGNOFF PASS for the macro (lock compared, spec 36 of 36, faults 4 of 4), for the array and for every drawn column block.

Two items stand in `signoff/pending` with their reasons: the CPU budget for a machine with 2 cores (654 CPU minutes against 240), and the .ci/run's wall time (90.5 minutes on 8 cores, over the plan's 60 and the issue's 45, most of the growth from a slower machine) (README, CPU time).

The read_margin_lowv stretch of 150 mV is not met (130.4 mV at fs, LOWV, 0.9 V, -20 C, sample 19), since the read column and the drawn idle write driver load each bitline; its limit of 100 mV holds with the assist header's 6 um full-VDD device (design notes, Read margin under the read load). The supply current of 195 uA holds its 200 uA limit but is 65 uA over the plan's budget (design notes, Column layout).

