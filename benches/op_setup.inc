* starting point of the operating point

* Newton from zero fails at the cold corners and in many mismatch samples, and ngspice then
* falls back to a transient operating point. Started here, near the ss_cold state, it
* converges directly in most runs, but at ss_hot the transient benches and some offset
* samples still fall back, and small changes to the inner values move which runs do, so the
* op_* rows hold the state.
* Nodes of txfilter and txfilter_core follow the supply. Nodes inside the blocks get plain numbers, because
* a nodeset with an expression on a missing node stops ngspice with a syntax error, while a
* plain number is only warned about. Inner names can change when a block is redesigned or
* extracted.

* signal path and references at mid-supply
.nodeset v(inp)={vdd/2} v(inn)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}
.nodeset v(xdut.g1p)={vdd/2} v(xdut.g1n)={vdd/2} v(xdut.g2p)={vdd/2} v(xdut.g2n)={vdd/2}
.nodeset v(xdut.xcore.a1p)={vdd/2} v(xdut.xcore.a1n)={vdd/2}
.nodeset v(xdut.xcore.xp)={vdd/2} v(xdut.xcore.xn)={vdd/2}
.nodeset v(xdut.vcm)={vdd/2}

* bias
.nodeset v(ibias)={0.52*vdd} v(xdut.ib1)={0.35*vdd} v(xdut.ib2)={0.37*vdd}
.nodeset v(xdut.xbias.ns0)=0.229 v(xdut.xbias.ns1)=0.227 v(xdut.xbias.pb)=0.508

* ota1 second-stage gates, common-mode loads and common mode
.nodeset v(xdut.xcore.xota1.x1)=0.622 v(xdut.xcore.xota1.x2)=0.622
.nodeset v(xdut.xcore.xota1.cz1)=0.622 v(xdut.xcore.xota1.cz2)=0.622
.nodeset v(xdut.xcore.xota1.cms)=0.540 v(xdut.cmo1)={0.48*vdd}
.nodeset v(xdut.xcore.xota1.sl)=0.499 v(xdut.xcore.xota1.cl)=0.565 v(xdut.xcore.xota1.su)=0.009
.nodeset v(xdut.xcore.xota1.vs2)=1.077

* ota2 second-stage gates, cascode bias, common-mode loads and common mode
.nodeset v(xdut.xcore.xota2.x1)=0.635 v(xdut.xcore.xota2.x2)=0.635
.nodeset v(xdut.xcore.xota2.z1)=0.635 v(xdut.xcore.xota2.z2)=0.635
.nodeset v(xdut.xcore.xota2.vcas)=0.721 v(xdut.xcore.xota2.bal)=0.550 v(xdut.cmo2)={0.49*vdd}
.nodeset v(xdut.xcore.xota2.sl)=0.495 v(xdut.xcore.xota2.cl)=0.592 v(xdut.xcore.xota2.su)=0.003

* power-down inverters, whose outputs sit at the rail while pd is low
* Started at ground, they would turn every power-down tie on in the first Newton guess.
.nodeset v(xdut.xbias.pdb)=1.08 v(xdut.xcore.xota1.pdb)=1.08 v(xdut.xcore.xota2.pdb)=1.08

.include benches/op_setup_trim.inc

* ota2 copies for its tail current and saturation voltages
.include benches/ota2_replicas.inc
xreplica xdut.xcore.xota2.tail xdut.xcore.xota2.tailcm xdut.ib2 xdut.xcore.xota2.d1
+ xdut.xcore.xota2.x1 xdut.xcore.xota2.vcas xdut.g2p ota2_replicas
