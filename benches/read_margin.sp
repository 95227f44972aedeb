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
* The other 15 cells of the column store 0 and are drawn as their access devices, which
* carry the bitline's junctions and leakage (sram5t's access device, 0.2/0.39).
xidle1 bl 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidle2 bl 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidle3 bl 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidle4 bl 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidle5 bl 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidle6 bl 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidle7 bl 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidle8 bl 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidle9 bl 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidle10 bl 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidle11 bl 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidle12 bl 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidle13 bl 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidle14 bl 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidle15 bl 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
* wire loads of the extracted array (bitline 9.05 fF, wordline 15.75 fF, VCELL 15.3 fF)
cbl bl 0 9.05f
xprecharge bl pre 0 precharge
xdriver bl driver_off driver_off 0 0 0 vdd 0 write_driver

* NEIGHBOUR COLUMN
* The pair column shares VCELL and reads a 1 on the same row.
xpair0 bl_pair wl vcell 0 0 p0 pb0 sram5t
xidle_pair1 bl_pair 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidle_pair2 bl_pair 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidle_pair3 bl_pair 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidle_pair4 bl_pair 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidle_pair5 bl_pair 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidle_pair6 bl_pair 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidle_pair7 bl_pair 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidle_pair8 bl_pair 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidle_pair9 bl_pair 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidle_pair10 bl_pair 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidle_pair11 bl_pair 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidle_pair12 bl_pair 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidle_pair13 bl_pair 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidle_pair14 bl_pair 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidle_pair15 bl_pair 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
cbl_pair bl_pair 0 9.05f
xprecharge_pair bl_pair pre 0 precharge
xdriver_pair bl_pair driver_off driver_off 0 0 0 vdd 0 write_driver

* REST OF THE ROW
* The other 14 cells of the row load the wordline through their access gates.
xgate2 0 wl 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xgate3 0 wl 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xgate4 0 wl 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xgate5 0 wl 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xgate6 0 wl 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xgate7 0 wl 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xgate8 0 wl 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xgate9 0 wl 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xgate10 0 wl 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xgate11 0 wl 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xgate12 0 wl 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xgate13 0 wl 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xgate14 0 wl 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xgate15 0 wl 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
cwl wl 0 15.75f

* CELL SUPPLY
xheader vcell assist vdd vassist 0 assist_header
cvcell vcell 0 15.3f
* The storage nodes and wells of the 30 idle cells on VCELL. 90 fF matches the dip of the
* whole two columns within 3 mV at all five corners.
cidle vcell 0 90f

* TRIP POINT FORCING
* Open during the read. The second analysis lowers it to 1 ohm and sweeps Q.
vforce force 0 0
rforce force q 1e12

.ic v(qb)=0 v(pb0)=0
.csparam tstop={phase+2n}
.csparam tmax={phase/50}
.options method=gear reltol=1e-4
.save v(vdd) v(wl) v(q) v(qb)

.control
* A step limit of a fiftieth of the pulse holds the dip within 2 mV of a 50 ps limit.
tran 20p $&tstop 0 $&tmax
meas tran vsup find v(vdd) at=1n
let half = vsup/2
meas tran wl_rise when v(wl)=$&half rise=1
meas tran wl_fall when v(wl)=$&half fall=1
meas tran qmin min v(q) from=$&wl_rise to=$&wl_fall
set qmin_read = $&qmin
alter rforce = 1
* coarse sweep, then 5 mV steps around its crossing
dc vforce 0 $&vsup 50m
meas dc trip_coarse when v(qb)=v(q)
let low = trip_coarse - 0.05
let high = trip_coarse + 0.05
dc vforce $&low $&high 5m
meas dc trip when v(qb)=v(q)
let margin_mv = ($qmin_read - trip)*1000
echo "qmin_v = $qmin_read"
echo "trip_v = $&trip"
echo "margin_mv = $&margin_mv"
.endc
.end
