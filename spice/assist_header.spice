.subckt assist_header VCELL ASSIST VDD VASSIST VSS

* ASSIST INVERTER
* sized to swing the 8 um gate below in about 50 ps
xinvp assist_n ASSIST VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xinvn assist_n ASSIST VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* HEADER PAIR
* Both cells of the pair on the read row draw their read current from VCELL through this
* device, and a sag of VCELL weakens inverter A's pull-up against the access device. 6 um
* holds the read margin at fs, 0.9 V, -20 C with the bitlines under their read load, and its
* gate keeps the ASSIST line at the 71 fF that a control driver is sized for.
xfull VCELL ASSIST VDD VDD sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
* Passing 0.55 V leaves this device little gate drive, so it is wide and its body sits
* on VCELL. VCELL must be near 0.55 V before the wordline rises, or QB stays high and
* a write 1 stalls at ss, -20 C. In sleep it leaks from VCELL into the rail, 0.53 nA a
* cell at 0.13 um and 0.14 nA at 0.26 um (ff, 85 C).
xlow VCELL assist_n VASSIST VCELL sg13_lv_pmos w=10u l=0.26u ad=3.4p as=3.4p pd=20.68u ps=20.68u
.ends
