headroom: tail and pair saturation margins
.include ip/txfilter.sp
.include benches/dac_load.inc
.include benches/bias_feed.inc

vdd vdd 0 {vdd}

* DAC at mid-scale on both sides, common mode moved by dac_shift
.param dac_shift=0
vcm emfc 0 {vdd/2+dac_shift}
vdp emfp emfc dc 0
vdn emfc emfn dc 0

xdut inp inn outp outn ibias pd trim4 trim3 trim2 trim1 trim0 vdd 0 txfilter
.include benches/trim_code.inc
.include benches/pd_pin.inc
.include benches/op_setup.inc

.control
op
set core = xdut.xcore
.include benches/op_state.inc

* margin is VDS less the saturation voltage, in mV
let tail1_vds_mv = v(xdut.xcore.xota1.tail)*1e3
let tail1_margin_mv = tail1_vds_mv - @n.xdut.xcore.xota1.xm0.nsg13_lv_nmos[vdss]*1e3
let tail2_vds_mv = v(xdut.xcore.xota2.tail)*1e3
let tail2_margin_mv = tail2_vds_mv - @n.xreplica.xr0.nsg13_lv_nmos[vdss]*1e3
let cmtail1_vds_mv = v(xdut.xcore.xota1.tailcm)*1e3
let cmtail1_margin_mv = cmtail1_vds_mv - @n.xdut.xcore.xota1.xmc0.nsg13_lv_nmos[vdss]*1e3
let cmtail2_vds_mv = v(xdut.xcore.xota2.tailcm)*1e3
let cmtail2_margin_mv = cmtail2_vds_mv - @n.xreplica.xrc0.nsg13_lv_nmos[vdss]*1e3
let pair1_margin_mv = (v(xdut.xcore.xota1.d1) - v(xdut.xcore.xota1.tail))*1e3 - @n.xdut.xcore.xota1.xm1.nsg13_lv_nmos[vdss]*1e3
let pair2_margin_mv = (v(xdut.xcore.xota2.d1) - v(xdut.xcore.xota2.tail))*1e3 - @n.xreplica.xr1.nsg13_lv_nmos[vdss]*1e3
let cascode1_margin_mv = (v(xdut.xcore.xota1.x1) - v(xdut.xcore.xota1.d1))*1e3 - @n.xdut.xcore.xota1.xm11.nsg13_lv_nmos[vdss]*1e3
let cascode2_margin_mv = (v(xdut.xcore.xota2.x1) - v(xdut.xcore.xota2.d1))*1e3 - @n.xreplica.xr11.nsg13_lv_nmos[vdss]*1e3

echo "tail1_vds_mv = $&tail1_vds_mv"
echo "tail1_margin_mv = $&tail1_margin_mv"
echo "tail2_vds_mv = $&tail2_vds_mv"
echo "tail2_margin_mv = $&tail2_margin_mv"
echo "cmtail1_vds_mv = $&cmtail1_vds_mv"
echo "cmtail1_margin_mv = $&cmtail1_margin_mv"
echo "cmtail2_vds_mv = $&cmtail2_vds_mv"
echo "cmtail2_margin_mv = $&cmtail2_margin_mv"
echo "pair1_margin_mv = $&pair1_margin_mv"
echo "pair2_margin_mv = $&pair2_margin_mv"
echo "cascode1_margin_mv = $&cascode1_margin_mv"
echo "cascode2_margin_mv = $&cascode2_margin_mv"
.endc
.end
