trim: response and state at every trim code
.include ip/txfilter.sp
.include benches/dac_load.inc
.include benches/bias_feed.inc

vdd vdd 0 {vdd}

* DAC EMF, differential around VDD/2
vcm emfc 0 {vdd/2}
vdp emfp emfc dc 0 ac 0.5
vdn emfc emfn dc 0 ac 0.5

xdut inp inn outp outn ibias pd trim4 trim3 trim2 trim1 trim0 vdd 0 txfilter

* trim pins, whose code the loop sets with a reset so that the trim drive's nodesets follow it
.include benches/trim_code.inc
.include benches/pd_pin.inc

* starting point
* model.trim runs this deck twice: once for the operating point at code 13 from op_setup.inc,
* then for every code with that operating point as nodesets in place of op_setup.inc.
.include benches/op_setup.inc

* The sweep's nodesets leave out cap_array's nets, which follow the code, so these follow it.
.include benches/op_setup_trim.inc

* keep each ac run's operating point
.option keepopinfo

.control
* one line per code for model.trim
* Each ac run makes its own operating point, which keepopinfo keeps in the plot before it. A
* failed meas keeps its old value, so each -3 dB result is set to -1 first and a code whose
* measure missed is written with -1, which model.trim refuses.
shell rm -f trim_codes.txt
set core = xdut.xcore
let k = 0
while k < 32
  alterparam code = $&k
  reset
  ac dec 100 10k 60meg
  set acplot = "$curplot"
  setplot previous
  set opplot = "$curplot"
  setplot $acplot
  let cm1_mv = (({$opplot}.v(xdut.xcore.a1p) + {$opplot}.v(xdut.xcore.a1n))/2 - {$opplot}.v(vdd)/2)*1e3
  let cm2_mv = (({$opplot}.v(outp) + {$opplot}.v(outn))/2 - {$opplot}.v(vdd)/2)*1e3
  let dm1_mv = ({$opplot}.v(xdut.xcore.a1p) - {$opplot}.v(xdut.xcore.a1n))*1e3
  let dm2_mv = ({$opplot}.v(outp) - {$opplot}.v(outn))*1e3

  * tail currents at the ac run's operating point, ota2's from its replica
  let tail1_ua = @n.{$core}.xota1.xm0.nsg13_lv_nmos[ids]*1e6
  let tail2_ua = @n.xreplica.xr0.nsg13_lv_nmos[ids]*1e6

  * passband at 10 kHz, -3 dB point and 50 MHz
  let hdb = db(v(outp,outn)/v(emfp,emfn))
  let gain_lf = hdb[0]
  let hnorm = hdb - gain_lf
  let f3db = -1
  meas ac f3db when hnorm=-3 fall=1
  let h50 = 1
  meas ac h50 find hnorm at=50meg
  let atten_db = -h50

  * passband peaking over 10 kHz, zero where the response never rises
  let peak_db = vecmax(hnorm)
  echo "code $&k f3db_hz $&f3db atten_db $&atten_db peak_db $&peak_db cm1_mv $&cm1_mv cm2_mv $&cm2_mv dm1_mv $&dm1_mv dm2_mv $&dm2_mv tail1_ua $&tail1_ua tail2_ua $&tail2_ua" >> trim_codes.txt
  echo "trim code $&k: $&f3db Hz, $&atten_db dB at 50 MHz"
  let k = k + 1
end
.endc
.end
