.subckt replica WLEN MODE RPRE_N WL_DONE RBL_DONE VDD VSS
* DECODER GATE COPY
* a two-input row NAND with its address input tied high
xnandpa GATE WLEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* tied off, kept for the output capacitance of a real NAND
xnandpb GATE VDD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* series pair, wider than the pull-up for an even fall
xnandna GATE WLEN STACK VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
* as xnandna
xnandnb STACK VDD VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* WORDLINE DRIVER COPY
* sizes follow wl_driver stage for stage
xdrive1p STAGE1 GATE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
* as wl_driver
xdrive1n STAGE1 GATE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* as wl_driver
xdrive2p DWL_N STAGE1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* as wl_driver
xdrive2n DWL_N STAGE1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
* as wl_driver
xdrive3p DWL DWL_N VDD VDD sg13_lv_pmos w=3.0u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
* as wl_driver
xdrive3n DWL DWL_N VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u

* DUMMY ROW
* Every cell holds Q at ground through its port. The first two also discharge
* RBL in both modes, the rest only load the wordline as a real row does.
xrow0 RBL DWL VDD VSS VSS VSS ROW_QB0 sram5t
xrow1 RBL DWL VDD VSS VSS VSS ROW_QB1 sram5t
xrow2 VSS DWL VDD VSS VSS VSS ROW_QB2 sram5t
xrow3 VSS DWL VDD VSS VSS VSS ROW_QB3 sram5t
xrow4 VSS DWL VDD VSS VSS VSS ROW_QB4 sram5t
xrow5 VSS DWL VDD VSS VSS VSS ROW_QB5 sram5t
xrow6 VSS DWL VDD VSS VSS VSS ROW_QB6 sram5t
xrow7 VSS DWL VDD VSS VSS VSS ROW_QB7 sram5t
xrow8 VSS DWL VDD VSS VSS VSS ROW_QB8 sram5t
xrow9 VSS DWL VDD VSS VSS VSS ROW_QB9 sram5t
xrow10 VSS DWL VDD VSS VSS VSS ROW_QB10 sram5t
xrow11 VSS DWL VDD VSS VSS VSS ROW_QB11 sram5t
xrow12 VSS DWL VDD VSS VSS VSS ROW_QB12 sram5t
xrow13 VSS DWL VDD VSS VSS VSS ROW_QB13 sram5t
xrow14 VSS DWL VDD VSS VSS VSS ROW_QB14 sram5t
xrow15 VSS DWL VDD VSS VSS VSS ROW_QB15 sram5t
* wordline wire estimate, as in sram_array
cwordline DWL VSS 8f

* WL_DONE BUFFER
* minimum, so the far end of the dummy wordline sees one small gate
xdone1p DONE_N DWL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* minimum
xdone1n DONE_N DWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* drives one sequencer input
xdone2p WL_DONE DONE_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
* drives one sequencer input
xdone2n WL_DONE DONE_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* MODE GATE
* FAST_WL follows the dummy wordline while MODE is low; series PMOS for a rise near DWL
xmodepa MODE_PULL MODE VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* as xmodepa
xmodepb FAST_WL DWL_N MODE_PULL VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* holds FAST_WL low in LOWV
xmodena FAST_WL MODE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* as xmodena
xmodenb FAST_WL DWL_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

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
* bitline wire estimate, as in sram_array
cbitline RBL VSS 3.84f
* restores RBL within the shortest precharge phase
xprecharge RBL RPRE_N VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* DETECTOR
* PMOS twice the NMOS for a trip near VDD/2
xdetectp RBL_DONE RBL VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
* small, a light load on RBL
xdetectn RBL_DONE RBL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends
