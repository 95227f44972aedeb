.subckt write_driver BL D_N WEN_N TRIM0 TRIM1 TRIM2 VDD VSS

* SUPPLY SWITCH
* full gate drive, about 1 kohm for the pair at ss against a 60 kohm divider
xdata stack D_N VDD VDD sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xenable top WEN_N stack VDD sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* UPPER LEG
* Each trim bit moves one segment from the upper leg to the lower leg, so the
* divider keeps about 60 kohm and the level steps by 2.7 % of VDD per code.
xrup4 top up2 VSS rppd w=0.5e-6 l=12.485e-6
xrup2 up2 up1 VSS rppd w=0.5e-6 l=6.105e-6
xrup1 up1 up0 VSS rppd w=0.5e-6 l=2.915e-6
xrupper up0 BL VSS rppd w=0.5e-6 l=20.52e-6

* LOWER LEG
xrlower0 BL low1 VSS rppd w=0.5e-6 l=24.73e-6
xrlower1 low1 low2 VSS rppd w=0.5e-6 l=24.73e-6
xrlower2 low2 dn4 VSS rppd w=0.5e-6 l=24.73e-6
xrdn4 dn4 dn2 VSS rppd w=0.5e-6 l=12.485e-6
xrdn2 dn2 dn1 VSS rppd w=0.5e-6 l=6.105e-6
xrdn1 dn1 foot VSS rppd w=0.5e-6 l=2.915e-6

* FOOT SWITCH
* The divider floats when not writing, so it neither pulls BL up nor loads a read.
xfoot foot drive VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnorp1 norm D_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnorp2 drive WEN_N norm VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnorn1 drive D_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnorn2 drive WEN_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* TRIM SWITCHES
* Upper switches sit near VDD and lower ones near VSS, so both get full gate drive.
* 2 um keeps a closed switch near 0.4 kohm against a 1.6 kohm smallest segment, and
* their junctions add to the bitline, so they are no wider.
xinv0p trim0_n TRIM0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xinv0n trim0_n TRIM0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xinv1p trim1_n TRIM1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xinv1n trim1_n TRIM1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xinv2p trim2_n TRIM2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xinv2n trim2_n TRIM2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xshortup4 top trim2_n up2 VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xshortup2 up2 trim1_n up1 VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xshortup1 up1 trim0_n up0 VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xshortdn4 dn4 trim2_n dn2 VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xshortdn2 dn2 trim1_n dn1 VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xshortdn1 dn1 trim0_n foot VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends
