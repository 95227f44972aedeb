write: flip times of one cell on a loaded column, write 1 then write 0
.param lowv=0 vlow=0.95 trim=4
.param vsup={lowv*vlow + (1-lowv)*vdd}
.param phase={lowv*20n + (1-lowv)*5n}
.param wl_on={lowv*1.8n + (1-lowv)*0.6n}
.param wl_width={lowv*15n + (1-lowv)*3.5n}
.param release={lowv*1.5n + (1-lowv)*0.5n}
.param edge=100p

* SUPPLIES
vdd vdd 0 {lowv*vlow + (1-lowv)*vdd}
vassist vassist_src 0 0.55
rassist vassist_src vassist 20

* CONTROLS
* Phases: precharge, write 1, precharge, write 0, precharge, idle. The wordline rises
* 0.6 ns (FAST) or 1.8 ns (LOWV) after ASSIST, the decoder and driver delay of the
* budget, and everything is released only after it has fallen.
vpre pre_src 0 PWL(0 {vsup} {phase} {vsup} {phase+edge} 0
+ {phase+wl_on+wl_width+release} 0 {phase+wl_on+wl_width+release+edge} {vsup})
rpre pre_src pre_in 200
xbuf_pre pre pre_in vdd 0 sg13g2_buf_1
vassist_ctl assist_src 0 PWL(0 0 {phase} 0 {phase+edge} {vsup}
+ {phase+wl_on+wl_width+release} {vsup} {phase+wl_on+wl_width+release+edge} 0
+ {3*phase} 0 {3*phase+edge} {vsup}
+ {3*phase+wl_on+wl_width+release} {vsup} {3*phase+wl_on+wl_width+release+edge} 0)
rassist_ctl assist_src assist_in 200
xbuf_assist assist assist_in vdd 0 sg13g2_buf_1
vdata_n data_src 0 PWL(0 {vsup} {phase} {vsup} {phase+edge} 0
+ {phase+wl_on+wl_width+release} 0 {phase+wl_on+wl_width+release+edge} {vsup})
rdata_n data_src data_in 200
xbuf_data data_n data_in vdd 0 sg13g2_buf_1
vwen_n wen_src 0 PWL(0 {vsup} {phase} {vsup} {phase+edge} 0
+ {phase+wl_on+wl_width+release} 0 {phase+wl_on+wl_width+release+edge} {vsup}
+ {3*phase} {vsup} {3*phase+edge} 0
+ {3*phase+wl_on+wl_width+release} 0 {3*phase+wl_on+wl_width+release+edge} {vsup})
rwen_n wen_src wen_in 200
xbuf_wen wen_n wen_in vdd 0 sg13g2_buf_1
vwl wl_src 0 PWL(0 0 {phase+wl_on} 0 {phase+wl_on+edge} {vsup}
+ {phase+wl_on+wl_width} {vsup} {phase+wl_on+wl_width+edge} 0
+ {3*phase+wl_on} 0 {3*phase+wl_on+edge} {vsup}
+ {3*phase+wl_on+wl_width} {vsup} {3*phase+wl_on+wl_width+edge} 0)
rwl wl_src wl_in 200
xbuf_wl wl wl_in vdd 0 sg13g2_buf_4

* TRIM PINS
vtrim2 trim2_src 0 {vsup*floor(trim/4)}
rtrim2 trim2_src trim2 1k
vtrim1 trim1_src 0 {vsup*(floor(trim/2) - 2*floor(trim/4))}
rtrim1 trim1_src trim1 1k
vtrim0 trim0_src 0 {vsup*(trim - 2*floor(trim/2))}
rtrim0 trim0_src trim0 1k

* WRITTEN COLUMN
xcell bl wl vcell 0 0 q qb sram5t
xcell1 bl 0 vcell 0 0 q1 qb1 sram5t
xcell2 bl 0 vcell 0 0 q2 qb2 sram5t
xcell3 bl 0 vcell 0 0 q3 qb3 sram5t
xcell4 bl 0 vcell 0 0 q4 qb4 sram5t
xcell5 bl 0 vcell 0 0 q5 qb5 sram5t
xcell6 bl 0 vcell 0 0 q6 qb6 sram5t
xcell7 bl 0 vcell 0 0 q7 qb7 sram5t
xcell8 bl 0 vcell 0 0 q8 qb8 sram5t
xcell9 bl 0 vcell 0 0 q9 qb9 sram5t
xcell10 bl 0 vcell 0 0 q10 qb10 sram5t
xcell11 bl 0 vcell 0 0 q11 qb11 sram5t
xcell12 bl 0 vcell 0 0 q12 qb12 sram5t
xcell13 bl 0 vcell 0 0 q13 qb13 sram5t
xcell14 bl 0 vcell 0 0 q14 qb14 sram5t
xcell15 bl 0 vcell 0 0 q15 qb15 sram5t
cbl bl 0 3.84f
xprecharge bl pre 0 precharge
xdriver bl data_n wen_n trim0 trim1 trim2 vdd 0 write_driver

