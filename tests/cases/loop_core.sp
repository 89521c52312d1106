* stand-in core with six known loops
* Each loop: forward side loaded by rx, gain -a0 through two poles, returned through ry.
* The DM breaks also return their input common mode in phase, gain b through one pole pc.
* Needs .param dm1_sign (1, or -1 for a positive DM loop around ota1) and icm1_gain.

.subckt txfilter_core inp inn outp outn ib1 ib2 vcm pd trim4 trim3 trim2 trim1 trim0 vdd vss g1p g1n s1p s1n
+ g2p g2n s2p s2n cmo1 cmg1 cmo2 cmg2
rin1 inp vss 1k
rin2 inn vss 1k
rout1 outp vss 1k
rout2 outn vss 1k
rib1 ib1 vss 40k
rib2 ib2 vss 40k
rvcm vcm vss 60k
rsupply vdd vss 1.2k
xdm1 g1p g1n s1p s1n vss dm_loop a0={100*dm1_sign} p1=1meg p2=30meg rx=1k ry=500 b={icm1_gain} pc=2meg
xdm2 g2p g2n s2p s2n vss dm_loop a0=300 p1=0.5meg p2=80meg rx=2k ry=2k b=0.8 pc=5meg
xcm1 cmg1 cmo1 vss cm_loop a0=50 p1=2meg p2=40meg rx=5k ry=1k
xcm2 cmg2 cmo2 vss cm_loop a0=200 p1=0.3meg p2=20meg rx=200 ry=1k

* stage-1 outputs and OTA tails, read by the state include
ra1p a1p vss 1k
ra1n a1n vss 1k
xota1 vss ota_tail
xota2 vss ota_tail
.ends txfilter_core

* stand-in bias tree, loads on its reference and supply only
.subckt bias_tree ibias ib1 ib2 ib3 ib4 vcm pd vdd vss
rbias ibias vss 40k
rvcm vdd vcm 60k
.ends bias_tree

* stand-in tail, read by the state include in place of the kit's m0
.subckt ota_tail vss current=200
im0 tail vss dc {current*1u}
rm0 tail vss 1k
.ends ota_tail

.subckt dm_loop gp gn sp sn vss a0=1 p1=1 p2=1 rx=1 ry=1 b=0 pc=1
rxp gp vss {rx}
rxn gn vss {rx}
ed e1 vss gp gn 1
r1 e1 e2 1k
c1 e2 vss {1/(6.283185307*1k*p1)}
eb e3 vss e2 vss 1
r2 e3 e4 1k
c2 e4 vss {1/(6.283185307*1k*p2)}
ecp m1 vss gp vss 0.5
ecn m1 m0 gn vss -0.5
rc m0 m2 1k
cc m2 vss {1/(6.283185307*1k*pc)}
erp retp vss poly(2) e4 vss m2 vss 0 {-a0/2} {b}
ern retn vss poly(2) e4 vss m2 vss 0 {a0/2} {b}
ryp retp sp {ry}
ryn retn sn {ry}
.ends dm_loop

.subckt cm_loop g o vss a0=1 p1=1 p2=1 rx=1 ry=1
rx g vss {rx}
e0 e0 vss g vss 1
r1 e0 e2 1k
c1 e2 vss {1/(6.283185307*1k*p1)}
eb e3 vss e2 vss 1
r2 e3 e4 1k
c2 e4 vss {1/(6.283185307*1k*p2)}
er ret vss e4 vss {-a0}
ry ret o {ry}
.ends cm_loop
