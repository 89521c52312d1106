* cap_array: trimmed filter capacitors in cap_cmim

* unit trees
* Every unit is its own instance, so that mismatch draws one value per unit as in the layout.
.subckt cap_units1 plus minus side=6u
xu plus minus cap_cmim w={side} l={side}
.ends cap_units1

.subckt cap_units2 plus minus side=6u
xa plus minus cap_units1 side={side}
xb plus minus cap_units1 side={side}
.ends cap_units2

.subckt cap_units4 plus minus side=6u
xa plus minus cap_units2 side={side}
xb plus minus cap_units2 side={side}
.ends cap_units4

.subckt cap_units8 plus minus side=6u
xa plus minus cap_units4 side={side}
xb plus minus cap_units4 side={side}
.ends cap_units8

.subckt cap_units16 plus minus side=6u
xa plus minus cap_units8 side={side}
xb plus minus cap_units8 side={side}
.ends cap_units16

.subckt cap_units32 plus minus side=6u
xa plus minus cap_units16 side={side}
xb plus minus cap_units16 side={side}
.ends cap_units32

.subckt cap_units64 plus minus side=6u
xa plus minus cap_units32 side={side}
xb plus minus cap_units32 side={side}
.ends cap_units64

.subckt cap_units128 plus minus side=6u
xa plus minus cap_units64 side={side}
xb plus minus cap_units64 side={side}
.ends cap_units128

* trim switches
* Each switch is an NMOS and a PMOS in parallel. At ss_cold (1.08 V, -40 C) the NMOS
* threshold with body effect is 0.40 V at l 0.5 um but 0.54 V at the minimum length, which
* would not turn on at all 70 mV above VDD/2, and the PMOS threshold is 0.55 V. Neither
* device alone conducts over the whole output swing there. The widths hold on-resistance
* times the bit's capacitance near 0.25 ns at VDD/2, so that it stays under 0.5 ns where
* both devices are weakest, about 100 mV above VDD/2.

* parking of the off units
* An off unit is shorted across itself by NMOS devices (l 0.5 um, 8.6 kohm um at VDD/2 and
* ss_cold) and held on a virtual ground, which sits at vcm at low impedance. Its plates then
* step only by the signal when the bit turns on, not by VDD/2, so a bit puts no common-mode
* charge on the virtual grounds or X nodes, and the off switches have no VDS to leak
* through. The park widths discharge each unit in 6 to 9 ns at ss_cold.
* The kick that a switching bit gives its node is C_bits times the plate step over the
* node's capacitance. For Cf from code 0 to 31 that is 186 units over about 432 units, 0.43
* of the step between ota1's output and virtual grounds, 0.4 V differential at full scale
* and only the DAC's common-mode offset in common mode.

* Cf bank, one side: fixed 41 LSB, bits of 1 to 16 LSB, LSB 6 units
* The switches sit at the bottom plates on the OTA output, and the channels and junctions
* load the output, which the OTA drives easily.
.subckt cap_cf_bank top bottom on4 on3 on2 on1 on0 onb4 onb3 onb2 onb1 onb0 park4 park3 park2 park1 park0
+ vdd vss side=6u
xfixed_a top bottom cap_units128 side={side}
xfixed_b top bottom cap_units64 side={side}
xfixed_c top bottom cap_units32 side={side}
xfixed_d top bottom cap_units16 side={side}
xfixed_e top bottom cap_units4 side={side}
xfixed_f top bottom cap_units2 side={side}

* bit 0
xb0_a top p0 cap_units4 side={side}
xb0_b top p0 cap_units2 side={side}
xs0n p0 on0 bottom vss sg13_lv_nmos w=14u l=0.5u ng=2 m=1 ; 630 ohm with the PMOS at ss_cold, 0.22 ns with its 0.36 pF
xs0p p0 onb0 bottom vdd sg13_lv_pmos w=14u l=0.2u ng=2 m=1 ; as wide as the NMOS, carries the upper part of the swing
xk0 p0 park0 top vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 ; 17 kohm, 6 ns with its 0.36 pF, width doubles with the bit

* bit 1
xb1_a top p1 cap_units8 side={side}
xb1_b top p1 cap_units4 side={side}
xs1n p1 on1 bottom vss sg13_lv_nmos w=28u l=0.5u ng=4 m=1 ; 2x bit 0
xs1p p1 onb1 bottom vdd sg13_lv_pmos w=28u l=0.2u ng=4 m=1 ; 2x bit 0
xk1 p1 park1 top vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 ; as xk0, scaled to the bit

