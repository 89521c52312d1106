* stand-in cells for the model bench's amplifier deck
* Needs .param vdd. Each OTA is a transconductor into one RC pole, A0 1000 and GBW 50 MHz,
* with 120 ohm and 0.5 pF a side; its only noisy part at the input is rd.

.subckt ota1 inp inn outp outn ib vcm cmo cmg pd vdd vss
cinp inp vss 0.5p
cinn inn vss 0.5p
gd vss d inp inn 1e-5
rd d vss 1e8
cd d vss {1/(6.283185307179586*1e8*50e3)}
ep op vcm d vss 0.5
en on vcm d vss -0.5
rop op outp 120 noisy=0
ron on outn 120 noisy=0
rib ib vss 35k noisy=0
rcm cmo vss 1k noisy=0
rsupply vdd vss 1.2k noisy=0
.ends ota1

.subckt ota2 inp inn outp outn ib vcm cmo cmg pd vdd vss
xota inp inn outp outn ib vcm cmo cmg pd vdd vss ota1
.ends ota2

* filter resistors, ideal and noiseless
.subckt res_array rin_p_a rin_p_b rin_n_a rin_n_b rf_p_a rf_p_b rf_n_a rf_n_b
+ r1_p_a r1_p_b r1_n_a r1_n_b r2_p_a r2_p_b r2_n_a r2_n_b r3_p_a r3_p_b r3_n_a r3_n_b sub
rin_p rin_p_a rin_p_b 1.8k noisy=0
rin_n rin_n_a rin_n_b 1.8k noisy=0
rf_p rf_p_a rf_p_b 2k noisy=0
rf_n rf_n_a rf_n_b 2k noisy=0
r1_p r1_p_a r1_p_b 2k noisy=0
r1_n r1_n_a r1_n_b 2k noisy=0
r2_p r2_p_a r2_p_b 2k noisy=0
r2_n r2_n_a r2_n_b 2k noisy=0
r3_p r3_p_a r3_p_b 2k noisy=0
r3_n r3_n_a r3_n_b 2k noisy=0
.ends res_array

* filter capacitors at code 13 from a 54.04 fF unit, with the off bits of Cf and C2 on the top plates
.subckt cap_array cf_p_top cf_p_bottom cf_n_top cf_n_bottom c2_p_top c2_p_bottom c2_n_top c2_n_bottom c1_a c1_b
+ trim4 trim3 trim2 trim1 trim0 pd vdd vss
ccf_p cf_p_top cf_p_bottom {324*54.04f}
ccf_n cf_n_top cf_n_bottom {324*54.04f}
cc2_p c2_p_top c2_p_bottom {108*54.04f}
cc2_n c2_n_top c2_n_bottom {108*54.04f}
cc1 c1_a c1_b {486*54.04f}
cfoff_p cf_p_top vss {108*54.04f}
cfoff_n cf_n_top vss {108*54.04f}
c2off_p c2_p_top vss {36*54.04f}
c2off_n c2_n_top vss {36*54.04f}
.ends cap_array