* NEIGHBOUR COLUMN
* The pair column shares VCELL and is written with a 0, so its precharge stays on.
xpair0 bl_pair wl vcell 0 0 p0 pb0 sram5t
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
cbl_pair bl_pair 0 3.84f
xprecharge_pair bl_pair vdd 0 precharge

* REST OF THE ROW
* Fourteen more cells load the wordline, their bitlines held at ground.
xrow2 0 wl vdd 0 0 r2 rb2 sram5t
xrow3 0 wl vdd 0 0 r3 rb3 sram5t
xrow4 0 wl vdd 0 0 r4 rb4 sram5t
xrow5 0 wl vdd 0 0 r5 rb5 sram5t
xrow6 0 wl vdd 0 0 r6 rb6 sram5t
xrow7 0 wl vdd 0 0 r7 rb7 sram5t
xrow8 0 wl vdd 0 0 r8 rb8 sram5t
xrow9 0 wl vdd 0 0 r9 rb9 sram5t
xrow10 0 wl vdd 0 0 r10 rb10 sram5t
xrow11 0 wl vdd 0 0 r11 rb11 sram5t
xrow12 0 wl vdd 0 0 r12 rb12 sram5t
xrow13 0 wl vdd 0 0 r13 rb13 sram5t
xrow14 0 wl vdd 0 0 r14 rb14 sram5t
xrow15 0 wl vdd 0 0 r15 rb15 sram5t
cwl wl 0 8f

* CELL SUPPLY
xheader vcell assist vdd vassist 0 assist_header
cvcell vcell 0 12f

.ic v(q)=0 v(p0)=0
.ic v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0 v(q7)=0 v(q8)=0
.ic v(qb9)=0 v(qb10)=0 v(qb11)=0 v(qb12)=0 v(qb13)=0 v(qb14)=0 v(qb15)=0
.csparam phase={phase}
.options method=gear reltol=1e-4
.tran 10p {6*phase}
.save v(vdd) v(wl) v(q) v(qb) v(bl) v(vcell) v(pre)

.control
run
meas tran vsup find v(vdd) at=1n
let half = vsup/2
meas tran wl_rise1 when v(wl)=$&half rise=1
meas tran wl_rise2 when v(wl)=$&half rise=2
let cross1 = -1
let cross2 = -1
meas tran cross1 when v(q)=v(qb) rise=1
meas tran cross2 when v(qb)=v(q) rise=1 td=$&wl_rise2
meas tran wl_fall1 when v(wl)=$&half fall=1
let t_level = wl_fall1 - 100p
meas tran bl_level find v(bl) at=$&t_level
let t_hold1 = 3*phase - 100p
let t_hold0 = 6*phase - 100p
meas tran held1 find v(q) at=$&t_hold1
meas tran held1b find v(qb) at=$&t_hold1
meas tran held0 find v(q) at=$&t_hold0
meas tran held0b find v(qb) at=$&t_hold0
let write1_ok = (held1 - held1b) gt vsup/2
let write0_ok = (held0b - held0) gt vsup/2
if cross1 > 0
  let write1_flip_ns = (cross1 - wl_rise1)*1e9
  echo "write1_flip_ns = $&write1_flip_ns"
end
if cross2 > 0
  let write0_flip_ns = (cross2 - wl_rise2)*1e9
  echo "write0_flip_ns = $&write0_flip_ns"
end
echo "write1_ok = $&write1_ok"
echo "write0_ok = $&write0_ok"
let write_failures = 2 - write1_ok - write0_ok
echo "write_failures = $&write_failures"
meas tran wl_fall2 when v(wl)=$&half fall=2
meas tran bl_write0 max v(bl) from=$&wl_rise2 to=$&wl_fall2
meas tran pre_rise when v(pre)=$&half rise=1
let tenth = vsup/10
meas tran bl_low when v(bl)=$&tenth fall=1 td=$&pre_rise
let bl_write0_mv = bl_write0*1000
let bl_discharge_ns = (bl_low - pre_rise)*1e9
echo "bl_level_v = $&bl_level"
echo "bl_write0_mv = $&bl_write0_mv"
echo "bl_discharge_ns = $&bl_discharge_ns"
.endc
.end
