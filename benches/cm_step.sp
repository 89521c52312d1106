cm_step: current step into each common-mode loop
.include ip/txfilter.sp
.include benches/dac_load.inc
.include benches/bias_feed.inc

vdd vdd 0 {vdd}

* DAC at mid-scale on both sides
vcm emfc 0 {vdd/2}
vdp emfp emfc dc 0
vdn emfn emfc dc 0

* bias, its spare outputs on vdd where they carry no current
xbias ibias ib1 ib2 vdd vdd vcm pd vdd 0 bias_tree

xdut inp inn outp outn ib1 ib2 vcm pd trim4 trim3 trim2 trim1 trim0 vdd 0 g1p g1n g1p g1n g2p g2n g2p g2n cmo1 cmo1 cmo2 cmo2 txfilter_core
.include benches/trim_code.inc
.include benches/pd_pin.inc
.include benches/op_setup_core.inc

* 0.5 uA steps into the CMFB diode nodes, ota1 at 1 us and ota2 at 3 us
is1 0 cmo1 pwl(0 0 1u 0 1.001u 0.5u)
is2 0 cmo2 pwl(0 0 3u 0 3.001u 0.5u)

.control
* state at the operating point
op
set core = xdut
.include benches/op_state.inc

tran 0.2n 5u 0 0.2n
let cm1 = (v(xdut.a1p) + v(xdut.a1n))/2
let cm2 = (v(outp) + v(outn))/2

* overshoot of each common mode over its own settled shift
meas tran cm1_before avg cm1 from=0.5u to=1u
meas tran cm1_after avg cm1 from=2.5u to=3u
meas tran cm1_min min cm1 from=1u to=3u
meas tran cm1_max max cm1 from=1u to=3u
meas tran cm2_before avg cm2 from=2.5u to=3u
meas tran cm2_after avg cm2 from=4.5u to=5u
meas tran cm2_min min cm2 from=3u to=5u
meas tran cm2_max max cm2 from=3u to=5u
let shift1 = cm1_after - cm1_before
let shift2 = cm2_after - cm2_before
let peak1 = (shift1 gt 0)*(cm1_max - cm1_before) + (shift1 lt 0)*(cm1_min - cm1_before)
let peak2 = (shift2 gt 0)*(cm2_max - cm2_before) + (shift2 lt 0)*(cm2_min - cm2_before)
* ringing: how far each common mode swings back past its settled shift, from 200 ns after the step
meas tran cm1_low min cm1 from=1.2u to=3u
meas tran cm1_high max cm1 from=1.2u to=3u
meas tran cm2_low min cm2 from=3.2u to=5u
meas tran cm2_high max cm2 from=3.2u to=5u
let back1 = (shift1 gt 0)*(cm1_after - cm1_low) + (shift1 lt 0)*(cm1_high - cm1_after)
let back2 = (shift2 gt 0)*(cm2_after - cm2_low) + (shift2 lt 0)*(cm2_high - cm2_after)
let ring_cm1_pct = 100*back1/abs(shift1)
let ring_cm2_pct = 100*back2/abs(shift2)
let overshoot_cm1_pct = 100*(peak1/shift1 - 1)
let overshoot_cm2_pct = 100*(peak2/shift2 - 1)
let shift_cm1_mv = shift1*1e3
let shift_cm2_mv = shift2*1e3
echo "shift_cm1_mv = $&shift_cm1_mv"
echo "overshoot_cm1_pct = $&overshoot_cm1_pct"
echo "ring_cm1_pct = $&ring_cm1_pct"
echo "shift_cm2_mv = $&shift_cm2_mv"
echo "overshoot_cm2_pct = $&overshoot_cm2_pct"
echo "ring_cm2_pct = $&ring_cm2_pct"
.endc
.end
