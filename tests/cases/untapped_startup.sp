* stand-in with separate stage-1 and output time constants and no OTA tails to probe
* Needs .param tau_first, tau_out.

.subckt txfilter inp inn outp outn ibias pd trim4 trim3 trim2 trim1 trim0 vdd vss
xcore inp inn outp outn ibias vdd vss untapped_core
.ends txfilter

.subckt untapped_core inp inn outp outn ibias vdd vss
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
.ends untapped_core
