.subckt precharge BL PRE VSS
* 0.6 um grounds a written bitline in under 0.5 ns at ss, 0.9 V, and holds a
* write-0 column within 50 mV of ground against the selected cell
xpull BL PRE VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
.ends
