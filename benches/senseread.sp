senseread: stored 0, 1, 0 read through the column, sense and output path
.param lowv=0 vlow=0.95
.param tcyc={10n + lowv*30n}

* SUPPLIES
V1 vdd 0 {lowv*vlow + (1-lowv)*vdd}
Vref vref_rail 0 0.1
* VREF pin source resistance
Rref vref_rail vref 10k

* CONTROLS
* Each access starts 1 ns into its cycle. Precharge releases first, WLEN and
* the read enable follow, and all return at the end of the access phase.
Vpre pre_src 0 pulse({lowv*vlow + (1-lowv)*vdd} 0 1n 50p 50p {tcyc/2-50p} {tcyc})
Vrpre rpre_src 0 pulse(0 {lowv*vlow + (1-lowv)*vdd} 1n 50p 50p {tcyc/2-50p} {tcyc})
Vwlen wlen_src 0 pulse(0 {lowv*vlow + (1-lowv)*vdd} 1.3n 50p 50p {tcyc/2-0.35n} {tcyc})
Vrden rden_src 0 pulse(0 {lowv*vlow + (1-lowv)*vdd} 1.1n 50p 50p {tcyc/2-0.15n} {tcyc})
* half 0, then half 1, then half 0
Vcol col_src 0 pwl(0 0 {tcyc+0.5n} 0 {tcyc+0.55n} {lowv*vlow + (1-lowv)*vdd} {2*tcyc+0.5n} {lowv*vlow + (1-lowv)*vdd} {2*tcyc+0.55n} 0)
Vmode mode_src 0 {lowv*vlow}
xbpre pre pre_src vdd 0 sg13g2_buf_1
xbrpre rpre_n rpre_src vdd 0 sg13g2_buf_1
xbwlen wlen wlen_src vdd 0 sg13g2_buf_1
xbrden rden rden_src vdd 0 sg13g2_buf_1
xbcol col col_src vdd 0 sg13g2_buf_1
xicol col_n col vdd 0 sg13g2_inv_1
xbmode mode mode_src vdd 0 sg13g2_buf_1

* WORDLINE
xwlgate wl_in wlen vdd vdd 0 sg13g2_nand2_1
xwldrv wl wl_in vdd 0 sg13g2_inv_4
* wordline wire estimate, as in sram_array
cwl wl 0 8f
xrowload0 0 wl vdd 0 0 0 rowload_qb0 sram5t
xrowload1 0 wl vdd 0 0 0 rowload_qb1 sram5t
xrowload2 0 wl vdd 0 0 0 rowload_qb2 sram5t
xrowload3 0 wl vdd 0 0 0 rowload_qb3 sram5t
xrowload4 0 wl vdd 0 0 0 rowload_qb4 sram5t
xrowload5 0 wl vdd 0 0 0 rowload_qb5 sram5t
xrowload6 0 wl vdd 0 0 0 rowload_qb6 sram5t
xrowload7 0 wl vdd 0 0 0 rowload_qb7 sram5t
xrowload8 0 wl vdd 0 0 0 rowload_qb8 sram5t
xrowload9 0 wl vdd 0 0 0 rowload_qb9 sram5t
xrowload10 0 wl vdd 0 0 0 rowload_qb10 sram5t
xrowload11 0 wl vdd 0 0 0 rowload_qb11 sram5t
xrowload12 0 wl vdd 0 0 0 rowload_qb12 sram5t
xrowload13 0 wl vdd 0 0 0 rowload_qb13 sram5t

* COLUMNS
* BL0 holds a 0 on the read row and 1s elsewhere, the worst leakage for a 0.
* BL1 holds a 1 on the read row and 0s elsewhere.
xcell0 bl0 wl vdd 0 0 q0_0 qb0_0 sram5t
xcell1 bl1 wl vdd 0 0 q1_0 qb1_0 sram5t
xcell0_1 bl0 0 vdd 0 0 q0_1 qb0_1 sram5t
xcell1_1 bl1 0 vdd 0 0 q1_1 qb1_1 sram5t
xcell0_2 bl0 0 vdd 0 0 q0_2 qb0_2 sram5t
xcell1_2 bl1 0 vdd 0 0 q1_2 qb1_2 sram5t
xcell0_3 bl0 0 vdd 0 0 q0_3 qb0_3 sram5t
xcell1_3 bl1 0 vdd 0 0 q1_3 qb1_3 sram5t
xcell0_4 bl0 0 vdd 0 0 q0_4 qb0_4 sram5t
xcell1_4 bl1 0 vdd 0 0 q1_4 qb1_4 sram5t
xcell0_5 bl0 0 vdd 0 0 q0_5 qb0_5 sram5t
xcell1_5 bl1 0 vdd 0 0 q1_5 qb1_5 sram5t
xcell0_6 bl0 0 vdd 0 0 q0_6 qb0_6 sram5t
xcell1_6 bl1 0 vdd 0 0 q1_6 qb1_6 sram5t
xcell0_7 bl0 0 vdd 0 0 q0_7 qb0_7 sram5t
xcell1_7 bl1 0 vdd 0 0 q1_7 qb1_7 sram5t
xcell0_8 bl0 0 vdd 0 0 q0_8 qb0_8 sram5t
xcell1_8 bl1 0 vdd 0 0 q1_8 qb1_8 sram5t
xcell0_9 bl0 0 vdd 0 0 q0_9 qb0_9 sram5t
xcell1_9 bl1 0 vdd 0 0 q1_9 qb1_9 sram5t
xcell0_10 bl0 0 vdd 0 0 q0_10 qb0_10 sram5t
xcell1_10 bl1 0 vdd 0 0 q1_10 qb1_10 sram5t
xcell0_11 bl0 0 vdd 0 0 q0_11 qb0_11 sram5t
xcell1_11 bl1 0 vdd 0 0 q1_11 qb1_11 sram5t
xcell0_12 bl0 0 vdd 0 0 q0_12 qb0_12 sram5t
xcell1_12 bl1 0 vdd 0 0 q1_12 qb1_12 sram5t
xcell0_13 bl0 0 vdd 0 0 q0_13 qb0_13 sram5t
xcell1_13 bl1 0 vdd 0 0 q1_13 qb1_13 sram5t
xcell0_14 bl0 0 vdd 0 0 q0_14 qb0_14 sram5t
xcell1_14 bl1 0 vdd 0 0 q1_14 qb1_14 sram5t
xcell0_15 bl0 0 vdd 0 0 q0_15 qb0_15 sram5t
xcell1_15 bl1 0 vdd 0 0 q1_15 qb1_15 sram5t
* bitline wire estimates, as in sram_array
cbl0 bl0 0 3.84f
cbl1 bl1 0 3.84f
* precharge pull-downs
xpre0 bl0 pre 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpre1 bl1 pre 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* READ PATH
xmux bl0 bl1 col col_n blm 0 col_mux
xref vref col col_n vrefm 0 ref_load
xsense blm vrefm sae out out_n vdd 0 sense_amp
xlatch out out_n dout vdd 0 dout_latch
xdload dout_load dout vdd 0 sg13g2_buf_1

