offset: sense amplifier input offset through the column mux and ref_load
.param lowv=0 vlow=0.95
.param vbitline=0.1

* SUPPLIES
V1 vdd 0 {lowv*vlow + (1-lowv)*vdd}
* VREF pin as the macro benches drive it
Vref vref_src 0 0.1
Rref vref_src vref 100
Cref vref 0 1p

* COLUMN
* A 100 kohm feed holds the level searched for and leaves the bitline nearly
* floating while the latch decides. A stiffer feed hides kickback, and a weaker
* one turns cell leakage at ff into tens of mV of false offset.
Vbitline bitline_src 0 {vbitline}
Rbitline bitline_src bl1 100k
* The 16 cells hold Q at ground, so only their access devices (sram5t's, 0.2/0.39)
* reach the bitline.
xidle0 bl1 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidle1 bl1 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidle2 bl1 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidle3 bl1 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidle4 bl1 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidle5 bl1 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidle6 bl1 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidle7 bl1 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidle8 bl1 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidle9 bl1 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidle10 bl1 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidle11 bl1 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidle12 bl1 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidle13 bl1 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidle14 bl1 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xidle15 bl1 0 0 0 sg13_lv_nmos w=0.2u l=0.39u ad=0.068p as=0.068p pd=1.08u ps=1.08u
* bitline wire of the extracted array
cbl1 bl1 0 9.05f
xprecharge bl1 0 0 precharge
* idle driver at code 4, as inside ref_load
xdriver bl1 vdd vdd 0 0 vdd vdd 0 write_driver

* CONTROLS
Vcol col_src 0 {lowv*vlow + (1-lowv)*vdd}
Vsae sae_src 0 pulse(0 {lowv*vlow + (1-lowv)*vdd} 1n 50p 50p 5n 10n)
xbcol col col_src vdd 0 sg13g2_buf_1
xicol col_n col vdd 0 sg13g2_inv_1
xbsae sae_in sae_src vdd 0 sg13g2_buf_1
xsaebuf sae sae_in vdd 0 sg13g2_buf_2
* enable inverters of the seven other sense amplifiers
xsaeloadp vdd sae vdd vdd sg13_lv_pmos w=14u l=0.13u ad=4.76p as=4.76p pd=28.68u ps=28.68u
xsaeloadn 0 sae 0 0 sg13_lv_nmos w=7u l=0.13u ad=2.38p as=2.38p pd=14.68u ps=14.68u

* READ PATH
xmux 0 bl1 col col_n blm 0 col_mux
xref vref col col_n vrefm vdd 0 ref_load
xsense blm vrefm sae out out_n vdd 0 sense_amp
xlatch out out_n dout vdd 0 dout_latch
xdload dout_load dout vdd 0 sg13g2_buf_1

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(out)
* Binary search on the bitline level, one fresh transient a step. The source is
* altered in place, so the netlist is expanded once and keeps its mismatch draw.
let low = 0.02
let high = 0.18
let step = 0
while step lt 9
  let middle = (low + high)/2
  alter vbitline dc = $&middle
  * In a sample at tt a 100 ps step limit found the same offset as 10 ps with a quarter of the points.
  tran 10p 4n 0 100p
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
