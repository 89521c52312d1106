trim_step: trim code steps during a full-scale 1 MHz tone
.include ip/txfilter.sp
.include benches/dac_load.inc
.include benches/bias_feed.inc

vdd vdd 0 {vdd}

* full-scale 1 MHz tone at the DAC EMF
* The tone is a plain sine rather than the DAC's 50 MS/s steps, whose edges held the time step
* near 2 ns and doubled the run. The glitch and its recovery were the same within 5 ns at tt.
vcm emfc 0 {vdd/2}
vtp emfp emfc sin(0 0.2 1meg)
vtn emfn emfc sin(0 -0.2 1meg)

xdut inp inn outp outn ibias pd trim4 trim3 trim2 trim1 trim0 vdd 0 txfilter
.include benches/pd_pin.inc

* the code at the start, which the nodesets read
.param code=13
.include benches/op_setup.inc

* code 13, then 0 at t1, 31 at t2 and 13 at t3
* The pins follow the supply, as in trim_code.inc.
.param t1=1.01u t2=2.01u t3=3.01u
vb4 b4 0 pwl(0 0 {t2} 0 {t2+1n} 1 {t3} 1 {t3+1n} 0)
vb3 b3 0 pwl(0 1 {t1} 1 {t1+1n} 0 {t2} 0 {t2+1n} 1)
vb2 b2 0 pwl(0 1 {t1} 1 {t1+1n} 0 {t2} 0 {t2+1n} 1)
vb1 b1 0 pwl(0 0 {t2} 0 {t2+1n} 1 {t3} 1 {t3+1n} 0)
vb0 b0 0 pwl(0 1 {t1} 1 {t1+1n} 0 {t2} 0 {t2+1n} 1)
btrim4 trim4 0 v = v(vdd)*v(b4)
btrim3 trim3 0 v = v(vdd)*v(b3)
btrim2 trim2 0 v = v(vdd)*v(b2)
btrim1 trim1 0 v = v(vdd)*v(b1)
btrim0 trim0 0 v = v(vdd)*v(b0)

.control
* nodes that the figures read
set core = xdut.xcore
save outp outn {$core}.a1p {$core}.a1n {$core}.xp {$core}.xn xdut.g1p xdut.g1n xdut.g2p xdut.g2n vdd#branch
save @n.{$core}.xota1.xm0.nsg13_lv_nmos[ids] @n.xreplica.xr0.nsg13_lv_nmos[ids]
tran 1n 4.01u 0 10n
set run = "$curplot"

* step times, and the idle window of half a period before the first step
set idle_from = 0.51e-6
set t1 = 1.01e-6
set t2 = 2.01e-6
set t3 = 3.01e-6
set t4 = 4.01e-6
set omega = 6.283185307e6

* common modes, differential outputs, supply and tails
let cm_x = (v({$core}.xp) + v({$core}.xn))/2
let cm_vg1 = (v(xdut.g1p) + v(xdut.g1n))/2
let cm_vg2 = (v(xdut.g2p) + v(xdut.g2n))/2
let vod1 = v({$core}.a1p) - v({$core}.a1n)
let vod2 = v(outp) - v(outn)
let idd = -i(vdd)
let tail1 = @n.{$core}.xota1.xm0.nsg13_lv_nmos[ids]
let tail2 = @n.xreplica.xr0.nsg13_lv_nmos[ids]

* means and fits on a copy of the run on an even 1 ns grid
linearize cm_x cm_vg1 cm_vg2 vod1 vod2 idd tail1 tail2
set grid = "$curplot"

* idle common modes, the means before the first step
let idle = (time ge $idle_from) and (time lt $t1)
let idle_x = mean(cm_x*idle)/mean(idle)
let idle_vg1 = mean(cm_vg1*idle)/mean(idle)
let idle_vg2 = mean(cm_vg2*idle)/mean(idle)
let idle_idd = mean(idd*idle)/mean(idle)
let points = mean(idle)*length(time)
set idle_x = "$&idle_x"
set idle_vg1 = "$&idle_vg1"
set idle_vg2 = "$&idle_vg2"

