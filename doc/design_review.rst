Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it. The table keeps each finding that held, with its fix and the run that covers it. A second review of the plan (cases C1 and C2) was taken along with the first transistor build. Every result below is from the schematic on transistors. No layout exists yet.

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
