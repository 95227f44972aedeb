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

The array is drawn from the kit's PCells by `scripts/draw_array.py` and pictured by `make picture`. It measures 66.60 by 37.80 um (the layout step of the run named under Results), with 4.125 by 2.200 um cells. The periphery is schematic.

## Ports

| Pin | Direction | Description |
|---|---|---|
| CLK | in | access while high, precharge while low |
| RST_N | in | asynchronous reset of the sequencer, active low |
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

VDDD is separate so that the supply current row can leave the sequencer out. The benches load each DOUT with one kit buffer input.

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

Every figure below comes from one run, the landing's CI check: a whole `signoff run` of both configurations (`signoff/wanfive_sram.toml` and `signoff/sram_array.toml`) on a clean clone, at the commit that the first line of the tables names. `python3 scripts/datasheet_table.py ROOT --write doc/datasheet.md` rewrites the tables from the checkout ROOT of a finished run.

Each row gives its figure at the worst point that signoff found, with the corner, mode, supply, temperature and mismatch sample of that run. Stretch rows are printed and gate nothing, and reported rows (the untrimmed write level, the sense offset, the array area and the cell supply left in sleep) have no limit. For a reported row, the figure is the range over all its runs, with the points of the least and greatest value. The Netlist column says what the row's runs simulated, as read from each run's netlist.

| Netlist | What the runs simulated |
|---|---|
| extracted array, schematic periphery | the drawn array from Magic's capacitance-only extraction, with the schematic blocks around it |
| schematic | schematic blocks on transistors, with the extraction's bitline, wordline and VCELL capacitance where the bench copies the array's loads |
| layout | the drawn GDS |
| model against extracted array | the Python model, compared with the access bench on the extracted array |

These tables were generated by `scripts/datasheet_table.py` from the signoff run of commit e7db509, which ended PASS for wanfive_sram and PASS for sram_array.

### Specification rows

| Row | Condition | Limit | Worst | At | Bench | Netlist | Status |
|---|---|---|---|---|---|---|---|
| access_fast | Read access, CLK to DOUT, FAST at 1.08 V, extracted array on transistors | at most 5 ns | 2.9786 ns | ss, FAST, 1.08 V, -20 C | access | extracted array, schematic periphery | met |
| access_lowv | Read access, CLK to DOUT, LOWV at 0.9 V, extracted array on transistors | at most 15 ns | 5.6815 ns | ss, LOWV, 0.9 V, -20 C | access | extracted array, schematic periphery | met |
| read_margin_fast | Read margin, stored 1 above the opposite inverter's trip point over a full read wordline pulse, FAST, full cell supply, fixed-seed mismatch | at least 100 mV | 318.6 mV | fs, FAST, 1.08 V, -20 C, sample 19 | read_margin | schematic | met |
| read_margin_lowv | Read margin, as above, LOWV, full cell supply, fixed-seed mismatch | at least 100 mV | 206.46 mV | fs, LOWV, 0.9 V, -20 C, sample 19 | read_margin | schematic | met |
| function_typical | Main function on transistors at the typical corner alone: checkerboard and inverse at six words, FAST, after trim: bit errors | at most 0 | 0 | tt, FAST, 1.2 V, 27 C | pattern | schematic | met |
| pattern_fast | Checkerboard and inverse at six words (both end rows, both mux halves), schematic array, FAST, after trim: bit errors | at most 0 | 0 | all 5 runs | pattern | schematic | met |
| pattern_lowv | Checkerboard and inverse at six words, schematic array, LOWV, after trim: bit errors | at most 0 | 0 | all 5 runs | pattern | schematic | met |
| write_level | Written bitline level after trim, distance from 2/3 VDD, every corner and supply | at most 40 mV | 18.77 mV | sf, 1.32 V, 85 C | trim | schematic | met |
| standby | Array standby current divided by 256 (fast corner: 1.32 V, 85 C) | at most 1.5 nA | 1.4105 nA | ff, 1.32 V, 85 C | standby | schematic | met |
| supply_current | Average supply current of array and periphery, no bench rails or sequencer, 100 MHz alternating read and write, FAST | at most 200 uA | 139.83 uA | tt, FAST, 1.2 V, 27 C | power | extracted array, schematic periphery | met |
| model_access | Python model's read access time against the extracted array on transistors | at most 15 % | 3.16 % | ff, LOWV, 1 V, 85 C | model | model against extracted array | met |
| logic_bench | Sequencer: self-checking bench around the macro's model, both modes: failures | at most 0 | 0 | one run, no corner | logic | RTL | met |
| logic_reset | Sequencer: reset test in Icarus, outputs that are unknown after reset | at most 0 | 0 | one run, no corner | logic | RTL | met |
| flow_violations | Sequencer through the kit's stock OpenROAD flow: routing and DRC violations | at most 0 | 0 | one run, no corner | flow | sequencer netlist | met |
| flow_setup_slack | Sequencer: worst setup slack at the slow corner with a 5% derate | at least 0 ns | 0.7277 ns | one run, no corner | flow | sequencer netlist | met |
| flow_hold_slack | Sequencer: worst hold slack at the fast corner with a 5% derate | at least 0 ns | 0.0099 ns | one run, no corner | flow | sequencer netlist | met |

