decode: sequencer, row decoder and wordline drivers over five cycles
.param lowv=0 vlow=0.95
.param vs={lowv*vlow + (1-lowv)*vdd}
.param tp={10n + 30n*lowv} tr=100p
.options method=gear reltol=1e-4

.include build/sequencer.spice

* The supplies ramp and the run skips the operating point, which fails for the
* sequencer's flops at ss; the reset cycle sets every flop before the first access.
V1 vdd 0 PWL(0 0 1n {lowv*vlow + (1-lowv)*vdd})
V2 vddd 0 PWL(0 0 1n {lowv*vlow + (1-lowv)*vdd})

* INPUTS
* CLK rises at (k + 0.5) tp. Inputs change a quarter period before each edge:
* reset, read row 0, write 0xA5 to row 15 half 1, read row 5, idle with the
* address of row 10 half 1 presented, then read row 10.
Vclk clk_src 0 PULSE(0 {vs} {0.5*tp} {tr} {tr} {0.5*tp-tr} {tp})
Vrst rst_src 0 PWL(0 0 {1.25*tp} 0 {1.25*tp+tr} {vs})
Ven en_src 0 PWL(0 0 {1.25*tp} 0 {1.25*tp+tr} {vs} {4.25*tp} {vs} {4.25*tp+tr} 0
+ {5.25*tp} 0 {5.25*tp+tr} {vs} {6.25*tp} {vs} {6.25*tp+tr} 0)
Vwe we_src 0 PWL(0 0 {2.25*tp} 0 {2.25*tp+tr} {vs} {3.25*tp} {vs} {3.25*tp+tr} 0)
Va0 a0_src 0 PWL(0 0 {2.25*tp} 0 {2.25*tp+tr} {vs} {3.25*tp} {vs} {3.25*tp+tr} 0
+ {4.25*tp} 0 {4.25*tp+tr} {vs})
Va1 a1_src 0 PWL(0 0 {2.25*tp} 0 {2.25*tp+tr} {vs} {4.25*tp} {vs} {4.25*tp+tr} 0)
Va2 a2_src 0 PWL(0 0 {2.25*tp} 0 {2.25*tp+tr} {vs} {3.25*tp} {vs} {3.25*tp+tr} 0
+ {4.25*tp} 0 {4.25*tp+tr} {vs})
Va3 a3_src 0 PWL(0 0 {2.25*tp} 0 {2.25*tp+tr} {vs} {4.25*tp} {vs} {4.25*tp+tr} 0)
Va4 a4_src 0 PWL(0 0 {2.25*tp} 0 {2.25*tp+tr} {vs} {3.25*tp} {vs} {3.25*tp+tr} 0
+ {4.25*tp} 0 {4.25*tp+tr} {vs})
Vhi hi_src 0 PWL(0 0 1n {vs})
Vmode mode_src 0 PWL(0 0 1n {lowv*vs})

xbclk clk clk_src vddd 0 sg13g2_buf_1
xbrst rst_n rst_src vddd 0 sg13g2_buf_1
xben en en_src vddd 0 sg13g2_buf_1
xbwe we we_src vddd 0 sg13g2_buf_1
xbsleep sleep 0 vddd 0 sg13g2_buf_1
xba0 a0 a0_src vddd 0 sg13g2_buf_1
xba1 a1 a1_src vddd 0 sg13g2_buf_1
xba2 a2 a2_src vddd 0 sg13g2_buf_1
xba3 a3 a3_src vddd 0 sg13g2_buf_1
xba4 a4 a4_src vddd 0 sg13g2_buf_1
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
+ pre11 pre12 pre13 pre14 pre15 wen_n0 wen_n1 d_n0 d_n1 d_n2 d_n3 d_n4 d_n5 d_n6 d_n7
+ assist0 assist1 col col_n rpre_n sae mode_q sleep_n vddd 0 sequencer

