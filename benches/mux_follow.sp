col_mux: BLM at SAE for a stored 1
.param lowv=1 vlow=0.95
.param vsup={lowv*vlow + (1-lowv)*vdd}

* SUPPLY AND SELECT
vdd vdd 0 {lowv*vlow + (1-lowv)*vdd}
vcoln col_n 0 {lowv*vlow + (1-lowv)*vdd}
vcol col 0 0

* READ CELL
* the long access device from a Q held at the supply, its wordline from a kit buffer
vrow row_src 0 PWL(0 0 0.5n 0 0.6n {vsup})
rrow row_src row_in 200
xrow wl row_in vdd 0 sg13g2_buf_8
xcell bl wl q 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
vq q 0 {lowv*vlow + (1-lowv)*vdd}

* BITLINES
* selected: the extracted wire, the other 15 access drains and the precharge device, which
* releases before the wordline rises; unselected: held at ground
cwire bl 0 9.05f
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
vpre pre 0 PWL(0 {vsup} 0.4n {vsup} 0.45n 0)
xprecharge bl pre 0 0 sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
vother other 0 0

* SENSE INPUT
* the StrongARM input device's gate, its tail off before SAE
xinput left blm tail vdd sg13_lv_pmos w=4.0u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
vtail tail 0 {lowv*vlow + (1-lowv)*vdd}
vleft left 0 0

xdut bl other col col_n blm 0 col_mux

* SAE at the plan's wordline-to-SAE budget, 1.5 ns in FAST and 4.5 ns in LOWV
.csparam vhalf={vsup/2}
.csparam wait={lowv*4.5n + (1-lowv)*1.5n}
.control
save v(bl) v(blm) v(wl)
tran 5p 8n 0 20p
meas tran t_wl when v(wl)=$&vhalf rise=1
let t_sae = t_wl + $&wait
meas tran bl_sae find v(bl) at=$&t_sae
meas tran blm_sae find v(blm) at=$&t_sae
let blm_mv = blm_sae*1000
let lag_mv = (bl_sae - blm_sae)*1000
echo "blm_mv = $&blm_mv"
echo "lag_mv = $&lag_mv"
.endc
.end
