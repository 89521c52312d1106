hd3: third harmonic and input-stage headroom of a 500 kHz full-scale tone
.include ip/txfilter.sp
.include benches/dac_load.inc
.include benches/bias_feed.inc

vdd vdd 0 {vdd}

* full-scale 500 kHz tone at the DAC EMF, common mode moved by dac_shift
* The tone is a plain sine rather than the DAC's 50 MS/s steps, whose edges held the time step
* at 2 ns. At ss_hot both gave HD3 within 0.02 dB and every margin within 0.7 mV, in a fifth of
* the time.
.param dac_shift=0
vcm emfc 0 {vdd/2+dac_shift}
vtp emfp emfc sin(0 0.2 500k)
vtn emfn emfc sin(0 -0.2 500k)

xdut inp inn outp outn ibias pd trim4 trim3 trim2 trim1 trim0 vdd 0 txfilter
.include benches/trim_code.inc
.include benches/pd_pin.inc
.include benches/op_setup.inc

* ota2 copies of both sides, for the saturation voltages over the tone
xsidep xdut.xcore.xota2.tail xdut.xcore.xota2.tailcm xdut.ib2 xdut.xcore.xota2.d1
+ xdut.xcore.xota2.x1 xdut.xcore.xota2.vcas xdut.g2p ota2_replicas
xsiden xdut.xcore.xota2.tail xdut.xcore.xota2.tailcm xdut.ib2 xdut.xcore.xota2.d2
+ xdut.xcore.xota2.x2 xdut.xcore.xota2.vcas xdut.g2n ota2_replicas

.control
* state at the operating point
op
set core = xdut.xcore
.include benches/op_state.inc

* nodes and saturation voltages of the headroom figures
* ngspice gives vdss in a transient once it is saved, so each margin is taken sample by sample.
set ota1 = xdut.xcore.xota1
set ota2 = xdut.xcore.xota2
save outp outn
save {$ota1}.tail {$ota1}.tailcm {$ota1}.d1 {$ota1}.d2 {$ota1}.x1 {$ota1}.x2
save {$ota2}.tail {$ota2}.tailcm {$ota2}.d1 {$ota2}.d2 {$ota2}.x1 {$ota2}.x2
save @n.{$ota1}.xm0.nsg13_lv_nmos[vdss] @n.{$ota1}.xmc0.nsg13_lv_nmos[vdss]
save @n.{$ota1}.xm1.nsg13_lv_nmos[vdss] @n.{$ota1}.xm2.nsg13_lv_nmos[vdss]
save @n.{$ota1}.xm11.nsg13_lv_nmos[vdss] @n.{$ota1}.xm12.nsg13_lv_nmos[vdss]
save @n.xsidep.xr0.nsg13_lv_nmos[vdss] @n.xsidep.xrc0.nsg13_lv_nmos[vdss]
save @n.xsidep.xr1.nsg13_lv_nmos[vdss] @n.xsiden.xr1.nsg13_lv_nmos[vdss]
save @n.xsidep.xr11.nsg13_lv_nmos[vdss] @n.xsiden.xr11.nsg13_lv_nmos[vdss]

set nfreqs = 10
set fourgridsize = 8000
tran 0.5n 3u 0 10n
fourier 500k v(outp,outn)
let hd3_dbc = db(fourier11[1][3]/fourier11[1][1])
let vout_pp_mv = 2e3*fourier11[1][1]
echo "hd3_dbc = $&hd3_dbc"
echo "vout_pp_mv = $&vout_pp_mv"

* smallest headroom over the whole tone, VDS less vdss in mV, the worse side of each pair
let tail1 = v({$ota1}.tail) - @n.{$ota1}.xm0.nsg13_lv_nmos[vdss]
let cmtail1 = v({$ota1}.tailcm) - @n.{$ota1}.xmc0.nsg13_lv_nmos[vdss]
let pair1p = v({$ota1}.d1) - v({$ota1}.tail) - @n.{$ota1}.xm1.nsg13_lv_nmos[vdss]
let pair1n = v({$ota1}.d2) - v({$ota1}.tail) - @n.{$ota1}.xm2.nsg13_lv_nmos[vdss]
let cascode1p = v({$ota1}.x1) - v({$ota1}.d1) - @n.{$ota1}.xm11.nsg13_lv_nmos[vdss]
let cascode1n = v({$ota1}.x2) - v({$ota1}.d2) - @n.{$ota1}.xm12.nsg13_lv_nmos[vdss]
let tail2 = v({$ota2}.tail) - @n.xsidep.xr0.nsg13_lv_nmos[vdss]
let cmtail2 = v({$ota2}.tailcm) - @n.xsidep.xrc0.nsg13_lv_nmos[vdss]
let pair2p = v({$ota2}.d1) - v({$ota2}.tail) - @n.xsidep.xr1.nsg13_lv_nmos[vdss]
let pair2n = v({$ota2}.d2) - v({$ota2}.tail) - @n.xsiden.xr1.nsg13_lv_nmos[vdss]
let cascode2p = v({$ota2}.x1) - v({$ota2}.d1) - @n.xsidep.xr11.nsg13_lv_nmos[vdss]
let cascode2n = v({$ota2}.x2) - v({$ota2}.d2) - @n.xsiden.xr11.nsg13_lv_nmos[vdss]

let tail1_tone_mv = vecmin(tail1)*1e3
let cmtail1_tone_mv = vecmin(cmtail1)*1e3
let pair1_tone_mv = vecmin(pair1p)*1e3
let pair1_tone_n_mv = vecmin(pair1n)*1e3
let cascode1_tone_mv = vecmin(cascode1p)*1e3
let cascode1_tone_n_mv = vecmin(cascode1n)*1e3
let tail2_tone_mv = vecmin(tail2)*1e3
let cmtail2_tone_mv = vecmin(cmtail2)*1e3
let pair2_tone_mv = vecmin(pair2p)*1e3
let pair2_tone_n_mv = vecmin(pair2n)*1e3
let cascode2_tone_mv = vecmin(cascode2p)*1e3
let cascode2_tone_n_mv = vecmin(cascode2n)*1e3
if pair1_tone_n_mv < pair1_tone_mv
  let pair1_tone_mv = pair1_tone_n_mv
end
if cascode1_tone_n_mv < cascode1_tone_mv
  let cascode1_tone_mv = cascode1_tone_n_mv
end
if pair2_tone_n_mv < pair2_tone_mv
  let pair2_tone_mv = pair2_tone_n_mv
end
if cascode2_tone_n_mv < cascode2_tone_mv
  let cascode2_tone_mv = cascode2_tone_n_mv
end
echo "tail1_tone_mv = $&tail1_tone_mv"
echo "cmtail1_tone_mv = $&cmtail1_tone_mv"
echo "pair1_tone_mv = $&pair1_tone_mv"
echo "cascode1_tone_mv = $&cascode1_tone_mv"
echo "tail2_tone_mv = $&tail2_tone_mv"
echo "cmtail2_tone_mv = $&cmtail2_tone_mv"
echo "pair2_tone_mv = $&pair2_tone_mv"
echo "cascode2_tone_mv = $&cascode2_tone_mv"
.endc
.end
