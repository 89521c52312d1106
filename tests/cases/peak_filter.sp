* second-order stand-in for the filter, a series RLC a side with a known Q
* Needs .param pole_hz, quality, ota1_gain, ota2_gain, offset_v, offset1_v, cubic, shift, tail1_ua, tail2_ua.

.subckt txfilter inp inn outp outn ibias pd trim4 trim3 trim2 trim1 trim0 vdd vss
xcore inp inn outp outn ibias vdd vss g1p g1n g1p g1n g2p g2n g2p g2n cmo1 cmo1 cmo2 cmo2
+ pole_core
.ends txfilter

.subckt pole_core inp inn outp outn ibias vdd vss g1p g1n s1p s1n g2p g2n s2p s2n
+ cmo1 cmg1 cmo2 cmg2

* bias and supply loads, 1 mA at 1.2 V
rbias ibias vss 40k
rsupply vdd vss 1.2k

* buffered input onto one RLC a side, stage-1 offset ahead of it
eip dp0 vss inp vss 1
vop dp dp0 dc {offset1_v/2}
ein dn0 vss inn vss 1
von dn dn0 dc {-offset1_v/2}
rpp dp lp 1k
lpp lp a1p {quality*1k/(6.283185307*pole_hz)}
cpp a1p vss {1/(quality*1k*6.283185307*pole_hz)}
rpn dn ln 1k
lpn ln a1n {quality*1k/(6.283185307*pole_hz)}
cpn a1n vss {1/(quality*1k*6.283185307*pole_hz)}

* output with offset, cubic term and common-mode shift
bop outp vss v = (v(a1p) + v(a1n))/2 + {shift}*v(vdd) + 0.5*(v(a1p,a1n) + {cubic}*v(a1p,a1n)*v(a1p,a1n)*v(a1p,a1n)) + {offset_v}/2
bon outn vss v = (v(a1p) + v(a1n))/2 + {shift}*v(vdd) - 0.5*(v(a1p,a1n) + {cubic}*v(a1p,a1n)*v(a1p,a1n)*v(a1p,a1n)) - {offset_v}/2

* OTA inputs at known fractions of their outputs
eg1p g1p vss a1p a1n {0.5/ota1_gain}
eg1n g1n vss a1p a1n {-0.5/ota1_gain}
eg2p g2p vss outp outn {0.5/ota2_gain}
eg2n g2n vss outp outn {-0.5/ota2_gain}
rcm1 cmo1 vss 1k
rcm2 cmo2 vss 1k

* OTA tails at known currents, drains that follow stage 1 with a known skew
xota1 vss a1p a1n ota_tail current={tail1_ua} skew=0.02
xota2 vss a1p a1n ota_tail current={tail2_ua} skew=-0.02
.ends pole_core

* stand-in OTA, read by the state include and the hd3 bench in place of the kit's devices
* The tail sits at 1 mV per uA of its current. Each device-named instance carries its
* saturation voltage as its node vdss.
.subckt ota_tail vss sp sn current=200 skew=0
im0 vss tail dc {current*1u}
rm0 tail vss 1k
vtailcm tailcm vss dc 0.2
bd1 d1 vss v = 0.5 + {skew} + 0.5*v(sp, sn)
bd2 d2 vss v = 0.5 - 0.5*v(sp, sn)
vx1 x1 vss dc 0.8
vx2 x2 vss dc 0.8
xm0 vss saturation level=0.1
xmc0 vss saturation level=0.12
xm1 vss saturation level=0.1
xm2 vss saturation level=0.1
xm11 vss saturation level=0.1
xm12 vss saturation level=0.1
.ends ota_tail

* stand-in ota2 replicas, with the saturation voltages of ota_tail
.subckt ota2_replicas tail tailcm ib d1 x1 vcas inp
rib ib 0 1meg
rvcas vcas 0 1meg
xr0 0 saturation level=0.1
xrc0 0 saturation level=0.12
xr1 0 saturation level=0.1
xr11 0 saturation level=0.1
.ends ota2_replicas

.subckt saturation vss level=0.1
vsat vdss vss dc {level}
.ends saturation
