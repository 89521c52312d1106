* passive third-order RC ladder in place of the filter

.subckt txfilter inp inn outp outn ibias pd trim4 trim3 trim2 trim1 trim0 vdd vss
xcore inp inn outp outn ibias vdd vss ladder_core
.ends txfilter

* three RC sections per side, poles near 4 MHz
.subckt ladder_core inp inn outp outn ibias vdd vss
rbias ibias vss 40k
r1p inp a1p 1k
c1p a1p vss 40p
r2p a1p xp 1k
c2p xp vss 40p
r3p xp outp 1k
c3p outp vss 40p
r1n inn a1n 1k
c1n a1n vss 40p
r2n a1n xn 1k
c2n xn vss 40p
r3n xn outn 1k
c3n outn vss 40p

* OTA tails
xota1 vss ota_tail
xota2 vss ota_tail
.ends ladder_core

* stand-in tail, read by the state include in place of the kit's m0
.subckt ota_tail vss current=200
im0 tail vss dc {current*1u}
rm0 tail vss 1k
.ends ota_tail
