.subckt array_footer VSSC SLEEP_N VDD VSS

* FOOTER
* 96 um in 32 fingers is about 15 ohm at ss, 0.9 V, -20 C, which keeps VSSC within a few mV
* of VSS while a whole row is written or read.
xfoot VSSC SLEEP_N VSS VSS sg13_lv_nmos w=96u l=0.13u ng=32 ad=18.24p as=18.9p pd=12.16u ps=26u

* REFERENCE
* In sleep three NMOS diodes hang gate below VDD on the off current of xbias. Diodes and bias
* are NMOS of one kind, so the drop moves little between sf and fs. The diodes are minimum
* devices, the least leaky NMOS per um, for the largest drop, and the bias is the leakiest
* length, about 17 nA at ff, 1.32 V. Awake, the chain is off and draws nothing.
xenable top SLEEP_N VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xdiode1 top top drop1 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xdiode2 drop1 drop1 drop2 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xdiode3 drop2 drop2 gate VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xbias gate VSS VSS VSS sg13_lv_nmos w=0.6u l=0.52u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* CLAMP
* A source follower on gate stops VSSC about 0.6 V below VDD at ff, 1.32 V, and 2 um sinks
* the array's leakage there.
xclamp VSS gate VSSC VSSC sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends
