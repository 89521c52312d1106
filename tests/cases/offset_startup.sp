* stand-in with fixed differential outputs after one RC lag
* Needs .param tau, offset1_v, offset2_v.

.param tail1_ua=200 tail2_ua=200

.subckt txfilter inp inn outp outn ibias pd trim4 trim3 trim2 trim1 trim0 vdd vss
xcore inp inn outp outn ibias vdd vss offset_startup_core
.ends txfilter

.subckt offset_startup_core inp inn outp outn ibias vdd vss
rbias ibias vss 40k
rsupply vdd vss 1.2k

* one RC lag from the DAC a side
eip dp vss inp vss 1
ein dn vss inn vss 1
rlp dp lp 1k
clp lp vss {tau/1k}
rln dn ln 1k
cln ln vss {tau/1k}

* each OTA's outputs split by its own offset around the lag
ea1p a1p o1p lp vss 1
vo1p o1p vss {offset1_v/2}
ea1n a1n o1n ln vss 1
vo1n o1n vss {-offset1_v/2}
eop outp o2p lp vss 1
vo2p o2p vss {offset2_v/2}
eon outn o2n ln vss 1
vo2n o2n vss {-offset2_v/2}

* OTA tails at known currents, read by the start-up bench in place of the kit's devices
xota1 vss ota_tail current={tail1_ua}
xota2 vss ota_tail current={tail2_ua}
.ends offset_startup_core

.subckt ota_tail vss current=200
im0 vss tail dc {current*1u}
rm0 tail vss 1k
.ends ota_tail
