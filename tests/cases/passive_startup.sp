* stand-in whose amplifiers are off: the resistors alone tie every node to the DAC

.subckt txfilter inp inn outp outn ibias pd trim4 trim3 trim2 trim1 trim0 vdd vss
xcore inp inn outp outn ibias vdd vss passive_core
.ends txfilter

.subckt passive_core inp inn outp outn ibias vdd vss
rbias ibias vss 40k
rsupply vdd vss 100k

* each node one resistor from the DAC, as the filter network with no OTA current
rap inp a1p 2k
ran inn a1n 2k
rop a1p outp 4k
ron a1n outn 4k
cap a1p vss 20p
can a1n vss 20p
cop outp vss 5p
con outn vss 5p

* tails that carry nothing
xota1 vss ota_tail
xota2 vss ota_tail
.ends passive_core

.subckt ota_tail vss
im0 vss tail dc 0
rm0 tail vss 1k
.ends ota_tail
