tran: 1 MHz tone and its 49 MHz image through the filter
.include ip/txfilter.sp
.include benches/dac_load.inc
.include benches/bias_feed.inc

vdd vdd 0 {vdd}

* DAC at full scale, coherent 1 MHz tone
vcm emfc 0 {vdd/2}
.include benches/dac_1m.inc

xdut inp inn outp outn ibias pd trim4 trim3 trim2 trim1 trim0 vdd 0 txfilter
.include benches/trim_code.inc
.include benches/pd_pin.inc
.include benches/op_setup.inc

.control
* state at the operating point
op
set core = xdut.xcore
.include benches/op_state.inc

* small-signal gain at the tone, for comparison
ac lin 1 1meg 1meg
let gain_ac = db(v(outp,outn)/v(emfp,emfn))

* fourier must reach harmonic 51 on a fine grid
* It reads the last period, after a microsecond in which the filter settles from the DAC's
* first sample, which the operating point already holds.
set nfreqs = 60
set fourgridsize = 8000
save outp outn emfp emfn
tran 0.5n 2u 0 0.5n
fourier 1meg v(outp,outn) v(emfp,emfn)

* gains and image levels referred to the EMF
let out1 = fourier11[1][1]
let out49 = fourier11[1][49]
let emf1 = fourier12[1][1]
let emf49 = fourier12[1][49]
let gain_db = db(out1/emf1)
let image_rej_db = db(out1/emf1) - db(out49/emf49)
let dac_image_db = db(emf49/emf1)
let gain_ac_db = ac1.gain_ac
let ac_tran_diff_db = abs(gain_db - gain_ac_db)
echo "gain_db = $&gain_db"
echo "image_rej_db = $&image_rej_db"
echo "dac_image_db = $&dac_image_db"
echo "gain_ac_db = $&gain_ac_db"
echo "ac_tran_diff_db = $&ac_tran_diff_db"
.endc
.end
