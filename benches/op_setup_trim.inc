* starting point of cap_array's trim drive and plates, txfilter as xdut

* Include after trim_code.inc, whose code sets each bit. Without these nodesets every
* operating point started the drive's cross-coupled enables from zero and needed gmin
* stepping, which tripled the trim sweep's time.

* drive of each bit, with pd low
.nodeset v(xdut.xcore.xcap.on0)={vdd*(floor(code/1) - 2*floor(code/2))} v(xdut.xcore.xcap.onb0)={vdd*(1 - (floor(code/1) - 2*floor(code/2)))} v(xdut.xcore.xcap.park0)={vdd*(1 - (floor(code/1) - 2*floor(code/2)))}
.nodeset v(xdut.xcore.xcap.xd0.trimb)={vdd*(1 - (floor(code/1) - 2*floor(code/2)))} v(xdut.xcore.xcap.xd0.me)={vdd*(floor(code/1) - 2*floor(code/2))} v(xdut.xcore.xcap.xd0.pe)={vdd*(1 - (floor(code/1) - 2*floor(code/2)))} v(xdut.xcore.xcap.xd0.onbb)={vdd*(floor(code/1) - 2*floor(code/2))}
.nodeset v(xdut.xcore.xcap.xd0.m1)={vdd*(1 - (floor(code/1) - 2*floor(code/2)))} v(xdut.xcore.xcap.xd0.m2)={vdd*(floor(code/1) - 2*floor(code/2))} v(xdut.xcore.xcap.xd0.m3)={vdd*(1 - (floor(code/1) - 2*floor(code/2)))} v(xdut.xcore.xcap.xd0.k1)={vdd*(floor(code/1) - 2*floor(code/2))}
.nodeset v(xdut.xcore.xcap.on1)={vdd*(floor(code/2) - 2*floor(code/4))} v(xdut.xcore.xcap.onb1)={vdd*(1 - (floor(code/2) - 2*floor(code/4)))} v(xdut.xcore.xcap.park1)={vdd*(1 - (floor(code/2) - 2*floor(code/4)))}
.nodeset v(xdut.xcore.xcap.xd1.trimb)={vdd*(1 - (floor(code/2) - 2*floor(code/4)))} v(xdut.xcore.xcap.xd1.me)={vdd*(floor(code/2) - 2*floor(code/4))} v(xdut.xcore.xcap.xd1.pe)={vdd*(1 - (floor(code/2) - 2*floor(code/4)))} v(xdut.xcore.xcap.xd1.onbb)={vdd*(floor(code/2) - 2*floor(code/4))}
.nodeset v(xdut.xcore.xcap.xd1.m1)={vdd*(1 - (floor(code/2) - 2*floor(code/4)))} v(xdut.xcore.xcap.xd1.m2)={vdd*(floor(code/2) - 2*floor(code/4))} v(xdut.xcore.xcap.xd1.m3)={vdd*(1 - (floor(code/2) - 2*floor(code/4)))} v(xdut.xcore.xcap.xd1.k1)={vdd*(floor(code/2) - 2*floor(code/4))}
.nodeset v(xdut.xcore.xcap.on2)={vdd*(floor(code/4) - 2*floor(code/8))} v(xdut.xcore.xcap.onb2)={vdd*(1 - (floor(code/4) - 2*floor(code/8)))} v(xdut.xcore.xcap.park2)={vdd*(1 - (floor(code/4) - 2*floor(code/8)))}
.nodeset v(xdut.xcore.xcap.xd2.trimb)={vdd*(1 - (floor(code/4) - 2*floor(code/8)))} v(xdut.xcore.xcap.xd2.me)={vdd*(floor(code/4) - 2*floor(code/8))} v(xdut.xcore.xcap.xd2.pe)={vdd*(1 - (floor(code/4) - 2*floor(code/8)))} v(xdut.xcore.xcap.xd2.onbb)={vdd*(floor(code/4) - 2*floor(code/8))}
.nodeset v(xdut.xcore.xcap.xd2.m1)={vdd*(1 - (floor(code/4) - 2*floor(code/8)))} v(xdut.xcore.xcap.xd2.m2)={vdd*(floor(code/4) - 2*floor(code/8))} v(xdut.xcore.xcap.xd2.m3)={vdd*(1 - (floor(code/4) - 2*floor(code/8)))} v(xdut.xcore.xcap.xd2.k1)={vdd*(floor(code/4) - 2*floor(code/8))}
.nodeset v(xdut.xcore.xcap.on3)={vdd*(floor(code/8) - 2*floor(code/16))} v(xdut.xcore.xcap.onb3)={vdd*(1 - (floor(code/8) - 2*floor(code/16)))} v(xdut.xcore.xcap.park3)={vdd*(1 - (floor(code/8) - 2*floor(code/16)))}
.nodeset v(xdut.xcore.xcap.xd3.trimb)={vdd*(1 - (floor(code/8) - 2*floor(code/16)))} v(xdut.xcore.xcap.xd3.me)={vdd*(floor(code/8) - 2*floor(code/16))} v(xdut.xcore.xcap.xd3.pe)={vdd*(1 - (floor(code/8) - 2*floor(code/16)))} v(xdut.xcore.xcap.xd3.onbb)={vdd*(floor(code/8) - 2*floor(code/16))}
.nodeset v(xdut.xcore.xcap.xd3.m1)={vdd*(1 - (floor(code/8) - 2*floor(code/16)))} v(xdut.xcore.xcap.xd3.m2)={vdd*(floor(code/8) - 2*floor(code/16))} v(xdut.xcore.xcap.xd3.m3)={vdd*(1 - (floor(code/8) - 2*floor(code/16)))} v(xdut.xcore.xcap.xd3.k1)={vdd*(floor(code/8) - 2*floor(code/16))}
.nodeset v(xdut.xcore.xcap.on4)={vdd*(floor(code/16) - 2*floor(code/32))} v(xdut.xcore.xcap.onb4)={vdd*(1 - (floor(code/16) - 2*floor(code/32)))} v(xdut.xcore.xcap.park4)={vdd*(1 - (floor(code/16) - 2*floor(code/32)))}
.nodeset v(xdut.xcore.xcap.xd4.trimb)={vdd*(1 - (floor(code/16) - 2*floor(code/32)))} v(xdut.xcore.xcap.xd4.me)={vdd*(floor(code/16) - 2*floor(code/32))} v(xdut.xcore.xcap.xd4.pe)={vdd*(1 - (floor(code/16) - 2*floor(code/32)))} v(xdut.xcore.xcap.xd4.onbb)={vdd*(floor(code/16) - 2*floor(code/32))}
.nodeset v(xdut.xcore.xcap.xd4.m1)={vdd*(1 - (floor(code/16) - 2*floor(code/32)))} v(xdut.xcore.xcap.xd4.m2)={vdd*(floor(code/16) - 2*floor(code/32))} v(xdut.xcore.xcap.xd4.m3)={vdd*(1 - (floor(code/16) - 2*floor(code/32)))} v(xdut.xcore.xcap.xd4.k1)={vdd*(floor(code/16) - 2*floor(code/32))}

