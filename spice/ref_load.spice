.subckt ref_load VREF COL COL_N VREFM VSS
* FEED
* Long narrow feed devices isolate the copied bitline from the stiff VREF pin
* for the length of a decision, so that kickback stays on it as it does on a
* floating bitline. One of COL and COL_N is high during an access.
xfeed0 VREF COL_N REFLINE VSS sg13_lv_nmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* same as xfeed0, for the other half
xfeed1 VREF COL REFLINE VSS sg13_lv_nmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* BITLINE COPY
* Junctions and gate overlap of 16 access drains, split over both ends of one
* device so that no channel leaks the copied bitline toward ground.
xcells REFLINE VSS REFLINE VSS sg13_lv_nmos w=1.2u l=0.39u ad=0.408p as=0.408p pd=7.84u ps=7.84u
* bitline wire estimate, as in sram_array
cwire REFLINE VSS 3.84f

* MUX COPY
* The pair mirrors col_mux leg for leg, so VREFM carries two pass drains like
* BLM and exactly one device conducts whichever half is selected.
* same size as col_mux xpass0
xpass0 REFLINE COL_N VREFM VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
* same size as col_mux xpass1
xpass1 REFLINE COL VREFM VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
.ends
