decode: sequencer, row decoder, wordline drivers and replica through a write and a read
.param lowv=0 vlow=0.95
.param vs={lowv*vlow + (1-lowv)*vdd}
.param tp={10n + 30n*lowv} tr=100p

.include build/sequencer.spice

* The run starts from an operating point with the macro decks' 1 Tohm shunt on every
* node. The reset cycle sets every flop before the first access.
V1 vdd 0 {lowv*vlow + (1-lowv)*vdd}
V2 vddd 0 {lowv*vlow + (1-lowv)*vdd}

* INPUTS
* CLK rises at (k + 0.5) tp. RST_N and EN rise as CLK falls after the reset edge, and the
* address changes a quarter period before the read, clear of the write's release.
* Edge 0 resets, edge 1 writes 0xA5 to row 15 half 1, edge 2 reads row 0 half 0,
* so every address bit changes between the two accesses.
Vclk clk_src 0 PULSE(0 {vs} {0.5*tp} {tr} {tr} {0.5*tp-tr} {tp})
Vrst rst_src 0 PWL(0 0 {tp} 0 {tp+tr} {vs})
Ven en_src 0 PWL(0 0 {tp} 0 {tp+tr} {vs})
Vaddr addr_src 0 PWL(0 0 {tp} 0 {tp+tr} {vs} {2.25*tp} {vs} {2.25*tp+tr} 0)
Vhi hi_src 0 {vs}
Vmode mode_src 0 {lowv*vs}

xbclk clk clk_src vddd 0 sg13g2_buf_1
xbrst rst_n rst_src vddd 0 sg13g2_buf_1
xben en en_src vddd 0 sg13g2_buf_1
xbwe we addr_src vddd 0 sg13g2_buf_1
xbsleep sleep 0 vddd 0 sg13g2_buf_1
xba0 a0 addr_src vddd 0 sg13g2_buf_1
xba1 a1 addr_src vddd 0 sg13g2_buf_1
xba2 a2 addr_src vddd 0 sg13g2_buf_1
xba3 a3 addr_src vddd 0 sg13g2_buf_1
xba4 a4 addr_src vddd 0 sg13g2_buf_1
xbmode mode mode_src vddd 0 sg13g2_buf_1
* DIN holds 0xA5
xbd0 d0 hi_src vddd 0 sg13g2_buf_1
xbd1 d1 0 vddd 0 sg13g2_buf_1
xbd2 d2 hi_src vddd 0 sg13g2_buf_1
xbd3 d3 0 vddd 0 sg13g2_buf_1
xbd4 d4 0 vddd 0 sg13g2_buf_1
xbd5 d5 hi_src vddd 0 sg13g2_buf_1
xbd6 d6 0 vddd 0 sg13g2_buf_1
xbd7 d7 hi_src vddd 0 sg13g2_buf_1

* SEQUENCER
xseq clk rst_n en we sleep a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 mode wl_done rbl_done
+ row0 row1 row2 row3 wlen pre0 pre1 pre2 pre3 pre4 pre5 pre6 pre7 pre8 pre9 pre10
+ pre11 pre12 pre13 pre14 pre15 wen_n0_seq wen_n1_seq d_n0_seq d_n1_seq d_n2_seq d_n3_seq
+ d_n4_seq d_n5_seq d_n6_seq d_n7_seq assist0_seq assist1_seq col_seq col_n_seq rpre_n sae_seq
+ mode_q sleep_n_seq vddd 0 sequencer

