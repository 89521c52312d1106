* stand-in for the code-step and switch benches
* Needs .param pole_hz, glitch_v, glitch_tau, x_shift, vg1_shift, vg2_shift, memory, offset1_v,
* offset2_v, tail1_ua, tail2_ua.

.subckt txfilter inp inn outp outn ibias pd trim4 trim3 trim2 trim1 trim0 vdd vss
xcore inp inn outp outn ibias trim4 trim2 trim1 trim0 vdd vss g1p g1n g2p g2n step_core
.ends txfilter

.subckt step_core inp inn outp outn ibias trim4 trim2 trim1 trim0 vdd vss g1p g1n g2p g2n

* bias and supply loads, 1 mA at 1.2 V
rbias ibias vss 40k
rsupply vdd vss 1.2k

* bits as 0 or 1
bbit4 bit4 vss v = v(trim4)/v(vdd)
bbit2 bit2 vss v = v(trim2)/v(vdd)
bbit1 bit1 vss v = v(trim1)/v(vdd)
bbit0 bit0 vss v = v(trim0)/v(vdd)

* one RC pole on the differential input
bin din vss v = v(inp, inn)
rpole din lp 1k
cpole lp vss {1/(6.283185307*1k*pole_hz)}

* glitch of glitch_v that decays with glitch_tau at each edge of bit 0, positive as it rises
cedge bit0 edge 1p
redge edge vss {glitch_tau/1p}

* gain that grows by memory once code 0 has been held 100 ns
cmem mem vss 1p
rmem mem vss 1e12
bcharge vss mem i = (1 - v(bit0))*5u
bgain gain vss v = 1 + {memory}*(v(mem) > 0.5 ? 1 : 0)

* outputs at VDD/2 with their offsets
bop outp vss v = v(vdd)/2 + 0.5*(v(gain)*v(lp) + {glitch_v}*v(edge) + {offset2_v})
bon outn vss v = v(vdd)/2 - 0.5*(v(gain)*v(lp) + {glitch_v}*v(edge) + {offset2_v})
ba1p a1p vss v = v(vdd)/2 + 0.5*(v(lp) + {offset1_v})
ba1n a1n vss v = v(vdd)/2 - 0.5*(v(lp) + {offset1_v})

* X nodes shifted by bit 1, ota1's virtual grounds by bit 4 and ota2's by bit 2
bxp xp vss v = v(vdd)/2 + {x_shift}*v(bit1) + 0.01*v(lp)
bxn xn vss v = v(vdd)/2 + {x_shift}*v(bit1) - 0.01*v(lp)
bg1p g1p vss v = v(vdd)/2 + {vg1_shift}*v(bit4)
bg1n g1n vss v = v(vdd)/2 + {vg1_shift}*v(bit4)
bg2p g2p vss v = v(vdd)/2 + {vg2_shift}*v(bit2)
bg2n g2n vss v = v(vdd)/2 + {vg2_shift}*v(bit2)

* OTA tails, read in place of the kit's m0 and ota2's copy
xota1 vss ota_tail current={tail1_ua}
xota2 vss ota_tail current={tail2_ua}
.ends step_core

.subckt ota_tail vss current=200
im0 tail vss dc {current*1u}
rm0 tail vss 1k
.ends ota_tail

* switch copies of the switch bench, 1 kohm each
.subckt sg13_lv_nmos d g s b w=1u l=0.13u ng=1 m=1
r1 d s 1k
.ends sg13_lv_nmos

.subckt sg13_lv_pmos d g s b w=1u l=0.13u ng=1 m=1
r1 d s 1k
.ends sg13_lv_pmos
