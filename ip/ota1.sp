* ota1: stage-1 OTA with CMFB
.subckt ota1 inp inn outp outn ib vcm cmo cmg vdd vss

* bias reference
* mq pulls mb's drain down toward the tail voltage, so that m0 copies mb at a similar VDS.
* With mb as a plain diode the NMOS DIBL leaves the tail current 17 % low at ss_cold.
xmb nb ib vss vss sg13_lv_nmos w=20u l=1u ng=4 m=1 ; 10 uA at 0.5 uA/sq, 5 um fingers like every copy
xmq ib vcm nb vss sg13_lv_nmos w=5u l=0.5u ng=1 m=1 ; narrow, holds the ss_cold tail within 4 % of tt

* input pair and tail
xm0 tail ib vss vss sg13_lv_nmos w=380u l=1u ng=76 m=1 ; 19x mb, 211 uA at tt, vdss 98 mV at ss_cold
xm1 d1 inp tail vss sg13_lv_nmos w=240u l=0.5u ng=24 m=1 ; gm/Id 25 for noise and tail headroom, WL 120 um2
xm2 d2 inn tail vss sg13_lv_nmos w=240u l=0.5u ng=24 m=1 ; matches m1

* pair cascode and its bias
* The pair is cascoded because the NMOS intrinsic gain is only 20 to 40 in this kit.
* The cascode gate rides on the tail through mk4 and rk, so m1 keeps 0.19 to 0.22 V VDS.
* mk4 runs at five times the density of m11, so that part of that VDS is a VGS difference,
* which rises with temperature like the pair's saturation voltage and ignores the rppd corner.
xm11 x1 cg d1 vss sg13_lv_nmos w=240u l=1u ng=24 m=1 ; wide for a low vdss, 0.22 V VDS at ss_hot
xm12 x2 cg d2 vss sg13_lv_nmos w=240u l=1u ng=24 m=1 ; matches m11
xmk1 kp ib vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1 ; mb/2, 6.7 uA at tt after DIBL
xmk2 kp kp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1 ; diode
xmk3 cg kp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1 ; into the stack, returns through the tail
xmk4 cg cg ks vss sg13_lv_nmos w=3u l=1u ng=1 m=1 ; 5x m11 density
xrk ks tail vss rppd w=0.5u l=27.5u b=0 m=1 ; 14 kohm

* first-stage loads
* m9, m10, m13 and m14 cancel for differential signals and load x1 and x2 only in common
* mode. Without them the tail's DIBL closes a positive common-mode loop with a gain near 10
* through Rf and Rin, because the input common mode follows the outputs. They have m5's
* length and density, so that their current follows m5 over temperature and the CMFB stays
* centred. At a longer length the output common mode moved by 30 mV between the corners.
xm3 x1 cmg vdd vdd sg13_lv_pmos w=80u l=1u ng=8 m=1 ; 2x mc3, 84 uA, gm3/gm1 0.35, WL 80 um2
xm4 x2 cmg vdd vdd sg13_lv_pmos w=80u l=1u ng=8 m=1 ; matches m3
xm9 x1 x1 vdd vdd sg13_lv_pmos w=24u l=0.2u ng=3 m=1 ; m5/37.5, 9 uA
xm10 x2 x2 vdd vdd sg13_lv_pmos w=24u l=0.2u ng=3 m=1 ; matches m9
xm13 x1 x2 vdd vdd sg13_lv_pmos w=24u l=0.2u ng=3 m=1 ; cross-coupled twin of m9
xm14 x2 x1 vdd vdd sg13_lv_pmos w=24u l=0.2u ng=3 m=1 ; cross-coupled twin of m10

