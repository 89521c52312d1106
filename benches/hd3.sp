hd3: third harmonic of a 500 kHz full-scale tone
.include ip/txfilter.sp
.include benches/dac_load.inc
.include benches/bias_feed.inc

vdd vdd 0 {vdd}

* DAC at full scale, coherent 500 kHz tone
vcm emfc 0 {vdd/2}
.include benches/dac_500k.inc

xdut inp inn outp outn ibias trim4 trim3 trim2 trim1 trim0 vdd 0 txfilter
.include benches/trim_code.inc
.include benches/op_setup.inc

.control
* state at the operating point
op
set core = xdut.xcore
.include benches/op_state.inc

set nfreqs = 10
set fourgridsize = 8000
tran 0.5n 6u 0 1n
fourier 500k v(outp,outn)
let hd3_dbc = db(fourier11[1][3]/fourier11[1][1])
let vout_pp_mv = 2e3*fourier11[1][1]
echo "hd3_dbc = $&hd3_dbc"
echo "vout_pp_mv = $&vout_pp_mv"
.endc
.end
