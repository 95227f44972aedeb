write: one cell and its VCELL neighbour written the opposite way in the same cycle, both ways round
.param lowv=0 vlow=0.95 trim=4
.param vsup={lowv*vlow + (1-lowv)*vdd}
.param phase={lowv*20n + (1-lowv)*5n}
.param release={lowv*2.5n + (1-lowv)*1n}
.param edge=100p
.param first=1n
.param second={first + phase + release + 2n}
.param tstop={second + phase + release + 2n}

* SUPPLIES
vdd vdd 0 {lowv*vlow + (1-lowv)*vdd}
vassist vassist_src 0 0.55
rassist vassist_src vassist 20

* CONTROLS
* Each source stands for a register of the sequencer and switches at CLK rising, and each
* control then passes the kit cells that drive it in the synthesised netlist: ASSIST an
* xor2_1, WEN_N an inv_1 on ASSIST, D_N an xnor2_1, and WLEN an xnor2_1, nand3b_1 and
* a21oi_1 after the access register, with CLK on the nand3b_1 ending the wordline.
* ASSIST, WEN_N and D_N then reach their columns through a control_driver each. The
* window closes 1 ns (FAST) or 2.5 ns (LOWV) after CLK falls, once the wordline is down.
* Cycle 1: cell A writes 1 and its neighbour B writes 0. Cycle 2: the reverse.
vclk clk_src 0 PWL(0 0 {first} 0 {first+edge} {vsup} {first+phase} {vsup} {first+phase+edge} 0
+ {second} 0 {second+edge} {vsup} {second+phase} {vsup} {second+phase+edge} 0)
rclk clk_src clk_in 200
xbuf_clk clk clk_in vdd 0 sg13g2_buf_1
vwindow window_src 0 PWL(0 0 {first} 0 {first+edge} {vsup}
+ {first+phase+release} {vsup} {first+phase+release+edge} 0
+ {second} 0 {second+edge} {vsup}
+ {second+phase+release} {vsup} {second+phase+release+edge} 0)
rwindow window_src window_in 200
xbuf_window window window_in vdd 0 sg13g2_buf_1
xidle idle window 0 vdd 0 sg13g2_xnor2_1
xgate gate idle vdd clk vdd 0 sg13g2_nand3b_1
xwlen wlen 0 vdd gate vdd 0 sg13g2_a21oi_1
xassist_cell assist_seq window 0 vdd 0 sg13g2_xor2_1
xwen_cell wen_seq assist_seq vdd 0 sg13g2_inv_1
xdrive_assist assist_seq assist vdd 0 control_driver
xdrive_wen wen_seq wen_n vdd 0 control_driver
* a column writing 1 drops its precharge and drives; a column writing 0 keeps its precharge
vpre_a pre_a_src 0 PWL(0 {vsup} {first} {vsup} {first+edge} 0
+ {first+phase+release} 0 {first+phase+release+edge} {vsup})
rpre_a pre_a_src pre_a_in 200
xbuf_pre_a pre_a pre_a_in vdd 0 sg13g2_buf_1
vdata_a data_a_src 0 PWL(0 0 {first} 0 {first+edge} {vsup}
+ {first+phase+release} {vsup} {first+phase+release+edge} 0)
rdata_a data_a_src data_a_in 200
xbuf_data_a data_a data_a_in vdd 0 sg13g2_buf_1
xdata_a_cell data_a_seq data_a 0 vdd 0 sg13g2_xnor2_1
xdrive_data_a data_a_seq d_n_a vdd 0 control_driver
vpre_b pre_b_src 0 PWL(0 {vsup} {second} {vsup} {second+edge} 0
+ {second+phase+release} 0 {second+phase+release+edge} {vsup})
rpre_b pre_b_src pre_b_in 200
xbuf_pre_b pre_b pre_b_in vdd 0 sg13g2_buf_1
vdata_b data_b_src 0 PWL(0 0 {second} 0 {second+edge} {vsup}
+ {second+phase+release} {vsup} {second+phase+release+edge} 0)
rdata_b data_b_src data_b_in 200
xbuf_data_b data_b data_b_in vdd 0 sg13g2_buf_1
xdata_b_cell data_b_seq data_b 0 vdd 0 sg13g2_xnor2_1
xdrive_data_b data_b_seq d_n_b vdd 0 control_driver

