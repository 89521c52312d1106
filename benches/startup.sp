startup: supply and bias ramp from zero
.include ip/txfilter.sp
.include benches/dac_load.inc

* supply, DAC common mode and bias ramp together in 1 us
* dac_shift moves the DAC common mode off VDD/2, and dac_on holds the DAC at ground until
* that time before its own 1 us ramp. Settling counts from the start of the DAC's ramp.
.param dac_shift=0 dac_on=0
.csparam dac_on={dac_on}
vdd vdd 0 pwl(0 0 1u {vdd})
vcm emfc 0 pwl(0 0 1u {vdd/2+dac_shift}) td={dac_on}
vdp emfp emfc dc 0
vdn emfn emfc dc 0
ib 0 ibias pwl(0 0 1u 10u)
rib ibias 0 10meg
cib ibias 0 1p

xdut inp inn outp outn ibias pd trim4 trim3 trim2 trim1 trim0 vdd 0 txfilter
.include benches/trim_code.inc
.include benches/ota2_tail.inc
.include benches/pd_pin.inc

.control
* nodes that the figures read, and the tail currents
* The resistors alone hold every node at the DAC's common mode with both OTAs off, so only the
* tails tell a live filter from a dead one.
set core = xdut.xcore
save vdd outp outn {$core}.a1p {$core}.a1n vdd#branch
save @n.{$core}.xota1.xm0.nsg13_lv_nmos[ids] @n.xreplica.xr0.nsg13_lv_nmos[ids]
set tstop = 9u
tran 2n $tstop 0 20n uic

* final values over the last microsecond
let cm1 = (v(xdut.xcore.a1p) + v(xdut.xcore.a1n))/2
let cm2 = (v(outp) + v(outn))/2
let vod = v(outp,outn)
let vod1 = v(xdut.xcore.a1p) - v(xdut.xcore.a1n)
meas tran cm1_end avg cm1 from=8u to=9u
meas tran cm2_end avg cm2 from=8u to=9u
meas tran vod_end avg vod from=8u to=9u
meas tran vod1_end avg vod1 from=8u to=9u
meas tran idd avg i(vdd) from=8u to=9u
meas tran vdd_end avg v(vdd) from=8u to=9u
meas tran tail1_end avg @n.{$core}.xota1.xm0.nsg13_lv_nmos[ids] from=8u to=9u
meas tran tail2_end avg @n.xreplica.xr0.nsg13_lv_nmos[ids] from=8u to=9u
let power_mw = -idd*vdd_end*1e3

* settled: common modes within 10 mV, differential within 5 mV of their end values
let off1 = abs(cm1 - cm1_end) gt 0.01
let off2 = abs(cm2 - cm2_end) gt 0.01
let offd = abs(vod - vod_end) gt 0.005
let unsettled = off1 or off2 or offd
let still = unsettled[length(unsettled) - 1]

* a run that ends unsettled, or away from VDD/2, reads as the whole run
let cm1_err = abs(cm1_end - vdd_end/2)
let cm2_err = abs(cm2_end - vdd_end/2)
let settle_us = 9
if still < 0.5
  meas tran settle when unsettled=0.5 fall=last
  let settle_us = (settle - dac_on)*1e6
end
if cm1_err > 0.1*vdd_end
  let settle_us = 9
end
if cm2_err > 0.1*vdd_end
  let settle_us = 9
end

* a filter whose tails are off or starved has not started, whatever its nodes show
let tail_low = 180e-6
let tail_high = 220e-6
if tail1_end < tail_low
  let settle_us = 9
end
if tail1_end > tail_high
  let settle_us = 9
end
if tail2_end < tail_low
  let settle_us = 9
end
if tail2_end > tail_high
  let settle_us = 9
end

echo "settle_us = $&settle_us"
echo "power_mw = $&power_mw"
echo "cm1_end_v = $&cm1_end"
echo "cm2_end_v = $&cm2_end"

* tail currents at the end
let tail1_end_ua = tail1_end*1e6
let tail2_end_ua = tail2_end*1e6
echo "tail1_end_ua = $&tail1_end_ua"
echo "tail2_end_ua = $&tail2_end_ua"

* differential outputs, which a latched OTA would hold near a rail
let vod1_end_mv = vod1_end*1e3
let vod2_end_mv = vod_end*1e3
echo "vod1_end_mv = $&vod1_end_mv"
echo "vod2_end_mv = $&vod2_end_mv"
.endc
.end