* REPLICA AND SENSE ENABLE
xreplica wlen mode rpre_n wl_done rbl_done vdd 0 replica
xdoneload wl_done_load wl_done vdd 0 sg13g2_buf_1
xsaegate sae_in rbl_done rden vdd 0 sg13g2_and2_1
xsaebuf sae sae_in vdd 0 sg13g2_buf_2
* SAE inputs of seven more sense amplifiers and the wire along them
csae sae 0 15f

* STORED DATA
.ic v(q0_0)=0 v(qb1_0)=0 v(qb0_1)=0 v(q1_1)=0 v(qb0_2)=0 v(q1_2)=0 v(qb0_3)=0 v(q1_3)=0
.ic v(qb0_4)=0 v(q1_4)=0 v(qb0_5)=0 v(q1_5)=0 v(qb0_6)=0 v(q1_6)=0 v(qb0_7)=0 v(q1_7)=0
.ic v(qb0_8)=0 v(q1_8)=0 v(qb0_9)=0 v(q1_9)=0 v(qb0_10)=0 v(q1_10)=0 v(qb0_11)=0 v(q1_11)=0
.ic v(qb0_12)=0 v(q1_12)=0 v(qb0_13)=0 v(q1_13)=0 v(qb0_14)=0 v(q1_14)=0 v(qb0_15)=0 v(q1_15)=0

.options method=gear reltol=1e-4
.tran 10p {3*tcyc + 1n}

.control
set num_threads=1
save v(vdd) v(rpre_n) v(wlen) v(wl_done) v(sae) v(blm) v(vrefm) v(out) v(out_n) v(dout)
run
meas tran supply find v(vdd) at=0.5n
let half = supply/2
meas tran start1 when v(rpre_n)=$&half rise=1
meas tran start2 when v(rpre_n)=$&half rise=2
let tcycle = start2 - start1

* access time to SAE, stored 1
meas tran wlen1 when v(wlen)=$&half rise=2
meas tran sae1 when v(sae)=$&half rise=2
let sae_ns = (sae1 - wlen1)*1e9
echo "sae_ns = $&sae_ns"
meas tran done1 when v(wl_done)=$&half rise=2
let wl_done_ns = (done1 - wlen1)*1e9
echo "wl_done_ns = $&wl_done_ns"

* margins at SAE
let above = v(blm) - v(vrefm)
meas tran margin1 find above at=$&sae1
meas tran sae0a when v(sae)=$&half rise=1
meas tran sae0b when v(sae)=$&half rise=3
meas tran margin0a find above at=$&sae0a
meas tran margin0b find above at=$&sae0b
let blm_minus_vref_1_mv = margin1*1e3
let vref_minus_blm_0_mv = -max(margin0a, margin0b)*1e3
echo "blm_minus_vref_1_mv = $&blm_minus_vref_1_mv"
echo "vref_minus_blm_0_mv = $&vref_minus_blm_0_mv"

* decision, SAE to the rising latch output
meas tran out1 when v(out)=$&half rise=1
meas tran outn0 when v(out_n)=$&half rise=2
let decision_ns = max(out1 - sae1, outn0 - sae0b)*1e9
echo "decision_ns = $&decision_ns"
meas tran dout1 when v(dout)=$&half rise=1
let sae_to_dout_ns = (dout1 - sae1)*1e9
echo "sae_to_dout_ns = $&sae_to_dout_ns"

* data out at the end of each cycle
let tend1 = start2 - 0.2e-9
let tend2 = tend1 + tcycle
let tend3 = tend2 + tcycle
meas tran dout_a find v(dout) at=$&tend1
meas tran dout_b find v(dout) at=$&tend2
meas tran dout_c find v(dout) at=$&tend3
let dout_0_ok = (dout_a lt half) and (dout_c lt half)
let dout_1_ok = dout_b gt half
echo "dout_0_ok = $&dout_0_ok"
echo "dout_1_ok = $&dout_1_ok"
.endc
.end
