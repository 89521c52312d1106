iq_power: supply power and power-down current of the I/Q pair
.include ip/txfilter_iq.sp
.include ip/txfilter.sp
.include benches/iq_load.inc
.include benches/ota2_replicas.inc

* sequence
* The transient starts from the operating point with pd low, and both channels run until
* 2 us. pd then rises, and the DAC and the bias current switch off with it, as in the pd
* bench. Power is read over the last microsecond of running, and the power-down current
* over 4 to 5 us, 2 us into power-down.
vdd vdd 0 {vdd}
voff off 0 pwl(0 0 2u 0 2.02u 1)
bpd pd 0 v = v(vdd)*v(off)

* DAC at its common mode while running and at vss in power-down, its currents read
bcm emfc 0 v = v(vdd)/2*(1 - v(off))
vdp_i emfp_i emfc dc 0
vdn_i emfn_i emfc dc 0
vdp_q emfp_q emfc dc 0
vdn_q emfn_q emfc dc 0

* bias current stopped where it is made, its pin current read through vibias
bib 0 ibias_source i = 10u*(1 - v(off))
rib ibias_source 0 10meg
cib ibias_source 0 1p
vibias ibias_source ibias_iq dc 0

xiq inp_i inn_i outp_i outn_i inp_q inn_q outp_q outn_q ibias_iq pd trim4 trim3 trim2 trim1 trim0 vdd 0 txfilter_iq
.include benches/trim_code.inc
.include benches/op_setup_iq.inc

.control
* nodes and tails that the figures read
save vdd outp_i outn_i outp_q outn_q xiq.xcore_i.a1p xiq.xcore_i.a1n xiq.xcore_q.a1p xiq.xcore_q.a1n
save vdd#branch vibias#branch vdp_i#branch vdn_i#branch vdp_q#branch vdn_q#branch
set core = xiq.xcore_i
save @n.{$core}.xota1.xm0.nsg13_lv_nmos[ids] @n.xreplica_i.xr0.nsg13_lv_nmos[ids]
set core = xiq.xcore_q
save @n.{$core}.xota1.xm0.nsg13_lv_nmos[ids] @n.xreplica_q.xr0.nsg13_lv_nmos[ids]
tran 2n 5u 0 10n

* tails of all four OTAs over the last microsecond of running
set core = xiq.xcore_i
meas tran tail1_i_low min @n.{$core}.xota1.xm0.nsg13_lv_nmos[ids] from=1u to=2u
meas tran tail1_i_high max @n.{$core}.xota1.xm0.nsg13_lv_nmos[ids] from=1u to=2u
set core = xiq.xcore_q
meas tran tail1_q_low min @n.{$core}.xota1.xm0.nsg13_lv_nmos[ids] from=1u to=2u
meas tran tail1_q_high max @n.{$core}.xota1.xm0.nsg13_lv_nmos[ids] from=1u to=2u
meas tran tail2_i_low min @n.xreplica_i.xr0.nsg13_lv_nmos[ids] from=1u to=2u
meas tran tail2_i_high max @n.xreplica_i.xr0.nsg13_lv_nmos[ids] from=1u to=2u
meas tran tail2_q_low min @n.xreplica_q.xr0.nsg13_lv_nmos[ids] from=1u to=2u
meas tran tail2_q_high max @n.xreplica_q.xr0.nsg13_lv_nmos[ids] from=1u to=2u
let tails = vector(8)
let tails[0] = tail1_i_low
let tails[1] = tail1_i_high
let tails[2] = tail1_q_low
let tails[3] = tail1_q_high
let tails[4] = tail2_i_low
let tails[5] = tail2_i_high
let tails[6] = tail2_q_low
let tails[7] = tail2_q_high
let tail_low_ua = vecmin(tails)*1e6
let tail_high_ua = vecmax(tails)*1e6
echo "tail_low_ua = $&tail_low_ua"
echo "tail_high_ua = $&tail_high_ua"

* differential outputs of all four OTAs, which a latched OTA drives toward a rail
let vod1_i = v(xiq.xcore_i.a1p) - v(xiq.xcore_i.a1n)
let vod1_q = v(xiq.xcore_q.a1p) - v(xiq.xcore_q.a1n)
let vod2_i = v(outp_i) - v(outn_i)
let vod2_q = v(outp_q) - v(outn_q)
meas tran vod1_i_end avg vod1_i from=1u to=2u
meas tran vod1_q_end avg vod1_q from=1u to=2u
meas tran vod2_i_end avg vod2_i from=1u to=2u
meas tran vod2_q_end avg vod2_q from=1u to=2u
let dms = vector(4)
let dms[0] = abs(vod1_i_end)
let dms[1] = abs(vod1_q_end)
let dms[2] = abs(vod2_i_end)
let dms[3] = abs(vod2_q_end)
let vod_mv = vecmax(dms)*1e3
echo "vod_mv = $&vod_mv"

* supply power while running
meas tran idd avg vdd#branch from=1u to=2u
meas tran vdd_run avg v(vdd) from=1u to=2u
let power_mw = -idd*vdd_run*1e3

* power-down current from every source, 2 us after pd rises
meas tran pd_vdd avg vdd#branch from=4u to=5u
meas tran pd_ibias avg vibias#branch from=4u to=5u
meas tran pd_dacp_i avg vdp_i#branch from=4u to=5u
meas tran pd_dacn_i avg vdn_i#branch from=4u to=5u
meas tran pd_dacp_q avg vdp_q#branch from=4u to=5u
meas tran pd_dacn_q avg vdn_q#branch from=4u to=5u
let pd_vdd_ua = abs(pd_vdd)*1e6
let pd_ibias_ua = abs(pd_ibias)*1e6
let pd_dac_ua = (abs(pd_dacp_i) + abs(pd_dacn_i) + abs(pd_dacp_q) + abs(pd_dacn_q))*1e6
let pd_current_ua = pd_vdd_ua + pd_ibias_ua + pd_dac_ua
echo "pd_vdd_ua = $&pd_vdd_ua"
echo "pd_ibias_ua = $&pd_ibias_ua"
echo "pd_dac_ua = $&pd_dac_ua"

* A pair that has not started draws less and leaks no more, so it prints neither figure.
let alive = 1
if tail_low_ua < 180 or tail_high_ua > 220
  let alive = 0
end
if vod_mv > 30
  let alive = 0
end
if alive > 0.5
  echo "power_mw = $&power_mw"
  echo "pd_current_ua = $&pd_current_ua"
end
.endc
.end
