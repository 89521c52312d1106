ac: filter response from the DAC EMF
.include ip/txfilter.sp
.include benches/dac_load.inc
.include benches/bias_feed.inc

vdd vdd 0 {vdd}

* DAC EMF, differential around VDD/2
vcm emfc 0 {vdd/2}
vdp emfp emfc dc 0 ac 0.5
vdn emfc emfn dc 0 ac 0.5

xdut inp inn outp outn ibias pd trim4 trim3 trim2 trim1 trim0 vdd 0 txfilter
.include benches/trim_code.inc
.include benches/pd_pin.inc
.include benches/op_setup.inc

.control
* state at the operating point
op
set core = xdut.xcore
.include benches/op_state.inc

ac dec 100 1k 200meg

* response referred to the EMF
let hdb = db(v(outp,outn)/v(emfp,emfn))
meas ac gain_lf find hdb at=10k
let hnorm = hdb - gain_lf
meas ac f3db when hnorm=-3 fall=1
meas ac h50 find hnorm at=50meg

* polarity from DAC to output, near 0 deg for a non-inverting filter
let hph = 180/pi*ph(v(outp,outn)/v(emfp,emfn))
meas ac phase_lf find hph at=10k

* open-loop gain of each OTA in place, at 1 kHz
let a1db = db(v(xdut.xcore.a1p,xdut.xcore.a1n)/v(xdut.g1p,xdut.g1n))
let a2db = db(v(outp,outn)/v(xdut.g2p,xdut.g2n))
meas ac ota1_gain find a1db at=1k
meas ac ota2_gain find a2db at=1k

* passband peaking above the gain at 10 kHz, zero where the response never rises
let peak_db = vecmax(hnorm)

let f3db_mhz = f3db/1e6
let atten_50m_db = -h50
echo "gain_db = $&gain_lf"
echo "f3db_mhz = $&f3db_mhz"
echo "phase_lf_deg = $&phase_lf"
echo "atten_50m_db = $&atten_50m_db"
echo "peak_db = $&peak_db"
echo "ota1_gain_db = $&ota1_gain"
echo "ota2_gain_db = $&ota2_gain"

* write the response for the datasheet's plots
set wr_singlescale
set wr_vecnames
wrdata response.txt hdb hph
.endc
.end
