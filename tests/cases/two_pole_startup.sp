* stand-in with separate stage-1 and output time constants
* Needs .param tau_first, tau_out.

.param tail1_ua=200 tail2_ua=200

.subckt txfilter inp inn outp outn ibias pd trim4 trim3 trim2 trim1 trim0 vdd vss
xcore inp inn outp outn ibias vdd vss startup_core
.ends txfilter

.subckt startup_core inp inn outp outn ibias vdd vss
rbias ibias vss 40k
rsupply vdd vss 1.2k

* each path is one RC lag from the DAC
eip dp vss inp vss 1
ein dn vss inn vss 1
rap dp a1p 1k
cap a1p vss {tau_first/1k}
ran dn a1n 1k
can a1n vss {tau_first/1k}
rop dp op 1k
cop op vss {tau_out/1k}
ron dn on 1k
con on vss {tau_out/1k}
eop outp vss op vss 1
eon outn vss on vss 1

* OTA tails at known currents, read by the start-up bench in place of the kit's devices
xota1 vss ota_tail current={tail1_ua}
xota2 vss ota_tail current={tail2_ua}
.ends startup_core

.subckt ota_tail vss current=200
im0 vss tail dc {current*1u}
rm0 tail vss 1k
.ends ota_tail