* bit 2
xb2_a top p2 cap_units16 side={side}
xb2_b top p2 cap_units8 side={side}
xs2n p2 on2 bottom vss sg13_lv_nmos w=56u l=0.5u ng=8 m=1 ; 4x bit 0
xs2p p2 onb2 bottom vdd sg13_lv_pmos w=56u l=0.2u ng=8 m=1 ; 4x bit 0
xk2 p2 park2 top vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ; as xk0, scaled to the bit

* bit 3
xb3_a top p3 cap_units32 side={side}
xb3_b top p3 cap_units16 side={side}
xs3n p3 on3 bottom vss sg13_lv_nmos w=112u l=0.5u ng=16 m=1 ; 8x bit 0
xs3p p3 onb3 bottom vdd sg13_lv_pmos w=112u l=0.2u ng=16 m=1 ; 8x bit 0
xk3 p3 park3 top vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1 ; as xk0, scaled to the bit

* bit 4
xb4_a top p4 cap_units64 side={side}
xb4_b top p4 cap_units32 side={side}
xs4n p4 on4 bottom vss sg13_lv_nmos w=224u l=0.5u ng=32 m=1 ; 16x bit 0
xs4p p4 onb4 bottom vdd sg13_lv_pmos w=224u l=0.2u ng=32 m=1 ; 16x bit 0
xk4 p4 park4 top vss sg13_lv_nmos w=8u l=0.5u ng=1 m=1 ; as xk0, scaled to the bit
.ends cap_cf_bank

* C2 bank, one side: fixed 41 LSB, bits of 1 to 16 LSB, LSB 2 units
* The switches sit at the bottom plates on the output, as in the Cf bank.
.subckt cap_c2_bank top bottom on4 on3 on2 on1 on0 onb4 onb3 onb2 onb1 onb0 park4 park3 park2 park1 park0
+ vdd vss side=6u
xfixed_a top bottom cap_units64 side={side}
xfixed_b top bottom cap_units16 side={side}
xfixed_c top bottom cap_units2 side={side}

* bit 0
xb0 top p0 cap_units2 side={side}
xs0n p0 on0 bottom vss sg13_lv_nmos w=5u l=0.5u ng=1 m=1 ; 2.0 kohm with the PMOS at ss_cold, 0.23 ns with its 0.12 pF
xs0p p0 onb0 bottom vdd sg13_lv_pmos w=5u l=0.2u ng=1 m=1 ; as wide as the NMOS
xk0 p0 park0 top vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 ; 17 kohm, 2 ns with its 0.12 pF

* bit 1
xb1 top p1 cap_units4 side={side}
xs1n p1 on1 bottom vss sg13_lv_nmos w=10u l=0.5u ng=2 m=1 ; 2x bit 0
xs1p p1 onb1 bottom vdd sg13_lv_pmos w=10u l=0.2u ng=2 m=1 ; 2x bit 0
xk1 p1 park1 top vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 ; 4 ns with its 0.23 pF

* bit 2
xb2 top p2 cap_units8 side={side}
xs2n p2 on2 bottom vss sg13_lv_nmos w=20u l=0.5u ng=4 m=1 ; 4x bit 0
xs2p p2 onb2 bottom vdd sg13_lv_pmos w=20u l=0.2u ng=4 m=1 ; 4x bit 0
xk2 p2 park2 top vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 ; 8 ns with its 0.46 pF

* bit 3
xb3 top p3 cap_units16 side={side}
xs3n p3 on3 bottom vss sg13_lv_nmos w=40u l=0.5u ng=8 m=1 ; 8x bit 0
xs3p p3 onb3 bottom vdd sg13_lv_pmos w=40u l=0.2u ng=8 m=1 ; 8x bit 0
xk3 p3 park3 top vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 ; 8 ns with its 0.93 pF

* bit 4
xb4 top p4 cap_units32 side={side}
xs4n p4 on4 bottom vss sg13_lv_nmos w=80u l=0.5u ng=16 m=1 ; 16x bit 0
xs4p p4 onb4 bottom vdd sg13_lv_pmos w=80u l=0.2u ng=16 m=1 ; 16x bit 0
xk4 p4 park4 top vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ; 8 ns with its 1.9 pF
.ends cap_c2_bank

