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

xdut inp inn outp outn ibias vdd 0 txfilter

* replicas of ota2's tail, CMFB tail, pair and cascode at the voltages of the originals
* ota2 runs extracted, where its devices lose their names, so the model's vdss and ids
* are read from copies sized as in ip/ota2.sp.
etail tail 0 xdut.xcore.xota2.tail 0 1
etailcm tailcm 0 xdut.xcore.xota2.tailcm 0 1
eib ib 0 xdut.xcore.ib2 0 1
ed1 d1 0 xdut.xcore.xota2.d1 0 1
ex1 x1 0 xdut.xcore.xota2.x1 0 1
evcas vcas 0 xdut.xcore.xota2.vcas 0 1
einp inp2 0 xdut.g2p 0 1
xr0 tail ib 0 0 sg13_lv_nmos w=16.8u l=5u ng=2 m=20
xrc0 tailcm ib 0 0 sg13_lv_nmos w=16.8u l=5u ng=2 m=4
xr1 d1 inp2 tail 0 sg13_lv_nmos w=300u l=1u ng=30 m=1
xr11 x1 vcas d1 0 sg13_lv_nmos w=240u l=1u ng=24 m=1

.control
op

* margin is VDS less the saturation voltage, in mV
let tail1_vds_mv = v(xdut.xcore.xota1.tail)*1e3
let tail1_margin_mv = tail1_vds_mv - @n.xdut.xcore.xota1.xm0.nsg13_lv_nmos[vdss]*1e3
let tail2_vds_mv = v(xdut.xcore.xota2.tail)*1e3
let tail2_margin_mv = tail2_vds_mv - @n.xr0.nsg13_lv_nmos[vdss]*1e3
let cmtail1_vds_mv = v(xdut.xcore.xota1.tailcm)*1e3
let cmtail1_margin_mv = cmtail1_vds_mv - @n.xdut.xcore.xota1.xmc0.nsg13_lv_nmos[vdss]*1e3
let cmtail2_vds_mv = v(xdut.xcore.xota2.tailcm)*1e3
let cmtail2_margin_mv = cmtail2_vds_mv - @n.xrc0.nsg13_lv_nmos[vdss]*1e3
let pair1_margin_mv = (v(xdut.xcore.xota1.d1) - v(xdut.xcore.xota1.tail))*1e3 - @n.xdut.xcore.xota1.xm1.nsg13_lv_nmos[vdss]*1e3
let pair2_margin_mv = (v(xdut.xcore.xota2.d1) - v(xdut.xcore.xota2.tail))*1e3 - @n.xr1.nsg13_lv_nmos[vdss]*1e3
let cascode1_margin_mv = (v(xdut.xcore.xota1.x1) - v(xdut.xcore.xota1.d1))*1e3 - @n.xdut.xcore.xota1.xm11.nsg13_lv_nmos[vdss]*1e3
let cascode2_margin_mv = (v(xdut.xcore.xota2.x1) - v(xdut.xcore.xota2.d1))*1e3 - @n.xr11.nsg13_lv_nmos[vdss]*1e3
let tail1_ua = @n.xdut.xcore.xota1.xm0.nsg13_lv_nmos[ids]*1e6
let tail2_ua = @n.xr0.nsg13_lv_nmos[ids]*1e6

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
echo "tail1_ua = $&tail1_ua"
echo "tail2_ua = $&tail2_ua"
.endc
.end
