.subckt ref_load VREF COL COL_N VREFM VDD VSS
* FEED
* Long narrow feed devices isolate the copied bitline from the stiff VREF pin
* for the length of a decision, so that kickback stays on it as it does on a
* floating bitline. One of COL and COL_N is high during an access.
xfeed0 VREF COL_N REFLINE VSS sg13_lv_nmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfeed1 VREF COL REFLINE VSS sg13_lv_nmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* BITLINE COPY
* Junctions and gate overlap of 16 access drains (0.2 um wide each), split over
* both ends of one device so that no channel leaks the copied bitline to ground.
xcells REFLINE VSS REFLINE VSS sg13_lv_nmos w=1.6u l=0.39u ad=0.544p as=0.544p pd=8.64u ps=8.64u
* The bitline's wire (9.05 fF in the extracted array) is the drawn block's own
* routing, the write driver's output drop and the joins between the blocks (9.61 fF
* extracted). An ideal capacitor here would fail LVS, so the schematic has none.
* Precharge and write driver blocks held idle, as on a bitline in a read. TRIM
* sits at code 4, the middle of the range, because the line serves every code.
xprecharge REFLINE VSS VSS precharge
xdriver REFLINE VDD VDD VSS VSS VDD VDD VSS write_driver

* MUX COPY
* The pair mirrors col_mux leg for leg, so VREFM carries two pass drains like
* BLM and exactly one device conducts whichever half is selected.
xpass0 REFLINE COL_N VREFM VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpass1 REFLINE COL VREFM VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
.ends