* plates, on an output or parked on a virtual ground, near VDD/2 either way
.nodeset v(xdut.xcore.xcap.xcf_p.p0)={vdd/2} v(xdut.xcore.xcap.xcf_p.p1)={vdd/2} v(xdut.xcore.xcap.xcf_p.p2)={vdd/2} v(xdut.xcore.xcap.xcf_p.p3)={vdd/2} v(xdut.xcore.xcap.xcf_p.p4)={vdd/2}
.nodeset v(xdut.xcore.xcap.xcf_n.p0)={vdd/2} v(xdut.xcore.xcap.xcf_n.p1)={vdd/2} v(xdut.xcore.xcap.xcf_n.p2)={vdd/2} v(xdut.xcore.xcap.xcf_n.p3)={vdd/2} v(xdut.xcore.xcap.xcf_n.p4)={vdd/2}
.nodeset v(xdut.xcore.xcap.xc2_p.p0)={vdd/2} v(xdut.xcore.xcap.xc2_p.p1)={vdd/2} v(xdut.xcore.xcap.xc2_p.p2)={vdd/2} v(xdut.xcore.xcap.xc2_p.p3)={vdd/2} v(xdut.xcore.xcap.xc2_p.p4)={vdd/2}
.nodeset v(xdut.xcore.xcap.xc2_n.p0)={vdd/2} v(xdut.xcore.xcap.xc2_n.p1)={vdd/2} v(xdut.xcore.xcap.xc2_n.p2)={vdd/2} v(xdut.xcore.xcap.xc2_n.p3)={vdd/2} v(xdut.xcore.xcap.xc2_n.p4)={vdd/2}
.nodeset v(xdut.xcore.xcap.xc1.pap0)={vdd/2} v(xdut.xcore.xcap.xc1.pap1)={vdd/2} v(xdut.xcore.xcap.xc1.pap2)={vdd/2} v(xdut.xcore.xcap.xc1.pap3)={vdd/2} v(xdut.xcore.xcap.xc1.pap4)={vdd/2}
.nodeset v(xdut.xcore.xcap.xc1.pbp0)={vdd/2} v(xdut.xcore.xcap.xc1.pbp1)={vdd/2} v(xdut.xcore.xcap.xc1.pbp2)={vdd/2} v(xdut.xcore.xcap.xc1.pbp3)={vdd/2} v(xdut.xcore.xcap.xc1.pbp4)={vdd/2}
.nodeset v(xdut.xcore.xcap.xc1.pan0)={vdd/2} v(xdut.xcore.xcap.xc1.pan1)={vdd/2} v(xdut.xcore.xcap.xc1.pan2)={vdd/2} v(xdut.xcore.xcap.xc1.pan3)={vdd/2} v(xdut.xcore.xcap.xc1.pan4)={vdd/2}
.nodeset v(xdut.xcore.xcap.xc1.pbn0)={vdd/2} v(xdut.xcore.xcap.xc1.pbn1)={vdd/2} v(xdut.xcore.xcap.xc1.pbn2)={vdd/2} v(xdut.xcore.xcap.xc1.pbn3)={vdd/2} v(xdut.xcore.xcap.xc1.pbn4)={vdd/2}