* C1 bank across X+ and X-: fixed 41 LSB, bits of 1 to 16 LSB, LSB 9 units
* Each bit is switched at both ends, so that an off bit hangs on neither X node and Q stays
* at 1. Each bit is split into two groups. An off group is shorted across itself and held on
* one of ota2's virtual grounds, group p on vgp and group n on vgn, so that both virtual
* grounds carry the same parasitics. The units of group p face one way and those of group n
* the other, so both X nodes see the same plates (the 9-unit LSB and the fixed part are one
* unit off).
.subckt cap_c1_bank a b vgp vgn on4 on3 on2 on1 on0 onb4 onb3 onb2 onb1 onb0 park4 park3 park2 park1 park0
+ vdd vss side=6u
xfixed_a a b cap_units128 side={side}
xfixed_b a b cap_units32 side={side}
xfixed_c a b cap_units16 side={side}
xfixed_d a b cap_units8 side={side}
xfixed_e a b cap_units1 side={side}
xfixed_f b a cap_units128 side={side}
xfixed_g b a cap_units32 side={side}
xfixed_h b a cap_units16 side={side}
xfixed_i b a cap_units8 side={side}

* bit 0, group p of 5 units and group n of 4
xb0_p pap0 pbp0 cap_units4 side={side}
xb0_q pap0 pbp0 cap_units1 side={side}
xb0_n pbn0 pan0 cap_units4 side={side}
xsap0n a on0 pap0 vss sg13_lv_nmos w=22.5u l=0.5u ng=5 m=1 ; 430 ohm with the PMOS at ss_cold, two in series 0.23 ns with its 0.27 pF
xsap0p a onb0 pap0 vdd sg13_lv_pmos w=22.5u l=0.2u ng=5 m=1 ; as wide as the NMOS
xsbp0n b on0 pbp0 vss sg13_lv_nmos w=22.5u l=0.5u ng=5 m=1 ; as xsap0n
xsbp0p b onb0 pbp0 vdd sg13_lv_pmos w=22.5u l=0.2u ng=5 m=1 ; as xsap0p
xsan0n a on0 pan0 vss sg13_lv_nmos w=18u l=0.5u ng=4 m=1 ; 4/5 of group p with its 4 units
xsan0p a onb0 pan0 vdd sg13_lv_pmos w=18u l=0.2u ng=4 m=1 ; as xsan0n
xsbn0n b on0 pbn0 vss sg13_lv_nmos w=18u l=0.5u ng=4 m=1 ; as xsan0n
xsbn0p b onb0 pbn0 vdd sg13_lv_pmos w=18u l=0.2u ng=4 m=1 ; as xsan0n
xkap0 pap0 park0 vgp vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 ; two in series 34 kohm, 9 ns with its 0.27 pF
xkbp0 pbp0 park0 vgp vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 ; as xkap0
xkan0 pan0 park0 vgn vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 ; as xkap0
xkbn0 pbn0 park0 vgn vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 ; as xkap0

* bit 1
xb1_p pap1 pbp1 cap_units8 side={side}
xb1_q pap1 pbp1 cap_units1 side={side}
xb1_n pbn1 pan1 cap_units8 side={side}
xb1_o pbn1 pan1 cap_units1 side={side}
xsap1n a on1 pap1 vss sg13_lv_nmos w=40u l=0.5u ng=8 m=1 ; 9 units, 240 ohm, two in series 0.23 ns with 0.49 pF
xsap1p a onb1 pap1 vdd sg13_lv_pmos w=40u l=0.2u ng=8 m=1 ; as wide as the NMOS
xsbp1n b on1 pbp1 vss sg13_lv_nmos w=40u l=0.5u ng=8 m=1 ; as xsap1n
xsbp1p b onb1 pbp1 vdd sg13_lv_pmos w=40u l=0.2u ng=8 m=1 ; as xsap1p
xsan1n a on1 pan1 vss sg13_lv_nmos w=40u l=0.5u ng=8 m=1 ; as xsap1n
xsan1p a onb1 pan1 vdd sg13_lv_pmos w=40u l=0.2u ng=8 m=1 ; as xsap1p
xsbn1n b on1 pbn1 vss sg13_lv_nmos w=40u l=0.5u ng=8 m=1 ; as xsap1n
xsbn1p b onb1 pbn1 vdd sg13_lv_pmos w=40u l=0.2u ng=8 m=1 ; as xsap1p
xkap1 pap1 park1 vgp vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 ; two in series 8 ns with 0.49 pF
xkbp1 pbp1 park1 vgp vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 ; as xkap1
xkan1 pan1 park1 vgn vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 ; as xkap1
xkbn1 pbn1 park1 vgn vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 ; as xkap1

