* ota2: stage-2 OTA with CMFB
.subckt ota2 inp inn outp outn ib vcm cmo cmg pd vdd vss

* bias reference
* mq holds mb's drain near the tail voltage, so the tail copies mb at matched VDS.
* L 5u keeps the tail's vdss low enough for 62 mV of margin at ss_cold.
xmb nb ib vss vss sg13_lv_nmos w=16.8u l=5u ng=2 m=1 ; 10 uA
xmq ib vcm nb vss sg13_lv_nmos w=30u l=1u ng=3 m=1 ; 0.7x pair density, nb within 6 mV of the tail at ss_cold, triode elsewhere

* input pair and tail
xm0 tail ib vss vss sg13_lv_nmos w=16.8u l=5u ng=2 m=20 ; 20x mb, 200 uA
xm1 d1 inp tail vss sg13_lv_nmos w=200u l=1u ng=20 m=1 ; gm/Id 22 at tt, VGS lowers the tail at 85 C
xm2 d2 inn tail vss sg13_lv_nmos w=200u l=1u ng=20 m=1 ; matches m1

* cascodes
* The lv NMOS intrinsic gain is only 30 to 40, so without cascodes the open-loop gain stays near 44 dB.
xm11 x1 vcas d1 vss sg13_lv_nmos w=240u l=1u ng=24 m=1 ; wide for low vdss at 85 C
xm12 x2 vcas d2 vss sg13_lv_nmos w=240u l=1u ng=24 m=1 ; matches m11

* cascode bias
* vcas rides on the tail, so d1 follows the input common mode. The drop on rk is flat over
* temperature and mk4's is not, which keeps the pair's margin within 7 mV from ss_cold to ss_hot.
* mk5 mirrors the zero replica rather than a CMFB node, so that every common-mode path
* passes the cmo/cmg break.
xmk4 vcas vcas ks vss sg13_lv_nmos w=4u l=2u ng=1 m=1 ; moderate inversion, 5.7 to 7.5 uA over the corners
xrk ks tail vss rppd w=0.5u l=29u b=0 m=1 ; 15 kohm, pair 54 mV over the tone at ss_bcs_cold
xmk5 vcas zr vdd vdd sg13_lv_pmos w=24u l=0.2u ng=4 m=1 ; 0.6x mr1, 6.6 uA at tt, 6 um fingers for the well tap distance

* loads
xm3 x1 cmg vdd vdd sg13_lv_pmos w=64u l=0.7u ng=8 m=1 ; 3x mc3, 62 uA at tt, low vdss at ff_hot
xm4 x2 cmg vdd vdd sg13_lv_pmos w=64u l=0.7u ng=8 m=1 ; matches m3

* common-mode loads
* m13 and m14 sum the currents set by x1 and x2, and m9 and m10 return the sum through two
* mirrors, so the loads conduct in common mode only and their differential conductance is
* gds9 alone. They hold the loop through the tail's output conductance (the input common mode
* follows the outputs) below unity, so the CMFB loop sees a stable plant. The sense devices
* have m5's length, which keeps their current a fixed share of m5's, so m3 needs the same
* current at every corner.
xm13 sl x1 vdd vdd sg13_lv_pmos w=60u l=0.2u ng=6 m=1 ; m5/32, 18 uA at tt
xm14 sl x2 vdd vdd sg13_lv_pmos w=60u l=0.2u ng=6 m=1 ; matches m13
xm15 sl sl vss vss sg13_lv_nmos w=6u l=2u ng=1 m=1 ; 36 uA at tt, strong inversion lifts sl toward cl against DIBL
xm16 cl sl vss vss sg13_lv_nmos w=6u l=2u ng=1 m=1 ; matches m15
xm17 cl cl vdd vdd sg13_lv_pmos w=60u l=0.4u ng=6 m=1 ; 38 uA at tt, VSD near that of m9
xm9 x1 cl vdd vdd sg13_lv_pmos w=60u l=0.4u ng=6 m=1 ; copies m17, L 0.4 um for a low gds at ff_hot
xm10 x2 cl vdd vdd sg13_lv_pmos w=60u l=0.4u ng=6 m=1 ; matches m9

* second stage
xm5 outp x1 vdd vdd sg13_lv_pmos w=1920u l=0.2u ng=192 m=1 ; weak inversion, low VSG keeps x1 up for the cascode
xm6 outn x2 vdd vdd sg13_lv_pmos w=1920u l=0.2u ng=192 m=1 ; matches m5
xm7 outp ib vss vss sg13_lv_nmos w=10u l=2.5u ng=2 m=58 ; 545 uA at tt
xm8 outn ib vss vss sg13_lv_nmos w=10u l=2.5u ng=2 m=58 ; matches m7

