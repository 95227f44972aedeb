read_path: a stored 1 and a stored 0 read through column, mux, ref_load and sense amplifier, SAE from the replica
.param lowv=0 vlow=0.95
.param vs={lowv*vlow + (1-lowv)*vdd}
.param start=30n
.param tstop={start + 5n + 5n*lowv}

* SUPPLIES
* The supply ramps and the run skips the operating point, which fails at ss in
* LOWV. The cells and output latches start from their initial conditions, and
* the access waits 30 ns for the ramp's kick on the reference line to decay
* through its feed (time constant about 4 ns at ss, LOWV).
V1 vdd 0 PWL(0 0 0.3n {lowv*vlow + (1-lowv)*vdd})
* VREF pin as the macro benches drive it
Vref vref_src 0 0.1
Rref vref_src vref 100
Cref vref 0 1p

* CONTROLS
* Precharge and the replica precharge release first, and the enables follow
* 0.3 ns later as they leave the sequencer's gates.
Vpre pre_src 0 PWL(0 {vs} {start} {vs} {start+50p} 0)
Vrpre rpre_src 0 PWL(0 0 {start} 0 {start+50p} {vs})
* The enable reaches the gates through 200 ohm rather than a buffer, so that it
* holds SAE low while the supply ramps.
Vstart start_src 0 PWL(0 {vs} {start+0.3n} {vs} {start+0.35n} 0)
Rstart start_src start_n 200
Vmode mode_src 0 {lowv*vs}
xbpre pre pre_src vdd 0 sg13g2_buf_1
xbrpre rpre_n rpre_src vdd 0 sg13g2_buf_1
xbmode mode mode_src vdd 0 sg13g2_buf_1

* SENSE ENABLE
* the sequencer's own gates: SAE is the NOR of a write, RBL_DONE inverted and
* the access enable, and WLEN falls once SAE rises. SAE reaches the sense
* amplifiers through the macro's control driver and the column's wire.
xrbldone rbl_done_n rbl_done vdd 0 sg13g2_inv_1
xsaegate sae_seq 0 rbl_done_n start_n vdd 0 sg13g2_nor3_1
xwlengate wlen start_n sae_seq vdd 0 sg13g2_nor2_1
xdrive_sae sae_seq sae vdd 0 control_driver
csae_wire sae 0 15.8f
* WL_DONE input of the sequencer
xdoneload done_load wl_done vdd 0 sg13g2_buf_1
* enable inverters of the six other sense amplifiers
xsaeloadp vdd sae vdd vdd sg13_lv_pmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u
xsaeloadn 0 sae 0 0 sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u

* ROW
* Row 0 selected. Its wordline carries the extracted array's heaviest wordline wire split
* around 100 ohm, and the two read cells sit at the far end.
xdecoder 0 0 0 0 wlen wlin0 wlin1 wlin2 wlin3 wlin4 wlin5 wlin6 wlin7 wlin8
+ wlin9 wlin10 wlin11 wlin12 wlin13 wlin14 wlin15 vdd 0 row_decoder
xdriver0 wlin0 wl vdd 0 wl_driver
* gate area of eight access devices
xgatenear 0 wl 0 0 sg13_lv_nmos w=1.6u l=0.39u ad=0.544p as=0.544p pd=8.64u ps=8.64u
cnear wl 0 7.85f
rwire wl wlf 100
cfar wlf 0 7.85f
* gate area of six access devices
xgatefar 0 wlf 0 0 sg13_lv_nmos w=1.2u l=0.39u ad=0.408p as=0.408p pd=6.48u ps=6.48u

* COLUMN A
* a stored 1 on the read row, 0s elsewhere, the worst leakage for a 1
xcella0 bla wlf vdd 0 0 qa0 qba0 sram5t
* The other 15 cells of each column are drawn as their access devices (sram5t's,
* 0.2/0.39) with the source on the stored level, which carry the bitline's junctions
* and leakage.
xidlea1 bla 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidlea2 bla 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidlea3 bla 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidlea4 bla 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidlea5 bla 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidlea6 bla 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidlea7 bla 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidlea8 bla 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidlea9 bla 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidlea10 bla 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidlea11 bla 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidlea12 bla 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidlea13 bla 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidlea14 bla 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidlea15 bla 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
cbla bla 0 9.05f
xprea bla pre 0 precharge
xdrva bla vdd vdd 0 0 vdd vdd 0 write_driver

