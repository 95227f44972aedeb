dout_latch: sense outputs to DOUT, both ways
.param lowv=0 vlow=0.95
.param vsup={lowv*vlow + (1-lowv)*vdd}

* SUPPLY
vdd vdd 0 {lowv*vlow + (1-lowv)*vdd}

* SENSE OUTPUTS
* The sense amplifier's output inverters at their sizes, from kit buffers. OUT_N sets a 0 first,
* then OUT sets a 1 and OUT_N a 0 again, each pulse as long as a FAST access.
vset set_src 0 PWL(0 0 3n 0 3.05n {vsup} 5n {vsup} 5.05n 0)
vclr clr_src 0 PWL(0 0 0.5n 0 0.55n {vsup} 2n {vsup} 2.05n 0 7n 0 7.05n {vsup} 9n {vsup} 9.05n 0)
rset set_src set_in 200
rclr clr_src clr_in 200
xbset set_n set_in vdd 0 sg13g2_inv_1
xbclr clr_n clr_in vdd 0 sg13g2_inv_1
xoutp out set_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoutn out set_n 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xoutnp out_n clr_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoutnn out_n clr_n 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* DOUT LOAD
* one kit buffer input and its wire
xload load dout vdd 0 sg13g2_buf_1
cload load 0 2f

xdut out out_n dout vdd 0 dout_latch

.csparam vhalf={vsup/2}
.control
save v(out) v(out_n) v(dout)
tran 5p 10n 0 20p
meas tran rise_ns trig v(out) val=$&vhalf rise=1 targ v(dout) val=$&vhalf rise=1 td=2.5n
meas tran fall_ns trig v(out_n) val=$&vhalf rise=2 targ v(dout) val=$&vhalf fall=1 td=6.5n
let rise_ns = rise_ns*1e9
let fall_ns = fall_ns*1e9
let delay_ns = rise_ns
if fall_ns gt rise_ns
let delay_ns = fall_ns
end
echo "delay_ns = $&delay_ns"
.endc
.end
