noise: input-referred noise of the filter
.include ip/txfilter.sp
.include benches/dac_load.inc
.include benches/bias_feed.inc

vdd vdd 0 {vdd}

* DAC EMF, one differential source for .noise
vcm emfc 0 {vdd/2}
vd vd 0 dc 0 ac 1
edp emfp emfc vd 0 0.5
edn emfn emfc vd 0 -0.5

xdut inp inn outp outn ibias pd trim4 trim3 trim2 trim1 trim0 vdd 0 txfilter
.include benches/trim_code.inc
.include benches/pd_pin.inc
.include benches/op_setup.inc

.control
* state at the operating point
op
set core = xdut.xcore
.include benches/op_state.inc

* one point at 1 MHz; meas does not work on noise plots
noise v(outp,outn) vd dec 1 1meg 1meg
setplot noise1
let vn_in_1m_nv = inoise_spectrum*1e9
let vn_out_1m_nv = onoise_spectrum*1e9
echo "vn_in_1m_nv = $&vn_in_1m_nv"
echo "vn_out_1m_nv = $&vn_out_1m_nv"

* Sweep the spectrum for the datasheet's plots after the figures, so that they are not
* touched. The single point above makes no integrated plot, so this spectrum is noise2.
noise v(outp,outn) vd dec 20 10k 100meg
setplot noise2
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.txt inoise_spectrum onoise_spectrum
.endc
.end
