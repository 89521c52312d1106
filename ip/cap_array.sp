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
* The pull-downs of the off plates grow with their bit, to about 0.5 ns with its capacitance.
* A minimum pull-down on every bit left the MSB's off plate behind 7.8 ns, so above 50 MHz
* an off bit hung on the virtual ground as a resistor and let the stopband through.

* Cf bank, one side: fixed 41 LSB, bits of 1 to 16 LSB, LSB 6 units
* The switches sit at the bottom plates on the OTA output. An off bit then hangs on the
* virtual ground as a capacitor to vss, which only lowers the feedback factor, while the
* switch channels and junctions load the output, which the OTA drives easily.
.subckt cap_cf_bank top bottom on4 on3 on2 on1 on0 off4 off3 off2 off1 off0 vdd vss side=6u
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
xs0p p0 off0 bottom vdd sg13_lv_pmos w=14u l=0.2u ng=2 m=1 ; as wide as the NMOS, carries the upper part of the swing
xd0 p0 off0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; holds the off plates at vss, width doubles with the bit

* bit 1
xb1_a top p1 cap_units8 side={side}
xb1_b top p1 cap_units4 side={side}
xs1n p1 on1 bottom vss sg13_lv_nmos w=28u l=0.5u ng=4 m=1 ; 2x bit 0
xs1p p1 off1 bottom vdd sg13_lv_pmos w=28u l=0.2u ng=4 m=1 ; 2x bit 0
xd1 p1 off1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; as xd0, scaled to the bit

* bit 2
xb2_a top p2 cap_units16 side={side}
xb2_b top p2 cap_units8 side={side}
xs2n p2 on2 bottom vss sg13_lv_nmos w=56u l=0.5u ng=8 m=1 ; 4x bit 0
xs2p p2 off2 bottom vdd sg13_lv_pmos w=56u l=0.2u ng=8 m=1 ; 4x bit 0
xd2 p2 off2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; as xd0, scaled to the bit

* bit 3
xb3_a top p3 cap_units32 side={side}
xb3_b top p3 cap_units16 side={side}
xs3n p3 on3 bottom vss sg13_lv_nmos w=112u l=0.5u ng=16 m=1 ; 8x bit 0
xs3p p3 off3 bottom vdd sg13_lv_pmos w=112u l=0.2u ng=16 m=1 ; 8x bit 0
xd3 p3 off3 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 ; as xd0, scaled to the bit

* bit 4
xb4_a top p4 cap_units64 side={side}
xb4_b top p4 cap_units32 side={side}
xs4n p4 on4 bottom vss sg13_lv_nmos w=224u l=0.5u ng=32 m=1 ; 16x bit 0
xs4p p4 off4 bottom vdd sg13_lv_pmos w=224u l=0.2u ng=32 m=1 ; 16x bit 0
xd4 p4 off4 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 m=1 ; as xd0, scaled to the bit
.ends cap_cf_bank

* C2 bank, one side: fixed 41 LSB, bits of 1 to 16 LSB, LSB 2 units
* The switches sit at the bottom plates on the output, as in the Cf bank.
.subckt cap_c2_bank top bottom on4 on3 on2 on1 on0 off4 off3 off2 off1 off0 vdd vss side=6u
xfixed_a top bottom cap_units64 side={side}
xfixed_b top bottom cap_units16 side={side}
xfixed_c top bottom cap_units2 side={side}

* bit 0
xb0 top p0 cap_units2 side={side}
xs0n p0 on0 bottom vss sg13_lv_nmos w=5u l=0.5u ng=1 m=1 ; 2.0 kohm with the PMOS at ss_cold, 0.23 ns with its 0.12 pF
xs0p p0 off0 bottom vdd sg13_lv_pmos w=5u l=0.2u ng=1 m=1 ; as wide as the NMOS
xd0 p0 off0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; holds the off plates at vss, width doubles with the bit

* bit 1
xb1 top p1 cap_units4 side={side}
xs1n p1 on1 bottom vss sg13_lv_nmos w=10u l=0.5u ng=2 m=1 ; 2x bit 0
xs1p p1 off1 bottom vdd sg13_lv_pmos w=10u l=0.2u ng=2 m=1 ; 2x bit 0
xd1 p1 off1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; as xd0, scaled to the bit

* bit 2
xb2 top p2 cap_units8 side={side}
xs2n p2 on2 bottom vss sg13_lv_nmos w=20u l=0.5u ng=4 m=1 ; 4x bit 0
xs2p p2 off2 bottom vdd sg13_lv_pmos w=20u l=0.2u ng=4 m=1 ; 4x bit 0
xd2 p2 off2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; as xd0, scaled to the bit

