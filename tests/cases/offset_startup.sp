* stand-in with fixed differential outputs after one RC lag
* Needs .param tau, offset1_v, offset2_v.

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
.ends offset_startup_core
