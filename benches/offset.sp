offset: differential output offset
.include ip/txfilter.sp
.include benches/dac_load.inc
.include benches/bias_feed.inc

vdd vdd 0 {vdd}

* DAC at mid-scale on both sides
vcm emfc 0 {vdd/2}
vdp emfp emfc dc 0
vdn emfn emfc dc 0

xdut inp inn outp outn ibias trim4 trim3 trim2 trim1 trim0 vdd 0 txfilter
.include benches/trim_code.inc
.include benches/op_setup.inc

.control
op
set core = xdut.xcore
.include benches/op_state.inc

let vos_out_mv = (v(outp) - v(outn))*1e3
let cm_out_mv = (v(outp) + v(outn))*500
echo "vos_out_mv = $&vos_out_mv"
echo "cm_out_mv = $&cm_out_mv"
.endc
.end
