* ota2 replicas

* ota2 runs extracted, where its devices lose their names. Copies sized as in ip/ota2.sp
* are held at the voltages of the originals through unity VCVS, so the model's vdss and ids
* of the tail, CMFB tail, pair and cascode are read from them. Each copy draws its own
* mismatch, which moves the tail current by well under 1 %.
.subckt ota2_replicas tail tailcm ib d1 x1 vcas inp
etail rtail 0 tail 0 1
etailcm rtailcm 0 tailcm 0 1
eib rib 0 ib 0 1
ed1 rd1 0 d1 0 1
ex1 rx1 0 x1 0 1
evcas rvcas 0 vcas 0 1
einp rinp 0 inp 0 1
xr0 rtail rib 0 0 sg13_lv_nmos w=16.8u l=5u ng=2 m=20
xrc0 rtailcm rib 0 0 sg13_lv_nmos w=16.8u l=5u ng=2 m=4
xr1 rd1 rinp rtail 0 sg13_lv_nmos w=200u l=1u ng=20 m=1
xr11 rx1 rvcas rd1 0 sg13_lv_nmos w=240u l=1u ng=24 m=1
.ends ota2_replicas