* CONTROL DRIVERS
* The heavy control lines reach their columns through a control_driver each, as in the macro.
xdrive_wen_n0 wen_n0_seq wen_n0 vdd 0 control_driver
xdrive_wen_n1 wen_n1_seq wen_n1 vdd 0 control_driver
xdrive_d_n0 d_n0_seq d_n0 vdd 0 control_driver
xdrive_d_n1 d_n1_seq d_n1 vdd 0 control_driver
xdrive_d_n2 d_n2_seq d_n2 vdd 0 control_driver
xdrive_d_n3 d_n3_seq d_n3 vdd 0 control_driver
xdrive_d_n4 d_n4_seq d_n4 vdd 0 control_driver
xdrive_d_n5 d_n5_seq d_n5 vdd 0 control_driver
xdrive_d_n6 d_n6_seq d_n6 vdd 0 control_driver
xdrive_d_n7 d_n7_seq d_n7 vdd 0 control_driver
xdrive_assist0 assist0_seq assist0 vdd 0 control_driver
xdrive_assist1 assist1_seq assist1 vdd 0 control_driver
xdrive_col col_seq col vdd 0 control_driver
xdrive_col_n col_n_seq col_n vdd 0 control_driver
xdrive_sae sae_seq sae vdd 0 control_driver
xdrive_sleep_n sleep_n_seq sleep_n vdd 0 control_driver

* COLUMN CONTROL LOADS
* Gate charge of each line's blocks at tt, 1.2 V, and a wire across the array (65.8 um at
* the extracted array's 0.24 fF/um): a precharge gate on PRE, eight write drivers writing 1
* on WEN_N, two drivers on D_N, four headers on ASSIST, eight muxes and eight reference loads
* on COL and COL_N, eight sense amplifiers on SAE, and the footer on SLEEP_N. The row lines
* reach their blocks in this deck through 10 um of wire.
Cpre0 pre0 0 17f
Cpre1 pre1 0 17f
Cpre2 pre2 0 17f
Cpre3 pre3 0 17f
Cpre4 pre4 0 17f
Cpre5 pre5 0 17f
Cpre6 pre6 0 17f
Cpre7 pre7 0 17f
Cpre8 pre8 0 17f
Cpre9 pre9 0 17f
Cpre10 pre10 0 17f
Cpre11 pre11 0 17f
Cpre12 pre12 0 17f
Cpre13 pre13 0 17f
Cpre14 pre14 0 17f
Cpre15 pre15 0 17f
Cwen_n0 wen_n0 0 71f
Cwen_n1 wen_n1 0 71f
Cd_n0 d_n0 0 29f
Cd_n1 d_n1 0 29f
Cd_n2 d_n2 0 29f
Cd_n3 d_n3 0 29f
Cd_n4 d_n4 0 29f
Cd_n5 d_n5 0 29f
Cd_n6 d_n6 0 29f
Cd_n7 d_n7 0 29f
Cassist0 assist0 0 71f
Cassist1 assist1 0 71f
Ccol col 0 54f
Ccol_n col_n 0 54f
Csae sae 0 64f
Csleep_n sleep_n 0 141f
Crow0 row0 0 2.4f
Crow1 row1 0 2.4f
Crow2 row2 0 2.4f
Crow3 row3 0 2.4f
Cwlen wlen 0 2.4f
Crpre rpre_n 0 2.4f
Cmodeq mode_q 0 2.4f

* ROWS
xdec row0 row1 row2 row3 wlen wlin0 wlin1 wlin2 wlin3 wlin4 wlin5 wlin6 wlin7 wlin8
+ wlin9 wlin10 wlin11 wlin12 wlin13 wlin14 wlin15 vdd 0 row_decoder

