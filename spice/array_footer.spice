.subckt array_footer VSSC SLEEP_N VSS

* FOOTER
* 96 um in 32 fingers is about 15 ohm at ss, 0.9 V, -20 C, which keeps VSSC within a few mV
* of VSS while a whole row is written or read. Its own leakage in sleep is part of the clamp.
xfoot VSSC SLEEP_N VSS VSS sg13_lv_nmos w=96u l=0.13u ng=32 ad=18.24p as=18.9p pd=12.16u ps=26u

* CLAMP
* The array's leakage charges VSSC once the footer opens, and this diode sets where it stops.
* Minimum length is the kit's weakest NMOS near threshold, so VSSC climbs furthest when the
* leakage is largest (ff, 85 C) and stays lowest when the cell supply is lowest (ss, -20 C).
xclamp VSSC VSSC VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends
