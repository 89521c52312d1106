trim: -3 dB frequency and 50 MHz attenuation at every trim code
.include ip/txfilter.sp
.include benches/dac_load.inc
.include benches/bias_feed.inc

vdd vdd 0 {vdd}

* DAC EMF, differential around VDD/2
vcm emfc 0 {vdd/2}
vdp emfp emfc dc 0 ac 0.5
vdn emfc emfn dc 0 ac 0.5

xdut inp inn outp outn ibias trim4 trim3 trim2 trim1 trim0 vdd 0 txfilter
.include benches/trim_code.inc
.include benches/op_setup.inc

.control
* one line per code for the post script
* A failed meas keeps its old value, so each result is set to -1 first and a code whose
* measure missed is written with -1, which the post script refuses.
shell rm -f trim_codes.txt
let k = 0
while k < 32
  alterparam code = $&k
  reset
  op
  let cm1_mv = ((v(xdut.xcore.a1p) + v(xdut.xcore.a1n))/2 - v(vdd)/2)*1e3
  let cm2_mv = ((v(outp) + v(outn))/2 - v(vdd)/2)*1e3

  * reference and 50 MHz, then a fine sweep around the corner
  ac lin 2 10k 50meg
  let hdb = db(v(outp,outn)/v(emfp,emfn))
  let gain_lf = hdb[0]
  let atten_db = hdb[0] - hdb[1]
  ac dec 400 2meg 9meg
  let hnorm = db(v(outp,outn)/v(emfp,emfn)) - gain_lf
  let f3db = -1
  meas ac f3db when hnorm=-3 fall=1
  echo "code $&k f3db_hz $&f3db atten_db $&atten_db cm1_mv $&cm1_mv cm2_mv $&cm2_mv" >> trim_codes.txt
  echo "trim code $&k: $&f3db Hz"
  let k = k + 1
end
.endc
.end
