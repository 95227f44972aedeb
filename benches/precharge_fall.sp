precharge: a written bitline grounded when PRE rises
.param lowv=1 vlow=0.95
.param vsup={lowv*vlow + (1-lowv)*vdd}
.ic v(bl)={2*(lowv*vlow + (1-lowv)*vdd)/3}

* SUPPLY AND PRE
* PRE is a sequencer a21oi_1 output on 17 fF of wire, as in the macro.
vdd vdd 0 {lowv*vlow + (1-lowv)*vdd}
vin pre_src 0 PWL(0 {vsup} 0.5n {vsup} 0.6n 0)
rin pre_src pre_in 200
xgate pre 0 0 pre_in vdd 0 sg13g2_a21oi_1
cpre pre 0 17f

* BITLINE
* the extracted bitline wire and the drains of the column's 16 access devices, wordlines low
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
* the mux leg's drain, off
xmux bl 0 blm 0 sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
cblm blm 0 10f

xdut bl pre 0 precharge

.csparam vhalf={vsup/2}
.csparam vlow50=0.05
.control
save v(pre) v(bl)
tran 2p 3n 0 10p
meas tran t_pre when v(pre)=$&vhalf rise=1
meas tran t_bl when v(bl)=$&vlow50 fall=1
let fall_ns = (t_bl - t_pre)*1e9
echo "fall_ns = $&fall_ns"
.endc
.end
