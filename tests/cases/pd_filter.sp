* stand-in with power-down
* Needs .param ioff_vdd, ioff_bias, ioff_dac (currents drawn in power-down), tau (lag of the
* outputs behind the DAC), gain, tail_ua (both tails), offset1_v, offset2_v, hold_v (level of
* the outputs in power-down) and memory (gain step left after a power-down of over 0.5 us).

.subckt txfilter inp inn outp outn ibias pd trim4 trim3 trim2 trim1 trim0 vdd vss
xcore inp inn outp outn ibias pd vdd vss pd_core
.ends txfilter

.subckt pd_core inp inn outp outn ibias pd vdd vss
benable on vss v = v(pd) < 0.5*v(vdd) ? 1 : 0

* supply, bias pin and DAC currents: 1 mA and 30 uA when running, the known ones when off
bsupply vdd vss i = v(on)*v(vdd)/1.2k + (1 - v(on))*{ioff_vdd}
bbias ibias vss i = v(on)*v(ibias)/40k + (1 - v(on))*{ioff_bias}
binp inp vss i = (1 - v(on))*{ioff_dac}
binn inn vss i = (1 - v(on))*{ioff_dac}

* power-down memory, set by 1 us of pd
cmem mem vss 1p
rmem mem vss 1e12
bcharge vss mem i = (1 - v(on))*1u

* one RC lag a side from the DAC, held at vss in power-down
eip dp vss inp vss 1
ein dn vss inn vss 1
rlp dp lp 1k
clp lp vss {tau/1k}
rln dn ln 1k
cln ln vss {tau/1k}
bscale scale vss v = v(on)*{gain}*(1 + {memory}*(v(mem) > 0.5 ? 1 : 0))
bcm cm vss v = v(scale)*(v(lp) + v(ln))/2
bdm dm vss v = v(scale)*(v(lp) - v(ln))/2

* each OTA's outputs split by its own offset, and at known levels in power-down
ba1p a1p vss v = v(cm) + v(dm) + v(on)*{offset1_v/2} + (1 - v(on))*{hold_v/2}
ba1n a1n vss v = v(cm) - v(dm) - v(on)*{offset1_v/2} + (1 - v(on))*{hold_v/4}
boutp outp vss v = v(cm) + v(dm) + v(on)*{offset2_v/2} + (1 - v(on))*{hold_v}
boutn outn vss v = v(cm) - v(dm) - v(on)*{offset2_v/2} + (1 - v(on))*{2*hold_v}

* OTA tails, read in place of the kit's m0 and ota2's copy
xota1 vss ota_tail current={tail_ua}
xota2 vss ota_tail current={tail_ua}
.ends pd_core

.subckt ota_tail vss current=200
im0 tail vss dc {current*1u}
rm0 tail vss 1k
.ends ota_tail

* ota2's copy, with nothing to read
.subckt ota2_replicas tail tailcm ib d1 x1 vcas inp
rib ib 0 1meg
.ends ota2_replicas
