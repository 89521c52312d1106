* starting point of the operating point, txfilter_core

* The values of op_setup.inc, for benches that instantiate txfilter_core as xdut. The
* loop breaks are 0 V sources, so one side of each is enough.

* signal path and references at mid-supply
.nodeset v(inp)={vdd/2} v(inn)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}
.nodeset v(g1p)={vdd/2} v(g1n)={vdd/2} v(g2p)={vdd/2} v(g2n)={vdd/2}
.nodeset v(xdut.a1p)={vdd/2} v(xdut.a1n)={vdd/2}
.nodeset v(xdut.xp)={vdd/2} v(xdut.xn)={vdd/2}
.nodeset v(xdut.vcm)={vdd/2}

* bias
.nodeset v(ibias)={0.52*vdd} v(xdut.ib1)={0.35*vdd} v(xdut.ib2)={0.37*vdd}
.nodeset v(xdut.xbias.ns0)=0.229 v(xdut.xbias.ns1)=0.227 v(xdut.xbias.pb)=0.508

* ota1 second-stage gates, common-mode loads and common mode
.nodeset v(xdut.xota1.x1)=0.595 v(xdut.xota1.x2)=0.595
.nodeset v(xdut.xota1.cz1)=0.595 v(xdut.xota1.cz2)=0.595
.nodeset v(xdut.xota1.cms)=0.534 v(cmo1)={0.48*vdd}
.nodeset v(xdut.xota1.sl)=0.499 v(xdut.xota1.cl)=0.565 v(xdut.xota1.su)=0.009

* ota2 second-stage gates, cascode bias, common-mode loads and common mode
.nodeset v(xdut.xota2.x1)=0.615 v(xdut.xota2.x2)=0.615
.nodeset v(xdut.xota2.z1)=0.615 v(xdut.xota2.z2)=0.615
.nodeset v(xdut.xota2.vcas)=0.719 v(xdut.xota2.bal)=0.535 v(cmo2)={0.49*vdd}
.nodeset v(xdut.xota2.sl)=0.495 v(xdut.xota2.cl)=0.592 v(xdut.xota2.su)=0.003

* trim switches at the code of trim_code.inc
* The gate nets sit at the rails and the switched plates at VDD/2 when on and at vss when
* off. Without these, the operating point at most codes needed ngspice's transient fallback.
.nodeset v(xdut.xcap.on4)={vdd*(floor(code/16) - 2*floor(code/32))} v(xdut.xcap.off4)={vdd*(1 - (floor(code/16) - 2*floor(code/32)))}
.nodeset v(xdut.xcap.xcf_p.p4)={vdd/2*(floor(code/16) - 2*floor(code/32))} v(xdut.xcap.xcf_n.p4)={vdd/2*(floor(code/16) - 2*floor(code/32))} v(xdut.xcap.xc2_p.p4)={vdd/2*(floor(code/16) - 2*floor(code/32))} v(xdut.xcap.xc2_n.p4)={vdd/2*(floor(code/16) - 2*floor(code/32))}
.nodeset v(xdut.xcap.xc1.pa4)={vdd/2*(floor(code/16) - 2*floor(code/32))} v(xdut.xcap.xc1.pb4)={vdd/2*(floor(code/16) - 2*floor(code/32))}
.nodeset v(xdut.xcap.on3)={vdd*(floor(code/8) - 2*floor(code/16))} v(xdut.xcap.off3)={vdd*(1 - (floor(code/8) - 2*floor(code/16)))}
.nodeset v(xdut.xcap.xcf_p.p3)={vdd/2*(floor(code/8) - 2*floor(code/16))} v(xdut.xcap.xcf_n.p3)={vdd/2*(floor(code/8) - 2*floor(code/16))} v(xdut.xcap.xc2_p.p3)={vdd/2*(floor(code/8) - 2*floor(code/16))} v(xdut.xcap.xc2_n.p3)={vdd/2*(floor(code/8) - 2*floor(code/16))}
.nodeset v(xdut.xcap.xc1.pa3)={vdd/2*(floor(code/8) - 2*floor(code/16))} v(xdut.xcap.xc1.pb3)={vdd/2*(floor(code/8) - 2*floor(code/16))}
.nodeset v(xdut.xcap.on2)={vdd*(floor(code/4) - 2*floor(code/8))} v(xdut.xcap.off2)={vdd*(1 - (floor(code/4) - 2*floor(code/8)))}
.nodeset v(xdut.xcap.xcf_p.p2)={vdd/2*(floor(code/4) - 2*floor(code/8))} v(xdut.xcap.xcf_n.p2)={vdd/2*(floor(code/4) - 2*floor(code/8))} v(xdut.xcap.xc2_p.p2)={vdd/2*(floor(code/4) - 2*floor(code/8))} v(xdut.xcap.xc2_n.p2)={vdd/2*(floor(code/4) - 2*floor(code/8))}
.nodeset v(xdut.xcap.xc1.pa2)={vdd/2*(floor(code/4) - 2*floor(code/8))} v(xdut.xcap.xc1.pb2)={vdd/2*(floor(code/4) - 2*floor(code/8))}
.nodeset v(xdut.xcap.on1)={vdd*(floor(code/2) - 2*floor(code/4))} v(xdut.xcap.off1)={vdd*(1 - (floor(code/2) - 2*floor(code/4)))}
.nodeset v(xdut.xcap.xcf_p.p1)={vdd/2*(floor(code/2) - 2*floor(code/4))} v(xdut.xcap.xcf_n.p1)={vdd/2*(floor(code/2) - 2*floor(code/4))} v(xdut.xcap.xc2_p.p1)={vdd/2*(floor(code/2) - 2*floor(code/4))} v(xdut.xcap.xc2_n.p1)={vdd/2*(floor(code/2) - 2*floor(code/4))}
.nodeset v(xdut.xcap.xc1.pa1)={vdd/2*(floor(code/2) - 2*floor(code/4))} v(xdut.xcap.xc1.pb1)={vdd/2*(floor(code/2) - 2*floor(code/4))}
.nodeset v(xdut.xcap.on0)={vdd*(code - 2*floor(code/2))} v(xdut.xcap.off0)={vdd*(1 - (code - 2*floor(code/2)))}
.nodeset v(xdut.xcap.xcf_p.p0)={vdd/2*(code - 2*floor(code/2))} v(xdut.xcap.xcf_n.p0)={vdd/2*(code - 2*floor(code/2))} v(xdut.xcap.xc2_p.p0)={vdd/2*(code - 2*floor(code/2))} v(xdut.xcap.xc2_n.p0)={vdd/2*(code - 2*floor(code/2))}
.nodeset v(xdut.xcap.xc1.pa0)={vdd/2*(code - 2*floor(code/2))} v(xdut.xcap.xc1.pb0)={vdd/2*(code - 2*floor(code/2))}

* ota2 copies for its tail current and saturation voltages
.include benches/ota2_replicas.inc
xreplica xdut.xota2.tail xdut.xota2.tailcm xdut.ib2 xdut.xota2.d1
+ xdut.xota2.x1 xdut.xota2.vcas g2p ota2_replicas