* CONTROL LOADS
* WEN_N reaches the eight write drivers of its half, each D_N a second driver in the other
* half, and ASSIST the four headers of its half. The six other drivers on WEN_N write a 1,
* the heaviest gate load, into a grounded bitline. The three other headers carry their
* own VCELL wire and their 32 cells as a capacitance. Each line's wire crosses the array
* (65.8 um at the extracted array's 0.24 fF/um).
xdriver_c2 0 0 wen_n trim0 trim1 trim2 vdd 0 write_driver
xdriver_c3 0 0 wen_n trim0 trim1 trim2 vdd 0 write_driver
xdriver_c4 0 0 wen_n trim0 trim1 trim2 vdd 0 write_driver
xdriver_c5 0 0 wen_n trim0 trim1 trim2 vdd 0 write_driver
xdriver_c6 0 0 wen_n trim0 trim1 trim2 vdd 0 write_driver
xdriver_c7 0 0 wen_n trim0 trim1 trim2 vdd 0 write_driver
cwen_n wen_n 0 16f
xdriver_other_a 0 d_n_a vdd trim0 trim1 trim2 vdd 0 write_driver
cd_n_a d_n_a 0 16f
xdriver_other_b 0 d_n_b vdd trim0 trim1 trim2 vdd 0 write_driver
cd_n_b d_n_b 0 16f
xheader1 vcell1 assist vdd vassist 0 assist_header
cvcell1 vcell1 0 159f
xheader2 vcell2 assist vdd vassist 0 assist_header
cvcell2 vcell2 0 159f
xheader3 vcell3 assist vdd vassist 0 assist_header
cvcell3 vcell3 0 159f
cassist assist 0 16f

* TRIM PINS
vtrim2 trim2_src 0 {vsup*floor(trim/4)}
rtrim2 trim2_src trim2 1k
vtrim1 trim1_src 0 {vsup*(floor(trim/2) - 2*floor(trim/4))}
rtrim1 trim1_src trim1 1k
vtrim0 trim0_src 0 {vsup*(trim - 2*floor(trim/2))}
rtrim0 trim0_src trim0 1k

* ROW 0 DECODE PATH
radd add 0 1k
xdecoder add add add add wlen wl wlin1 wlin2 wlin3 wlin4 wlin5 wlin6 wlin7 wlin8 wlin9 wlin10
+ wlin11 wlin12 wlin13 wlin14 wlin15 vdd 0 row_decoder
xwordline wl wl0 vdd 0 wl_driver

* COLUMN A
xcell bl_a wl0 vcell 0 0 q qb sram5t
xcell1 bl_a 0 vcell 0 0 q1 qb1 sram5t
xcell2 bl_a 0 vcell 0 0 q2 qb2 sram5t
xcell3 bl_a 0 vcell 0 0 q3 qb3 sram5t
xcell4 bl_a 0 vcell 0 0 q4 qb4 sram5t
xcell5 bl_a 0 vcell 0 0 q5 qb5 sram5t
xcell6 bl_a 0 vcell 0 0 q6 qb6 sram5t
xcell7 bl_a 0 vcell 0 0 q7 qb7 sram5t
xcell8 bl_a 0 vcell 0 0 q8 qb8 sram5t
xcell9 bl_a 0 vcell 0 0 q9 qb9 sram5t
xcell10 bl_a 0 vcell 0 0 q10 qb10 sram5t
xcell11 bl_a 0 vcell 0 0 q11 qb11 sram5t
xcell12 bl_a 0 vcell 0 0 q12 qb12 sram5t
xcell13 bl_a 0 vcell 0 0 q13 qb13 sram5t
xcell14 bl_a 0 vcell 0 0 q14 qb14 sram5t
xcell15 bl_a 0 vcell 0 0 q15 qb15 sram5t
* wire loads of the extracted array (bitline 9.05 fF, wordline 15.7 fF, VCELL 14.6 fF)
cbl_a bl_a 0 9.05f
xprecharge_a bl_a pre_a 0 precharge
xdriver_a bl_a d_n_a wen_n trim0 trim1 trim2 vdd 0 write_driver

* COLUMN B
* the VCELL neighbour, on the same wordline and header
xpair bl_pair wl0 vcell 0 0 p pb sram5t
xpair1 bl_pair 0 vcell 0 0 p1 pb1 sram5t
xpair2 bl_pair 0 vcell 0 0 p2 pb2 sram5t
xpair3 bl_pair 0 vcell 0 0 p3 pb3 sram5t
xpair4 bl_pair 0 vcell 0 0 p4 pb4 sram5t
xpair5 bl_pair 0 vcell 0 0 p5 pb5 sram5t
xpair6 bl_pair 0 vcell 0 0 p6 pb6 sram5t
xpair7 bl_pair 0 vcell 0 0 p7 pb7 sram5t
xpair8 bl_pair 0 vcell 0 0 p8 pb8 sram5t
xpair9 bl_pair 0 vcell 0 0 p9 pb9 sram5t
xpair10 bl_pair 0 vcell 0 0 p10 pb10 sram5t
xpair11 bl_pair 0 vcell 0 0 p11 pb11 sram5t
xpair12 bl_pair 0 vcell 0 0 p12 pb12 sram5t
xpair13 bl_pair 0 vcell 0 0 p13 pb13 sram5t
xpair14 bl_pair 0 vcell 0 0 p14 pb14 sram5t
xpair15 bl_pair 0 vcell 0 0 p15 pb15 sram5t
cbl_pair bl_pair 0 9.05f
xprecharge_b bl_pair pre_b 0 precharge
xdriver_b bl_pair d_n_b wen_n trim0 trim1 trim2 vdd 0 write_driver

* REST OF THE ROW
* fourteen more cells load the wordline through their access gates (sram5t's, 0.2/0.39)
xgate2 0 wl0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xgate3 0 wl0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xgate4 0 wl0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xgate5 0 wl0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xgate6 0 wl0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xgate7 0 wl0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xgate8 0 wl0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xgate9 0 wl0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xgate10 0 wl0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xgate11 0 wl0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xgate12 0 wl0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xgate13 0 wl0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xgate14 0 wl0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xgate15 0 wl0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
cwl wl0 0 15.75f

* CELL SUPPLY
xheader vcell assist vdd vassist 0 assist_header
cvcell vcell 0 15.3f

* A starts at 0 and B at 1; the idle cells of both columns alternate.
.ic v(q)=0 v(pb)=0
.ic v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0 v(q7)=0 v(q8)=0
.ic v(qb9)=0 v(qb10)=0 v(qb11)=0 v(qb12)=0 v(qb13)=0 v(qb14)=0 v(qb15)=0
.ic v(pb1)=0 v(pb2)=0 v(pb3)=0 v(pb4)=0 v(pb5)=0 v(pb6)=0 v(pb7)=0 v(pb8)=0
.ic v(p9)=0 v(p10)=0 v(p11)=0 v(p12)=0 v(p13)=0 v(p14)=0 v(p15)=0
.csparam phase={phase}
.csparam second={second}
.csparam tstop={tstop}
* A step limit of a hundredth of the phase moves the slowest flip by under 1 % of a 10 ps limit run.
.csparam tmax={phase/100}
* KLU gave the same flip times to six digits as the default solver for 15 % less CPU.
.options method=gear reltol=1e-4 klu
.save v(vdd) v(wl0) v(q) v(qb) v(p) v(pb) v(bl_a) v(vcell)

.control
tran 20p $&tstop 0 $&tmax
meas tran vsup find v(vdd) at=1n
let half = vsup/2
meas tran wl_rise1 when v(wl0)=$&half rise=1
meas tran wl_fall1 when v(wl0)=$&half fall=1
meas tran wl_rise2 when v(wl0)=$&half rise=2
meas tran wl_fall2 when v(wl0)=$&half fall=2
let a_up = -1
let b_down = -1
let a_down = -1
let b_up = -1
meas tran a_up when v(q)=v(qb) rise=1 td=$&wl_rise1
meas tran b_down when v(pb)=v(p) rise=1 td=$&wl_rise1
meas tran a_down when v(qb)=v(q) rise=1 td=$&wl_rise2
meas tran b_up when v(p)=v(pb) rise=1 td=$&wl_rise2
let t_hold1 = second - 100p
let t_hold2 = tstop - 100p
meas tran a1 find v(q) at=$&t_hold1
meas tran a1b find v(qb) at=$&t_hold1
meas tran b1 find v(p) at=$&t_hold1
meas tran b1b find v(pb) at=$&t_hold1
meas tran a2 find v(q) at=$&t_hold2
meas tran a2b find v(qb) at=$&t_hold2
meas tran b2 find v(p) at=$&t_hold2
meas tran b2b find v(pb) at=$&t_hold2
let held = ((a1 - a1b) gt vsup/2) + ((b1b - b1) gt vsup/2) + ((a2b - a2) gt vsup/2) + ((b2 - b2b) gt vsup/2)
let write_failures = 4 - held
let pulse1 = wl_fall1 - wl_rise1
let pulse2 = wl_fall2 - wl_rise2
* A flip that never came counts as the whole pulse, which still fails the reserve.
let share = 1
let a_up_share = 1
let b_down_share = 1
let a_down_share = 1
let b_up_share = 1
if a_up gt 0
  let a_up_share = (a_up - wl_rise1)/pulse1
end
if b_down gt 0
  let b_down_share = (b_down - wl_rise1)/pulse1
end
if a_down gt 0
  let a_down_share = (a_down - wl_rise2)/pulse2
end
if b_up gt 0
  let b_up_share = (b_up - wl_rise2)/pulse2
end
let share = a_up_share
if b_down_share gt share
  let share = b_down_share
end
if a_down_share gt share
  let share = a_down_share
end
if b_up_share gt share
  let share = b_up_share
end
let flip_share_pct = share*100
meas tran vcell_high1 max v(vcell) from=$&wl_rise1 to=$&wl_fall1
meas tran vcell_high2 max v(vcell) from=$&wl_rise2 to=$&wl_fall2
meas tran bl_level find v(bl_a) at=$&wl_fall1
meas tran vcell_rise1 find v(vcell) at=$&wl_rise1
meas tran vcell_rise2 find v(vcell) at=$&wl_rise2
let vcell_at_wl_mv = 1000*max(vcell_rise1, vcell_rise2)
let vcell_write_mv = 1000*vcell_high1
if vcell_high2 gt vcell_high1
  let vcell_write_mv = 1000*vcell_high2
end
let wl_pulse_ns = pulse1*1e9
echo "write_failures = $&write_failures"
echo "flip_share_pct = $&flip_share_pct"
echo "wl_pulse_ns = $&wl_pulse_ns"
echo "vcell_write_mv = $&vcell_write_mv"
echo "vcell_at_wl_mv = $&vcell_at_wl_mv"
echo "bl_level_v = $&bl_level"
let a_up_ns = (a_up - wl_rise1)*1e9
let b_down_ns = (b_down - wl_rise1)*1e9
let a_down_ns = (a_down - wl_rise2)*1e9
let b_up_ns = (b_up - wl_rise2)*1e9
echo "a_write1_ns = $&a_up_ns"
echo "b_write0_ns = $&b_down_ns"
echo "a_write0_ns = $&a_down_ns"
echo "b_write1_ns = $&b_up_ns"
.endc
.end