* Each wordline carries the extracted array's heaviest wordline wire (15.7 fF) split around 100 ohm, as
* the replica's dummy row does, and the gate area of eight access devices per half.
xwl0 wlin0 wl0 vdd 0 wl_driver
xgnear0 0 wl0 0 0 sg13_lv_nmos w=1.6u l=0.39u ad=0.544p as=0.544p pd=8.64u ps=8.64u
cnear0 wl0 0 7.85f
rwire0 wl0 wlf0 100
cfar0 wlf0 0 7.85f
xgfar0 0 wlf0 0 0 sg13_lv_nmos w=1.6u l=0.39u ad=0.544p as=0.544p pd=8.64u ps=8.64u
xwl1 wlin1 wl1 vdd 0 wl_driver
xgnear1 0 wl1 0 0 sg13_lv_nmos w=1.6u l=0.39u ad=0.544p as=0.544p pd=8.64u ps=8.64u
cnear1 wl1 0 7.85f
rwire1 wl1 wlf1 100
cfar1 wlf1 0 7.85f
xgfar1 0 wlf1 0 0 sg13_lv_nmos w=1.6u l=0.39u ad=0.544p as=0.544p pd=8.64u ps=8.64u
xwl2 wlin2 wl2 vdd 0 wl_driver
xgnear2 0 wl2 0 0 sg13_lv_nmos w=1.6u l=0.39u ad=0.544p as=0.544p pd=8.64u ps=8.64u
cnear2 wl2 0 7.85f
rwire2 wl2 wlf2 100
cfar2 wlf2 0 7.85f
xgfar2 0 wlf2 0 0 sg13_lv_nmos w=1.6u l=0.39u ad=0.544p as=0.544p pd=8.64u ps=8.64u
xwl3 wlin3 wl3 vdd 0 wl_driver
xgnear3 0 wl3 0 0 sg13_lv_nmos w=1.6u l=0.39u ad=0.544p as=0.544p pd=8.64u ps=8.64u
cnear3 wl3 0 7.85f
rwire3 wl3 wlf3 100
cfar3 wlf3 0 7.85f
xgfar3 0 wlf3 0 0 sg13_lv_nmos w=1.6u l=0.39u ad=0.544p as=0.544p pd=8.64u ps=8.64u
xwl4 wlin4 wl4 vdd 0 wl_driver
xgnear4 0 wl4 0 0 sg13_lv_nmos w=1.6u l=0.39u ad=0.544p as=0.544p pd=8.64u ps=8.64u
cnear4 wl4 0 7.85f
rwire4 wl4 wlf4 100
cfar4 wlf4 0 7.85f
xgfar4 0 wlf4 0 0 sg13_lv_nmos w=1.6u l=0.39u ad=0.544p as=0.544p pd=8.64u ps=8.64u
xwl5 wlin5 wl5 vdd 0 wl_driver
xgnear5 0 wl5 0 0 sg13_lv_nmos w=1.6u l=0.39u ad=0.544p as=0.544p pd=8.64u ps=8.64u
cnear5 wl5 0 7.85f
rwire5 wl5 wlf5 100
cfar5 wlf5 0 7.85f
xgfar5 0 wlf5 0 0 sg13_lv_nmos w=1.6u l=0.39u ad=0.544p as=0.544p pd=8.64u ps=8.64u
xwl6 wlin6 wl6 vdd 0 wl_driver
xgnear6 0 wl6 0 0 sg13_lv_nmos w=1.6u l=0.39u ad=0.544p as=0.544p pd=8.64u ps=8.64u
cnear6 wl6 0 7.85f
rwire6 wl6 wlf6 100
cfar6 wlf6 0 7.85f
xgfar6 0 wlf6 0 0 sg13_lv_nmos w=1.6u l=0.39u ad=0.544p as=0.544p pd=8.64u ps=8.64u
xwl7 wlin7 wl7 vdd 0 wl_driver
xgnear7 0 wl7 0 0 sg13_lv_nmos w=1.6u l=0.39u ad=0.544p as=0.544p pd=8.64u ps=8.64u
cnear7 wl7 0 7.85f
rwire7 wl7 wlf7 100
cfar7 wlf7 0 7.85f
xgfar7 0 wlf7 0 0 sg13_lv_nmos w=1.6u l=0.39u ad=0.544p as=0.544p pd=8.64u ps=8.64u
xwl8 wlin8 wl8 vdd 0 wl_driver
xgnear8 0 wl8 0 0 sg13_lv_nmos w=1.6u l=0.39u ad=0.544p as=0.544p pd=8.64u ps=8.64u
cnear8 wl8 0 7.85f
rwire8 wl8 wlf8 100
cfar8 wlf8 0 7.85f
xgfar8 0 wlf8 0 0 sg13_lv_nmos w=1.6u l=0.39u ad=0.544p as=0.544p pd=8.64u ps=8.64u
xwl9 wlin9 wl9 vdd 0 wl_driver
xgnear9 0 wl9 0 0 sg13_lv_nmos w=1.6u l=0.39u ad=0.544p as=0.544p pd=8.64u ps=8.64u
cnear9 wl9 0 7.85f
rwire9 wl9 wlf9 100
cfar9 wlf9 0 7.85f
xgfar9 0 wlf9 0 0 sg13_lv_nmos w=1.6u l=0.39u ad=0.544p as=0.544p pd=8.64u ps=8.64u
xwl10 wlin10 wl10 vdd 0 wl_driver
xgnear10 0 wl10 0 0 sg13_lv_nmos w=1.6u l=0.39u ad=0.544p as=0.544p pd=8.64u ps=8.64u
cnear10 wl10 0 7.85f
rwire10 wl10 wlf10 100
cfar10 wlf10 0 7.85f
xgfar10 0 wlf10 0 0 sg13_lv_nmos w=1.6u l=0.39u ad=0.544p as=0.544p pd=8.64u ps=8.64u
xwl11 wlin11 wl11 vdd 0 wl_driver
xgnear11 0 wl11 0 0 sg13_lv_nmos w=1.6u l=0.39u ad=0.544p as=0.544p pd=8.64u ps=8.64u
cnear11 wl11 0 7.85f
rwire11 wl11 wlf11 100
cfar11 wlf11 0 7.85f
xgfar11 0 wlf11 0 0 sg13_lv_nmos w=1.6u l=0.39u ad=0.544p as=0.544p pd=8.64u ps=8.64u
xwl12 wlin12 wl12 vdd 0 wl_driver
xgnear12 0 wl12 0 0 sg13_lv_nmos w=1.6u l=0.39u ad=0.544p as=0.544p pd=8.64u ps=8.64u
cnear12 wl12 0 7.85f
rwire12 wl12 wlf12 100
cfar12 wlf12 0 7.85f
xgfar12 0 wlf12 0 0 sg13_lv_nmos w=1.6u l=0.39u ad=0.544p as=0.544p pd=8.64u ps=8.64u
xwl13 wlin13 wl13 vdd 0 wl_driver
xgnear13 0 wl13 0 0 sg13_lv_nmos w=1.6u l=0.39u ad=0.544p as=0.544p pd=8.64u ps=8.64u
cnear13 wl13 0 7.85f
rwire13 wl13 wlf13 100
cfar13 wlf13 0 7.85f
xgfar13 0 wlf13 0 0 sg13_lv_nmos w=1.6u l=0.39u ad=0.544p as=0.544p pd=8.64u ps=8.64u
xwl14 wlin14 wl14 vdd 0 wl_driver
xgnear14 0 wl14 0 0 sg13_lv_nmos w=1.6u l=0.39u ad=0.544p as=0.544p pd=8.64u ps=8.64u
cnear14 wl14 0 7.85f
rwire14 wl14 wlf14 100
cfar14 wlf14 0 7.85f
xgfar14 0 wlf14 0 0 sg13_lv_nmos w=1.6u l=0.39u ad=0.544p as=0.544p pd=8.64u ps=8.64u
xwl15 wlin15 wl15 vdd 0 wl_driver
xgnear15 0 wl15 0 0 sg13_lv_nmos w=1.6u l=0.39u ad=0.544p as=0.544p pd=8.64u ps=8.64u
cnear15 wl15 0 7.85f
rwire15 wl15 wlf15 100
cfar15 wlf15 0 7.85f
xgfar15 0 wlf15 0 0 sg13_lv_nmos w=1.6u l=0.39u ad=0.544p as=0.544p pd=8.64u ps=8.64u

