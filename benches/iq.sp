iq: gain and phase match and crosstalk of the I/Q pair
.include ip/txfilter_iq.sp
.include ip/txfilter.sp
.include benches/iq_load.inc
.include benches/ota2_replicas.inc

* The pair runs in a deck of its own with the offset bench's 30 mismatch samples. Beside the
* single filter in the offset deck each sample cost 61 CPU s more than the offset run alone,
* against about 22 s here, because ngspice's expansion and matrix load grow faster than the
* deck (design failures, "I/Q pair inside the offset deck").

vdd vdd 0 {vdd}

* DAC at mid-scale on both channels, I driven in the first AC run
vcm emfc 0 {vdd/2}
vdp_i emfp_i emfc dc 0 ac 0.5
vdn_i emfn_i emfc dc 0 ac 0.5 180
vdp_q emfp_q emfc dc 0 ac 0
vdn_q emfn_q emfc dc 0 ac 0 180

* 10 uA with 10 Mohm and 1 pF of source impedance, as in bias_feed.inc
ib_iq 0 ibias_iq dc 10u
rib_iq ibias_iq 0 10meg
cib_iq ibias_iq 0 1p

xiq inp_i inn_i outp_i outn_i inp_q inn_q outp_q outn_q ibias_iq pd trim4 trim3 trim2 trim1 trim0 vdd 0 txfilter_iq
.include benches/trim_code.inc
.include benches/pd_pin.inc
.include benches/op_setup_iq.inc

* keep the operating point that the first ac run makes
.option keepopinfo

.control
* I channel driven, and the operating point in the plot before
* The grid holds 1 MHz exactly and puts 2 MHz 0.2 % past its point at 1.995 MHz.
ac dec 10 100k 2.6meg
set acplot = "$curplot"
setplot previous

* state of both channels: tails, differential outputs and common modes of all four OTAs
set core = xiq.xcore_i
let tails = vector(4)
let tails[0] = @n.{$core}.xota1.xm0.nsg13_lv_nmos[ids]*1e6
let tails[1] = @n.xreplica_i.xr0.nsg13_lv_nmos[ids]*1e6
set core = xiq.xcore_q
let tails[2] = @n.{$core}.xota1.xm0.nsg13_lv_nmos[ids]*1e6
let tails[3] = @n.xreplica_q.xr0.nsg13_lv_nmos[ids]*1e6
let dms = vector(4)
let dms[0] = abs(v(xiq.xcore_i.a1p) - v(xiq.xcore_i.a1n))*1e3
let dms[1] = abs(v(outp_i) - v(outn_i))*1e3
let dms[2] = abs(v(xiq.xcore_q.a1p) - v(xiq.xcore_q.a1n))*1e3
let dms[3] = abs(v(outp_q) - v(outn_q))*1e3
let cms = vector(4)
let cms[0] = abs((v(xiq.xcore_i.a1p) + v(xiq.xcore_i.a1n))/2 - v(vdd)/2)*1e3
let cms[1] = abs((v(outp_i) + v(outn_i))/2 - v(vdd)/2)*1e3
let cms[2] = abs((v(xiq.xcore_q.a1p) + v(xiq.xcore_q.a1n))/2 - v(vdd)/2)*1e3
let cms[3] = abs((v(outp_q) + v(outn_q))/2 - v(vdd)/2)*1e3
let op_tail_low_ua = vecmin(tails)
let op_tail_high_ua = vecmax(tails)
let op_dm_mv = vecmax(dms)
let op_cm_mv = vecmax(cms)
echo "op_tail_low_ua = $&op_tail_low_ua"
echo "op_tail_high_ua = $&op_tail_high_ua"
echo "op_dm_mv = $&op_dm_mv"
echo "op_cm_mv = $&op_cm_mv"

* A pair with an OTA off, starved or latched can match as well as a live one.
let alive = 1
if op_tail_low_ua < 180 or op_tail_high_ua > 220
  let alive = 0
