sense_offset: input offset of the drawn sense amplifier alone, VREFM at 0.1 V
.param lowv=0 vlow=0.95
.param vin=0.1

* SUPPLY
V1 vdd 0 {lowv*vlow + (1-lowv)*vdd}

* INPUTS
* Both inputs see a 100 kohm feed and 40 fF, about a bitline with its precharge
* and idle driver, so they float during a decision as a bitline does and
* kickback lands alike on each.
Vref vref_src 0 0.1
Rref vref_src vrefm 100k
Cref vrefm 0 40f
Vblm blm_src 0 {vin}
Rblm blm_src blm 100k
Cblm blm 0 40f

* ENABLE
Vsae sae 0 pulse(0 {lowv*vlow + (1-lowv)*vdd} 1n 50p 50p 5n 10n)
Cout out 0 2f
Cout_n out_n 0 2f

xsense blm vrefm sae out out_n vdd 0 sense_amp

.control
set num_threads=1
save v(vdd) v(out)
* Bisection on BLM over 200 mV either side of VREFM, one transient a step. The
* source is altered in place, so the mismatch draw stays that of the run.
let low = -0.1
let high = 0.3
let step = 0
while step lt 12
  let middle = (low + high)/2
  alter vblm dc = $&middle
  tran 5p 4n 0 50p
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
