* single-pole stand-in for the filter
* Needs .param pole_hz, ota1_gain, ota2_gain, offset_v, cubic, shift, sign, tail1_ua, tail2_ua.

.subckt txfilter inp inn outp outn ibias trim4 trim3 trim2 trim1 trim0 vdd vss
xcore inp inn outp outn ibias vdd vss g1p g1n g1p g1n g2p g2n g2p g2n cmo1 cmo1 cmo2 cmo2
+ pole_core
.ends txfilter

.subckt pole_core inp inn outp outn ibias vdd vss g1p g1n s1p s1n g2p g2n s2p s2n
+ cmo1 cmg1 cmo2 cmg2

* bias and supply loads, 1 mA at 1.2 V
rbias ibias vss 40k
rsupply vdd vss 1.2k

* buffered input onto one RC pole a side
eip dp vss inp vss 1
ein dn vss inn vss 1
rpp dp a1p 1k
cpp a1p vss {1/(6.283185307*1k*pole_hz)}
rpn dn a1n 1k
cpn a1n vss {1/(6.283185307*1k*pole_hz)}

* output with offset, cubic term and common-mode shift
bop outp vss v = (v(a1p) + v(a1n))/2 + {shift}*v(vdd) + {sign}*0.5*(v(a1p,a1n) + {cubic}*v(a1p,a1n)*v(a1p,a1n)*v(a1p,a1n)) + {offset_v}/2
bon outn vss v = (v(a1p) + v(a1n))/2 + {shift}*v(vdd) - {sign}*0.5*(v(a1p,a1n) + {cubic}*v(a1p,a1n)*v(a1p,a1n)*v(a1p,a1n)) - {offset_v}/2

* OTA inputs at known fractions of their outputs
eg1p g1p vss a1p a1n {0.5/ota1_gain}
eg1n g1n vss a1p a1n {-0.5/ota1_gain}
eg2p g2p vss outp outn {0.5/ota2_gain}
eg2n g2n vss outp outn {-0.5/ota2_gain}
rcm1 cmo1 vss 1k
rcm2 cmo2 vss 1k

* OTA tails at known currents
xota1 vss ota_tail current={tail1_ua}
xota2 vss ota_tail current={tail2_ua}
.ends pole_core

* stand-in tail, read by the state include in place of the kit's m0
.subckt ota_tail vss current=200
im0 tail vss dc {current*1u}
rm0 tail vss 1k
.ends ota_tail
