.subckt dout_latch OUT OUT_N DOUT VDD VSS
* SET-RESET LATCH
* STATE is the NOR of OUT_N and STATE_N; series PMOS twice the NMOS width
xstatepa STATE_PULL OUT_N VDD VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
* as xstatepa
xstatepb STATE STATE_N STATE_PULL VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
* clear input, wider than the hold path so that it wins at once
xstatena STATE OUT_N VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
* hold path
xstatenb STATE STATE_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* STATE_N is the NOR of OUT and STATE, sized as the first gate
xinvpa INVERSE_PULL OUT VDD VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
* as xstatepa
xinvpb STATE_N STATE INVERSE_PULL VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
* set input, as xstatena
xinvna STATE_N OUT VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
* hold path, as xstatenb
xinvnb STATE_N STATE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* OUTPUT BUFFER
* drives a kit buffer input and its wire in about 40 ps at 1.08 V
xdrivep DOUT STATE_N VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
* half the pull-up for a trip point near VDD/2
xdriven DOUT STATE_N VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
.ends
