* txfilter: third-order Butterworth low-pass
.subckt txfilter_core inp inn outp outn ib1 ib2 vcm pd trim4 trim3 trim2 trim1 trim0 vdd vss g1p g1n s1p s1n
+ g2p g2n s2p s2n cmo1 cmg1 cmo2 cmg2

* amplifiers
xota1 g1p g1n a1p a1n ib1 vcm cmo1 cmg1 pd vdd vss ota1
xota2 g2p g2n outp outn ib2 vcm cmo2 cmg2 pd vdd vss ota2

* resistors
xres inp s1n inn s1p a1p s1n a1n s1p a1p xp a1n xn xp s2n xn s2p outp xp outn xn vss res_array

* capacitors
* Cf and C2 keep their top plates on the virtual grounds.
xcap s1n a1p s1p a1n s2n outp s2p outn xp xn trim4 trim3 trim2 trim1 trim0 pd vdd vss cap_array

* wire loads on long nets
Cw_a1p a1p vss 40f
Cw_a1n a1n vss 40f
Cw_outp outp vss 40f
Cw_outn outn vss 40f
Cw_xp xp vss 30f
Cw_xn xn vss 30f
Cw_s1p s1p vss 30f
Cw_s1n s1n vss 30f
Cw_s2p s2p vss 30f
Cw_s2n s2n vss 30f

* wire loads on short nets
Cw_inp inp vss 5f
Cw_inn inn vss 5f
Cw_pd pd vss 5f
Cw_g1p g1p vss 3f
Cw_g1n g1n vss 3f
Cw_g2p g2p vss 3f
Cw_g2n g2n vss 3f
Cw_ib1 ib1 vss 3f
Cw_ib2 ib2 vss 3f
Cw_vcm vcm vss 5f
Cw_cmo1 cmo1 vss 2f
Cw_cmg1 cmg1 vss 2f
Cw_cmo2 cmo2 vss 2f
Cw_cmg2 cmg2 vss 2f
.ends txfilter_core

* closed filter
.subckt txfilter inp inn outp outn ibias pd trim4 trim3 trim2 trim1 trim0 vdd vss

* bias
* The spare outputs ib3 and ib4 sit on vdd, where their mirrors carry no current.
xbias ibias ib1 ib2 vdd vdd vcm pd vdd vss bias_tree

* filter with its loops closed
xcore inp inn outp outn ib1 ib2 vcm pd trim4 trim3 trim2 trim1 trim0 vdd vss g1p g1n g1p g1n g2p g2n g2p g2n
+ cmo1 cmo1 cmo2 cmo2 txfilter_core
.ends txfilter