end
if op_dm_mv > 30 or op_cm_mv > 30
  let alive = 0
end
set opplot = "$curplot"

* I channel's response from its DAC EMF, and what reaches the Q channel's output
setplot $acplot
let out_i_re = real(v(outp_i) - v(outn_i))
let out_i_im = imag(v(outp_i) - v(outn_i))
let out_q_re = real(v(outp_q) - v(outn_q))
let out_q_im = imag(v(outp_q) - v(outn_q))
meas ac i1_re find out_i_re at=1meg
meas ac i1_im find out_i_im at=1meg
meas ac i2_re find out_i_re at=2meg
meas ac i2_im find out_i_im at=2meg
meas ac to_q_re find out_q_re at=1meg
meas ac to_q_im find out_q_im at=1meg

* Q channel driven, I at its common mode
alter @vdp_i[acmag] = 0
alter @vdn_i[acmag] = 0
alter @vdp_q[acmag] = 0.5
alter @vdn_q[acmag] = 0.5
ac dec 10 100k 2.6meg
let out_i_re = real(v(outp_i) - v(outn_i))
let out_i_im = imag(v(outp_i) - v(outn_i))
let out_q_re = real(v(outp_q) - v(outn_q))
let out_q_im = imag(v(outp_q) - v(outn_q))
meas ac q1_re find out_q_re at=1meg
meas ac q1_im find out_q_im at=1meg
meas ac q2_re find out_q_re at=2meg
meas ac q2_im find out_q_im at=2meg
meas ac to_i_re find out_i_re at=1meg
meas ac to_i_im find out_i_im at=1meg

* responses of both runs, the first run's from its own plot
* A measure that found no point leaves its name undefined, which stops the run with an error.
let out_i1 = {$acplot}.i1_re + j({$acplot}.i1_im)
let out_i2 = {$acplot}.i2_re + j({$acplot}.i2_im)
let to_q = {$acplot}.to_q_re + j({$acplot}.to_q_im)
let out_q1 = q1_re + j(q1_im)
let out_q2 = q2_re + j(q2_im)
let to_i = to_i_re + j(to_i_im)

* I over Q at each frequency: gain and phase difference
let ratio1 = out_i1/out_q1
let ratio2 = out_i2/out_q2
let gain_1m_db = db(ratio1)
let gain_2m_db = db(ratio2)
let phase_1m_deg = ph(ratio1)*180/pi
let phase_2m_deg = ph(ratio2)*180/pi

* sideband suppression of the pair, capped near 200 dB where both channels are equal
let g = mag(ratio1)
let c = 2*g*cos(ph(ratio1))
let sbs_1m_db = 10*log10((1 + c + g*g)/(1 - c + g*g + 1e-20))
let g = mag(ratio2)
let c = 2*g*cos(ph(ratio2))
let sbs_2m_db = 10*log10((1 + c + g*g)/(1 - c + g*g + 1e-20))

* crosstalk at 1 MHz below the driven channel's output, capped near 240 dB
let xtalk_iq_db = -db(mag(to_q)/mag(out_i1) + 1e-12)
let xtalk_qi_db = -db(mag(to_i)/mag(out_q1) + 1e-12)

* A dead pair prints no mismatch figures, because no single value can fail a sigma, and its
* suppression and crosstalk read 0 dB.
let alive = {$opplot}.alive
if alive > 0.5
  echo "gain_1m_db = $&gain_1m_db"
  echo "gain_2m_db = $&gain_2m_db"
  echo "phase_1m_deg = $&phase_1m_deg"
  echo "phase_2m_deg = $&phase_2m_deg"
else
  let sbs_1m_db = 0
  let sbs_2m_db = 0
  let xtalk_iq_db = 0
  let xtalk_qi_db = 0
end
echo "sbs_1m_db = $&sbs_1m_db"
echo "sbs_2m_db = $&sbs_2m_db"
echo "xtalk_iq_db = $&xtalk_iq_db"
echo "xtalk_qi_db = $&xtalk_qi_db"
.endc
.end
