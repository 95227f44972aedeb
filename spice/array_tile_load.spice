* Load of one array_tile away from the critical path, for the critical-path decks.
* Each cell is its access device (sram5t's, 0.2/0.39) with the source on the stored
* level of its column, LEVEL0 and LEVEL1, which the instance ties to VCELL for a 1 and
* to VSSC for a 0, so the bitline sees their junctions and leakage. The two rows of a
* tile share each bitline contact, and the junctions are the extracted tile's (ad 59f,
* pd 0.74u on the bitline side). Each net carries the
* tile's wiring to VSS, summed over its capacitors in build/extracted/array_tile.spice
* (signoff extract signoff/sram_array.toml array_tile, commit 2556c42): bitline
* 1.1212 fF, wordline 2.0593 fF, VSSC 2.0365 fF.
* VCELL takes the charge of the tile's four cells as well, which a write's assist
* moves on every idle cell of the pair: 21.59 fF, the charge that the extracted tile
* (two cells at 1, two at 0, tt, 27 C) drew from VCELL in a step from 1.2 to 0.55 V,
* over the step. Its wire alone is 2.0331 fF.

.subckt array_tile_load BL0 BL1 WL0 WL1 VCELL VSSC VSS LEVEL0 LEVEL1
xaccess_0_0 BL0 WL0 LEVEL0 VSS sg13_lv_nmos w=0.2u l=0.39u ad=59f as=0.104p pd=0.74u ps=1.34u
xaccess_1_0 BL0 WL1 LEVEL0 VSS sg13_lv_nmos w=0.2u l=0.39u ad=59f as=0.104p pd=0.74u ps=1.34u
xaccess_0_1 BL1 WL0 LEVEL1 VSS sg13_lv_nmos w=0.2u l=0.39u ad=59f as=0.104p pd=0.74u ps=1.34u
xaccess_1_1 BL1 WL1 LEVEL1 VSS sg13_lv_nmos w=0.2u l=0.39u ad=59f as=0.104p pd=0.74u ps=1.34u
cbl0 BL0 VSS 1.1212f
cbl1 BL1 VSS 1.1212f
cwl0 WL0 VSS 2.0593f
cwl1 WL1 VSS 2.0593f
cvcell VCELL VSS 21.59f
cvssc VSSC VSS 2.0365f
.ends