* tone before the steps and after each, a DC term and a sine and cosine at 1 MHz
* Each fit takes half a period, the idle window or the second half microsecond after a
* step, by least squares (Cramer's rule on the normal equations).
let fit_from = vector(4)
let fit_to = vector(4)
let fit_from[0] = $idle_from
let fit_from[1] = $t1 + 0.5e-6
let fit_from[2] = $t2 + 0.5e-6
let fit_from[3] = $t3 + 0.5e-6
let fit_to[0] = $t1
let fit_to[1] = $t2
let fit_to[2] = $t3
let fit_to[3] = $t4
let fit_dc = vector(4)
let fit_sin = vector(4)
let fit_cos = vector(4)
let fit_dc1 = vector(4)
let tail1_fit = vector(4)
let tail2_fit = vector(4)
let sine = sin($omega*time)
let cosine = cos($omega*time)
let k = 0
while k < 4
  let w = (time ge fit_from[k]) and (time lt fit_to[k])
  let count = mean(w)*length(time)
  if count < points
    let points = count
  end
  let m_s = mean(sine*w)/mean(w)
  let m_c = mean(cosine*w)/mean(w)
  let m_ss = mean(sine*sine*w)/mean(w)
  let m_sc = mean(sine*cosine*w)/mean(w)
  let m_cc = mean(cosine*cosine*w)/mean(w)
  let det = m_ss*m_cc - m_sc*m_sc - m_s*(m_s*m_cc - m_sc*m_c) + m_c*(m_s*m_sc - m_ss*m_c)

  * filter output, then ota1's output for its DC term
  let m_y = mean(vod2*w)/mean(w)
  let m_ys = mean(vod2*sine*w)/mean(w)
  let m_yc = mean(vod2*cosine*w)/mean(w)
  let fit_dc[k] = (m_y*(m_ss*m_cc - m_sc*m_sc) - m_s*(m_ys*m_cc - m_sc*m_yc) + m_c*(m_ys*m_sc - m_ss*m_yc))/det
  let fit_sin[k] = ((m_ys*m_cc - m_sc*m_yc) - m_y*(m_s*m_cc - m_sc*m_c) + m_c*(m_s*m_yc - m_ys*m_c))/det
  let fit_cos[k] = ((m_ss*m_yc - m_ys*m_sc) - m_s*(m_s*m_yc - m_ys*m_c) + m_y*(m_s*m_sc - m_ss*m_c))/det
  let m_y = mean(vod1*w)/mean(w)
  let m_ys = mean(vod1*sine*w)/mean(w)
  let m_yc = mean(vod1*cosine*w)/mean(w)
  let fit_dc1[k] = (m_y*(m_ss*m_cc - m_sc*m_sc) - m_s*(m_ys*m_cc - m_sc*m_yc) + m_c*(m_ys*m_sc - m_ss*m_yc))/det
  let tail1_fit[k] = mean(tail1*w)/mean(w)
  let tail2_fit[k] = mean(tail2*w)/mean(w)
  let k = k + 1
end
let amplitude = sqrt(fit_sin*fit_sin + fit_cos*fit_cos)

* error against the settled tone after each step, and the last time it exceeds 5 mV
* The error runs up to the next step, so a residual above 5 mV in the fit window counts.
let error_mv = vector(3)
let recovery_us = vector(3)
let k = 0
while k < 3
  let w = (time ge fit_from[k+1] - 0.5e-6) and (time lt fit_to[k+1])
  let fit = fit_dc[k+1] + fit_sin[k+1]*sine + fit_cos[k+1]*cosine
  let deviation = abs(vod2 - fit)*w
  let error_mv[k] = vecmax(deviation)*1e3
  let late = time*(deviation gt 0.005)
  let recovery_us[k] = (vecmax(late) - fit_from[k+1] + 0.5e-6)*1e6
  if recovery_us[k] < 0
    let recovery_us[k] = 0
  end

  * A step that is still settling in the fit window moves the fit's DC term, since the
  * fit takes part of the decay into it, so a DC term 5 mV from the idle one counts as
  * the whole window.
  if abs(fit_dc[k+1] - fit_dc[0]) > 0.005
    let recovery_us[k] = 1
  end
  let k = k + 1
end

* state after the last step
let tone_change_db = db(amplitude[3]/amplitude[0])
let dc1_mv = fit_dc1[3]*1e3
let dc2_mv = fit_dc[3]*1e3
let tail1_ua = tail1_fit[3]*1e6
let tail2_ua = tail2_fit[3]*1e6
let amplitude_mv = amplitude[0]*1e3
let recovery_max_us = vecmax(recovery_us)
let glitch_max_mv = vecmax(error_mv)
let idd_idle_ma = idle_idd*1e3

* largest common-mode excursions and the peak supply current, on the run's own points
setplot $run
let after = time ge $t1
let cm_x_mv = vecmax(abs(cm_x - $idle_x)*after)*1e3
let cm_vg1_mv = vecmax(abs(cm_vg1 - $idle_vg1)*after)*1e3
let cm_vg2_mv = vecmax(abs(cm_vg2 - $idle_vg2)*after)*1e3
let idd_peak_ma = vecmax(idd*after)*1e3
setplot $grid
let cm_x_mv = {$run}.cm_x_mv
let cm_vg1_mv = {$run}.cm_vg1_mv
let cm_vg2_mv = {$run}.cm_vg2_mv
let idd_peak_ma = {$run}.idd_peak_ma

* a window without its points, or a tone that is not there, fails every figure
if points < 400
  let cm_x_mv = 1e3
  let cm_vg1_mv = 1e3
  let cm_vg2_mv = 1e3
  let recovery_max_us = 1e3
  let tone_change_db = 1e3
  let dc1_mv = 1e3
  let dc2_mv = 1e3
  let tail1_ua = 0
  let tail2_ua = 0
end
if amplitude_mv < 10
  let tone_change_db = 1e3
end

echo "cm_x_mv = $&cm_x_mv"
echo "cm_vg1_mv = $&cm_vg1_mv"
echo "cm_vg2_mv = $&cm_vg2_mv"
echo "idd_idle_ma = $&idd_idle_ma"
echo "idd_peak_ma = $&idd_peak_ma"
let glitch_13_0_mv = error_mv[0]
echo "glitch_13_0_mv = $&glitch_13_0_mv"
let glitch_0_31_mv = error_mv[1]
echo "glitch_0_31_mv = $&glitch_0_31_mv"
let glitch_31_13_mv = error_mv[2]
echo "glitch_31_13_mv = $&glitch_31_13_mv"
echo "glitch_max_mv = $&glitch_max_mv"
let recovery_13_0_us = recovery_us[0]
echo "recovery_13_0_us = $&recovery_13_0_us"
let recovery_0_31_us = recovery_us[1]
echo "recovery_0_31_us = $&recovery_0_31_us"
let recovery_31_13_us = recovery_us[2]
echo "recovery_31_13_us = $&recovery_31_13_us"
echo "recovery_max_us = $&recovery_max_us"
echo "amplitude_mv = $&amplitude_mv"
echo "tone_change_db = $&tone_change_db"
echo "dc1_mv = $&dc1_mv"
echo "dc2_mv = $&dc2_mv"
echo "tail1_ua = $&tail1_ua"
echo "tail2_ua = $&tail2_ua"
.endc
.end