* second stage
xm5 outp x1 vdd vdd sg13_lv_pmos w=900u l=0.2u ng=100 m=1 ; gm/Id 23, VSG 0.39 V at ss_hot keeps x1 high
xm6 outn x2 vdd vdd sg13_lv_pmos w=900u l=0.2u ng=100 m=1 ; matches m5
xm7 outp ib vss vss sg13_lv_nmos w=560u l=1u ng=112 m=1 ; 28x mb, 377 uA at tt after DIBL
xm8 outn ib vss vss sg13_lv_nmos w=560u l=1u ng=112 m=1 ; matches m7

* miller compensation with tracking zero
* mz sees the VSG of its replica mr2, so Rz follows 1/gm5 (Rz gm5 is 1.8 to 4.5 over the
* corners). The wells of mz and mr2 sit on their sources because zg is only 0.12 V at ss_cold.
* Cc is larger than the DM loop alone needs, to hold the CM margin at ff_cold.
xmz1 cz1 zg x1 x1 sg13_lv_pmos w=288u l=0.2u ng=36 m=1 ; 12x mr2, 290 ohm at tt
xmz2 cz2 zg x2 x2 sg13_lv_pmos w=288u l=0.2u ng=36 m=1 ; matches mz1
xcc1 cz1 outp cap_cmim w=63u l=63u ; 6.0 pF, 53 MHz crossover at tt, bottom plate on outp
xcc2 cz2 outn cap_cmim w=63u l=63u ; matches cc1
xmr1 zr zr vdd vdd sg13_lv_pmos w=27u l=0.2u ng=3 m=1 ; m5/33 at 10 uA
xmr2 zg zg zr zr sg13_lv_pmos w=24u l=0.2u ng=3 m=1 ; m5's length
xmr3 zg ib vss vss sg13_lv_nmos w=20u l=1u ng=4 m=1 ; 1x mb, 10 uA

* common-mode feedback
xrs1 outp cms vss rhigh w=1u l=35u b=0 m=1 ; 52 kohm, light load on the outputs
xrs2 outn cms vss rhigh w=1u l=35u b=0 m=1 ; matches rs1
xcb1 cms outp cap_cmim w=28u l=28u ; 1.2 pF bypass, bottom plate on outp
xcb2 cms outn cap_cmim w=28u l=28u ; matches cb1
* The error amplifier runs at 80 uA so that the pole at cmo stays clear of the CM
* crossover with the gate load of m3 and m4.
xmc0 tailcm ib vss vss sg13_lv_nmos w=160u l=1u ng=32 m=1 ; 8x mb, 89 uA at tt after DIBL
xmc1 cmo cms tailcm vss sg13_lv_nmos w=80u l=0.5u ng=8 m=1 ; weak inversion for tailcm headroom at ss_cold
xmc2 cmb vcm tailcm vss sg13_lv_nmos w=80u l=0.5u ng=8 m=1 ; matches mc1
xmc3 cmo cmo vdd vdd sg13_lv_pmos w=40u l=1u ng=4 m=1 ; m3/2
xmc4 cmb cmb vdd vdd sg13_lv_pmos w=40u l=1u ng=4 m=1 ; balances mc3

* estimated wire loads
Cw_inp inp vss 15f
Cw_inn inn vss 15f
Cw_outp outp vss 20f
Cw_outn outn vss 20f
Cw_ib ib vss 10f
Cw_vcm vcm vss 10f
Cw_cmo cmo vss 10f
Cw_cmg cmg vss 10f
Cw_x1 x1 vss 5f
Cw_x2 x2 vss 5f
Cw_d1 d1 vss 3f
Cw_d2 d2 vss 3f
Cw_tail tail vss 5f
Cw_nb nb vss 2f
Cw_cg cg vss 3f
Cw_kp kp vss 2f
Cw_ks ks vss 2f
Cw_cz1 cz1 vss 5f
Cw_cz2 cz2 vss 5f
Cw_zr zr vss 3f
Cw_zg zg vss 3f
Cw_cms cms vss 3f
Cw_tailcm tailcm vss 3f
Cw_cmb cmb vss 3f

.ends ota1
