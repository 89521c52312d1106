* starting point of the operating point, txfilter_core

* The values of op_setup.inc, for benches that instantiate txfilter_core as xdut and
* bias_tree as xbias. The loop breaks are 0 V sources, so one side of each is enough.

* signal path and references at mid-supply
.nodeset v(inp)={vdd/2} v(inn)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}
.nodeset v(g1p)={vdd/2} v(g1n)={vdd/2} v(g2p)={vdd/2} v(g2n)={vdd/2}
.nodeset v(xdut.a1p)={vdd/2} v(xdut.a1n)={vdd/2}
.nodeset v(xdut.xp)={vdd/2} v(xdut.xn)={vdd/2}
.nodeset v(vcm)={vdd/2}

* bias
.nodeset v(ibias)={0.52*vdd} v(ib1)={0.35*vdd} v(ib2)={0.37*vdd}
.nodeset v(xbias.ns0)=0.229 v(xbias.ns1)=0.227 v(xbias.pb)=0.508

* ota1 second-stage gates, common-mode loads and common mode
.nodeset v(xdut.xota1.x1)=0.622 v(xdut.xota1.x2)=0.622
.nodeset v(xdut.xota1.cz1)=0.622 v(xdut.xota1.cz2)=0.622
.nodeset v(xdut.xota1.cms)=0.540 v(cmo1)={0.48*vdd}
.nodeset v(xdut.xota1.sl)=0.499 v(xdut.xota1.cl)=0.565 v(xdut.xota1.su)=0.009
.nodeset v(xdut.xota1.vs2)=1.077

* ota2 second-stage gates, cascode bias, common-mode loads and common mode
.nodeset v(xdut.xota2.x1)=0.635 v(xdut.xota2.x2)=0.635
.nodeset v(xdut.xota2.z1)=0.635 v(xdut.xota2.z2)=0.635
.nodeset v(xdut.xota2.vcas)=0.721 v(xdut.xota2.bal)=0.550 v(cmo2)={0.49*vdd}
.nodeset v(xdut.xota2.sl)=0.495 v(xdut.xota2.cl)=0.592 v(xdut.xota2.su)=0.003

* power-down inverters, whose outputs sit at the rail while pd is low
* Started at ground, they would turn every power-down tie on in the first Newton guess.
.nodeset v(xbias.pdb)=1.08 v(xdut.xota1.pdb)=1.08 v(xdut.xota2.pdb)=1.08

.include benches/op_setup_trim_core.inc

* ota2 copies for its tail current and saturation voltages
.include benches/ota2_replicas.inc
xreplica xdut.xota2.tail xdut.xota2.tailcm ib2 xdut.xota2.d1
+ xdut.xota2.x1 xdut.xota2.vcas g2p ota2_replicas
