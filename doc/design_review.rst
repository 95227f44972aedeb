Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it. The table keeps each finding that held, with its fix and the run that covers it. A second review of the plan (cases C1 and C2) was taken along with the first transistor build, a review of the first whole circuit (cases D1 to D14) before the array was drawn, and a review of the corners, array and model landings (cases E1 to E11) after it was drawn. Rows R1 to C2 give results from the schematic of the first landing. Rows D1 to E11 name their runs, on the blocks of this landing with the drawn array extracted wherever a bench uses the array.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 38

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R1
     - A replica bitline charged from ground through an NMOS stops near 0.33 V at ss, -20 C, 0.9 V, below any static detector, so SAE never fires.
     - serious
     - The replica bitline is precharged high and discharged by cells that store 0, and an inverter detects it. MODE selects four cells in FAST and two in LOWV.
     - access deck at ss, -20 C: SAE 2.12 ns after CLK in FAST (1.08 V) and 4.07 ns in LOWV (0.9 V). A stored 1 sits 139 mV (FAST) and 96 mV (LOWV) above VREFM at SAE, a stored 0 93 mV and 98 mV below it.
   * - R2
     - A write 0 cannot finish at fs, -20 C when the cell's PMOS bodies sit on VDD while VCELL drops to 0.55 V.
     - serious
     - PMOS bodies on VCELL. Two columns of one mux half share a well, a VCELL net and a header.
     - write deck at all five corners and both modes' low supplies (table in the design notes): every write 0 flips, slowest 1.30 ns (FAST) and 1.88 ns (LOWV) at ss. With 30 samples at ss, fs and sf the slowest write 0 is 1.67 ns and 2.31 ns. pattern_fast and pattern_lowv read back without error at tt, ff and sf; at ss and fs the runs stop in ngspice (design notes).
   * - R3
     - A write 1 stalls at ss, -20 C, 0.9 V, because Q rises only to about 0.35 V and inverter B's pull-down works below threshold.
     - serious
     - Inverter B's pull-down sized for the write-1 flip against its leakage at ff. A project row writes both values with fixed-seed mismatch at each mode's low supply.
     - write_mismatch_fast and write_mismatch_lowv: with inverter B's pull-down at 0.45/0.39 um the write 1 failed in 2 of 30 samples at ss in FAST and 3 of 30 in LOWV. At 0.6/0.52 um every sample flips, but the slowest write 1 at ss takes 2.82 ns of 3.5 ns and 11.9 ns of 15 ns, so the reserve of a third of the pulse is not met.
   * - R4
     - A level set by a PMOS stack against a saturated NMOS spreads by more than the trim can span, and a trim bench without the written cell misses its load.
     - serious
     - The level is the tap of a kit poly-resistor divider, with the PMOS stack as a switch. The trim bench carries the written cell with its wordline high and VCELL from the header.
     - trim bench at all 25 corner and supply points: within 20.4 mV of 2/3 VDD after trim (limit 40 mV), 52.1 mV untrimmed, steps of 31 mV to 47 mV. The pattern bench's written level agrees with the trim bench's level within 1 mV at tt, ff and fs.
   * - R5
     - A fresh 1 is written back to 0 when PRE, ASSIST and the driver release at CLK falling while the wordline is still high.
     - serious
     - The dummy row returns WL_DONE, and the sequencer releases the write only once CLK is low and WL_DONE has fallen. Write-0 columns keep their precharge.
     - pattern deck: a write then a read of the same word in both phases, read back without error. The first release follows the wordline's fall below 10 % of VDD by 0.095 ns (ff, FAST) to 0.317 ns (tt, LOWV). The margin at ff is thin.
   * - R6
     - The latch's kickback lifts a floating BLM by about 50 mV while VREF stays stiff, so the worst offset sample reads a stored 0 as 1.
     - serious
     - VREF reaches each sense amplifier through ref_load, a long feed device and a copy of a bitline with its mux legs, so the kick is common mode.
     - offset deck, 30 samples at tt. The read_zero rows hold the stored-0 swing at SAE to the worst offset plus 20 mV. A read of a stored 0 at the worst offset sample in the macro was not run.
   * - R7
     - With the whole array in every macro deck CI does not fit its time.
     - serious
     - Only the pattern, access and power decks carry the macro. Faults go on short benches.
     - CPU-time table in the README. The first whole run took 66 minutes on 8 cores shared with other simulations, over the 30-minute aim and inside the 120-minute limit. Open: on 2 cores it would not fit.
   * - R8
     - The pattern bench can pass on a stale DOUT, since every word is 0x55 or 0xAA.
     - minor
     - Each read expects the inverse of the read before it, and a read with no SAE pulse loses its whole word.
     - pattern bench read order, and its tests in ``tests/test_pattern.py``.
   * - R9
     - The standby budget named the wrong devices.
     - minor
     - Inverter A's pull-up and inverter B's pull-down keep minimum width. The standby bench runs all 0s and all 1s and reports the worse.
     - standby row at every corner: 10.16 nA per cell at ff against 1.5 nA. The finding itself was wrong about the access device: in this kit a long lv NMOS leaks more than a short one at ff and 85 C, and the access device alone leaks over 4 nA. Open, and the fix changes the architecture.
   * - C1
     - Writes were never checked with mismatch, while a write 1 at ss, -20 C, 0.9 V has little reserve against threshold shifts.
     - serious
     - Project rows write_mismatch_fast and write_mismatch_lowv: write 1 and write 0 on a loaded column with 30 fixed-seed samples at ss, fs and sf, at 1.08 V and 0.9 V.
     - those rows in every CI run: no failed write in 90 samples in either mode with the final cell (2 and 3 failures with the first one).
   * - C2
     - No row checked that the swing at SAE clears the sense offset, so a heavier bitline could pass the access rows and fail in silicon.
     - serious
     - The access deck reads a 1 and a 0 on every bit and prints BLM - VREFM at SAE. Project rows require each to clear 60 mV, the worst offset of the mismatch run (39.3 mV at tt) plus 20 mV, rounded up.
     - read_swing_fast, read_swing_lowv, read_zero_fast and read_zero_lowv at every corner and both temperatures.
   * - D1
     - Standby cannot meet 1.5 nA per cell with the cell awake: 10.2 nA at ff, because the kit's long lv NMOS leaks more than a short one.
     - serious
     - A sleep state: the cell's pull-down sources on VSSC, array_footer opens in sleep and a diode clamp holds VSSC near 0.3 to 0.4 V, the bitlines float, and the sequencer keeps PRE, WLEN, ASSIST and SAE low.
     - standby bench in sleep at every corner (`signoff sim`, extracted array): 4.15 nA per cell at ff against 1.5 nA, met at the other four corners. A raised source cuts the cell's own NMOS leakage only about four times, not forty, so the row stays open with three recorded attempts (design notes, Standby attempts). Retention at ss and fs, -20 C, 0.9 V, 30 samples each: no flipped cell, VDD - VSSC at least 509 mV. The pattern bench sleeps between its writes and reads.
   * - D2
     - WL_DONE falls before the real wordline, so the write release and SAE come early.
     - serious
     - The dummy row copies a real row from WLEN on: the decoder's delay stages, a NAND3, a wl_driver, 16 cell gates and the extracted array's heaviest wordline wire.
     - decode bench with project rows decode_precharge_lead and decode_release_margin at every corner in both modes. Before the extracted wire loads: lead 0.13 to 0.57 ns and release margin 0.28 to 1.00 ns, smallest at ff FAST; at ss after them, 0.29 ns and 0.76 ns (FAST).
   * - D3
     - The macro decks stop with 'timestep too small' on VREF at ss and fs.
     - serious
     - The macro decks take the configuration's reltol 1e-4, and the pattern deck took gmin 1e-10 until case E11 found the cause (a NaN in a write's flip, not VREF) and replaced it with a 0.25 ns step limit. One shared VREF feed was tried in a pattern run and did not move the stop, so it was not built.
     - access at sf, LOWV, -20 C ran to its end (4.09 ns), and with KLU all twelve access points at ss, sf and fs that were run before the whole run ended. With KLU the pattern at ss stopped on VREF in both modes at the default gmin, and on the extracted array the LOWV run at ss stopped even at gmin 1e-10. With the schematic array that the pattern rows ask for, both runs at ss ran to their end at gmin 1e-10 without error (pattern bench, one run each, design notes, Pattern on the schematic array); a run that still stopped was repeated on the sparse solver, until case E11 replaced both with a step limit.
   * - D4
     - The reference line is lighter than a bitline, so kickback does not cancel and the offset misses the macro's systematic part.
     - serious
     - ref_load carries a precharge device, an idle write driver, the access junctions and the extracted bitline wire. The offset bench builds its column from the macro's blocks, and a read_path deck reads through the whole read path with SAE from the replica.
     - offset bench, 30 samples at tt, ss, sf and fs (FAST): worst 34.5 mV at fs. read_mismatch_fast and read_mismatch_lowv, 30 samples at ss, sf and fs: no wrong decision, smallest stored-0 margin 99.9 mV (before the extracted wire loads). The read-swing rows keep 60 mV, above the 54.5 mV that the new offset gives.
   * - D5
     - The write bench never writes the VCELL neighbour the other way.
     - serious
     - The write bench writes a cell and its VCELL neighbour with opposite values in the same cycle, both ways round, and prints VCELL during the writes.
     - write_mismatch_fast and write_mismatch_lowv, 30 samples at ss, fs and sf: no failed write at ss (first run of the bench); VCELL rises to 650 mV (FAST) during the writes.
   * - D6
     - CI will not fit a machine with 2 cores.
     - serious
     - A CPU budget, and the benches' own levers: a bisecting trim in one ngspice session, a read_margin deck with idle cells reduced to the devices that touch their lines and a refined trip-point sweep, shorter access, power, decode and write programs, sleep decks without `.ic` on the array, an offset bisection that never re-expands the netlist, the pattern running the sequencer's RTL through d_cosim on the schematic array, and an access deck that sets its cells without `.ic`.
     - README, CPU time. Open: the .ci/run of acc3907 took 460 CPU minutes of user time and 63.7 minutes on 8 cores, the model bench and flow included. Every kit transistor costs what the kit's OSDI PSP103 costs, and the pattern (14 to 19 minutes a run) and access (3 to 5) simulate the whole macro, so the whole run stays far over 150 CPU minutes (design notes, Run time). The .ci/run of 4a5e9ba took 353 CPU minutes and 48.8 minutes on 8 cores, within the plan's 60 minutes there but over the 240 CPU minutes that 2 cores run in CI's 120.
   * - D7
     - The write 1 at ss has no reserve of a third of the wordline pulse.
     - serious
     - The write and trim benches take the wordline pulse and ASSIST's lead from the macro's own decode path. Project rows write_reserve_fast and write_reserve_lowv hold the slowest flip within two thirds of the pulse.
     - write bench, 30 samples at ss: slowest flip 51.5 % of the pulse in FAST and 52.3 % in LOWV (before the extracted wire loads), 51.4 % and 51.7 % with them in the CI check of acc3907, and 61.2 % and 58.7 % with the sleep cell of case E1 and the real drive of case E2 in the CI check of 4a5e9ba.
   * - D8
     - assist_header returns its inverter to node 0.
     - minor
     - A VSS port, wired in the top.
     - LVS of the blocks is not run (only the array is drawn); every bench wires the port.
   * - D9
     - The power figure cannot fail on a dead read path, and TRIM is fixed at code 4.
     - minor
     - The power deck checks both reads bit by bit and uses code 3, the trim bench's pick at tt, 1.2 V.
     - project row power_read_errors at tt: 0 (power bench, schematic array, first check).
   * - D10
     - The write and trim benches lead the wordline with ASSIST by a fixed time.
     - minor
     - Both benches drive WLEN and ASSIST together through the row decoder and a wordline driver.
     - write and trim benches at every corner of their rows.
   * - D11
     - The access deck sets only the two words it reads.
     - minor
     - Every other cell of each read column holds the opposite value.
     - access rows at every corner.
   * - D12
     - ASSIST, WEN_N and D_N combine signals that switch on one edge.
     - minor
     - Each comes from a toggle pair set at CLK rising and released with the write.
     - decode bench, pattern bench and logic bench (0 failures in the CI checks of acc3907 and 4a5e9ba).
   * - D13
     - TRIM is chosen per supply, and the demo prints pattern_lowv from a FAST run.
     - minor
     - The README's port table says that a change of mode or supply takes a new code, and `make demo` runs the pattern in both modes.
     - README.
   * - D14
     - The read margin was held at tt alone.
     - serious
     - The locked read-margin rows run 30 samples at all five corners, and the deck is cheap enough for 1,200 runs.
     - read_margin rows in CI; 5 samples at fs before the full run: worst 172.7 mV in LOWV at 0.9 V, -20 C. In the CI check of acc3907, 30 samples at five corners: worst 167.0 mV (fs, LOWV, 0.9 V, -20 C) and 336.8 mV in FAST. In the CI check of 4a5e9ba, with inverter A's pull-up at 0.45/0.26 um: worst 206.5 mV (fs, LOWV, 0.9 V, -20 C) and 318.6 mV in FAST.
   * - E1
     - Standby misses in sleep (4.16 nA per cell at ff), because a raised VSSC cuts inverter B's pull-down only about fourfold while its gate sits on VSSC, and inverter A's short pull-up and the headers' 0.55 V devices leak whatever VSSC is.
     - serious
     - In sleep a clamp referenced to VDD holds the cell supply near 0.6 V (a PMOS follower from VSSC to VSS, its gate three NMOS diodes below VDD), so VSSC rises to about 0.7 V at ff, 1.32 V. Inverter A's pull-up is 0.45/0.26 um and the header's 0.55 V device 10/0.26 um.
     - standby in CI: 1.41 nA per cell at ff, 1.32 V, 85 C (limit 1.5 nA, met at every corner; the plan's 1.0 nA target is missed), and the planted fault with the cell's pull-down sources on VSS reads 9.61 nA there and is caught (CI check of 4a5e9ba, schematic array). Write, read and retention rows on the same cell in CI (rows E2, E3 and E8). Attempts with the rows each was run against: design notes, Standby attempts.
   * - E2
     - The write and sense controls are driven harder in the benches than by the sequencer's kit cells into the macro's loads (WEN_N about 71 fF, ASSIST 44 fF, SAE 64 fF).
     - serious
     - A control_driver (inverter pair, 2/1 um into 8/4 um) on WEN_N, D_N, ASSIST, COL, COL_N, SAE and SLEEP_N. The flow's SDC and the decode deck carry each output's load, and the write deck drives its controls through the synthesised netlist's own cells and the driver into the real load.
     - write_reserve_* and write_mismatch_* in CI: no failed write in 180 samples, slowest flip 61.2 % of the wordline pulse in FAST and 58.7 % in LOWV, both at ss (limit 66.7 %), against 52.7 % and 51.1 % with the previous cell and the same drive (design notes, Control drivers). decode rows in CI: precharge lead at least 0.050 ns and release margin at least 0.366 ns, both at ff, FAST. Review run, pattern with the synthesised sequencer in place of d_cosim at ss: one run in each mode, with the 21-cycle schedule that preceded the 28-cycle one and with the drivers and cell of this landing, read 0 bit errors with every SAE pulse and no sparse rerun (FAST 19.2 and LOWV 18.5 minutes as spans on a shared machine).
   * - E3
     - Retention was judged at ss and fs, -20 C only, while a 30-sample run at sf, 0.9 V, 85 C left 446.8 mV across the cells.
     - serious
     - retention_flips and retention_supply at all five corners at 1.08 V (FAST) and 0.9 V (LOWV), with 30 samples at fs, where nominal runs at all five corners put VDD - VSSC least at both supplies.
     - retention rows in CI: no cell lost its data at any corner in either mode, VDD - VSSC at least 420.5 mV (fs, 0.9 V); with 30 samples at fs none was lost and VDD - VSSC was at least 459.5 mV at 1.08 V and 402.3 mV at 0.9 V.
   * - E4
     - The pattern never woke from a settled sleep and never read a word right after its write.
     - serious
     - The pattern starts asleep with VSSC and the floating bitlines at the levels of an operating point of the sleeping macro, wakes, reads six words and then writes each word's inverse and reads it in the next cycle. The run shrank from 30 to 21 cycles.
     - pattern_fast and pattern_lowv in CI at every corner: 0 bit errors and no read without SAE at all ten points. Before the landing, the pattern at tt, FAST woke from VSSC at 307.2 mV and at ss, LOWV from 259.2 mV (21-cycle schedule, design notes).
   * - E5
     - Under a folder whose name holds a capital letter the co-simulated sequencer is dead, because ngspice lowercases the path in d_cosim's sim_args.
     - serious
     - The compiled RTL is passed relative to the run folder, and the simulation wrapper fails a run at the 'mismatched XSPICE/co-simulator' line.
     - tests/test_cosim.py in `make test`: a co-simulation from a folder named CosimRun whose outputs must toggle (passed in CI). `make demo` from a clone of dccdda9 under /tmp/DemoRun with an empty HOME ran both modes at tt with 0 bit errors (15.1 minutes wall, 1,621 s of CPU).
   * - E6
     - hold_0v8 held the awake array with VSSC on ground.
     - serious
     - The hold bench is the retention testbench in sleep at a 0.8 V supply, VSSC settled, nominal at every corner and 30 samples at fs.
     - hold_0v8 and hold_mismatch in CI: no flip at any corner nor in 30 samples at fs; VDD - VSSC at least 361.1 mV nominal (fs).
   * - E7
     - The model's access time at its own supply sums segments that its block run measures directly.
     - minor
     - The read and static block runs are made at the other mode's supply of the corner, and the model carries each segment to the compared supply through the static run's device curves: gates as C V / I_eff(V), the replica's discharge solved again to the detector's trip (design notes, Prediction across supply).
     - model_access in the CI of 5dd455f, compared where no block run was made: at most 5.65 % (ss, LOWV at 0.9 V, block runs at 1.08 V), on the critical path with the drawn column extracted.
   * - E8
     - The stored-0 rows held the supply at 1.08 V and 0.9 V, and read_mismatch_* left out ff.
     - minor
     - Project rows read_zero_full_fast and read_zero_full_lowv read the stored-0 margin on the read_path deck at 1.32 V and 1.0 V at every corner, and read_mismatch_* name ff.
     - those rows in CI: stored-0 margin at least 98.5 mV (FAST, 1.32 V) and 99.3 mV (LOWV, 1.0 V), both at ff; no wrong decision in 240 read_path samples.
   * - E9
     - The SLEEP_N flop drives the 96 um footer gate (about 141 fF with its wire).
     - minor
     - SLEEP_N goes through a control_driver (E2).
     - decode deck at ss, 0.9 V, -20 C, nominal: SLEEP_N edge 0.30 ns through the driver against 1.70 ns from the flop alone; the pattern's wake in CI (E4).
   * - E10
     - The pending list counted three standby attempts where the notes listed four, and one was never run against the write.
     - minor
     - Each attempt is recorded with the rows it was run against (design notes, Standby attempts).
     - design notes.
   * - E11
     - The macro deck stopped with 'timestep too small' on VREF at ss and fs, LOWV, -20 C under longer write-and-read programs.
     - serious
     - The cause is not in the circuit or the rail. The stop is a NaN: with a step of 0.77 to 0.90 ns into the slow flip of cells written on the 0.55 V assist, one Newton iterate went to NaN, and ngspice restarts the kit's OSDI transistors and poly resistors from the failed iterate, so every shorter retry held NaN until the step collapsed (ngdebug shows VREF, the first node no source holds, at NaN in every retry). Without the 1 pF on VREF or the 1 Tohm shunt the write went through once the step was limited. The pattern bench and its review program take steps of at most 0.25 ns in both modes, half the longest step that stopped, on KLU with the macro decks' options; gmin 1e-10 and the sparse rerun are gone. The review program presets each word's inverse so that every write flips all its bits.
     - review program of all 32 words with every bit flipping (pattern bench, `--at words=32`, KLU, default gmin, 0.25 ns limit): ran to its end with 0 bit errors at ss and at fs, LOWV, 0.9 V, -20 C, and at ss, FAST; the pattern with the synthesised sequencer at ss ran in both modes with 0 bit errors where the FAST run had stopped before; the ten pattern runs of CI run on KLU alone (design notes, Time-step stop in a LOWV write at ss, The cause).
   * - F1
     - read_margin left the read column off its bitlines; with it, fs, LOWV, 0.9 V, -20 C read 85.1 mV.
     - minor
     - Read load on both bitlines; header's full-VDD device 6 um.
     - read_margin in CI: 130.4 mV LOWV, 254.6 mV FAST.
