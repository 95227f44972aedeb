.subckt control_driver IN OUT VDD VSS

* INPUT STAGE
* 6 fF of gate, under two inv_1 inputs, so the sequencer's one-drive cell keeps a sharp edge
xinp mid IN VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xinn mid IN VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* OUTPUT STAGE
* A fanout of four on the input stage. It drives the 54 to 71 fF column lines with edges of
* about 0.2 ns at ss, 0.9 V, -20 C, and the 141 fF footer gate in 0.35 ns.
xoutp OUT mid VDD VDD sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xoutn OUT mid VSS VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
.ends