* bit 2
xb2_p pap2 pbp2 cap_units16 side={side}
xb2_q pap2 pbp2 cap_units2 side={side}
xb2_n pbn2 pan2 cap_units16 side={side}
xb2_o pbn2 pan2 cap_units2 side={side}
xsap2n a on2 pap2 vss sg13_lv_nmos w=80u l=0.5u ng=16 m=1 ; 2x bit 1
xsap2p a onb2 pap2 vdd sg13_lv_pmos w=80u l=0.2u ng=16 m=1 ; 2x bit 1
xsbp2n b on2 pbp2 vss sg13_lv_nmos w=80u l=0.5u ng=16 m=1 ; 2x bit 1
xsbp2p b onb2 pbp2 vdd sg13_lv_pmos w=80u l=0.2u ng=16 m=1 ; 2x bit 1
xsan2n a on2 pan2 vss sg13_lv_nmos w=80u l=0.5u ng=16 m=1 ; 2x bit 1
xsan2p a onb2 pan2 vdd sg13_lv_pmos w=80u l=0.2u ng=16 m=1 ; 2x bit 1
xsbn2n b on2 pbn2 vss sg13_lv_nmos w=80u l=0.5u ng=16 m=1 ; 2x bit 1
xsbn2p b onb2 pbn2 vdd sg13_lv_pmos w=80u l=0.2u ng=16 m=1 ; 2x bit 1
xkap2 pap2 park2 vgp vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ; 2x bit 1
xkbp2 pbp2 park2 vgp vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ; 2x bit 1
xkan2 pan2 park2 vgn vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ; 2x bit 1
xkbn2 pbn2 park2 vgn vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ; 2x bit 1

* bit 3
xb3_p pap3 pbp3 cap_units32 side={side}
xb3_q pap3 pbp3 cap_units4 side={side}
xb3_n pbn3 pan3 cap_units32 side={side}
xb3_o pbn3 pan3 cap_units4 side={side}
xsap3n a on3 pap3 vss sg13_lv_nmos w=160u l=0.5u ng=32 m=1 ; 4x bit 1
xsap3p a onb3 pap3 vdd sg13_lv_pmos w=160u l=0.2u ng=32 m=1 ; 4x bit 1
xsbp3n b on3 pbp3 vss sg13_lv_nmos w=160u l=0.5u ng=32 m=1 ; 4x bit 1
xsbp3p b onb3 pbp3 vdd sg13_lv_pmos w=160u l=0.2u ng=32 m=1 ; 4x bit 1
xsan3n a on3 pan3 vss sg13_lv_nmos w=160u l=0.5u ng=32 m=1 ; 4x bit 1
xsan3p a onb3 pan3 vdd sg13_lv_pmos w=160u l=0.2u ng=32 m=1 ; 4x bit 1
xsbn3n b on3 pbn3 vss sg13_lv_nmos w=160u l=0.5u ng=32 m=1 ; 4x bit 1
xsbn3p b onb3 pbn3 vdd sg13_lv_pmos w=160u l=0.2u ng=32 m=1 ; 4x bit 1
xkap3 pap3 park3 vgp vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1 ; 4x bit 1
xkbp3 pbp3 park3 vgp vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1 ; 4x bit 1
xkan3 pan3 park3 vgn vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1 ; 4x bit 1
xkbn3 pbn3 park3 vgn vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1 ; 4x bit 1

