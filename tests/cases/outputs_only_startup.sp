* stand-in whose core has filter outputs but no ota1 outputs

.param tail1_ua=200 tail2_ua=200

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

* OTA tails at known currents, read by the start-up bench in place of the kit's devices
xota1 vss ota_tail current={tail1_ua}
xota2 vss ota_tail current={tail2_ua}
.ends outputs_only_core

.subckt ota_tail vss current=200
im0 vss tail dc {current*1u}
rm0 tail vss 1k
.ends ota_tail