* Column loads: precharge gate, two write drivers a bit, eight a half, four
* headers a half, eight muxes with the reference load, eight sense amplifiers.
Cpre0 pre0 0 4f
Cpre1 pre1 0 4f
Cpre2 pre2 0 4f
Cpre3 pre3 0 4f
Cpre4 pre4 0 4f
Cpre5 pre5 0 4f
Cpre6 pre6 0 4f
Cpre7 pre7 0 4f
Cpre8 pre8 0 4f
Cpre9 pre9 0 4f
Cpre10 pre10 0 4f
Cpre11 pre11 0 4f
Cpre12 pre12 0 4f
Cpre13 pre13 0 4f
Cpre14 pre14 0 4f
Cpre15 pre15 0 4f
Cdn0 d_n0 0 6f
Cdn1 d_n1 0 6f
Cdn2 d_n2 0 6f
Cdn3 d_n3 0 6f
Cdn4 d_n4 0 6f
Cdn5 d_n5 0 6f
Cdn6 d_n6 0 6f
Cdn7 d_n7 0 6f
Cwen0 wen_n0 0 12f
Cwen1 wen_n1 0 12f
Cas0 assist0 0 20f
Cas1 assist1 0 20f
Ccol col 0 10f
Ccoln col_n 0 10f
Csae sae 0 15f
Cmodeq mode_q 0 3f

* DECODER AND DRIVERS
xdec row0 row1 row2 row3 wlen wlin0 wlin1 wlin2 wlin3 wlin4 wlin5 wlin6 wlin7 wlin8
+ wlin9 wlin10 wlin11 wlin12 wlin13 wlin14 wlin15 vdd 0 row_decoder

* Wordline: 16 access gates and about 40 um of wire, split across the wire resistance.
xwl0 wlin0 wl0 vdd 0 wl_driver
Cwl0 wl0 0 15f
Rwl0 wl0 wlf0 100
Cwlf0 wlf0 0 15f
xwl1 wlin1 wl1 vdd 0 wl_driver
Cwl1 wl1 0 15f
Rwl1 wl1 wlf1 100
Cwlf1 wlf1 0 15f
xwl2 wlin2 wl2 vdd 0 wl_driver
Cwl2 wl2 0 15f
Rwl2 wl2 wlf2 100
Cwlf2 wlf2 0 15f
xwl3 wlin3 wl3 vdd 0 wl_driver
Cwl3 wl3 0 15f
Rwl3 wl3 wlf3 100
Cwlf3 wlf3 0 15f
xwl4 wlin4 wl4 vdd 0 wl_driver
Cwl4 wl4 0 15f
Rwl4 wl4 wlf4 100
Cwlf4 wlf4 0 15f
xwl5 wlin5 wl5 vdd 0 wl_driver
Cwl5 wl5 0 15f
Rwl5 wl5 wlf5 100
Cwlf5 wlf5 0 15f
xwl6 wlin6 wl6 vdd 0 wl_driver
Cwl6 wl6 0 15f
Rwl6 wl6 wlf6 100
Cwlf6 wlf6 0 15f
xwl7 wlin7 wl7 vdd 0 wl_driver
Cwl7 wl7 0 15f
Rwl7 wl7 wlf7 100
Cwlf7 wlf7 0 15f
xwl8 wlin8 wl8 vdd 0 wl_driver
Cwl8 wl8 0 15f
Rwl8 wl8 wlf8 100
Cwlf8 wlf8 0 15f
xwl9 wlin9 wl9 vdd 0 wl_driver
Cwl9 wl9 0 15f
Rwl9 wl9 wlf9 100
Cwlf9 wlf9 0 15f
xwl10 wlin10 wl10 vdd 0 wl_driver
Cwl10 wl10 0 15f
Rwl10 wl10 wlf10 100
Cwlf10 wlf10 0 15f
xwl11 wlin11 wl11 vdd 0 wl_driver
Cwl11 wl11 0 15f
Rwl11 wl11 wlf11 100
Cwlf11 wlf11 0 15f
xwl12 wlin12 wl12 vdd 0 wl_driver
Cwl12 wl12 0 15f
Rwl12 wl12 wlf12 100
Cwlf12 wlf12 0 15f
xwl13 wlin13 wl13 vdd 0 wl_driver
Cwl13 wl13 0 15f
Rwl13 wl13 wlf13 100
Cwlf13 wlf13 0 15f
xwl14 wlin14 wl14 vdd 0 wl_driver
Cwl14 wl14 0 15f
Rwl14 wl14 wlf14 100
Cwlf14 wlf14 0 15f
xwl15 wlin15 wl15 vdd 0 wl_driver
Cwl15 wl15 0 15f
Rwl15 wl15 wlf15 100
Cwlf15 wlf15 0 15f

