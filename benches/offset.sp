offset: differential output offset
.include ip/txfilter.sp
.include benches/dac_load.inc
.include benches/bias_feed.inc

* The single filter's offset, gain and state rows are read here. The I/Q pair's rows are on
* the iq bench, which runs the same 30 samples at every corner in a deck of its own.

vdd vdd 0 {vdd}

* DAC at mid-scale on both sides, differential AC for the gains in place
vcm emfc 0 {vdd/2}
vdp emfp emfc dc 0 ac 0.5
vdn emfn emfc dc 0 ac 0.5 180

xdut inp inn outp outn ibias pd trim4 trim3 trim2 trim1 trim0 vdd 0 txfilter
.include benches/trim_code.inc
.include benches/pd_pin.inc
.include benches/op_setup.inc

* keep the operating point that the ac run makes, so that one solution serves both
.option keepopinfo

.control
* open-loop gains at 1 kHz, and the operating point in the plot before them
ac dec 10 1k 2k
set acplot = "$curplot"
setplot previous
set core = xdut.xcore
.include benches/op_state.inc

let vos_out_mv = (v(outp) - v(outn))*1e3
let cm_out_mv = (v(outp) + v(outn))*500
echo "vos_out_mv = $&vos_out_mv"
echo "cm_out_mv = $&cm_out_mv"

* open-loop gain of each OTA in place at 1 kHz, as in the ac bench
setplot $acplot
let a1db = db(v(xdut.xcore.a1p,xdut.xcore.a1n)/v(xdut.g1p,xdut.g1n))
let a2db = db(v(outp,outn)/v(xdut.g2p,xdut.g2n))
meas ac ota1_gain find a1db at=1k
meas ac ota2_gain find a2db at=1k
echo "ota1_gain_db = $&ota1_gain"
echo "ota2_gain_db = $&ota2_gain"
.endc
.end