### Stretch and reported rows

| Row | Condition | Limit | Worst | At | Bench | Netlist | Status |
|---|---|---|---|---|---|---|---|
| read_margin_stretch | Read margin of 150 mV or more, FAST, fixed-seed mismatch | at least 150 mV | 318.6 mV | fs, FAST, 1.08 V, -20 C, sample 19 | read_margin | schematic | met (stretch) |
| read_margin_stretch_lowv | Read margin of 150 mV or more, LOWV, fixed-seed mismatch | at least 150 mV | 206.46 mV | fs, LOWV, 0.9 V, -20 C, sample 19 | read_margin | schematic | met (stretch) |
| hold_0v8 | Hold with the array at a 0.8 V standby supply: bit flips | at most 0 | 0 | all 5 runs | hold | schematic | met (stretch) |
| write_level_untrimmed | Written bitline level at the middle trim code, distance from 2/3 VDD (reported) | reported | 2.2 to 48.99 mV | ff, 1.32 V, 85 C; ss, 1.08 V, -20 C | trim | schematic | reported |
| sense_offset | Sense amplifier input offset, untrimmed, fixed-seed mismatch (reported) | reported | -32.656 to 17.344 mV | tt, 1.2 V, 27 C, sample 28; tt, 1.2 V, 27 C, sample 30 | offset | schematic | reported |
| array_area | Area of the drawn 16x16 array (reported) | reported | 2517.5 um2 | the bounding box of sram_array | sram_array | layout | reported |
| retention_supply | Cell supply left in sleep, VDD - VSSC, at each mode's low supply (reported) | reported | 420.45 to 596.76 mV | fs, LOWV, 0.9 V, -20 C; sf, FAST, 1.08 V, 85 C | retention | schematic | reported |
| retention_mismatch_supply_fast | Cell supply left in sleep, VDD - VSSC, at 1.08 V, FAST, fixed-seed mismatch (reported) | reported | 459.46 to 512.21 mV | fs, FAST, 1.08 V, -20 C, sample 13; fs, FAST, 1.08 V, -20 C, sample 18 | retention | schematic | reported |
| retention_mismatch_supply_lowv | Cell supply left in sleep, VDD - VSSC, at 0.9 V, LOWV, fixed-seed mismatch (reported) | reported | 402.25 to 457.01 mV | fs, LOWV, 0.9 V, -20 C, sample 6; fs, LOWV, 0.9 V, -20 C, sample 18 | retention | schematic | reported |
| hold_supply | Cell supply left in sleep at a 0.8 V supply, VDD - VSSC (reported) | reported | 361.1 to 475.63 mV | fs, 1.32 V, -20 C; sf, 1.08 V, 85 C | hold | schematic | reported |

### Project rows

