read_margin: stored 1 against the trip point of inverter B over a full read wordline pulse
.param lowv=0 vlow=0.95
.param vsup={lowv*vlow + (1-lowv)*vdd}
.param phase={lowv*20n + (1-lowv)*5n}
.param edge=100p

* SUPPLIES
vdd vdd 0 {lowv*vlow + (1-lowv)*vdd}
vassist vassist_src 0 0.55
rassist vassist_src vassist 20

* CONTROLS
* Precharge releases at the start of the access phase and the wordline stays up for all of it.
vpre pre_src 0 PWL(0 {vsup} 1n {vsup} {1n+edge} 0)
rpre pre_src pre_in 200
xbuf_pre pre pre_in vdd 0 sg13g2_buf_1
vwl wl_src 0 PWL(0 0 1.2n 0 {1.2n+edge} {vsup} {phase+1.2n} {vsup} {phase+1.2n+edge} 0)
rwl wl_src wl_in 200
xbuf_wl wl wl_in vdd 0 sg13g2_buf_4

* IDLE WRITE PATH
rassist_ctl 0 assist 200
rhigh vdd driver_off 200

* READ COLUMN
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
* wire loads of the extracted array (bitline 9.05 fF, wordline 15.7 fF, VCELL 14.6 fF)
cbl bl 0 9.05f
xprecharge bl pre 0 precharge
xdriver bl driver_off driver_off 0 0 0 vdd 0 write_driver

* NEIGHBOUR COLUMN
* The pair column shares VCELL and reads a 1 on the same row.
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
cbl_pair bl_pair 0 9.05f
xprecharge_pair bl_pair pre 0 precharge
xdriver_pair bl_pair driver_off driver_off 0 0 0 vdd 0 write_driver

* REST OF THE ROW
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
cwl wl 0 15.7f

* CELL SUPPLY
xheader vcell assist vdd vassist 0 assist_header
cvcell vcell 0 14.6f

* TRIP POINT FORCING
* Open during the read. The second analysis lowers it to 1 ohm and sweeps Q.
vforce force 0 0
rforce force q 1e12

.ic v(qb)=0 v(pb0)=0
.ic v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0 v(q7)=0 v(q8)=0
.ic v(q9)=0 v(q10)=0 v(q11)=0 v(q12)=0 v(q13)=0 v(q14)=0 v(q15)=0
.ic v(p1)=0 v(p2)=0 v(p3)=0 v(p4)=0 v(p5)=0 v(p6)=0 v(p7)=0 v(p8)=0
.ic v(p9)=0 v(p10)=0 v(p11)=0 v(p12)=0 v(p13)=0 v(p14)=0 v(p15)=0
.csparam tstop={phase+2n}
.options method=gear reltol=1e-4
.save v(vdd) v(wl) v(q) v(qb)

.control
* A 50 ps step limit holds the dip within a few mV of a 5 ps run at a fifth of the cost.
tran 20p $&tstop 0 50p
meas tran vsup find v(vdd) at=1n
let half = vsup/2
meas tran wl_rise when v(wl)=$&half rise=1
meas tran wl_fall when v(wl)=$&half fall=1
meas tran qmin min v(q) from=$&wl_rise to=$&wl_fall
set qmin_read = $&qmin
alter rforce = 1
dc vforce 0 $&vsup 10m
meas dc trip when v(qb)=v(q)
let margin_mv = ($qmin_read - trip)*1000
echo "qmin_v = $qmin_read"
echo "trip_v = $&trip"
echo "margin_mv = $&margin_mv"
.endc
.end