* bit 3
xb3 top p3 cap_units16 side={side}
xs3n p3 on3 bottom vss sg13_lv_nmos w=40u l=0.5u ng=8 m=1 ; 8x bit 0
xs3p p3 off3 bottom vdd sg13_lv_pmos w=40u l=0.2u ng=8 m=1 ; 8x bit 0
xd3 p3 off3 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 ; as xd0, scaled to the bit

* bit 4
xb4 top p4 cap_units32 side={side}
xs4n p4 on4 bottom vss sg13_lv_nmos w=80u l=0.5u ng=16 m=1 ; 16x bit 0
xs4p p4 off4 bottom vdd sg13_lv_pmos w=80u l=0.2u ng=16 m=1 ; 16x bit 0
xd4 p4 off4 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 m=1 ; as xd0, scaled to the bit
.ends cap_c2_bank

* C1 bank across X+ and X-: fixed 41 LSB, bits of 1 to 16 LSB, LSB 9 units
* Each bit is switched at both ends, so that an off bit hangs on neither X node and Q stays
* at 1. Half the units of each group face each way, so both X nodes see the same bottom-plate
* parasitic (the 9-unit LSB and the fixed part are one unit off).
.subckt cap_c1_bank a b on4 on3 on2 on1 on0 off4 off3 off2 off1 off0 vdd vss side=6u
xfixed_a a b cap_units128 side={side}
xfixed_b a b cap_units32 side={side}
xfixed_c a b cap_units16 side={side}
xfixed_d a b cap_units8 side={side}
xfixed_e a b cap_units1 side={side}
xfixed_f b a cap_units128 side={side}
xfixed_g b a cap_units32 side={side}
xfixed_h b a cap_units16 side={side}
xfixed_i b a cap_units8 side={side}

* bit 0
xb0_a pa0 pb0 cap_units4 side={side}
xb0_b pa0 pb0 cap_units1 side={side}
xb0_c pb0 pa0 cap_units4 side={side}
xsa0n a on0 pa0 vss sg13_lv_nmos w=40u l=0.5u ng=8 m=1 ; 240 ohm with the PMOS at ss_cold, two in series 0.26 ns with its 0.53 pF
xsa0p a off0 pa0 vdd sg13_lv_pmos w=40u l=0.2u ng=8 m=1 ; as wide as the NMOS
xsb0n b on0 pb0 vss sg13_lv_nmos w=40u l=0.5u ng=8 m=1 ; as xsa0n
xsb0p b off0 pb0 vdd sg13_lv_pmos w=40u l=0.2u ng=8 m=1 ; as xsa0p
xda0 pa0 off0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; holds the off plates at vss, width doubles with the bit
xdb0 pb0 off0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; as xda0

* bit 1
xb1_a pa1 pb1 cap_units8 side={side}
xb1_b pa1 pb1 cap_units1 side={side}
xb1_c pb1 pa1 cap_units8 side={side}
xb1_d pb1 pa1 cap_units1 side={side}
xsa1n a on1 pa1 vss sg13_lv_nmos w=80u l=0.5u ng=16 m=1 ; 2x bit 0
xsa1p a off1 pa1 vdd sg13_lv_pmos w=80u l=0.2u ng=16 m=1 ; 2x bit 0
xsb1n b on1 pb1 vss sg13_lv_nmos w=80u l=0.5u ng=16 m=1 ; 2x bit 0
xsb1p b off1 pb1 vdd sg13_lv_pmos w=80u l=0.2u ng=16 m=1 ; 2x bit 0
xda1 pa1 off1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; as xda0, scaled to the bit
xdb1 pb1 off1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; as xda0, scaled to the bit

* bit 2
xb2_a pa2 pb2 cap_units16 side={side}
xb2_b pa2 pb2 cap_units2 side={side}
xb2_c pb2 pa2 cap_units16 side={side}
xb2_d pb2 pa2 cap_units2 side={side}
xsa2n a on2 pa2 vss sg13_lv_nmos w=160u l=0.5u ng=32 m=1 ; 4x bit 0
xsa2p a off2 pa2 vdd sg13_lv_pmos w=160u l=0.2u ng=32 m=1 ; 4x bit 0
xsb2n b on2 pb2 vss sg13_lv_nmos w=160u l=0.5u ng=32 m=1 ; 4x bit 0
xsb2p b off2 pb2 vdd sg13_lv_pmos w=160u l=0.2u ng=32 m=1 ; 4x bit 0
xda2 pa2 off2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 ; as xda0, scaled to the bit
xdb2 pb2 off2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 ; as xda0, scaled to the bit

