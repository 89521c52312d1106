* stand-in for ota2 with an exact differential gain
* Needs .param ota_gain. The kit's rppd and cap_cmim are replaced by ideal parts.

.subckt ota2 inp inn outp outn ib vcm cmo cmg pd vdd vss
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

* capacitors of the biquad at the untrimmed code, ideal
.subckt cap_array cf_p_top cf_p_bottom cf_n_top cf_n_bottom c2_p_top c2_p_bottom c2_n_top c2_n_bottom c1_a c1_b
+ trim4 trim3 trim2 trim1 trim0 pd vdd vss
c2p c2_p_top c2_p_bottom 5.84p
c2n c2_n_top c2_n_bottom 5.84p
c1 c1_a c1_b 26.3p
.ends cap_array
