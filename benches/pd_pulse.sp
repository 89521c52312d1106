pd_pulse: 2 us power-down pulse during a full-scale 1 MHz tone
.include ip/txfilter.sp
.include benches/dac_load.inc
.include benches/bias_feed.inc

vdd vdd 0 {vdd}

* sequence
* The tone plays from the operating point, pd is high from 2 to 4 us, and the tone stops at
* 10 us. The DAC and the bias current run on through the pulse, so the clamps also take the
* tone. Gains are read over [1, 2] us and, 5 us after pd falls, over [9, 10] us.
vpd pd_level 0 pwl(0 0 2u 0 2.01u 1 4u 1 4.01u 0)
bpd pd 0 v = v(vdd)*v(pd_level)

* full-scale 1 MHz tone at the DAC EMF, gated off at 10 us
* The tone is a plain sine rather than the DAC's 50 MS/s steps, whose edges held the time step
* at 5 ns and made the run more than three times as long.
.subckt dac_tone emfp emfn emfc
vtp emfp emfc sin(0 0.2 1meg)
vtn emfn emfc sin(0 -0.2 1meg)
.ends dac_tone
vcm emfc 0 {vdd/2}
xtone tonep tonen 0 dac_tone
vgate gate 0 pwl(0 1 10u 1 10.001u 0)
bdp emfp emfc v = v(tonep)*v(gate)
bdn emfn emfc v = v(tonen)*v(gate)

xdut inp inn outp outn ibias pd trim4 trim3 trim2 trim1 trim0 vdd 0 txfilter
.include benches/trim_code.inc
.include benches/op_setup.inc

.control
set core = xdut.xcore
save outp outn emfp emfn {$core}.a1p {$core}.a1n
save @n.{$core}.xota1.xm0.nsg13_lv_nmos[ids] @n.xreplica.xr0.nsg13_lv_nmos[ids]
tran 1n 11.5u 0 10n

* 1 MHz components of the output and the EMF, over one period
let phase = 2*pi*1e6*time
let out = v(outp) - v(outn)
let emf = v(emfp) - v(emfn)
let out_cos = out*cos(phase)
let out_sin = out*sin(phase)
let emf_cos = emf*cos(phase)
let emf_sin = emf*sin(phase)
unlet oc1 os1 ec1 es1 oc2 os2 ec2 es2
meas tran oc1 integ out_cos from=1u to=2u
meas tran os1 integ out_sin from=1u to=2u
meas tran ec1 integ emf_cos from=1u to=2u
meas tran es1 integ emf_sin from=1u to=2u
meas tran oc2 integ out_cos from=9u to=10u
meas tran os2 integ out_sin from=9u to=10u
meas tran ec2 integ emf_cos from=9u to=10u
meas tran es2 integ emf_sin from=9u to=10u
let gain_before_db = db(sqrt(oc1^2 + os1^2)/sqrt(ec1^2 + es1^2))
let gain_after_db = db(sqrt(oc2^2 + os2^2)/sqrt(ec2^2 + es2^2))

* idle differential outputs after the tone
let vod1 = v({$core}.a1p) - v({$core}.a1n)
unlet vod1_idle vod2_idle
meas tran vod1_idle avg vod1 from=11u to=11.5u
meas tran vod2_idle avg out from=11u to=11.5u

* tails in their window in every window read
let tail1 = @n.{$core}.xota1.xm0.nsg13_lv_nmos[ids]
let tail2 = @n.xreplica.xr0.nsg13_lv_nmos[ids]
unlet t1a t1b t2a t2b t1c t1d t2c t2d t1e t1f t2e t2f
meas tran t1a min tail1 from=1u to=2u
meas tran t1b max tail1 from=1u to=2u
meas tran t2a min tail2 from=1u to=2u
meas tran t2b max tail2 from=1u to=2u
meas tran t1c min tail1 from=9u to=10u
meas tran t1d max tail1 from=9u to=10u
meas tran t2c min tail2 from=9u to=10u
meas tran t2d max tail2 from=9u to=10u
meas tran t1e min tail1 from=11u to=11.5u
meas tran t1f max tail1 from=11u to=11.5u
meas tran t2e min tail2 from=11u to=11.5u
meas tran t2f max tail2 from=11u to=11.5u
let alive = t1a ge 180e-6 and t1b le 220e-6 and t2a ge 180e-6 and t2b le 220e-6
let alive = alive and t1c ge 180e-6 and t1d le 220e-6 and t2c ge 180e-6 and t2d le 220e-6
let alive = alive and t1e ge 180e-6 and t1f le 220e-6 and t2e ge 180e-6 and t2f le 220e-6

* figures, each failing when the filter is not proven alive
let gain_change_db = abs(gain_after_db - gain_before_db)
let vod1_idle_mv = vod1_idle*1e3
let vod2_idle_mv = vod2_idle*1e3
if alive < 0.5
  let gain_change_db = 99
  let vod1_idle_mv = 999
  let vod2_idle_mv = 999
end
let tail1_after_ua = t1c*1e6
let tail2_after_ua = t2c*1e6
echo "gain_before_db = $&gain_before_db"
echo "gain_after_db = $&gain_after_db"
echo "gain_change_db = $&gain_change_db"
echo "vod1_idle_mv = $&vod1_idle_mv"
echo "vod2_idle_mv = $&vod2_idle_mv"
echo "tail1_after_ua = $&tail1_after_ua"
echo "tail2_after_ua = $&tail2_after_ua"
.endc
.end
