* starting point of the operating point, txfilter_iq

* The values of op_setup.inc for the pair instantiated as xiq, with its bias on ibias_iq. The
* deck must also hold the ota2_replicas subcircuit (op_setup.inc brings it).

* shared bias and vcm
.nodeset v(ibias_iq)={0.52*vdd} v(xiq.vcm)={vdd/2}
.nodeset v(xiq.xbias.ns0)=0.229 v(xiq.xbias.ns1)=0.227 v(xiq.xbias.pb)=0.508 v(xiq.xbias.pdb)=1.08
.nodeset v(xiq.ib1_i)={0.35*vdd} v(xiq.ib2_i)={0.37*vdd} v(xiq.ib1_q)={0.35*vdd} v(xiq.ib2_q)={0.37*vdd}

* I channel signal path at mid-supply
.nodeset v(inp_i)={vdd/2} v(inn_i)={vdd/2} v(outp_i)={vdd/2} v(outn_i)={vdd/2}
.nodeset v(xiq.g1p_i)={vdd/2} v(xiq.g1n_i)={vdd/2} v(xiq.g2p_i)={vdd/2} v(xiq.g2n_i)={vdd/2}
.nodeset v(xiq.xcore_i.a1p)={vdd/2} v(xiq.xcore_i.a1n)={vdd/2}
.nodeset v(xiq.xcore_i.xp)={vdd/2} v(xiq.xcore_i.xn)={vdd/2}

* I channel ota1
.nodeset v(xiq.xcore_i.xota1.x1)=0.622 v(xiq.xcore_i.xota1.x2)=0.622
.nodeset v(xiq.xcore_i.xota1.cz1)=0.622 v(xiq.xcore_i.xota1.cz2)=0.622
.nodeset v(xiq.xcore_i.xota1.cms)=0.540 v(xiq.cmo1_i)={0.48*vdd}
.nodeset v(xiq.xcore_i.xota1.sl)=0.499 v(xiq.xcore_i.xota1.cl)=0.565 v(xiq.xcore_i.xota1.su)=0.009
.nodeset v(xiq.xcore_i.xota1.vs2)=1.077

* I channel ota2
.nodeset v(xiq.xcore_i.xota2.x1)=0.635 v(xiq.xcore_i.xota2.x2)=0.635
.nodeset v(xiq.xcore_i.xota2.z1)=0.635 v(xiq.xcore_i.xota2.z2)=0.635
.nodeset v(xiq.xcore_i.xota2.vcas)=0.721 v(xiq.xcore_i.xota2.bal)=0.550 v(xiq.cmo2_i)={0.49*vdd}
.nodeset v(xiq.xcore_i.xota2.sl)=0.495 v(xiq.xcore_i.xota2.cl)=0.592 v(xiq.xcore_i.xota2.su)=0.003

* I channel power-down inverters at their running rail
.nodeset v(xiq.xcore_i.xota1.pdb)=1.08 v(xiq.xcore_i.xota2.pdb)=1.08
.nodeset v(xiq.xcore_i.xcap.pdb)=1.08 v(xiq.xcore_i.xcap.bits_low)=0

* Q channel signal path at mid-supply
.nodeset v(inp_q)={vdd/2} v(inn_q)={vdd/2} v(outp_q)={vdd/2} v(outn_q)={vdd/2}
.nodeset v(xiq.g1p_q)={vdd/2} v(xiq.g1n_q)={vdd/2} v(xiq.g2p_q)={vdd/2} v(xiq.g2n_q)={vdd/2}
.nodeset v(xiq.xcore_q.a1p)={vdd/2} v(xiq.xcore_q.a1n)={vdd/2}
.nodeset v(xiq.xcore_q.xp)={vdd/2} v(xiq.xcore_q.xn)={vdd/2}

* Q channel ota1
.nodeset v(xiq.xcore_q.xota1.x1)=0.622 v(xiq.xcore_q.xota1.x2)=0.622
.nodeset v(xiq.xcore_q.xota1.cz1)=0.622 v(xiq.xcore_q.xota1.cz2)=0.622
.nodeset v(xiq.xcore_q.xota1.cms)=0.540 v(xiq.cmo1_q)={0.48*vdd}
.nodeset v(xiq.xcore_q.xota1.sl)=0.499 v(xiq.xcore_q.xota1.cl)=0.565 v(xiq.xcore_q.xota1.su)=0.009
.nodeset v(xiq.xcore_q.xota1.vs2)=1.077

* Q channel ota2
.nodeset v(xiq.xcore_q.xota2.x1)=0.635 v(xiq.xcore_q.xota2.x2)=0.635
.nodeset v(xiq.xcore_q.xota2.z1)=0.635 v(xiq.xcore_q.xota2.z2)=0.635
.nodeset v(xiq.xcore_q.xota2.vcas)=0.721 v(xiq.xcore_q.xota2.bal)=0.550 v(xiq.cmo2_q)={0.49*vdd}
.nodeset v(xiq.xcore_q.xota2.sl)=0.495 v(xiq.xcore_q.xota2.cl)=0.592 v(xiq.xcore_q.xota2.su)=0.003

* Q channel power-down inverters at their running rail
.nodeset v(xiq.xcore_q.xota1.pdb)=1.08 v(xiq.xcore_q.xota2.pdb)=1.08
.nodeset v(xiq.xcore_q.xcap.pdb)=1.08 v(xiq.xcore_q.xcap.bits_low)=0

* ota2 copies for each channel's tail current
xreplica_i xiq.xcore_i.xota2.tail xiq.xcore_i.xota2.tailcm xiq.ib2_i xiq.xcore_i.xota2.d1
+ xiq.xcore_i.xota2.x1 xiq.xcore_i.xota2.vcas xiq.g2p_i ota2_replicas
xreplica_q xiq.xcore_q.xota2.tail xiq.xcore_q.xota2.tailcm xiq.ib2_q xiq.xcore_q.xota2.d1
+ xiq.xcore_q.xota2.x1 xiq.xcore_q.xota2.vcas xiq.g2p_q ota2_replicas

* trim drive and plates of both channels
.include benches/op_setup_trim_iq.inc