* bit 4
xb4_p pap4 pbp4 cap_units64 side={side}
xb4_q pap4 pbp4 cap_units8 side={side}
xb4_n pbn4 pan4 cap_units64 side={side}
xb4_o pbn4 pan4 cap_units8 side={side}
xsap4n a on4 pap4 vss sg13_lv_nmos w=320u l=0.5u ng=64 m=1 ; 8x bit 1
xsap4p a onb4 pap4 vdd sg13_lv_pmos w=320u l=0.2u ng=64 m=1 ; 8x bit 1
xsbp4n b on4 pbp4 vss sg13_lv_nmos w=320u l=0.5u ng=64 m=1 ; 8x bit 1
xsbp4p b onb4 pbp4 vdd sg13_lv_pmos w=320u l=0.2u ng=64 m=1 ; 8x bit 1
xsan4n a on4 pan4 vss sg13_lv_nmos w=320u l=0.5u ng=64 m=1 ; 8x bit 1
xsan4p a onb4 pan4 vdd sg13_lv_pmos w=320u l=0.2u ng=64 m=1 ; 8x bit 1
xsbn4n b on4 pbn4 vss sg13_lv_nmos w=320u l=0.5u ng=64 m=1 ; 8x bit 1
xsbn4p b onb4 pbn4 vdd sg13_lv_pmos w=320u l=0.2u ng=64 m=1 ; 8x bit 1
xkap4 pap4 park4 vgp vss sg13_lv_nmos w=8u l=0.5u ng=1 m=1 ; 8x bit 1
xkbp4 pbp4 park4 vgp vss sg13_lv_nmos w=8u l=0.5u ng=1 m=1 ; 8x bit 1
xkan4 pan4 park4 vgn vss sg13_lv_nmos w=8u l=0.5u ng=1 m=1 ; 8x bit 1
xkbn4 pbn4 park4 vgn vss sg13_lv_nmos w=8u l=0.5u ng=1 m=1 ; 8x bit 1
.ends cap_c1_bank

* break-before-make drive of one bit
* The main switches turn on only once park is low, and the parks only once on is low and onb
* high. on and onb swing together, so that the two devices' overlap charges cancel, and on
* starts one fast stage later. pd holds every switch of the bit off. The gate loads are
* those of all five banks, which share the code: on carries 1888 um of NMOS at l 0.5 um
* (9.8 pF), onb 1888 um of PMOS at l 0.2 um (about 4.5 pF) and park 52 um (0.3 pF) on the
* MSB.
.subckt cap_bit_drive trim on onb park pd vdd vss scale=1
* main enable, NOR of the inverted bit, park and pd
xtb_n trimb trim vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; static
xtb_p trimb trim vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; static
xme_n1 me trimb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; minimum, it drives one small gate
xme_n2 me park vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; as xme_n1
xme_n3 me pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; as xme_n1
xme_p1 me1 trimb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 ; three in series
xme_p2 me2 park me1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 ; as xme_p1
xme_p3 me pd me2 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 ; as xme_p1

* park enable, NOR of the bit, on, the inverse of onb, and pd
xonbb_n onbb onb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; minimum
xonbb_p onbb onb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; minimum
xpe_n1 pe trim vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; as xme_n1
xpe_n2 pe on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; as xme_n1
xpe_n3 pe onbb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; as xme_n1
xpe_n4 pe pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; as xme_n1
xpe_p1 pe1 trim vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; four in series
xpe_p2 pe2 on pe1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; as xpe_p1
xpe_p3 pe3 onbb pe2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; as xpe_p1
xpe_p4 pe pd pe3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; as xpe_p1

* main chain
* The last stages are weak on purpose, about 130 uA on the MSB at ff_hot, so that the gates
* swing over 30 to 50 ns there. Edges of a few ns put the channel charge of the C1 switches
* onto the X nodes as a common-mode spike (276 mV at ff_hot), which the X nodes' resistors
* take when the edges are slow. Below the minimum width a bit's driver grows longer.
xm1_n m1 me vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; minimum
xm1_p m1 me vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; minimum
xm2_n m2 m1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; minimum, drives two small gates
xm2_p m2 m1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; minimum
xm3_n m3 m2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; minimum, puts on one fast stage after onb
xm3_p m3 m2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; minimum
xonb_n onb m2 vss vss sg13_lv_nmos w=0.5u l={max(1, 1/scale)*1u} ng=1 m=1 ; 65 uA on the MSB at ff_hot, half of on's for half its load
xonb_p onb m2 vdd vdd sg13_lv_pmos w=1u l={max(0.5, 0.5/scale)*1u} ng=1 m=1 ; as xonb_n
xon_n on m3 vss vss sg13_lv_nmos w={max(0.5, scale)*1u} l={max(1, 0.5/scale)*1u} ng=1 m=1 ; 130 uA on the MSB at ff_hot
xon_p on m3 vdd vdd sg13_lv_pmos w={max(1, 2*scale)*1u} l={max(0.5, 0.25/scale)*1u} ng=1 m=1 ; as xon_n

