.subckt sense_amp BLM VREFM SAE OUT OUT_N VDD VSS
* ENABLE INVERTER
* wide, because the tail turns on only as fast as SAE_N falls
xensp SAE_N SAE VDD VDD sg13_lv_pmos w=2.0u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* half the pull-up, the falling SAE_N is the timed edge
xensn SAE_N SAE VSS VSS sg13_lv_nmos w=1.0u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* TAIL
* A weak tail keeps the pair's overdrive low, so its gain ahead of the latch is high.
* Estimated offset sigma at ff: 17 mV with a 2 um tail, 14 mV with 1 um.
xtail TAIL SAE_N VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* INPUT PAIR
* PMOS because both inputs sit near ground. The kit's 2 nm length mismatch does not
* shrink with area, so L is 0.2 um, the longest whose eight fingers and dummies fit
* the column. 6 um rather than 4 um for gain ahead of the latch (estimated offset sigma
* at ff 11 mV against 13 mV).
xinb LEFT BLM TAIL VDD sg13_lv_pmos w=6u l=0.2u ad=2.04p as=2.04p pd=12.68u ps=12.68u
* matched to xinb
xinr RIGHT VREFM TAIL VDD sg13_lv_pmos w=6u l=0.2u ad=2.04p as=2.04p pd=12.68u ps=12.68u

* LATCH
* The PMOS carry the pair's current into the latch nodes, so their mismatch
* counts about one to one at the input. 1 um halves its Vt share.
* cross-coupled PMOS
xlatpl XL XR LEFT VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* matched to xlatpl
xlatpr XR XL RIGHT VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* cross-coupled NMOS, kept weak: a strong one clamps both nodes near threshold
* and decides on its own mismatch. Long for its Vt share.
xlatnl XL XR VSS VSS sg13_lv_nmos w=0.3u l=0.2u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* matched to xlatnl
xlatnr XR XL VSS VSS sg13_lv_nmos w=0.3u l=0.2u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* RESET
* clears its node well within the shortest precharge phase
xrstl LEFT SAE_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* as xrstl
xrstr RIGHT SAE_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* as xrstl
xrstxl XL SAE_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* as xrstl
xrstxr XR SAE_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* OUTPUT BUFFERS
* minimum inverter, the least load on the latch node
xbufpl XLB XL VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* minimum inverter
xbufnl XLB XL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* matched to xbufpl
xbufpr XRB XR VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* matched to xbufnl
xbufnr XRB XR VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* drives a dout_latch input and its wire
xoutpn OUT_N XLB VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* half the pull-up, the rising output is the timed edge
xoutnn OUT_N XLB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* matched to xoutpn
xoutp OUT XRB VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* matched to xoutnn
xoutn OUT XRB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends
