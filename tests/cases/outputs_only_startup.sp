* stand-in whose core has filter outputs but no ota1 outputs

.subckt txfilter inp inn outp outn ibias pd trim4 trim3 trim2 trim1 trim0 vdd vss
xcore inp inn outp outn ibias vdd vss outputs_only_core
.ends txfilter

.subckt outputs_only_core inp inn outp outn ibias vdd vss
rbias ibias vss 40k
rsupply vdd vss 1.2k
rp inp outp 1k
cp outp vss 40p
rn inn outn 1k
cn outn vss 40p
.ends outputs_only_core
