* ota2: stage-2 OTA with CMFB
.subckt ota2 inp inn outp outn ib vcm cmo cmg vdd vss

* bias reference
* mq holds mb's drain near the tail voltage, and mb, m0 and mc0 use L 10u against DIBL,
* so the tail stays within 2 % of tt at ss_cold where m0 has only 0.2 V.
xmb nb ib vss vss sg13_lv_nmos w=16.8u l=10u ng=2 m=1 ; 10 uA at 0.6 uA/um
xmq ib vcm nb vss sg13_lv_nmos w=60u l=1u ng=6 m=1 ; pair density at 10 uA

* input pair and tail
xm0 tail ib vss vss sg13_lv_nmos w=16.8u l=10u ng=2 m=20 ; 200 uA, 55 mV above vdss at ss_cold
xm1 d1 inp tail vss sg13_lv_nmos w=600u l=1u ng=60 m=1 ; WL 600 um2, weak inversion for low VGS and noise
xm2 d2 inn tail vss sg13_lv_nmos w=600u l=1u ng=60 m=1 ; WL 600 um2, weak inversion for low VGS and noise

* cascodes
* The lv NMOS intrinsic gain is only 30 to 40, so without cascodes the open-loop gain stays near 44 dB.
xm11 x1 vcas d1 vss sg13_lv_nmos w=240u l=1u ng=24 m=1 ; wide for low vdss at 85 C
xm12 x2 vcas d2 vss sg13_lv_nmos w=240u l=1u ng=24 m=1 ; wide for low vdss at 85 C

* cascode bias
* vcas rides on the tail, so d1 follows the input common mode.
* Most of the current comes from cmo because that local loop opposes the CM feedback through the
* output conductance of m0. The small share from bal keeps the cascodes on during start-up.
xmk4 vcas vcas tail vss sg13_lv_nmos w=1.9u l=2u ng=1 m=1 ; puts d1 about vdss + 60 mV above tail
xmk3 vcas cmo vdd vdd sg13_lv_pmos w=1.6u l=0.6u ng=1 m=1 ; 5.7 uA from the mc3 mirror
xmk5 vcas bal vdd vdd sg13_lv_pmos w=0.5u l=1.5u ng=1 m=1 ; about 0.8 uA from the mc4 mirror

* loads
xm3 x1 cmg vdd vdd sg13_lv_pmos w=28u l=0.6u ng=10 m=1 ; WL 16.8 um2, gm3/gm1 about 0.3
xm4 x2 cmg vdd vdd sg13_lv_pmos w=28u l=0.6u ng=10 m=1 ; WL 16.8 um2, gm3/gm1 about 0.3

* second stage
xm5 outp x1 vdd vdd sg13_lv_pmos w=960u l=0.2u ng=96 m=1 ; weak inversion, low VSG keeps x1 up for the cascode
xm6 outn x2 vdd vdd sg13_lv_pmos w=960u l=0.2u ng=96 m=1 ; matches m5
xm7 outp ib vss vss sg13_lv_nmos w=10u l=4u ng=2 m=47 ; 550 uA at tt
xm8 outn ib vss vss sg13_lv_nmos w=10u l=4u ng=2 m=47 ; 550 uA at tt

* miller compensation with tracking zero
* mz sees the VSG of its replica mr2, so Rz follows 1/gm5 over the corners. The wells of
* mz and mr2 sit on their sources because with the wells on vdd the body effect leaves mz
* no gate drive at ss_cold, where x1 is near 0.55 V.
xmz1 z1 zg x1 x1 sg13_lv_pmos w=360u l=0.3u ng=72 m=1 ; 9x mr2, 450 ohm at tt, about 5.4/gm5 at every corner
xmz2 z2 zg x2 x2 sg13_lv_pmos w=360u l=0.3u ng=72 m=1 ; matches mz1
xcc1 z1 outp cap_cmim w=51u l=51u m=1 ; 3.9 pF, 60 MHz loop crossover at tt, bottom plate on outp
xcc2 z2 outn cap_cmim w=51u l=51u m=1 ; matches cc1
xmr1 zr zr vdd vdd sg13_lv_pmos w=20u l=0.2u ng=2 m=1 ; two m5 fingers at 10 uA
xmr2 zg zg zr zr sg13_lv_pmos w=40u l=0.3u ng=8 m=1 ; wide for headroom at ss_cold
xmr3 zg ib vss vss sg13_lv_nmos w=16.8u l=10u ng=2 m=1 ; 1x mb, 10 uA

* common-mode sense
xrs1 outp cms vss rppd w=1u l=150u m=1 b=0 ; about 39 kohm
xrs2 outn cms vss rppd w=1u l=150u m=1 b=0 ; about 39 kohm
xcs1 cms outp cap_cmim w=26u l=26u m=1 ; 1 pF, swamps the mc1 gate
xcs2 cms outn cap_cmim w=26u l=26u m=1 ; 1 pF, swamps the mc1 gate

* common-mode error amplifier
xmc0 tailcm ib vss vss sg13_lv_nmos w=16.8u l=10u ng=2 m=4 ; 40 uA, 60 mV above vdss at ss_cold
xmc1 cmo cms tailcm vss sg13_lv_nmos w=100u l=1u ng=10 m=1 ; weak inversion keeps tailcm up
xmc2 bal vcm tailcm vss sg13_lv_nmos w=100u l=1u ng=10 m=1 ; weak inversion keeps tailcm up
xmc3 cmo cmo vdd vdd sg13_lv_pmos w=5.6u l=0.6u ng=2 m=1 ; one fifth of m3
xmc4 bal bal vdd vdd sg13_lv_pmos w=5.6u l=0.6u ng=2 m=1 ; one fifth of m3

.ends ota2
