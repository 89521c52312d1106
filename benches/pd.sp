pd: power-down current, power-up with pd held high, and wake-up
.include ip/txfilter.sp
.include benches/dac_load.inc
.include benches/ota2_tail.inc

* sequence
* The supply ramps in 1 us with pd high, and pd falls at 1.5 us. The filter runs until
* 7.5 us, then stays in power-down until 10.5 us, so that a gate left floating there keeps
* its running voltage, and wakes up to 16.5 us. The DAC and the bias current are off in
* power-down and switch with pd. dac_hold=1 leaves the DAC at its common mode instead, and
* the run then ends after the first power-down.
.param dac_hold=0
.csparam dac_hold={dac_hold}
vdd vdd 0 pwl(0 0 1u {vdd})
voff off 0 pwl(0 1 1.5u 1 1.52u 0 7.5u 0 7.52u 1 10.5u 1 10.52u 0)
bpd pd 0 v = v(vdd)*v(off)

* DAC at vss in power-down, unless held
bcm emfc 0 v = v(vdd)/2*(1 - (1 - {dac_hold})*v(off))
vdp emfp emfc dc 0
vdn emfn emfc dc 0

* bias current stopped where it is made, its pin current read through vibias
bib 0 ibias_source i = 10u*(1 - v(off))
rib ibias_source 0 10meg
cib ibias_source 0 1p
vibias ibias_source ibias dc 0

xdut inp inn outp outn ibias pd trim4 trim3 trim2 trim1 trim0 vdd 0 txfilter
.include benches/trim_code.inc

.control
set core = xdut.xcore
save vdd outp outn {$core}.a1p {$core}.a1n vdd#branch vibias#branch vdp#branch vdn#branch
save @n.{$core}.xota1.xm0.nsg13_lv_nmos[ids] @n.xreplica.xr0.nsg13_lv_nmos[ids]

* clamps against a DAC left at its common mode, at the end of the first power-down
if dac_hold > 0.5
  tran 2n 1.5u 0 20n uic
  meas tran outp_hold max v(outp) from=1.2u to=1.5u
  meas tran outn_hold max v(outn) from=1.2u to=1.5u
  meas tran a1p_hold max v({$core}.a1p) from=1.2u to=1.5u
  meas tran a1n_hold max v({$core}.a1n) from=1.2u to=1.5u
  meas tran dac_hold_p avg vdp#branch from=1.2u to=1.5u
  meas tran dac_hold_n avg vdn#branch from=1.2u to=1.5u
  let out_hold_mv = (outp_hold + outn_hold + abs(outp_hold - outn_hold))/2*1e3
  let a1_hold_mv = (a1p_hold + a1n_hold + abs(a1p_hold - a1n_hold))/2*1e3
  let dac_hold_ua = (abs(dac_hold_p) + abs(dac_hold_n))*1e6
  echo "out_hold_mv = $&out_hold_mv"
  echo "a1_hold_mv = $&a1_hold_mv"
  echo "dac_hold_ua = $&dac_hold_ua"
  quit
end

tran 2n 16.5u 0 20n uic

* power-down current from every source, over the last microsecond of power-down
meas tran pd_vdd avg vdd#branch from=9.5u to=10.5u
meas tran pd_ibias avg vibias#branch from=9.5u to=10.5u
meas tran pd_dacp avg vdp#branch from=9.5u to=10.5u
meas tran pd_dacn avg vdn#branch from=9.5u to=10.5u
let pd_vdd_ua = abs(pd_vdd)*1e6
let pd_ibias_ua = abs(pd_ibias)*1e6
let pd_dac_ua = (abs(pd_dacp) + abs(pd_dacn))*1e6
let pd_current_ua = pd_vdd_ua + pd_ibias_ua + pd_dac_ua
echo "pd_vdd_ua = $&pd_vdd_ua"
echo "pd_ibias_ua = $&pd_ibias_ua"
echo "pd_dac_ua = $&pd_dac_ua"
echo "pd_current_ua = $&pd_current_ua"

* signals of the start-up criterion
let cm1 = (v({$core}.a1p) + v({$core}.a1n))/2
let cm2 = (v(outp) + v(outn))/2
let vod = v(outp) - v(outn)
let vod1 = v({$core}.a1p) - v({$core}.a1n)
let tail1 = @n.{$core}.xota1.xm0.nsg13_lv_nmos[ids]
let tail2 = @n.xreplica.xr0.nsg13_lv_nmos[ids]

* start after the power-up with pd high, from pd falling at 1.5 us
unlet cm1_end cm2_end vod_end vod1_end tail1_low tail1_high tail2_low tail2_high vdd_end
meas tran cm1_end avg cm1 from=6.5u to=7.5u
meas tran cm2_end avg cm2 from=6.5u to=7.5u
meas tran vod_end avg vod from=6.5u to=7.5u
meas tran vod1_end avg vod1 from=6.5u to=7.5u
meas tran tail1_low min tail1 from=6.5u to=7.5u
meas tran tail1_high max tail1 from=6.5u to=7.5u
meas tran tail2_low min tail2 from=6.5u to=7.5u
meas tran tail2_high max tail2 from=6.5u to=7.5u
meas tran vdd_end avg v(vdd) from=6.5u to=7.5u
let release = 1.5e-6
let finish = 7.5e-6
.include benches/pd_settle.inc
let start_us = settle_us
let start_vod1_mv = vod1_end*1e3
let start_vod2_mv = vod_end*1e3
echo "start_us = $&start_us"
echo "start_vod1_mv = $&start_vod1_mv"
echo "start_vod2_mv = $&start_vod2_mv"

* wake-up from pd falling at 10.5 us
unlet cm1_end cm2_end vod_end vod1_end tail1_low tail1_high tail2_low tail2_high vdd_end
meas tran cm1_end avg cm1 from=15.5u to=16.5u
meas tran cm2_end avg cm2 from=15.5u to=16.5u
meas tran vod_end avg vod from=15.5u to=16.5u
meas tran vod1_end avg vod1 from=15.5u to=16.5u
meas tran tail1_low min tail1 from=15.5u to=16.5u
meas tran tail1_high max tail1 from=15.5u to=16.5u
meas tran tail2_low min tail2 from=15.5u to=16.5u
meas tran tail2_high max tail2 from=15.5u to=16.5u
meas tran vdd_end avg v(vdd) from=15.5u to=16.5u
let release = 10.5e-6
let finish = 16.5e-6
.include benches/pd_settle.inc
let wake_us = settle_us
let wake_vod1_mv = vod1_end*1e3
let wake_vod2_mv = vod_end*1e3
let wake_tail1_ua = tail1_low*1e6
let wake_tail2_ua = tail2_low*1e6
echo "wake_us = $&wake_us"
echo "wake_vod1_mv = $&wake_vod1_mv"
echo "wake_vod2_mv = $&wake_vod2_mv"
echo "wake_tail1_ua = $&wake_tail1_ua"
echo "wake_tail2_ua = $&wake_tail2_ua"
.endc
.end
