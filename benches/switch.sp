switch: trim switch resistance against its bit's capacitance
.include ip/txfilter.sp
.include benches/dac_load.inc
.include benches/bias_feed.inc

vdd vdd 0 {vdd}

* DAC common mode 70 mV high, mid-scale
vcm emfc 0 {vdd/2 + 0.07}
vdp emfp emfc dc 0
vdn emfn emfc dc 0

xdut inp inn outp outn ibias pd trim4 trim3 trim2 trim1 trim0 vdd 0 txfilter
.include benches/trim_code.inc
.include benches/pd_pin.inc
.include benches/op_setup.inc

* lone switch pairs for the length check, 10 mV across, source 70 mV above VDD/2
vls ls 0 {vdd/2 + 0.07}
vld ld ls 0.01
xln013 ld vdd ls 0 sg13_lv_nmos w=10u l=0.13u ng=1 m=1
xlp013 ld 0 ls vdd sg13_lv_pmos w=10u l=0.13u ng=1 m=1
xln02 ld vdd ls 0 sg13_lv_nmos w=10u l=0.2u ng=1 m=1
xlp02 ld 0 ls vdd sg13_lv_pmos w=10u l=0.2u ng=1 m=1
xln03 ld vdd ls 0 sg13_lv_nmos w=10u l=0.3u ng=1 m=1
xlp03 ld 0 ls vdd sg13_lv_pmos w=10u l=0.3u ng=1 m=1
xln05 ld vdd ls 0 sg13_lv_nmos w=10u l=0.5u ng=1 m=1
xlp05 ld 0 ls vdd sg13_lv_pmos w=10u l=0.5u ng=1 m=1
xln1 ld vdd ls 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
xlp1 ld 0 ls vdd sg13_lv_pmos w=10u l=1u ng=1 m=1

* the chosen pair alone, swept over the output swing
* Its nodes are named apart from the filter's pd pin.
vsmid smid 0 {vdd/2}
vsweep ssrc smid 0
vsd sdrn ssrc 0.01
xpn sdrn vdd ssrc 0 sg13_lv_nmos w=10u l=0.5u ng=1 m=1
xpp sdrn 0 ssrc vdd sg13_lv_pmos w=10u l=0.2u ng=1 m=1

.control
* every bit on
alterparam code = 31
reset
op

* threshold and on-resistance per um of width of the lone devices
foreach len 013 02 03 05 1
  let vtn = @n.xln{$len}.nsg13_lv_nmos[vth]
  let vtp = abs(@n.xlp{$len}.nsg13_lv_pmos[vth])
  let rwn = 10/@n.xln{$len}.nsg13_lv_nmos[gds]
  let rwp = 10/@n.xlp{$len}.nsg13_lv_pmos[gds]
  echo "lone l {$len}: nmos vth $&vtn ron*w $&rwn ohm um, pmos vth $&vtp ron*w $&rwp ohm um"
end

* one unit's capacitance, from a unit of the Cf MSB
let unit_f = @c.xdut.xcore.xcap.xcf_p.xb4_a.xa.xa.xa.xa.xa.xa.xu.c1[capacitance]
echo "unit_ff = $&unit_f"

* on-resistance of the TG pairs, LSB and MSB of each bank
* The LSB counts are those of cap_array: 6 units for Cf, 2 for C2, 9 for C1, and each C1 bit has
* a switch at both ends in series.
let worst = 0
foreach bank cf c2
  foreach bit 0 4
    let g = @n.xdut.xcore.xcap.x{$bank}_p.xs{$bit}n.nsg13_lv_nmos[gds] + @n.xdut.xcore.xcap.x{$bank}_p.xs{$bit}p.nsg13_lv_pmos[gds]
    let ron = 1/g
    let vgs = @n.xdut.xcore.xcap.x{$bank}_p.xs{$bit}n.nsg13_lv_nmos[vgs]
    let vth = @n.xdut.xcore.xcap.x{$bank}_p.xs{$bit}n.nsg13_lv_nmos[vth]
    let vsg = abs(@n.xdut.xcore.xcap.x{$bank}_p.xs{$bit}p.nsg13_lv_pmos[vgs])
    let vthp = abs(@n.xdut.xcore.xcap.x{$bank}_p.xs{$bit}p.nsg13_lv_pmos[vth])
    echo "{$bank} bit {$bit}: ron $&ron ohm, nmos vgs $&vgs vth $&vth, pmos vsg $&vsg vth $&vthp"
  end
end
let ron = 1/(@n.xdut.xcore.xcap.xcf_p.xs4n.nsg13_lv_nmos[gds] + @n.xdut.xcore.xcap.xcf_p.xs4p.nsg13_lv_pmos[gds])
let ron_c_cf_ns = ron*16*6*unit_f*1e9
let ron = 1/(@n.xdut.xcore.xcap.xc2_p.xs4n.nsg13_lv_nmos[gds] + @n.xdut.xcore.xcap.xc2_p.xs4p.nsg13_lv_pmos[gds])
let ron_c_c2_ns = ron*16*2*unit_f*1e9
let ron_a = 1/(@n.xdut.xcore.xcap.xc1.xsa4n.nsg13_lv_nmos[gds] + @n.xdut.xcore.xcap.xc1.xsa4p.nsg13_lv_pmos[gds])
let ron_b = 1/(@n.xdut.xcore.xcap.xc1.xsb4n.nsg13_lv_nmos[gds] + @n.xdut.xcore.xcap.xc1.xsb4p.nsg13_lv_pmos[gds])
let ron_c_c1_ns = (ron_a + ron_b)*16*9*unit_f*1e9
echo "c1 bit 4: ron $&ron_a and $&ron_b ohm"
echo "ron_c_cf_ns = $&ron_c_cf_ns"
echo "ron_c_c2_ns = $&ron_c_c2_ns"
echo "ron_c_c1_ns = $&ron_c_c1_ns"
let ron_c_max_ns = max(ron_c_cf_ns, ron_c_c2_ns)
let ron_c_max_ns = max(ron_c_max_ns, ron_c_c1_ns)
echo "ron_c_max_ns = $&ron_c_max_ns"

* common mode at the virtual grounds, which the DAC lifts
let vg1_mv = ((v(xdut.g1p) + v(xdut.g1n))/2 - v(vdd)/2)*1e3
echo "vground1_mv = $&vg1_mv"

* on-resistance per um of width of the chosen pair, from 200 mV below to 200 mV above VDD/2
dc vsweep -0.2 0.2 0.025
let rw = 0.1/abs(i(vsd))
let rwmax = vecmax(rw)
let rw0 = rw[8]
echo "chosen pair: ron*w $&rw0 ohm um at VDD/2, at most $&rwmax ohm um over the swing"
print rw
.endc
.end
