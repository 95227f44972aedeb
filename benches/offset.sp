offset: sense amplifier input offset through the column mux and ref_load
.param lowv=0 vlow=0.95
.param vbitline=0.1

* SUPPLIES
V1 vdd 0 {lowv*vlow + (1-lowv)*vdd}
Vref vref_rail 0 0.1
* VREF pin source resistance
Rref vref_rail vref 10k

* BITLINE
* A 100 kOhm feed holds the level searched for and leaves the bitline nearly
* floating while the latch decides. A stiffer feed hides kickback, and a weaker
* one turns cell leakage at ff into tens of mV of false offset.
Vbitline bitline_src 0 {vbitline}
Rbitline bitline_src bl1 100k
xcell0 bl1 0 vdd 0 0 0 qb0 sram5t
xcell1 bl1 0 vdd 0 0 0 qb1 sram5t
xcell2 bl1 0 vdd 0 0 0 qb2 sram5t
xcell3 bl1 0 vdd 0 0 0 qb3 sram5t
xcell4 bl1 0 vdd 0 0 0 qb4 sram5t
xcell5 bl1 0 vdd 0 0 0 qb5 sram5t
xcell6 bl1 0 vdd 0 0 0 qb6 sram5t
xcell7 bl1 0 vdd 0 0 0 qb7 sram5t
xcell8 bl1 0 vdd 0 0 0 qb8 sram5t
xcell9 bl1 0 vdd 0 0 0 qb9 sram5t
xcell10 bl1 0 vdd 0 0 0 qb10 sram5t
xcell11 bl1 0 vdd 0 0 0 qb11 sram5t
xcell12 bl1 0 vdd 0 0 0 qb12 sram5t
xcell13 bl1 0 vdd 0 0 0 qb13 sram5t
xcell14 bl1 0 vdd 0 0 0 qb14 sram5t
xcell15 bl1 0 vdd 0 0 0 qb15 sram5t
* bitline wire estimate, as in sram_array
cbl1 bl1 0 3.84f
* precharge pull-down, off
xpre1 bl1 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* CONTROLS
Vcol col_src 0 {lowv*vlow + (1-lowv)*vdd}
Vsae sae_src 0 pulse(0 {lowv*vlow + (1-lowv)*vdd} 1n 50p 50p 5n 10n)
xbcol col col_src vdd 0 sg13g2_buf_1
xicol col_n col vdd 0 sg13g2_inv_1
xbsae sae_in sae_src vdd 0 sg13g2_buf_1
xsaebuf sae sae_in vdd 0 sg13g2_buf_2
* SAE inputs of seven more sense amplifiers and the wire along them
csae sae 0 15f

* READ PATH
xmux 0 bl1 col col_n blm 0 col_mux
xref vref col col_n vrefm 0 ref_load
xsense blm vrefm sae out out_n vdd 0 sense_amp
xlatch out out_n dout vdd 0 dout_latch
xdload dout_load dout vdd 0 sg13g2_buf_1

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(out)
* Binary search on the bitline level, one fresh transient a step; the
* mismatch draw stays the same through alterparam and reset.
let low = 0.04
let high = 0.16
let step = 0
while step lt 9
  let middle = (low + high)/2
  alterparam vbitline = $&middle
  reset
  tran 10p 4n
  meas tran supply find v(vdd) at=0.5n
  meas tran decided find v(out) at=3.9n
  if decided gt supply/2
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end
let offset_mv = ((low + high)/2 - 0.1)*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
