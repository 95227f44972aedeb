.subckt replica WLEN MODE RPRE_N WL_DONE RBL_DONE VDD VSS
* WLEN DELAY COPY
* stage for stage as in row_decoder
xdly1p WLEN_1 WLEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xdly1n WLEN_1 WLEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdly2p WLEN_2 WLEN_1 VDD VDD sg13_lv_pmos w=0.6u l=0.2u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xdly2n WLEN_2 WLEN_1 VSS VSS sg13_lv_nmos w=0.3u l=0.2u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdly3p WLEN_3 WLEN_2 VDD VDD sg13_lv_pmos w=1.2u l=0.2u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xdly3n WLEN_3 WLEN_2 VSS VSS sg13_lv_nmos w=0.6u l=0.2u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xdly4p WLEN_D WLEN_3 VDD VDD sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xdly4n WLEN_D WLEN_3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u

* The decoder's last delay stage drives the enable input of 16 row gates. The
* other 15 are one device pair here, with the gate area of 15 NAND3 inputs.
xfanoutp VDD WLEN_D VDD VDD sg13_lv_pmos w=4.5u l=0.13u ad=1.53p as=1.53p pd=9.68u ps=9.68u
xfanoutn VSS WLEN_D VSS VSS sg13_lv_nmos w=9u l=0.13u ad=3.06p as=3.06p pd=18.68u ps=18.68u

* ROW GATE COPY
* a row_decoder NAND3 with both predecoded inputs held on
xgatepa GATE WLEN_D VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xgatepb GATE VDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xgatepc GATE VDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xgatena GATE WLEN_D STACK1 VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xgatenb STACK1 VDD STACK2 VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xgatenc STACK2 VDD VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* WORDLINE DRIVER
xdriver GATE DWL VDD VSS wl_driver

* DUMMY ROW
* Sixteen cells and the wire of the extracted array's heaviest wordline (15.7 fF), split around the
* wire resistance so that WL_DONE comes from the far end. Every cell holds Q at
* ground, the gate load of a stored 0. The two far cells discharge RBL in both modes.
xrow0 VSS DWL VDD VSS VSS VSS ROW_QB0 sram5t
xrow1 VSS DWL VDD VSS VSS VSS ROW_QB1 sram5t
xrow2 VSS DWL VDD VSS VSS VSS ROW_QB2 sram5t
xrow3 VSS DWL VDD VSS VSS VSS ROW_QB3 sram5t
xrow4 VSS DWL VDD VSS VSS VSS ROW_QB4 sram5t
xrow5 VSS DWL VDD VSS VSS VSS ROW_QB5 sram5t
xrow6 VSS DWL VDD VSS VSS VSS ROW_QB6 sram5t
xrow7 VSS DWL VDD VSS VSS VSS ROW_QB7 sram5t
cnear DWL VSS 7.85f
* poly strapped in Metal1 along 40 um
rwire DWL DWL_FAR 100
cfar DWL_FAR VSS 7.85f
xrow8 VSS DWL_FAR VDD VSS VSS VSS ROW_QB8 sram5t
xrow9 VSS DWL_FAR VDD VSS VSS VSS ROW_QB9 sram5t
xrow10 VSS DWL_FAR VDD VSS VSS VSS ROW_QB10 sram5t
xrow11 VSS DWL_FAR VDD VSS VSS VSS ROW_QB11 sram5t
xrow12 VSS DWL_FAR VDD VSS VSS VSS ROW_QB12 sram5t
xrow13 VSS DWL_FAR VDD VSS VSS VSS ROW_QB13 sram5t
xrow14 RBL DWL_FAR VDD VSS VSS VSS ROW_QB14 sram5t
xrow15 RBL DWL_FAR VDD VSS VSS VSS ROW_QB15 sram5t

* WL_DONE DETECTOR
* The first inverter's narrow, long pull-up delays the fall of WL_DONE, the safe
* side for the write release. It trips at 0.43 to 0.51 VDD over the corners at 27 C.
xdone1p DONE_N DWL_FAR VDD VDD sg13_lv_pmos w=0.3u l=0.26u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdone1n DONE_N DWL_FAR VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
* drives one sequencer input
xdone2p WL_DONE DONE_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xdone2n WL_DONE DONE_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* MODE GATE
* FAST_WL is the NOR of MODE and DONE_N, so it follows the far end in FAST only
xmodepa MODE_PULL MODE VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmodepb FAST_WL DONE_N MODE_PULL VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmodena FAST_WL MODE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmodenb FAST_WL DONE_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* REPLICA BITLINE
* two more discharge cells in FAST only
xfast0 RBL FAST_WL VDD VSS VSS VSS FAST_QB0 sram5t
xfast1 RBL FAST_WL VDD VSS VSS VSS FAST_QB1 sram5t
* Idle cells hold Q high through QB at ground, so they neither discharge RBL
* nor leak into it, and bring the bitline to 16 cell junctions.
xidle0 RBL VSS VDD VSS VSS IDLE_Q0 VSS sram5t
xidle1 RBL VSS VDD VSS VSS IDLE_Q1 VSS sram5t
xidle2 RBL VSS VDD VSS VSS IDLE_Q2 VSS sram5t
xidle3 RBL VSS VDD VSS VSS IDLE_Q3 VSS sram5t
xidle4 RBL VSS VDD VSS VSS IDLE_Q4 VSS sram5t
xidle5 RBL VSS VDD VSS VSS IDLE_Q5 VSS sram5t
xidle6 RBL VSS VDD VSS VSS IDLE_Q6 VSS sram5t
xidle7 RBL VSS VDD VSS VSS IDLE_Q7 VSS sram5t
xidle8 RBL VSS VDD VSS VSS IDLE_Q8 VSS sram5t
xidle9 RBL VSS VDD VSS VSS IDLE_Q9 VSS sram5t
xidle10 RBL VSS VDD VSS VSS IDLE_Q10 VSS sram5t
xidle11 RBL VSS VDD VSS VSS IDLE_Q11 VSS sram5t
* bitline wire of the extracted array
cbitline RBL VSS 9.05f
* restores RBL within the shortest precharge phase
xprecharge RBL RPRE_N VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* RBL DETECTOR
* PMOS twice the NMOS for a trip near VDD/2
xdetectp RBL_DONE RBL VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
* small, a light load on RBL
xdetectn RBL_DONE RBL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends
