ref_load: kickback on VREFM against the same kickback on BLM
.param lowv=0 vlow=0.95
.param vsup={lowv*vlow + (1-lowv)*vdd}

* SUPPLIES AND SELECT
vdd vdd 0 {lowv*vlow + (1-lowv)*vdd}
vref vref_src 0 0.1
rref vref_src vref 100
cref vref 0 1p
vcoln col_n 0 {lowv*vlow + (1-lowv)*vdd}
vcol col 0 0

* READ COLUMN
* Half 0 of a read: the extracted bitline wire, 16 access drains with their wordlines low,
* the precharge device released and the write driver idle.
cwire bl 0 9.05f
xaccess0 bl 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xaccess1 bl 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xaccess2 bl 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xaccess3 bl 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xaccess4 bl 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xaccess5 bl 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xaccess6 bl 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xaccess7 bl 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xaccess8 bl 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xaccess9 bl 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xaccess10 bl 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xaccess11 bl 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xaccess12 bl 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xaccess13 bl 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xaccess14 bl 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xaccess15 bl 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xprecharge bl 0 0 precharge
* The bitline is held at VREF until 1.5 ns, so both inputs take the kick from the same level.
vhold hold 0 PWL(0 {vsup} 1.5n {vsup} 1.55n 0)
xhold bl hold vref 0 sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xdriver bl vdd vdd 0 0 vdd vdd 0 write_driver
vother other 0 0
xmux bl other col col_n blm 0 col_mux

* KICKBACK
* 0.9 fC drawn from each input in 100 ps, the latch's kickback in the plan
ikick_blm blm 0 PWL(0 0 2n 0 2.01n 9u 2.1n 9u 2.11n 0)
ikick_ref vrefm 0 PWL(0 0 2n 0 2.01n 9u 2.1n 9u 2.11n 0)

xdut vref col col_n vrefm vdd 0 ref_load

.control
save v(vrefm) v(blm)
tran 2p 3n 0 5p
meas tran ref_before find v(vrefm) at=1.9n
meas tran ref_lowest min v(vrefm) from=2n to=2.5n
meas tran blm_before find v(blm) at=1.9n
meas tran blm_lowest min v(blm) from=2n to=2.5n
let ref_mv = (ref_before - ref_lowest)*1000
let blm_mv = (blm_before - blm_lowest)*1000
let mismatch_pct = abs(ref_mv - blm_mv)/blm_mv*100
echo "ref_mv = $&ref_mv"
echo "blm_mv = $&blm_mv"
echo "mismatch_pct = $&mismatch_pct"
.endc
.end
