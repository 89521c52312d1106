* stand-in for ota2 with an exact differential gain
* Needs .param ota_gain. The kit's rppd and cap_cmim are replaced by ideal parts.

.subckt ota2 inp inn outp outn ib vcm cmo cmg vdd vss
rib ib vss 40k
bop outp vss v = v(vcm) + {ota_gain}*0.5*v(inp,inn)
bon outn vss v = v(vcm) - {ota_gain}*0.5*v(inp,inn)
rcm cmo vss 1meg
.ends ota2

* 2 kohm unit resistor and 1.5 fF/um2 capacitor
.subckt rppd a b sub w=2u l=15.205u b=0 m=1
r1 a b 2k
.ends rppd

.subckt cap_cmim top bottom w=10u l=10u m=1
c1 top bottom {m*1.5e-3*(w*1e6)*(l*1e6)*1e-12}
.ends cap_cmim