* REPLICA
xreplica wlen mode_q rpre_n wl_done rbl_done vdd 0 replica

.options method=gear reltol=1e-4 rshunt=1e12 klu
.save v(vdd) v(clk) v(wl_done) v(sae) v(assist1) v(wen_n1) v(d_n0) v(d_n2) v(d_n5) v(d_n7)
.save v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
.save v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) v(wlf15)
.save v(pre0) v(pre1) v(pre2) v(pre3) v(pre4) v(pre5) v(pre6) v(pre7)
.save v(pre8) v(pre9) v(pre10) v(pre11) v(pre12) v(pre13) v(pre14) v(pre15)
* The run ends before CLK falls in the read, once SAE has fired.
.tran 20p {2.95*tp} 0 {tp/10}

.control
set num_threads=1
run
let supply = vecmax(v(vdd))
let half = 0.5*supply
let tenth = 0.1*supply
let ninety = 0.9*supply

* EDGES
meas tran edge0 when v(clk)=$&half rise=1
meas tran edge1 when v(clk)=$&half rise=2
meas tran edge2 when v(clk)=$&half rise=3
meas tran fall1 when v(clk)=$&half fall=2

* CLK TO WORDLINE
meas tran clkwl1 trig v(clk) val=$&half rise=2 targ v(wl15) val=$&half rise=1 td=$&edge1
meas tran clkwl2 trig v(clk) val=$&half rise=3 targ v(wl0) val=$&half rise=1 td=$&edge2
let clk_to_wl = max(clkwl1, clkwl2)