* REPLICA STAND-IN
* Kit cells stand in for the replica block here. The dummy row is a buffer and
* NAND2 in place of the WLEN delay and row gate, one wl_driver and one wordline
* load, and two inverters on its far end give WL_DONE. RBL_DONE is WLEN through
* a delay chain, held in a flop until RPRE_N precharges, as the replica bitline
* stays discharged until then.
xdbuf wlen_b wlen vdd 0 sg13g2_buf_1
xdnand dwlin wlen_b vdd vdd 0 sg13g2_nand2_1
xdwl dwlin dwl vdd 0 wl_driver
Cdwl dwl 0 15f
Rdwl dwl dwlf 100
Cdwlf dwlf 0 15f
xdinv1 dwlf_n dwlf vdd 0 sg13g2_inv_1
xdinv2 wl_done dwlf_n vdd 0 sg13g2_inv_1
xrdly1 rdly1 wlen vdd 0 sg13g2_dlygate4sd3_1
xrdly2 rdly2 rdly1 vdd 0 sg13g2_dlygate4sd3_1
xrdly3 rdly3 rdly2 vdd 0 sg13g2_dlygate4sd3_1
xrflop rbl_done rdly3 vdd rpre_n vdd 0 sg13g2_dfrbpq_1

.save v(vdd) v(clk) v(wlen) v(sae) v(wl_done) v(assist1)
.save v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
.save v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
.save v(pre0) v(pre1) v(pre2) v(pre3) v(pre4) v(pre5) v(pre6) v(pre7)
.save v(pre8) v(pre9) v(pre10) v(pre11) v(pre12) v(pre13) v(pre14) v(pre15)
.tran 10p {6.5*tp} uic

.control
run
let supply = vecmax(v(vdd))
let half = 0.5*supply
let tenth = 0.1*supply

* EDGES
* CLK rise 1 is the reset edge, rises 2 to 6 the five cycles. Every figure
* leaves out the supply ramp before the reset edge.
meas tran edge0 when v(clk)=$&half rise=1
meas tran edge1 when v(clk)=$&half rise=2
meas tran edge2 when v(clk)=$&half rise=3
meas tran edge3 when v(clk)=$&half rise=4
meas tran edge4 when v(clk)=$&half rise=5
meas tran edge5 when v(clk)=$&half rise=6

* CLK TO WORDLINE
meas tran clkwl1 trig v(clk) val=$&half rise=2 targ v(wl0) val=$&half rise=1 td=$&edge1
meas tran clkwl2 trig v(clk) val=$&half rise=3 targ v(wl15) val=$&half rise=1 td=$&edge2
meas tran clkwl3 trig v(clk) val=$&half rise=4 targ v(wl5) val=$&half rise=1 td=$&edge3
meas tran clkwl5 trig v(clk) val=$&half rise=6 targ v(wl10) val=$&half rise=1 td=$&edge5
meas tran clkwlen trig v(clk) val=$&half rise=2 targ v(wlen) val=$&half rise=1 td=$&edge1
let clk_to_wlen = 1e9*clkwlen
let delays = vector(4)
let delays[0] = clkwl1
let delays[1] = clkwl2
let delays[2] = clkwl3
let delays[3] = clkwl5
let clk_to_wl = 1e9*vecmax(delays)