| Row | Condition | Limit | Worst | At | Bench | Netlist | Status |
|---|---|---|---|---|---|---|---|
| write_mismatch_fast | Writes of a cell and its VCELL neighbour the opposite way, both ways round, FAST at 1.08 V, fixed-seed mismatch: failed writes | at most 0 | 0 | all 90 runs | write | schematic | met |
| write_mismatch_lowv | Writes of a cell and its VCELL neighbour the opposite way, both ways round, LOWV at 0.9 V, fixed-seed mismatch: failed writes | at most 0 | 0 | all 90 runs | write | schematic | met |
| power_read_errors | Bits read wrong in the supply-current run, 100 MHz alternating read and write, FAST | at most 0 | 0 | tt, FAST, 1.2 V, 27 C | power | extracted array, schematic periphery | met |
| write_reserve_fast | Slowest write flip over the wordline pulse, neighbour written the other way, FAST at 1.08 V, fixed-seed mismatch | at most 66.7 % | 61.159 % | ss, FAST, 1.08 V, -20 C, sample 16 | write | schematic | met |
| write_reserve_lowv | Slowest write flip over the wordline pulse, neighbour written the other way, LOWV at 0.9 V, fixed-seed mismatch | at most 66.7 % | 58.697 % | ss, LOWV, 0.9 V, -20 C, sample 13 | write | schematic | met |
| read_swing_fast | BLM above VREFM at SAE for a stored 1, worst bit, FAST at 1.08 V | at least 60 mV | 166.99 mV | sf, FAST, 1.08 V, 85 C | access | extracted array, schematic periphery | met |
| read_swing_lowv | BLM above VREFM at SAE for a stored 1, worst bit, LOWV at 0.9 V | at least 60 mV | 123.03 mV | sf, LOWV, 0.9 V, 85 C | access | extracted array, schematic periphery | met |
| read_zero_fast | VREFM above BLM at SAE for a stored 0, worst bit, FAST at 1.08 V | at least 60 mV | 88.577 mV | ff, FAST, 1.08 V, 85 C | access | extracted array, schematic periphery | met |
| read_zero_lowv | VREFM above BLM at SAE for a stored 0, worst bit, LOWV at 0.9 V | at least 60 mV | 97.523 mV | ff, LOWV, 0.9 V, 85 C | access | extracted array, schematic periphery | met |
| decode_precharge_lead | Every released precharge below 10 % of VDD before the selected wordline reaches 10 %, write and read | at least 0 ns | 0.0496 ns | ff, FAST, 1.32 V, 85 C | decode | schematic | met |
| decode_release_margin | ASSIST, WEN_N, D_N and PRE released only after the written wordline's far end is below 10 % of VDD | at least 0 ns | 0.36611 ns | ff, FAST, 1.32 V, 85 C | decode | schematic | met |
| read_mismatch_fast | Stored 1 and stored 0 read through column, mux, ref_load and sense amplifier, SAE from the replica, FAST: wrong decisions | at most 0 | 0 | all 120 runs | read_path | schematic | met |
| read_mismatch_lowv | Stored 1 and stored 0 read through column, mux, ref_load and sense amplifier, SAE from the replica, LOWV: wrong decisions | at most 0 | 0 | all 120 runs | read_path | schematic | met |
| read_zero_full_fast | VREFM above BLM at SAE for a stored 0, read path with 15 stored 1s on its column, FAST at 1.32 V | at least 60 mV | 98.526 mV | ff, FAST, 1.32 V, 85 C | read_path | schematic | met |
| read_zero_full_lowv | VREFM above BLM at SAE for a stored 0, read path with 15 stored 1s on its column, LOWV at 1.0 V | at least 60 mV | 99.29 mV | ff, LOWV, 1 V, 85 C | read_path | schematic | met |
| model_write_level | Python model's written level after trim, distance from 2/3 VDD, block runs | at most 40 mV | 17.92 mV | fs, FAST, 1.32 V, -20 C | model_blocks | schematic | met |
| retention_flips | Array in sleep at each mode's low supply (FAST 1.08 V, LOWV 0.9 V), VSSC settled, then woken: cells that lost their data | at most 0 | 0 | all 10 runs | retention | schematic | met |
| retention_mismatch_fast | Array in sleep at 1.08 V, FAST, VSSC settled, then woken: cells that lost their data, fixed-seed mismatch | at most 0 | 0 | all 30 runs | retention | schematic | met |
| retention_mismatch_lowv | Array in sleep at 0.9 V, LOWV, VSSC settled, then woken: cells that lost their data, fixed-seed mismatch | at most 0 | 0 | all 30 runs | retention | schematic | met |
| hold_mismatch | Array in sleep at a 0.8 V supply, VSSC settled, then woken: cells that lost their data, fixed-seed mismatch | at most 0 | 0 | all 30 runs | hold | schematic | met |