* park chain
xk1_n k1 pe vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; minimum
xk1_p k1 pe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; minimum
xk2_n park k1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; 0.3 pF on the MSB in about 3 ns
xk2_p park k1 vdd vdd sg13_lv_pmos w={max(1, 2*scale)*1u} l=0.13u ng=1 m=1 ; as xk2_n
.ends cap_bit_drive

* filter capacitors with their trim
.subckt cap_array cf_p_top cf_p_bottom cf_n_top cf_n_bottom c2_p_top c2_p_bottom c2_n_top c2_n_bottom c1_a c1_b
+ trim4 trim3 trim2 trim1 trim0 pd vdd vss predistortion=0.931 shunt_ratio=0.87

* Predistortion scales every capacitor, so it is set here only. It offsets the corner
* lost to the finite OTA bandwidth and is tuned from the whole filter at tt.

* unit size
* The unit is 1/108 of C2 for 4.24 MHz with 2 kohm (6.256 pF). At code 13 Cf is 324 units,
* C2 108 and C1 486. Each capacitor is a fixed part of 41 LSB plus a binary bank of 1 to 16
* LSB on the code, with an LSB of 6, 2 and 9 units, so code k gives (41 + k)/54 of the
* nominal value: 0.7593 at code 0, 1.0000 at code 13, 1.3333 at code 31, steps of 1.852 %.
* The side solves 1.5 fF/um2 area plus 40 aF/um edge and snaps to 5 nm.
.param unit_ff={predistortion*6256/108}
.param side_um={(sqrt(0.16*0.16+6*unit_ff)-0.16)/3}
.param side={floor(side_um/0.005+0.5)*5n}

* C1's unit
* The X nodes carry the C1 switches' junctions and the plates' own parasitics, which raise the
* biquad's Q, so C1's unit is made smaller than the others by shunt_ratio.
.param shunt_ff={unit_ff*shunt_ratio}
.param shunt_side_um={(sqrt(0.16*0.16+6*shunt_ff)-0.16)/3}
.param shunt_side={floor(shunt_side_um/0.005+0.5)*5n}

* code drive, one per bit, scaled to the bit
xd4 trim4 on4 onb4 park4 pd vdd vss cap_bit_drive scale=1
xd3 trim3 on3 onb3 park3 pd vdd vss cap_bit_drive scale=0.5
xd2 trim2 on2 onb2 park2 pd vdd vss cap_bit_drive scale=0.25
xd1 trim1 on1 onb1 park1 pd vdd vss cap_bit_drive scale=0.125
xd0 trim0 on0 onb0 park0 pd vdd vss cap_bit_drive scale=0.0625

* Cf and C2 have the bottom plate toward the OTA output. The bottom plate carries the larger
* parasitic to substrate, which the output drives easily but which at the virtual ground
* would lower the feedback factor and raise the noise gain.

* stage-1 feedback
xcf_p cf_p_top cf_p_bottom on4 on3 on2 on1 on0 onb4 onb3 onb2 onb1 onb0 park4 park3 park2 park1 park0 vdd vss cap_cf_bank side={side}
xcf_n cf_n_top cf_n_bottom on4 on3 on2 on1 on0 onb4 onb3 onb2 onb1 onb0 park4 park3 park2 park1 park0 vdd vss cap_cf_bank side={side}

* biquad feedback
xc2_p c2_p_top c2_p_bottom on4 on3 on2 on1 on0 onb4 onb3 onb2 onb1 onb0 park4 park3 park2 park1 park0 vdd vss cap_c2_bank side={side}
xc2_n c2_n_top c2_n_bottom on4 on3 on2 on1 on0 onb4 onb3 onb2 onb1 onb0 park4 park3 park2 park1 park0 vdd vss cap_c2_bank side={side}

* biquad shunt across X+ and X-
xc1 c1_a c1_b c2_p_top c2_n_top on4 on3 on2 on1 on0 onb4 onb3 onb2 onb1 onb0 park4 park3 park2 park1 park0 vdd vss cap_c1_bank side={shunt_side}
.ends cap_array
