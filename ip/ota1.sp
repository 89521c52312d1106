* ota1: stage-1 OTA with CMFB
.subckt ota1 inp inn outp outn ib vcm cmo cmg pd vdd vss

* bias reference
* mq pulls mb's drain down to the tail voltage, so that m0 copies mb at the same VDS.
* With mb as a plain diode the NMOS DIBL leaves the tail current 17 % low at ss_cold.
* At ff_hot the gate of mb sits 0.26 V below the tail, so mq cannot lift nb that far, and
* every copy of mb is 2 um long to keep the DIBL that remains small.
xmb nb ib vss vss sg13_lv_nmos w=40u l=2u ng=8 m=1 ; 20 uA at 1 uA/sq, 5 um fingers like every copy, wide for a tail sigma of 0.9 % at ss_cold
xmq ib vcm nb vss sg13_lv_nmos w=48u l=0.5u ng=6 m=1 ; 0.9x pair density, nb within 4 mV of the tail at ss_cold, triode elsewhere

* input pair and tail
xm0 tail ib vss vss sg13_lv_nmos w=370u l=2u ng=74 m=1 ; 9.25x mb, 185 to 214 uA over the corners
xm1 d1 inp tail vss sg13_lv_nmos w=200u l=0.5u ng=20 m=1 ; gm/Id 25 at tt, VGS lowers the tail at 85 C, WL 100 um2
xm2 d2 inn tail vss sg13_lv_nmos w=200u l=0.5u ng=20 m=1 ; matches m1

* pair cascode and its bias
* The pair is cascoded because the NMOS intrinsic gain is only 20 to 40 in this kit.
* The cascode gate rides on the tail through mk4 and rk, so m1 keeps 0.19 to 0.22 V VDS.
* mk4 runs at five times the density of m11, so that part of that VDS is a VGS difference,
* which rises with temperature like the pair's saturation voltage and ignores the rppd corner.
xm11 x1 cg d1 vss sg13_lv_nmos w=240u l=1u ng=24 m=1 ; wide for a low vdss, 0.25 V VDS at ss_hot
xm12 x2 cg d2 vss sg13_lv_nmos w=240u l=1u ng=24 m=1 ; matches m11
xmk1 kp ib vss vss sg13_lv_nmos w=10.4u l=2u ng=2 m=1 ; 0.26x mb, 6.3 uA, sets the split between pair and cascode
xmk2 kp kp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1 ; diode
xmk3 cg kp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1 ; into the stack, returns through the tail
xmk4 cg cg ks vss sg13_lv_nmos w=3u l=1u ng=1 m=1 ; 5x m11 density
xrk ks tail vss rppd w=0.5u l=30u b=0 m=1 ; 15.6 kohm, pair 56 mV over the tone at ss_bcs_hot


* first-stage loads
* m13 and m14 sum the currents set by x1 and x2, so a differential signal leaves the sum
* unchanged, and m9 and m10 return that sum to x1 and x2 through two mirrors. The loads then
* conduct in common mode only, and their differential conductance is gds9 alone, not a
* difference of two transconductances that mismatch leaves uncancelled. In common mode they
* hold the positive loop through the tail's DIBL (the input common mode follows the outputs
* through Rf and Rin) below unity, so the CMFB sees a stable plant. The sense devices have
* m5's length and density, so their current follows m5 over temperature and the CMFB stays
* centred.
xm3 x1 cmg vdd vdd sg13_lv_pmos w=80u l=1u ng=8 m=1 ; 1.78x mc3, 74 uA at tt, WL 80 um2
xm4 x2 cmg vdd vdd sg13_lv_pmos w=80u l=1u ng=8 m=1 ; matches m3
xm13 sl x1 vs2 vdd sg13_lv_pmos w=48u l=0.2u ng=6 m=1 ; m5/37.5, 9.5 uA at tt
xm14 sl x2 vs2 vdd sg13_lv_pmos w=48u l=0.2u ng=6 m=1 ; matches m13
xm15 sl sl vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1 ; 19 uA, strong inversion lifts sl toward cl against DIBL
xm16 cl sl vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1 ; matches m15
xm17 cl cl vdd vdd sg13_lv_pmos w=24u l=0.5u ng=3 m=1 ; 20 uA, VSD near that of m9
xm9 x1 cl vdd vdd sg13_lv_pmos w=24u l=0.5u ng=3 m=1 ; copies m17, L 0.5 um for a low gds at 0.29 V VSD, ff_hot
xm10 x2 cl vdd vdd sg13_lv_pmos w=24u l=0.5u ng=3 m=1 ; matches m9

* second-stage supply
* The header opens in power-down, so that the wide second stage, whose low VSG keeps x1 up
* for the cascode, does not leak with the full supply across it. m13, m14 and mr1 share it,
* so that they keep their ratios to m5.
xhd vs2 pd vdd vdd sg13_lv_pmos w=600u l=0.13u ng=60 m=1 ; 2.0 to 3.3 mV at idle, cuts 2.5 uA of leakage at ff_hot

* second stage
xm5 outp x1 vs2 vdd sg13_lv_pmos w=1800u l=0.2u ng=200 m=1 ; gm/Id 26 at tt, VSG 0.36 V at ss_hot keeps x1 high
xm6 outn x2 vs2 vdd sg13_lv_pmos w=1800u l=0.2u ng=200 m=1 ; matches m5
xm7 outp ib vss vss sg13_lv_nmos w=560u l=2u ng=112 m=1 ; 14x mb, 327 to 353 uA over the corners
xm8 outn ib vss vss sg13_lv_nmos w=560u l=2u ng=112 m=1 ; matches m7

