control_driver: output edges into the heaviest column control line
.param lowv=1 vlow=0.95 cline=71f
.param vsup={lowv*vlow + (1-lowv)*vdd}

* SUPPLY AND INPUT
* The input comes from a one-drive kit cell, as from the sequencer.
vdd vdd 0 {lowv*vlow + (1-lowv)*vdd}
vin in_src 0 PWL(0 0 1n 0 1.1n {vsup} 4n {vsup} 4.1n 0)
rin in_src in_in 200
xcell in in_in vdd 0 sg13g2_buf_1

* LOAD
cline out 0 {cline}

xdut in out vdd 0 control_driver

.csparam v10={0.1*vsup}
.csparam v90={0.9*vsup}
.control
save v(in) v(out)
tran 5p 7n 0 20p
meas tran rise trig v(out) val=$&v10 rise=1 targ v(out) val=$&v90 rise=1
meas tran fall trig v(out) val=$&v90 fall=1 targ v(out) val=$&v10 fall=1
let edge_ns = rise*1e9
if fall gt rise
let edge_ns = fall*1e9
end
echo "edge_ns = $&edge_ns"
.endc
.end
