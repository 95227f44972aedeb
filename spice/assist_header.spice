.subckt assist_header VCELL ASSIST VDD VASSIST VSS

* ASSIST INVERTER
* sized to swing the 8 um gate below in about 50 ps
xinvp assist_n ASSIST VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xinvn assist_n ASSIST VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* HEADER PAIR
* 2 um feeds two read cells and restores 32 cells from 0.55 V well inside the precharge phase
xfull VCELL ASSIST VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* Passing 0.55 V leaves this device little gate drive, so it is wide and its body sits
* on VCELL. VCELL must be near 0.55 V before the wordline rises, or QB stays high and
* a write 1 stalls at ss, -20 C. In sleep it leaks from VCELL into the rail, 0.53 nA a
* cell at 0.13 um and 0.14 nA at 0.26 um (ff, 85 C).
xlow VCELL assist_n VASSIST VCELL sg13_lv_pmos w=10u l=0.26u ad=3.4p as=3.4p pd=20.68u ps=20.68u
.ends
