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

* READ PATH CONTROLS
* Mux half 0 is selected (COL low), the sense amplifiers wait in reset (SAE low)
* and VREF sits at its 0.1 V rail, as in a read before SAE.
rcol 0 col 200
rcol_n vdd col_n 200
rsae 0 sae 200
vref vref 0 0.1

* READ COLUMN
xcell bl wl vcell 0 0 q qb sram5t
* The other 15 cells of the column store 0 and are drawn as their access devices, which
* carry the bitline's junctions and leakage (sram5t's access device, 0.2/0.39). One instance
* with m=15 stands for them: the copies share one mismatch draw, which moves the margin by
* 0.6 mV at fs, LOWV, 0.9 V, -20 C, sample 19. With the two below it takes 41 of the
* deck's 296 kit devices out.
xidle bl 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u m=15
* wire loads of the extracted array (bitline 9.05 fF, wordline 15.75 fF, VCELL 15.3 fF)
cbl bl 0 9.05f
xprecharge bl pre 0 precharge
xdriver bl driver_off driver_off 0 0 0 vdd 0 write_driver
* The read load, wired as bit 0 of the top level: the bitline on its mux half, the
* sense amplifier's input behind it, its reference and its output latch. The mux's
* other half, column 2's bitline, sits behind a pass device that is off and is tied to
* ground here.
xmux bl 0 col col_n blm 0 col_mux
xreference vref col col_n vrefm vdd 0 ref_load
xsense blm vrefm sae out out_n vdd 0 sense_amp
xlatch out out_n dout vdd 0 dout_latch

* NEIGHBOUR COLUMN
* The pair column shares VCELL and reads a 1 on the same row.
xpair0 bl_pair wl vcell 0 0 p0 pb0 sram5t
* as xidle
xidle_pair bl_pair 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u m=15
cbl_pair bl_pair 0 9.05f
xprecharge_pair bl_pair pre 0 precharge
xdriver_pair bl_pair driver_off driver_off 0 0 0 vdd 0 write_driver
* bit 1's read load, as bit 0's
xmux_pair bl_pair 0 col col_n blm_pair 0 col_mux
xreference_pair vref col col_n vrefm_pair vdd 0 ref_load
xsense_pair blm_pair vrefm_pair sae out_pair out_n_pair vdd 0 sense_amp
xlatch_pair out_pair out_n_pair dout_pair vdd 0 dout_latch

* REST OF THE ROW
* The other 14 cells of the row load the wordline through their access gates.
xgate 0 wl 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u m=14
cwl wl 0 15.75f

* STEP GRID
* Each corner of a PWL source is a breakpoint, so this source holds the time step to
* 50 ps from the wordline's start through the dip, which comes within 0.6 ns of the
* wordline's half-way point at every corner. With the step limit of a fiftieth of the
* pulse alone (400 ps in LOWV), the loaded bitline's dip at fs, LOWV, 0.9 V, -20 C read
* 6.5 mV deeper than with a 5 ps limit. With the grid it reads within 0.1 mV of a 5 ps
* limit there, and within 0.9 mV at six other points at ss, ff, sf and fs in both modes.
* ngspice keeps the breakpoints only of a source whose node carries a load.
vgrid grid 0 PWL(0 0
+ 1.20n 0 1.25n 1 1.30n 0 1.35n 1 1.40n 0 1.45n 1 1.50n 0 1.55n 1 1.60n 0 1.65n 1 1.70n 0
+ 1.75n 1 1.80n 0 1.85n 1 1.90n 0 1.95n 1 2.00n 0 2.05n 1 2.10n 0 2.15n 1 2.20n 0)
rgrid grid 0 1k

* CELL SUPPLY
xheader vcell assist vdd vassist 0 assist_header
cvcell vcell 0 15.3f
* The storage nodes and wells of the 30 idle cells on VCELL. 90 fF matched the dip of a deck
* with both whole columns within 3 mV at all five corners (nominal models, without the read
* load on the bitlines and with the 2 um header device of that time).
cidle vcell 0 90f

* TRIP POINT FORCING
* Open during the read. The second analysis lowers it to 1 ohm and sweeps Q.
vforce force 0 0
rforce force q 1e12

.ic v(qb)=0 v(pb0)=0
* The output latches hold the last read's data. A defined start spares the operating
* points of the read and of the trip sweeps their gmin stepping.
.nodeset v(xlatch.state)=0 v(xlatch.state_n)={vsup} v(xlatch.state_pull)={vsup} v(xlatch.inverse_pull)={vsup}
+ v(xlatch_pair.state)=0 v(xlatch_pair.state_n)={vsup} v(xlatch_pair.state_pull)={vsup}
+ v(xlatch_pair.inverse_pull)={vsup} v(dout)=0 v(dout_pair)=0
.csparam tstop={phase+2n}
.csparam tmax={phase/50}
.options method=gear reltol=1e-4
.save v(vdd) v(wl) v(q) v(qb)

.control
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