* PRECHARGE BEFORE WORDLINE
* A precharge counts as off once PRE is below a tenth of VDD. The write keeps the
* precharge of its write-0 columns 3, 7, 10 and 14.
meas tran wlon1 when v(wl15)=$&tenth rise=1 td=$&edge1
meas tran wlon2 when v(wl0)=$&tenth rise=1 td=$&edge2
let lead = 1
foreach column 0 1 2 4 5 6 8 9 11 12 13 15
  meas tran preoff when v(pre$column)=$&tenth fall=1 td=$&edge1
  let gap = wlon1 - preoff
  if gap lt lead
    let lead = gap
  end
end
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran preoff when v(pre$column)=$&tenth fall=1 td=$&edge2
  let gap = wlon2 - preoff
  if gap lt lead
    let lead = gap
  end
end

* WRITE RELEASE
* Each release edge counts from its first tenth of VDD, and the written wordline
* from its far end falling below a tenth.
meas tran wloff when v(wlf15)=$&tenth fall=1 td=$&fall1
meas tran doneoff when v(wl_done)=$&half fall=1 td=$&fall1
meas tran release when v(assist1)=$&ninety fall=1 td=$&fall1
meas tran off when v(wen_n1)=$&tenth rise=1 td=$&fall1
let release = min(release, off)
foreach bit 0 2 5 7
  meas tran off when v(d_n$bit)=$&tenth rise=1 td=$&fall1
  let release = min(release, off)
end
foreach column 0 1 2 4 5 6 8 9 11 12 13 15
  meas tran off when v(pre$column)=$&tenth rise=1 td=$&fall1
  let release = min(release, off)
end

* UNSELECTED WORDLINES
let after = time ge edge0
let mine1 = (time ge edge1) * (time lt edge2)
let mine2 = time ge edge2
let glitch = 0
foreach row 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let glitch = max(glitch, vecmax(v(wl$row) * after))
end
let glitch = max(glitch, vecmax(v(wl15) * (after - mine1)))
let glitch = max(glitch, vecmax(v(wl0) * (after - mine2)))

* ASSIST AHEAD OF THE WRITTEN WORDLINE
meas tran assiston when v(assist1)=$&half rise=1 td=$&edge1
meas tran wlhalf when v(wl15)=$&half rise=1 td=$&edge1

* SENSE ENABLE IN THE READ
meas tran saeon when v(sae)=$&half rise=1 td=$&edge2

let precharge_lead_ns = 1e9*lead
let release_margin_ns = 1e9*(release - wloff)
let wl_done_lag_ns = 1e9*(doneoff - wloff)
let clk_to_wl_ns = 1e9*clk_to_wl
let clk_to_sae_ns = 1e9*(saeon - edge2)
let glitch_mv = 1e3*glitch
let assist_lead_ns = 1e9*(wlhalf - assiston)
echo "precharge_lead_ns = $&precharge_lead_ns"
echo "release_margin_ns = $&release_margin_ns"
echo "wl_done_lag_ns = $&wl_done_lag_ns"
echo "clk_to_wl_ns = $&clk_to_wl_ns"
echo "clk_to_sae_ns = $&clk_to_sae_ns"
echo "glitch_mv = $&glitch_mv"
echo "assist_lead_ns = $&assist_lead_ns"
.endc
.end
