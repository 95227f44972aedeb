.subckt sram5t BL WL VCELL VSSC VSS Q QB

* Pull-down sources sit on the array ground VSSC, which rises in sleep; every
* NMOS body stays on VSS.

* ACCESS
* 0.39 um is the shortest length allowed. Width 0.2 um is the widest that keeps the
* read dip clear of inverter B's trip at ss, 0.9 V, and it leaks less than 0.15 um.
xaccess BL WL Q VSS sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u

* INVERTER A
* Length 0.26 um cuts a stored 0's leakage in sleep about sevenfold from minimum length, and
* 0.45 um of width keeps the hold on Q against the access device in a read at fs, -20 C.
xpa Q QB VCELL VCELL sg13_lv_pmos w=0.45u l=0.26u ad=0.153p as=0.153p pd=1.58u ps=1.58u
* minimum device, weakest near threshold, so a write 1 can lift Q against it
xna Q QB VSSC VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* INVERTER B
* The long pull-up is weak at full VDD, which keeps the trip point low, but keeps
* its strength at the 0.55 V assist level where a write 0 needs it.
xpb QB Q VCELL VCELL sg13_lv_pmos w=0.4u l=0.52u ad=0.136p as=0.136p pd=1.48u ps=1.48u
* The kit's NMOS gets stronger near threshold with length, so this device can flip
* the cell from the low Q that the access device passes in a write 1 at ss, -20 C.
* 0.6/0.52 makes every sample of the mismatch run flip at 1.08 V.
xnb QB Q VSSC VSS sg13_lv_nmos w=0.6u l=0.52u ad=0.204p as=0.204p pd=1.88u ps=1.88u
.ends