* miller compensation with tracking zero
* mz sees the VSG of its replica mr2, so Rz follows 1/gm5 (Rz gm5 is 1.7 to 3.6 over the
* corners). The wells of mz and mr2 sit on their sources because zg is only 0.12 V at ss_cold.
* Cc is larger than the DM loop alone needs, to hold the CM margin at ff_cold.
xmz1 cz1 zg x1 x1 sg13_lv_pmos w=288u l=0.2u ng=36 m=1 ; 12x mr2, 250 ohm at tt
xmz2 cz2 zg x2 x2 sg13_lv_pmos w=288u l=0.2u ng=36 m=1 ; matches mz1
xcc1 cz1 outp cap_cmim w=63u l=63u ; 6.0 pF, 32 MHz crossover at tt, bottom plate on outp
xcc2 cz2 outn cap_cmim w=63u l=63u ; matches cc1
xmr1 zr zr vs2 vdd sg13_lv_pmos w=42u l=0.2u ng=6 m=1 ; m5/43 at 10 uA, 1.3x m5 density makes up for m5 DIBL at ss_cold
xmr2 zg zg zr zr sg13_lv_pmos w=24u l=0.2u ng=3 m=1 ; m5's length
xmr3 zg ib vss vss sg13_lv_nmos w=20u l=2u ng=4 m=1 ; 0.5x mb, 10 uA

* common-mode feedback
* The error amplifier senses the virtual grounds, not the outputs, and holds their common
* mode at vcm. A DAC common mode off VDD/2 then moves the outputs by the same amount the
* other way and leaves the tail, pair and cascode where they are. cms senses the outputs
* for the start-up device only.
xrs1 outp cms vss rhigh w=1u l=35u b=0 m=1 ; 52 kohm, light load on the outputs
xrs2 outn cms vss rhigh w=1u l=35u b=0 m=1 ; matches rs1
xcb1 cms outp cap_cmim w=28u l=28u ; 1.2 pF bypass, bottom plate on outp
xcb2 cms outn cap_cmim w=28u l=28u ; matches cb1
* The error amplifier runs at 80 uA so that the pole at cmo stays clear of the CM
* crossover with the gate load of m3 and m4.
xmc0 tailcm ib vss vss sg13_lv_nmos w=160u l=2u ng=32 m=1 ; 4x mb, 84 uA at tt
xmc1 cmo inp tailcm vss sg13_lv_nmos w=40u l=0.5u ng=4 m=1 ; half of mc2, weak inversion for tailcm headroom at ss_cold
xmc5 cmo inn tailcm vss sg13_lv_nmos w=40u l=0.5u ng=4 m=1 ; matches mc1
xmc2 cmb vcm tailcm vss sg13_lv_nmos w=80u l=0.5u ng=8 m=1 ; matches mc1 and mc5 together
xmc3 cmo cmo vdd vdd sg13_lv_pmos w=45u l=1u ng=5 m=1 ; m3/1.78, centres the error amplifier with m9 at 20 uA
xmc4 cmb cmb vdd vdd sg13_lv_pmos w=45u l=1u ng=5 m=1 ; balances mc3

* start-up
* With both outputs near ground the input common mode starves the pair, the CMFB turns m3
* off and nothing pulls x1 and x2 down, so the filter can rest there. m18 sees the output
* common mode on cms, and below its threshold m19 lifts su and m20 and m21 pull x1 and x2
* down until m5 and m6 lift the outputs. In normal operation su sits at a few mV.
xm18 su cms vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1 ; far stronger than m19 at cms 0.54 V, ss_cold, su 7 mV at tt
xm19 su kp vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1 ; mk2/4, 1.7 uA
xm20 x1 su vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1 ; tens of uA with su at VDD, off in normal operation
xm21 x2 su vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1 ; matches m20

* power-down
* Every bias and gate node is tied to the rail that turns its devices off. With the
* references cut and the gates left floating, the start-up path would see the outputs low
* and drive m5 and m6 on against the output clamps.
xpd_inv_n pdb pd vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 ; static inverter, long for low leakage
xpd_inv_p pdb pd vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 ; static
xpd_ib ib pd vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 ; static ties hold only leakage, so minimum size
xpd_cg cg pd vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 ; as xpd_ib
xpd_su su pd vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 ; as xpd_ib, outvotes m19
xpd_sl sl pd vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 ; as xpd_ib
xpd_x1 x1 pdb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 ; as xpd_ib, about 1 fF on x1
xpd_x2 x2 pdb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 ; matches xpd_x1
xpd_kp kp pdb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 ; as xpd_ib
xpd_zg zg pdb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 ; as xpd_ib
xpd_cl cl pdb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 ; as xpd_ib
xpd_cmo cmo pdb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 ; as xpd_ib
xpd_cmg cmg pdb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 ; as xpd_ib
xpd_cmb cmb pdb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 ; as xpd_ib
xpd_outp outp pd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 m=1 ; takes up to 190 uA from a DAC left at its common mode, about 0.15 kohm
xpd_outn outn pd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 m=1 ; matches xpd_outp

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
Cw_sl sl vss 3f
Cw_cl cl vss 3f
Cw_su su vss 2f
Cw_vs2 vs2 vss 10f
Cw_pdb pdb vss 2f

.ends ota1
