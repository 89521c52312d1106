* operating point state

* Include right after op, with core set to the path of txfilter_core. A missing node or
* device is an ngspice error, which voids the run. ota1's tail is read by device name, and
* ota2's from its replica in op_setup.inc, because the extracted ota2 keeps no device names.

* output common modes against VDD/2
let op_cm1_mv = ((v({$core}.a1p) + v({$core}.a1n))/2 - v(vdd)/2)*1e3
let op_cm2_mv = ((v(outp) + v(outn))/2 - v(vdd)/2)*1e3

* differential outputs, which a latched OTA drives toward the rails
let op_dm1_mv = (v({$core}.a1p) - v({$core}.a1n))*1e3
let op_dm2_mv = (v(outp) - v(outn))*1e3

* tail currents
let op_tail1_ua = @n.{$core}.xota1.xm0.nsg13_lv_nmos[ids]*1e6
let op_tail2_ua = @n.xreplica.xr0.nsg13_lv_nmos[ids]*1e6

echo "op_cm1_mv = $&op_cm1_mv"
echo "op_cm2_mv = $&op_cm2_mv"
echo "op_dm1_mv = $&op_dm1_mv"
echo "op_dm2_mv = $&op_dm2_mv"
echo "op_tail1_ua = $&op_tail1_ua"
echo "op_tail2_ua = $&op_tail2_ua"