* PULSE WIDTHS
meas tran width1 trig v(wl0) val=$&half rise=1 td=$&edge1 targ v(wl0) val=$&half fall=1 td=$&edge1
meas tran width2 trig v(wl15) val=$&half rise=1 td=$&edge2 targ v(wl15) val=$&half fall=1 td=$&edge2
meas tran width3 trig v(wl5) val=$&half rise=1 td=$&edge3 targ v(wl5) val=$&half fall=1 td=$&edge3
meas tran width5 trig v(wl10) val=$&half rise=1 td=$&edge5 targ v(wl10) val=$&half fall=1 td=$&edge5

* UNSELECTED WORDLINES
let after = time ge edge0
let in1 = (time ge edge1) * (time lt edge2)
let in2 = (time ge edge2) * (time lt edge3)
let in3 = (time ge edge3) * (time lt edge4)
let in5 = time ge edge5
let glitch = 0
foreach row 1 2 3 4 6 7 8 9 11 12 13 14
  let peak = vecmax(v(wl$row) * after)
  if peak gt glitch
    let glitch = peak
  end
end
let peak = vecmax(v(wl0) * (after - in1))
if peak gt glitch
  let glitch = peak
end
let peak = vecmax(v(wl15) * (after - in2))
if peak gt glitch
  let glitch = peak
end
let peak = vecmax(v(wl5) * (after - in3))
if peak gt glitch
  let glitch = peak
end
let peak = vecmax(v(wl10) * (after - in5))
if peak gt glitch
  let glitch = peak
end

* PRECHARGE BEFORE WORDLINE
* Reads release every column. The write of 0xA5 to half 1 keeps the precharge
* of its write-0 columns 3, 7, 10 and 14.
meas tran wlon1 when v(wl0)=$&tenth rise=1 td=$&edge1
meas tran wlon2 when v(wl15)=$&tenth rise=1 td=$&edge2
meas tran wlon3 when v(wl5)=$&tenth rise=1 td=$&edge3
meas tran wlon5 when v(wl10)=$&tenth rise=1 td=$&edge5
let margin = 1
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran preoff when v(pre$column)=$&tenth fall=1 td=$&edge1
  let gap = wlon1 - preoff
  if gap lt margin
    let margin = gap
  end
  meas tran preoff when v(pre$column)=$&tenth fall=1 td=$&edge3
  let gap = wlon3 - preoff
  if gap lt margin
    let margin = gap
  end
  meas tran preoff when v(pre$column)=$&tenth fall=1 td=$&edge5
  let gap = wlon5 - preoff
  if gap lt margin
    let margin = gap
  end
end
foreach column 0 1 2 4 5 6 8 9 11 12 13 15
  meas tran preoff when v(pre$column)=$&tenth fall=1 td=$&edge2
  let gap = wlon2 - preoff
  if gap lt margin
    let margin = gap
  end
end

* WRITE RELEASE AFTER WORDLINE
meas tran wloff2 when v(wl15)=$&tenth fall=1 td=$&edge2
meas tran assistoff when v(assist1)=$&half fall=1 td=$&edge2
let release = assistoff - wloff2

let widths = vector(3)
let widths[0] = width1
let widths[1] = width3
let widths[2] = width5
let width_read = 1e9*vecmin(widths)
let width_write = 1e9*width2
let glitch_mv = 1e3*glitch
let pre_to_wl = 1e9*margin
let release_ns = 1e9*release
echo "clk_to_wl_ns = $&clk_to_wl"
echo "clk_to_wlen_ns = $&clk_to_wlen"
echo "wl_width_read_ns = $&width_read"
echo "wl_width_write_ns = $&width_write"
echo "glitch_mv = $&glitch_mv"
echo "pre_to_wl_ns = $&pre_to_wl"
echo "release_after_wl_ns = $&release_ns"
.endc
.end