* miller compensation with tracking zero
* mz sees the VSG of its replica mr2, so Rz follows 1/gm5 over the corners. The wells of
* mz and mr2 sit on their sources because with the wells on vdd the body effect leaves mz
* no gate drive at ss_cold, where x1 is near 0.55 V.
xmz1 z1 zg x1 x1 sg13_lv_pmos w=360u l=0.3u ng=72 m=1 ; 9x mr2, 406 ohm at tt, 5.8 to 6.4/gm5 at every corner
xmz2 z2 zg x2 x2 sg13_lv_pmos w=360u l=0.3u ng=72 m=1 ; matches mz1
xcc1 z1 outp cap_cmim w=51u l=51u m=1 ; 3.9 pF, 37 MHz loop crossover at tt, bottom plate on outp
xcc2 z2 outn cap_cmim w=51u l=51u m=1 ; matches cc1
xmr1 zr zr vdd vdd sg13_lv_pmos w=40u l=0.2u ng=4 m=1 ; m5 density at 10 uA
xmr2 zg zg zr zr sg13_lv_pmos w=40u l=0.3u ng=8 m=1 ; wide for headroom at ss_cold
xmr3 zg ib vss vss sg13_lv_nmos w=16.8u l=5u ng=2 m=1 ; 1x mb, 10 uA

* output common-mode sense, for the start-up device
xrs1 outp cms vss rppd w=1u l=150u m=1 b=0 ; about 39 kohm
xrs2 outn cms vss rppd w=1u l=150u m=1 b=0 ; matches rs1
xcs1 cms outp cap_cmim w=26u l=26u m=1 ; 1 pF, swamps the m18 gate
xcs2 cms outn cap_cmim w=26u l=26u m=1 ; matches cs1

* common-mode error amplifier
* It holds the virtual grounds' common mode at vcm, like ota1's, so that ota1's output
* common mode, which follows the DAC's, leaves ota2's stack where it is and moves the outputs.
xmc0 tailcm ib vss vss sg13_lv_nmos w=16.8u l=5u ng=2 m=4 ; 4x mb, 40 uA
xmc1 cmo inp tailcm vss sg13_lv_nmos w=50u l=1u ng=5 m=1 ; half of mc2, weak inversion keeps tailcm up
xmc5 cmo inn tailcm vss sg13_lv_nmos w=50u l=1u ng=5 m=1 ; matches mc1
xmc2 bal vcm tailcm vss sg13_lv_nmos w=100u l=1u ng=10 m=1 ; matches mc1 and mc5 together
xmc3 cmo cmo vdd vdd sg13_lv_pmos w=21.4u l=0.7u ng=2 m=1 ; m3/3, centres the error amplifier with m9 at 37 uA
xmc4 bal bal vdd vdd sg13_lv_pmos w=21.4u l=0.7u ng=2 m=1 ; matches mc3

* start-up
* With both outputs near ground the pair starves, the CMFB turns m3 off and nothing pulls
* x1 and x2 down. m18 sees the output common mode on cms, and below its threshold m19 lifts
* su and m20 and m21 pull x1 and x2 down until m5 and m6 lift the outputs.
xm18 su cms vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1 ; sinks far more than m19 in normal operation
xm19 su zr vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1 m=1 ; mr1/20, 0.65 to 0.89 uA over the corners
xm20 x1 su vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1 ; tens of uA with su at VDD, off in normal operation
xm21 x2 su vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1 ; matches m20

* power-down
* Every bias and gate node is tied to the rail that turns its devices off, as in ota1.
xpd_inv_n pdb pd vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 ; static inverter, long for low leakage
xpd_inv_p pdb pd vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 ; static
xpd_ib ib pd vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 ; static ties hold only leakage, so minimum size
xpd_vcas vcas pd vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 ; as xpd_ib
xpd_su su pd vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 ; as xpd_ib, outvotes m19
xpd_sl sl pd vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 ; as xpd_ib
xpd_x1 x1 pdb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 ; as xpd_ib, about 1 fF on x1
xpd_x2 x2 pdb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 ; matches xpd_x1
xpd_zr zr pdb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 ; as xpd_ib
xpd_zg zg pdb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 ; as xpd_ib
xpd_cl cl pdb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 ; as xpd_ib
xpd_cmo cmo pdb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 ; as xpd_ib
xpd_cmg cmg pdb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 ; as xpd_ib
xpd_bal bal pdb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 ; as xpd_ib
xpd_outp outp pd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 m=1 ; about 0.15 kohm, holds the mixer input at vss
xpd_outn outn pd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 m=1 ; matches xpd_outp
.ends ota2