### Drawn array

| Row | Condition | Limit | Worst | At | Bench | Netlist | Status |
|---|---|---|---|---|---|---|---|
| array_bitline_swing | Bitline of a stored 1, 1.5 ns after its wordline crosses half supply, worst of 8 columns, extracted array with the kit devices of precharge, mux and sense input, FAST | at least 160 mV | 502.29 mV | ss, FAST, 1.08 V, -20 C | array_read | extracted array | met |

| Check | Result | Status |
|---|---|---|
| drc | no violation | passed |
| lvs | 1280 devices and 42 ports match | passed |
| pex | 661.3 fF and 0 resistors of wiring in build/signoff/sram_array/netlists/sram_array.spice | passed |

### Planted faults

| Fault | Caught by | Status |
|---|---|---|
| write_release_on_wlen | spec:logic_bench: 1252 (at most 0) at tt | caught |
| divider_segment_decimal | spec:model_write_level: 501.11 mV (at most 40) at fs lowv=0; 10 values from 295.1 to 501.11, 10 outside | caught |
| cell_sources_on_vss | spec:standby: 9.61412 nA (at most 1.5) at ff; 5 values from 0.019076 to 9.6141, 1 outside | caught |
| sense_inputs_swapped | spec:power_read_errors: 16 (at most 0) at tt lowv=0 | caught |
| bitline_via_dropped | lvs:sram_array: 698 nets in the layout, 554 in the schematic | caught |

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

`scripts/plot_access.py` draws the model's access time against supply from 0.9 to 1.32 V at each corner, from the model bench's runs of the run named above, with the access deck on the extracted array that each of those runs simulated at its corner's own supply as a point. Each curve comes from the block runs at that corner's supply and temperature, and is scaled to other supplies by the model's gate drive and cell current against supply, so points away from the corner's supply are the model's alone.

### Written level against trim code

![Written level against trim code](trim_levels.png)

Each line is one trim run at one corner and supply (schematic column, write driver and selected cell on transistors). It shows only the codes that the run's bisection simulated, three a run, and the other five codes at that point were not simulated. The ringed point is the chosen code. Its distance from 2/3 VDD is the write_level row, and the distance at code 4 is the write_level_untrimmed row.

### Read margin over the mismatch samples

![Read margin over the mismatch samples](read_margin.png)

Every read_margin run is drawn, with 30 fixed-seed mismatch samples at each corner, at both supplies of the mode and at both ends of the temperature range. The star marks the worst sample of each mode. The solid line is the 100 mV limit and the dashed line the 150 mV stretch target.

### Standby in sleep

![Standby current per cell](standby.png)

The standby bench puts the whole array in sleep, once storing all 0s and once all 1s, and divides every current into it, VASSIST included, by 256. The bar labels give the worse pattern at each corner. The grey bars are the awake idle current with the clock stopped, which is reported and not gated. The 1.5 nA limit is met at every corner, with 1.41 nA at ff against the plan's 1.0 nA target.

## Open items

The run above signed off both configurations. One item stands in `signoff/pending` with its reason: the whole run exceeds the plan's CPU budget for a machine with 2 cores (README, CPU time).

The macro decks' time-step stop in LOWV writes at ss (the design review's case E11) was a NaN from one Newton iterate in a written cell's slow flip, which ngspice keeps in every retry of the kit's OSDI devices; it is not in the circuit. The pattern bench and its review program take steps of at most 0.25 ns, and the review program of all 32 words, every bit flipping, runs to its end at ss and fs, LOWV, 0.9 V, -20 C (design notes, Time-step stop in a LOWV write at ss).

The five planted faults are caught: the sense amplifier with swapped inputs (power_read_errors), the write divider segment drawn ten times too long (the model's written level), the cell's pull-down sources on VSS (standby), the write window released on WLEN (logic_bench) and the dropped bitline via (lvs).