* bit 3
xb3_a pa3 pb3 cap_units32 side={side}
xb3_b pa3 pb3 cap_units4 side={side}
xb3_c pb3 pa3 cap_units32 side={side}
xb3_d pb3 pa3 cap_units4 side={side}
xsa3n a on3 pa3 vss sg13_lv_nmos w=320u l=0.5u ng=64 m=1 ; 8x bit 0
xsa3p a off3 pa3 vdd sg13_lv_pmos w=320u l=0.2u ng=64 m=1 ; 8x bit 0
xsb3n b on3 pb3 vss sg13_lv_nmos w=320u l=0.5u ng=64 m=1 ; 8x bit 0
xsb3p b off3 pb3 vdd sg13_lv_pmos w=320u l=0.2u ng=64 m=1 ; 8x bit 0
xda3 pa3 off3 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 m=1 ; as xda0, scaled to the bit
xdb3 pb3 off3 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 m=1 ; as xda0, scaled to the bit

* bit 4
xb4_a pa4 pb4 cap_units64 side={side}
xb4_b pa4 pb4 cap_units8 side={side}
xb4_c pb4 pa4 cap_units64 side={side}
xb4_d pb4 pa4 cap_units8 side={side}
xsa4n a on4 pa4 vss sg13_lv_nmos w=640u l=0.5u ng=128 m=1 ; 16x bit 0
xsa4p a off4 pa4 vdd sg13_lv_pmos w=640u l=0.2u ng=128 m=1 ; 16x bit 0
xsb4n b on4 pb4 vss sg13_lv_nmos w=640u l=0.5u ng=128 m=1 ; 16x bit 0
xsb4p b off4 pb4 vdd sg13_lv_pmos w=640u l=0.2u ng=128 m=1 ; 16x bit 0
xda4 pa4 off4 vss vss sg13_lv_nmos w=16u l=0.13u ng=2 m=1 ; as xda0, scaled to the bit
xdb4 pb4 off4 vss vss sg13_lv_nmos w=16u l=0.13u ng=2 m=1 ; as xda0, scaled to the bit
.ends cap_c1_bank

* filter capacitors with their trim
.subckt cap_array cf_p_top cf_p_bottom cf_n_top cf_n_bottom c2_p_top c2_p_bottom c2_n_top c2_n_bottom c1_a c1_b
+ trim4 trim3 trim2 trim1 trim0 pd vdd vss predistortion=0.933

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

* code buffers
* Each bit drives the NMOS switch gates true and the PMOS switch and pull-down gates inverted.
* In power-down every bit reads 0, because the on NMOS switches over plates held at vss leak
* 3.6 uA through their gates at ff_hot and code 13.
xpd_inv_n pdb pd vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 ; static inverter, long for low leakage
xpd_inv_p pdb pd vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 ; static
xpd_foot bits_low pdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; shared foot of the five first inverters, static
xi0n off0 trim0 bits_low vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; static, speed does not matter
xi0p off0 trim0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; static
xpd_bit0 off0 pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; holds the bit off in power-down
xj0n on0 off0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; static
xj0p on0 off0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; static
xi1n off1 trim1 bits_low vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; as xi0n
xi1p off1 trim1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; as xi0p
xpd_bit1 off1 pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; as xpd_bit0
xj1n on1 off1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; as xj0n
xj1p on1 off1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; as xj0p
xi2n off2 trim2 bits_low vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; as xi0n
xi2p off2 trim2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; as xi0p
xpd_bit2 off2 pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; as xpd_bit0
xj2n on2 off2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; as xj0n
xj2p on2 off2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; as xj0p
xi3n off3 trim3 bits_low vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; as xi0n
xi3p off3 trim3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; as xi0p
xpd_bit3 off3 pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; as xpd_bit0
xj3n on3 off3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; as xj0n
xj3p on3 off3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; as xj0p
xi4n off4 trim4 bits_low vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; as xi0n
xi4p off4 trim4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; as xi0p
xpd_bit4 off4 pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; as xpd_bit0
xj4n on4 off4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; as xj0n
xj4p on4 off4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; as xj0p

* Cf and C2 have the bottom plate toward the OTA output. The bottom plate carries the larger
* parasitic to substrate, which the output drives easily but which at the virtual ground
* would lower the feedback factor and raise the noise gain.

* stage-1 feedback
xcf_p cf_p_top cf_p_bottom on4 on3 on2 on1 on0 off4 off3 off2 off1 off0 vdd vss cap_cf_bank side={side}
xcf_n cf_n_top cf_n_bottom on4 on3 on2 on1 on0 off4 off3 off2 off1 off0 vdd vss cap_cf_bank side={side}

* biquad feedback
xc2_p c2_p_top c2_p_bottom on4 on3 on2 on1 on0 off4 off3 off2 off1 off0 vdd vss cap_c2_bank side={side}
xc2_n c2_n_top c2_n_bottom on4 on3 on2 on1 on0 off4 off3 off2 off1 off0 vdd vss cap_c2_bank side={side}

* biquad shunt across X+ and X-
xc1 c1_a c1_b on4 on3 on2 on1 on0 off4 off3 off2 off1 off0 vdd vss cap_c1_bank side={side}
.ends cap_array
