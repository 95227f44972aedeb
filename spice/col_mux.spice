.subckt col_mux BL0 BL1 COL COL_N BLM VSS
* half 0; at SAE, BLM sits 27 to 65 mV below a stored 1 on BL, at 380 mV or more
xpass0 BL0 COL_N BLM VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
* half 1, same as half 0 so that both halves see the same path
xpass1 BL1 COL BLM VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
.ends