* COLUMN B
* a stored 0 on the read row, 1s elsewhere, the worst leakage for a 0
xcellb0 blb wlf vdd 0 0 qb0 qbb0 sram5t
xidleb1 blb 0 vdd 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidleb2 blb 0 vdd 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidleb3 blb 0 vdd 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidleb4 blb 0 vdd 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidleb5 blb 0 vdd 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidleb6 blb 0 vdd 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidleb7 blb 0 vdd 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidleb8 blb 0 vdd 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidleb9 blb 0 vdd 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidleb10 blb 0 vdd 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidleb11 blb 0 vdd 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidleb12 blb 0 vdd 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidleb13 blb 0 vdd 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidleb14 blb 0 vdd 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidleb15 blb 0 vdd 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
cblb blb 0 9.05f
xpreb blb pre 0 precharge
xdrvb blb vdd vdd 0 0 vdd vdd 0 write_driver

* READ PATHS
* half 0 selected, the other leg on a grounded neighbour
Vcol col_src 0 0
xbcol col col_src vdd 0 sg13g2_buf_1
xicol col_n col vdd 0 sg13g2_inv_1
xmuxa bla 0 col col_n blma 0 col_mux
xrefa vref col col_n vrefma vdd 0 ref_load
xsensea blma vrefma sae outa outa_n vdd 0 sense_amp
xlatcha outa outa_n douta vdd 0 dout_latch
xloada douta_load douta vdd 0 sg13g2_buf_1
xmuxb blb 0 col col_n blmb 0 col_mux
xrefb vref col col_n vrefmb vdd 0 ref_load
xsenseb blmb vrefmb sae outb outb_n vdd 0 sense_amp
xlatchb outb outb_n doutb vdd 0 dout_latch
xloadb doutb_load doutb vdd 0 sg13g2_buf_1

* REPLICA
xreplica wlen mode rpre_n wl_done rbl_done vdd 0 replica

* STORED DATA
* Each output latch starts on the wrong value, so a read that never decides counts.
.ic v(qba0)=0 v(qb0)=0 v(qa0)={vs} v(qbb0)={vs}
.ic v(xlatcha.state)=0 v(xlatcha.state_n)={vs} v(xlatchb.state)={vs} v(xlatchb.state_n)=0

.options method=gear reltol=1e-4
.save v(vdd) v(wlen) v(sae) v(blma) v(vrefma) v(blmb) v(vrefmb) v(douta) v(doutb)
.tran 10p {tstop} 0 {0.5n} uic

.csparam start={start}
.control
set num_threads=1
run
meas tran supply find v(vdd) at=0.9n
let half = supply/2
meas tran wlenon when v(wlen)=$&half rise=1 td=$&start
meas tran saeon when v(sae)=$&half rise=1 td=$&start
let one_gap = v(blma) - v(vrefma)
let zero_gap = v(vrefmb) - v(blmb)
meas tran one find one_gap at=$&saeon
meas tran zero find zero_gap at=$&saeon
let last = length(v(douta)) - 1
let wrong_decisions = (v(douta)[$&last] lt half) + (v(doutb)[$&last] gt half)
let one_margin_mv = one*1e3
let zero_margin_mv = zero*1e3
let wlen_to_sae_ns = (saeon - wlenon)*1e9
meas tran settle find v(vrefma) at=$&start
let vrefm_start_mv = settle*1e3
echo "wrong_decisions = $&wrong_decisions"
echo "one_margin_mv = $&one_margin_mv"
echo "zero_margin_mv = $&zero_margin_mv"
echo "wlen_to_sae_ns = $&wlen_to_sae_ns"
echo "vrefm_start_mv = $&vrefm_start_mv"
.endc
.end
