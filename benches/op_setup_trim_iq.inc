* starting point of both channels' trim drive and plates, txfilter_iq as xiq
* generated from op_setup_trim.inc by make benches/op_setup_trim_iq.inc; do not edit
.nodeset v(xiq.xcore_i.xcap.on0)={vdd*(floor(code/1) - 2*floor(code/2))} v(xiq.xcore_i.xcap.onb0)={vdd*(1 - (floor(code/1) - 2*floor(code/2)))} v(xiq.xcore_i.xcap.park0)={vdd*(1 - (floor(code/1) - 2*floor(code/2)))}
.nodeset v(xiq.xcore_i.xcap.xd0.trimb)={vdd*(1 - (floor(code/1) - 2*floor(code/2)))} v(xiq.xcore_i.xcap.xd0.me)={vdd*(floor(code/1) - 2*floor(code/2))} v(xiq.xcore_i.xcap.xd0.pe)={vdd*(1 - (floor(code/1) - 2*floor(code/2)))} v(xiq.xcore_i.xcap.xd0.onbb)={vdd*(floor(code/1) - 2*floor(code/2))}
.nodeset v(xiq.xcore_i.xcap.xd0.m1)={vdd*(1 - (floor(code/1) - 2*floor(code/2)))} v(xiq.xcore_i.xcap.xd0.m2)={vdd*(floor(code/1) - 2*floor(code/2))} v(xiq.xcore_i.xcap.xd0.m3)={vdd*(1 - (floor(code/1) - 2*floor(code/2)))} v(xiq.xcore_i.xcap.xd0.k1)={vdd*(floor(code/1) - 2*floor(code/2))}
.nodeset v(xiq.xcore_i.xcap.on1)={vdd*(floor(code/2) - 2*floor(code/4))} v(xiq.xcore_i.xcap.onb1)={vdd*(1 - (floor(code/2) - 2*floor(code/4)))} v(xiq.xcore_i.xcap.park1)={vdd*(1 - (floor(code/2) - 2*floor(code/4)))}
.nodeset v(xiq.xcore_i.xcap.xd1.trimb)={vdd*(1 - (floor(code/2) - 2*floor(code/4)))} v(xiq.xcore_i.xcap.xd1.me)={vdd*(floor(code/2) - 2*floor(code/4))} v(xiq.xcore_i.xcap.xd1.pe)={vdd*(1 - (floor(code/2) - 2*floor(code/4)))} v(xiq.xcore_i.xcap.xd1.onbb)={vdd*(floor(code/2) - 2*floor(code/4))}
.nodeset v(xiq.xcore_i.xcap.xd1.m1)={vdd*(1 - (floor(code/2) - 2*floor(code/4)))} v(xiq.xcore_i.xcap.xd1.m2)={vdd*(floor(code/2) - 2*floor(code/4))} v(xiq.xcore_i.xcap.xd1.m3)={vdd*(1 - (floor(code/2) - 2*floor(code/4)))} v(xiq.xcore_i.xcap.xd1.k1)={vdd*(floor(code/2) - 2*floor(code/4))}
.nodeset v(xiq.xcore_i.xcap.on2)={vdd*(floor(code/4) - 2*floor(code/8))} v(xiq.xcore_i.xcap.onb2)={vdd*(1 - (floor(code/4) - 2*floor(code/8)))} v(xiq.xcore_i.xcap.park2)={vdd*(1 - (floor(code/4) - 2*floor(code/8)))}
.nodeset v(xiq.xcore_i.xcap.xd2.trimb)={vdd*(1 - (floor(code/4) - 2*floor(code/8)))} v(xiq.xcore_i.xcap.xd2.me)={vdd*(floor(code/4) - 2*floor(code/8))} v(xiq.xcore_i.xcap.xd2.pe)={vdd*(1 - (floor(code/4) - 2*floor(code/8)))} v(xiq.xcore_i.xcap.xd2.onbb)={vdd*(floor(code/4) - 2*floor(code/8))}
.nodeset v(xiq.xcore_i.xcap.xd2.m1)={vdd*(1 - (floor(code/4) - 2*floor(code/8)))} v(xiq.xcore_i.xcap.xd2.m2)={vdd*(floor(code/4) - 2*floor(code/8))} v(xiq.xcore_i.xcap.xd2.m3)={vdd*(1 - (floor(code/4) - 2*floor(code/8)))} v(xiq.xcore_i.xcap.xd2.k1)={vdd*(floor(code/4) - 2*floor(code/8))}
.nodeset v(xiq.xcore_i.xcap.on3)={vdd*(floor(code/8) - 2*floor(code/16))} v(xiq.xcore_i.xcap.onb3)={vdd*(1 - (floor(code/8) - 2*floor(code/16)))} v(xiq.xcore_i.xcap.park3)={vdd*(1 - (floor(code/8) - 2*floor(code/16)))}
.nodeset v(xiq.xcore_i.xcap.xd3.trimb)={vdd*(1 - (floor(code/8) - 2*floor(code/16)))} v(xiq.xcore_i.xcap.xd3.me)={vdd*(floor(code/8) - 2*floor(code/16))} v(xiq.xcore_i.xcap.xd3.pe)={vdd*(1 - (floor(code/8) - 2*floor(code/16)))} v(xiq.xcore_i.xcap.xd3.onbb)={vdd*(floor(code/8) - 2*floor(code/16))}
.nodeset v(xiq.xcore_i.xcap.xd3.m1)={vdd*(1 - (floor(code/8) - 2*floor(code/16)))} v(xiq.xcore_i.xcap.xd3.m2)={vdd*(floor(code/8) - 2*floor(code/16))} v(xiq.xcore_i.xcap.xd3.m3)={vdd*(1 - (floor(code/8) - 2*floor(code/16)))} v(xiq.xcore_i.xcap.xd3.k1)={vdd*(floor(code/8) - 2*floor(code/16))}
.nodeset v(xiq.xcore_i.xcap.on4)={vdd*(floor(code/16) - 2*floor(code/32))} v(xiq.xcore_i.xcap.onb4)={vdd*(1 - (floor(code/16) - 2*floor(code/32)))} v(xiq.xcore_i.xcap.park4)={vdd*(1 - (floor(code/16) - 2*floor(code/32)))}
.nodeset v(xiq.xcore_i.xcap.xd4.trimb)={vdd*(1 - (floor(code/16) - 2*floor(code/32)))} v(xiq.xcore_i.xcap.xd4.me)={vdd*(floor(code/16) - 2*floor(code/32))} v(xiq.xcore_i.xcap.xd4.pe)={vdd*(1 - (floor(code/16) - 2*floor(code/32)))} v(xiq.xcore_i.xcap.xd4.onbb)={vdd*(floor(code/16) - 2*floor(code/32))}
.nodeset v(xiq.xcore_i.xcap.xd4.m1)={vdd*(1 - (floor(code/16) - 2*floor(code/32)))} v(xiq.xcore_i.xcap.xd4.m2)={vdd*(floor(code/16) - 2*floor(code/32))} v(xiq.xcore_i.xcap.xd4.m3)={vdd*(1 - (floor(code/16) - 2*floor(code/32)))} v(xiq.xcore_i.xcap.xd4.k1)={vdd*(floor(code/16) - 2*floor(code/32))}
.nodeset v(xiq.xcore_i.xcap.xcf_p.p0)={vdd/2} v(xiq.xcore_i.xcap.xcf_p.p1)={vdd/2} v(xiq.xcore_i.xcap.xcf_p.p2)={vdd/2} v(xiq.xcore_i.xcap.xcf_p.p3)={vdd/2} v(xiq.xcore_i.xcap.xcf_p.p4)={vdd/2}
.nodeset v(xiq.xcore_i.xcap.xcf_n.p0)={vdd/2} v(xiq.xcore_i.xcap.xcf_n.p1)={vdd/2} v(xiq.xcore_i.xcap.xcf_n.p2)={vdd/2} v(xiq.xcore_i.xcap.xcf_n.p3)={vdd/2} v(xiq.xcore_i.xcap.xcf_n.p4)={vdd/2}
.nodeset v(xiq.xcore_i.xcap.xc2_p.p0)={vdd/2} v(xiq.xcore_i.xcap.xc2_p.p1)={vdd/2} v(xiq.xcore_i.xcap.xc2_p.p2)={vdd/2} v(xiq.xcore_i.xcap.xc2_p.p3)={vdd/2} v(xiq.xcore_i.xcap.xc2_p.p4)={vdd/2}
.nodeset v(xiq.xcore_i.xcap.xc2_n.p0)={vdd/2} v(xiq.xcore_i.xcap.xc2_n.p1)={vdd/2} v(xiq.xcore_i.xcap.xc2_n.p2)={vdd/2} v(xiq.xcore_i.xcap.xc2_n.p3)={vdd/2} v(xiq.xcore_i.xcap.xc2_n.p4)={vdd/2}
.nodeset v(xiq.xcore_i.xcap.xc1.pap0)={vdd/2} v(xiq.xcore_i.xcap.xc1.pap1)={vdd/2} v(xiq.xcore_i.xcap.xc1.pap2)={vdd/2} v(xiq.xcore_i.xcap.xc1.pap3)={vdd/2} v(xiq.xcore_i.xcap.xc1.pap4)={vdd/2}
.nodeset v(xiq.xcore_i.xcap.xc1.pbp0)={vdd/2} v(xiq.xcore_i.xcap.xc1.pbp1)={vdd/2} v(xiq.xcore_i.xcap.xc1.pbp2)={vdd/2} v(xiq.xcore_i.xcap.xc1.pbp3)={vdd/2} v(xiq.xcore_i.xcap.xc1.pbp4)={vdd/2}
.nodeset v(xiq.xcore_i.xcap.xc1.pan0)={vdd/2} v(xiq.xcore_i.xcap.xc1.pan1)={vdd/2} v(xiq.xcore_i.xcap.xc1.pan2)={vdd/2} v(xiq.xcore_i.xcap.xc1.pan3)={vdd/2} v(xiq.xcore_i.xcap.xc1.pan4)={vdd/2}
.nodeset v(xiq.xcore_i.xcap.xc1.pbn0)={vdd/2} v(xiq.xcore_i.xcap.xc1.pbn1)={vdd/2} v(xiq.xcore_i.xcap.xc1.pbn2)={vdd/2} v(xiq.xcore_i.xcap.xc1.pbn3)={vdd/2} v(xiq.xcore_i.xcap.xc1.pbn4)={vdd/2}
.nodeset v(xiq.xcore_q.xcap.on0)={vdd*(floor(code/1) - 2*floor(code/2))} v(xiq.xcore_q.xcap.onb0)={vdd*(1 - (floor(code/1) - 2*floor(code/2)))} v(xiq.xcore_q.xcap.park0)={vdd*(1 - (floor(code/1) - 2*floor(code/2)))}
.nodeset v(xiq.xcore_q.xcap.xd0.trimb)={vdd*(1 - (floor(code/1) - 2*floor(code/2)))} v(xiq.xcore_q.xcap.xd0.me)={vdd*(floor(code/1) - 2*floor(code/2))} v(xiq.xcore_q.xcap.xd0.pe)={vdd*(1 - (floor(code/1) - 2*floor(code/2)))} v(xiq.xcore_q.xcap.xd0.onbb)={vdd*(floor(code/1) - 2*floor(code/2))}
.nodeset v(xiq.xcore_q.xcap.xd0.m1)={vdd*(1 - (floor(code/1) - 2*floor(code/2)))} v(xiq.xcore_q.xcap.xd0.m2)={vdd*(floor(code/1) - 2*floor(code/2))} v(xiq.xcore_q.xcap.xd0.m3)={vdd*(1 - (floor(code/1) - 2*floor(code/2)))} v(xiq.xcore_q.xcap.xd0.k1)={vdd*(floor(code/1) - 2*floor(code/2))}
.nodeset v(xiq.xcore_q.xcap.on1)={vdd*(floor(code/2) - 2*floor(code/4))} v(xiq.xcore_q.xcap.onb1)={vdd*(1 - (floor(code/2) - 2*floor(code/4)))} v(xiq.xcore_q.xcap.park1)={vdd*(1 - (floor(code/2) - 2*floor(code/4)))}
.nodeset v(xiq.xcore_q.xcap.xd1.trimb)={vdd*(1 - (floor(code/2) - 2*floor(code/4)))} v(xiq.xcore_q.xcap.xd1.me)={vdd*(floor(code/2) - 2*floor(code/4))} v(xiq.xcore_q.xcap.xd1.pe)={vdd*(1 - (floor(code/2) - 2*floor(code/4)))} v(xiq.xcore_q.xcap.xd1.onbb)={vdd*(floor(code/2) - 2*floor(code/4))}
.nodeset v(xiq.xcore_q.xcap.xd1.m1)={vdd*(1 - (floor(code/2) - 2*floor(code/4)))} v(xiq.xcore_q.xcap.xd1.m2)={vdd*(floor(code/2) - 2*floor(code/4))} v(xiq.xcore_q.xcap.xd1.m3)={vdd*(1 - (floor(code/2) - 2*floor(code/4)))} v(xiq.xcore_q.xcap.xd1.k1)={vdd*(floor(code/2) - 2*floor(code/4))}
.nodeset v(xiq.xcore_q.xcap.on2)={vdd*(floor(code/4) - 2*floor(code/8))} v(xiq.xcore_q.xcap.onb2)={vdd*(1 - (floor(code/4) - 2*floor(code/8)))} v(xiq.xcore_q.xcap.park2)={vdd*(1 - (floor(code/4) - 2*floor(code/8)))}
.nodeset v(xiq.xcore_q.xcap.xd2.trimb)={vdd*(1 - (floor(code/4) - 2*floor(code/8)))} v(xiq.xcore_q.xcap.xd2.me)={vdd*(floor(code/4) - 2*floor(code/8))} v(xiq.xcore_q.xcap.xd2.pe)={vdd*(1 - (floor(code/4) - 2*floor(code/8)))} v(xiq.xcore_q.xcap.xd2.onbb)={vdd*(floor(code/4) - 2*floor(code/8))}
.nodeset v(xiq.xcore_q.xcap.xd2.m1)={vdd*(1 - (floor(code/4) - 2*floor(code/8)))} v(xiq.xcore_q.xcap.xd2.m2)={vdd*(floor(code/4) - 2*floor(code/8))} v(xiq.xcore_q.xcap.xd2.m3)={vdd*(1 - (floor(code/4) - 2*floor(code/8)))} v(xiq.xcore_q.xcap.xd2.k1)={vdd*(floor(code/4) - 2*floor(code/8))}
.nodeset v(xiq.xcore_q.xcap.on3)={vdd*(floor(code/8) - 2*floor(code/16))} v(xiq.xcore_q.xcap.onb3)={vdd*(1 - (floor(code/8) - 2*floor(code/16)))} v(xiq.xcore_q.xcap.park3)={vdd*(1 - (floor(code/8) - 2*floor(code/16)))}
.nodeset v(xiq.xcore_q.xcap.xd3.trimb)={vdd*(1 - (floor(code/8) - 2*floor(code/16)))} v(xiq.xcore_q.xcap.xd3.me)={vdd*(floor(code/8) - 2*floor(code/16))} v(xiq.xcore_q.xcap.xd3.pe)={vdd*(1 - (floor(code/8) - 2*floor(code/16)))} v(xiq.xcore_q.xcap.xd3.onbb)={vdd*(floor(code/8) - 2*floor(code/16))}
.nodeset v(xiq.xcore_q.xcap.xd3.m1)={vdd*(1 - (floor(code/8) - 2*floor(code/16)))} v(xiq.xcore_q.xcap.xd3.m2)={vdd*(floor(code/8) - 2*floor(code/16))} v(xiq.xcore_q.xcap.xd3.m3)={vdd*(1 - (floor(code/8) - 2*floor(code/16)))} v(xiq.xcore_q.xcap.xd3.k1)={vdd*(floor(code/8) - 2*floor(code/16))}
.nodeset v(xiq.xcore_q.xcap.on4)={vdd*(floor(code/16) - 2*floor(code/32))} v(xiq.xcore_q.xcap.onb4)={vdd*(1 - (floor(code/16) - 2*floor(code/32)))} v(xiq.xcore_q.xcap.park4)={vdd*(1 - (floor(code/16) - 2*floor(code/32)))}
.nodeset v(xiq.xcore_q.xcap.xd4.trimb)={vdd*(1 - (floor(code/16) - 2*floor(code/32)))} v(xiq.xcore_q.xcap.xd4.me)={vdd*(floor(code/16) - 2*floor(code/32))} v(xiq.xcore_q.xcap.xd4.pe)={vdd*(1 - (floor(code/16) - 2*floor(code/32)))} v(xiq.xcore_q.xcap.xd4.onbb)={vdd*(floor(code/16) - 2*floor(code/32))}
.nodeset v(xiq.xcore_q.xcap.xd4.m1)={vdd*(1 - (floor(code/16) - 2*floor(code/32)))} v(xiq.xcore_q.xcap.xd4.m2)={vdd*(floor(code/16) - 2*floor(code/32))} v(xiq.xcore_q.xcap.xd4.m3)={vdd*(1 - (floor(code/16) - 2*floor(code/32)))} v(xiq.xcore_q.xcap.xd4.k1)={vdd*(floor(code/16) - 2*floor(code/32))}
.nodeset v(xiq.xcore_q.xcap.xcf_p.p0)={vdd/2} v(xiq.xcore_q.xcap.xcf_p.p1)={vdd/2} v(xiq.xcore_q.xcap.xcf_p.p2)={vdd/2} v(xiq.xcore_q.xcap.xcf_p.p3)={vdd/2} v(xiq.xcore_q.xcap.xcf_p.p4)={vdd/2}
.nodeset v(xiq.xcore_q.xcap.xcf_n.p0)={vdd/2} v(xiq.xcore_q.xcap.xcf_n.p1)={vdd/2} v(xiq.xcore_q.xcap.xcf_n.p2)={vdd/2} v(xiq.xcore_q.xcap.xcf_n.p3)={vdd/2} v(xiq.xcore_q.xcap.xcf_n.p4)={vdd/2}
.nodeset v(xiq.xcore_q.xcap.xc2_p.p0)={vdd/2} v(xiq.xcore_q.xcap.xc2_p.p1)={vdd/2} v(xiq.xcore_q.xcap.xc2_p.p2)={vdd/2} v(xiq.xcore_q.xcap.xc2_p.p3)={vdd/2} v(xiq.xcore_q.xcap.xc2_p.p4)={vdd/2}
.nodeset v(xiq.xcore_q.xcap.xc2_n.p0)={vdd/2} v(xiq.xcore_q.xcap.xc2_n.p1)={vdd/2} v(xiq.xcore_q.xcap.xc2_n.p2)={vdd/2} v(xiq.xcore_q.xcap.xc2_n.p3)={vdd/2} v(xiq.xcore_q.xcap.xc2_n.p4)={vdd/2}
.nodeset v(xiq.xcore_q.xcap.xc1.pap0)={vdd/2} v(xiq.xcore_q.xcap.xc1.pap1)={vdd/2} v(xiq.xcore_q.xcap.xc1.pap2)={vdd/2} v(xiq.xcore_q.xcap.xc1.pap3)={vdd/2} v(xiq.xcore_q.xcap.xc1.pap4)={vdd/2}
.nodeset v(xiq.xcore_q.xcap.xc1.pbp0)={vdd/2} v(xiq.xcore_q.xcap.xc1.pbp1)={vdd/2} v(xiq.xcore_q.xcap.xc1.pbp2)={vdd/2} v(xiq.xcore_q.xcap.xc1.pbp3)={vdd/2} v(xiq.xcore_q.xcap.xc1.pbp4)={vdd/2}
.nodeset v(xiq.xcore_q.xcap.xc1.pan0)={vdd/2} v(xiq.xcore_q.xcap.xc1.pan1)={vdd/2} v(xiq.xcore_q.xcap.xc1.pan2)={vdd/2} v(xiq.xcore_q.xcap.xc1.pan3)={vdd/2} v(xiq.xcore_q.xcap.xc1.pan4)={vdd/2}
.nodeset v(xiq.xcore_q.xcap.xc1.pbn0)={vdd/2} v(xiq.xcore_q.xcap.xc1.pbn1)={vdd/2} v(xiq.xcore_q.xcap.xc1.pbn2)={vdd/2} v(xiq.xcore_q.xcap.xc1.pbn3)={vdd/2} v(xiq.xcore_q.xcap.xc1.pbn4)={vdd/2}
