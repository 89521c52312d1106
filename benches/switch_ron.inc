* trim switches in place and over the swing

* Include inside the switch bench's control block, right after its operating point at code
* 31. The probes name cap_array's devices, so a stand-in without them leaves this out.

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
set unit_f = "$&unit_f"

* capacitance of each copied switch's bit, or of one C1 group
* The LSB counts are those of cap_array: 6 units for Cf, 2 for C2, 9 for C1, whose LSB
* groups hold 5 and 4 units and whose MSB groups 72.
let c_cf4 = 96*unit_f
let c_cf0 = 6*unit_f
let c_c24 = 32*unit_f
let c_c20 = 2*unit_f
let c_c14 = 72*unit_f
let c_c10 = 5*unit_f

* in place at VDD/2, LSB and MSB of each bank
let ron = 1/(@n.xdut.xcore.xcap.xcf_p.xs4n.nsg13_lv_nmos[gds] + @n.xdut.xcore.xcap.xcf_p.xs4p.nsg13_lv_pmos[gds])
let ron_c_cf_ns = ron*c_cf4*1e9
let ron = 1/(@n.xdut.xcore.xcap.xcf_p.xs0n.nsg13_lv_nmos[gds] + @n.xdut.xcore.xcap.xcf_p.xs0p.nsg13_lv_pmos[gds])
let ron_c_cf_lsb_ns = ron*c_cf0*1e9
let ron = 1/(@n.xdut.xcore.xcap.xc2_p.xs4n.nsg13_lv_nmos[gds] + @n.xdut.xcore.xcap.xc2_p.xs4p.nsg13_lv_pmos[gds])
let ron_c_c2_ns = ron*c_c24*1e9
let ron = 1/(@n.xdut.xcore.xcap.xc2_p.xs0n.nsg13_lv_nmos[gds] + @n.xdut.xcore.xcap.xc2_p.xs0p.nsg13_lv_pmos[gds])
let ron_c_c2_lsb_ns = ron*c_c20*1e9
let ron_a = 1/(@n.xdut.xcore.xcap.xc1.xsap4n.nsg13_lv_nmos[gds] + @n.xdut.xcore.xcap.xc1.xsap4p.nsg13_lv_pmos[gds])
let ron_b = 1/(@n.xdut.xcore.xcap.xc1.xsbp4n.nsg13_lv_nmos[gds] + @n.xdut.xcore.xcap.xc1.xsbp4p.nsg13_lv_pmos[gds])
let ron_c_c1_ns = (ron_a + ron_b)*c_c14*1e9
let ron_a = 1/(@n.xdut.xcore.xcap.xc1.xsap0n.nsg13_lv_nmos[gds] + @n.xdut.xcore.xcap.xc1.xsap0p.nsg13_lv_pmos[gds])
let ron_b = 1/(@n.xdut.xcore.xcap.xc1.xsbp0n.nsg13_lv_nmos[gds] + @n.xdut.xcore.xcap.xc1.xsbp0p.nsg13_lv_pmos[gds])
let ron_c_c1_lsb_ns = (ron_a + ron_b)*c_c10*1e9
let ron_c_op_ns = max(max(max(ron_c_cf_ns, ron_c_cf_lsb_ns), max(ron_c_c2_ns, ron_c_c2_lsb_ns)), max(ron_c_c1_ns, ron_c_c1_lsb_ns))
echo "ron_c_cf_ns = $&ron_c_cf_ns"
echo "ron_c_cf_lsb_ns = $&ron_c_cf_lsb_ns"
echo "ron_c_c2_ns = $&ron_c_c2_ns"
echo "ron_c_c2_lsb_ns = $&ron_c_c2_lsb_ns"
echo "ron_c_c1_ns = $&ron_c_c1_ns"
echo "ron_c_c1_lsb_ns = $&ron_c_c1_lsb_ns"
echo "ron_c_op_ns = $&ron_c_op_ns"
set ron_c_op = "$&ron_c_op_ns"

* the copies from 200 mV below to 200 mV above VDD/2
* Each C1 group has a switch on each X node, which swing in opposite directions, so its sum
* pairs each point of the sweep with its mirror.
dc vsweep -0.2 0.2 0.025
let unit_f = $unit_f
let c_cf4 = 96*unit_f
let c_cf0 = 6*unit_f
let c_c24 = 32*unit_f
let c_c20 = 2*unit_f
let c_c14 = 72*unit_f
let c_c10 = 5*unit_f
let last = length(i(vcf4)) - 1

let swing_cf_ns = 0.01/abs(i(vcf4))*c_cf4*1e9
let swing_cf_lsb_ns = 0.01/abs(i(vcf0))*c_cf0*1e9
let swing_c2_ns = 0.01/abs(i(vc24))*c_c24*1e9
let swing_c2_lsb_ns = 0.01/abs(i(vc20))*c_c20*1e9
let r_c1 = 0.01/abs(i(vc14))
let r_c1_lsb = 0.01/abs(i(vc10))
let swing_c1_ns = vector(last + 1)
let swing_c1_lsb_ns = vector(last + 1)
let k = 0
while k <= last
  let swing_c1_ns[k] = (r_c1[k] + r_c1[last - k])*c_c14*1e9
  let swing_c1_lsb_ns[k] = (r_c1_lsb[k] + r_c1_lsb[last - k])*c_c10*1e9
  let k = k + 1
end
let ron_c_swing_cf_ns = max(vecmax(swing_cf_ns), vecmax(swing_cf_lsb_ns))
let ron_c_swing_c2_ns = max(vecmax(swing_c2_ns), vecmax(swing_c2_lsb_ns))
let ron_c_swing_c1_ns = max(vecmax(swing_c1_ns), vecmax(swing_c1_lsb_ns))
let ron_c_mid_ns = max(max(swing_cf_ns[8], swing_c2_ns[8]), swing_c1_ns[8])
let ron_c_max_ns = max(max(ron_c_swing_cf_ns, ron_c_swing_c2_ns), max(ron_c_swing_c1_ns, $ron_c_op))
echo "ron_c_swing_cf_ns = $&ron_c_swing_cf_ns"
echo "ron_c_swing_c2_ns = $&ron_c_swing_c2_ns"
echo "ron_c_swing_c1_ns = $&ron_c_swing_c1_ns"
echo "ron_c_mid_ns = $&ron_c_mid_ns"
echo "ron_c_max_ns = $&ron_c_max_ns"
print swing_cf_ns swing_c1_ns
