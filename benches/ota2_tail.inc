* ota2 tail copy for transients

* Include in a bench whose xdut is txfilter. The extracted ota2 keeps no device names, so its
* tail current is read from the copy that op_setup.inc also places, as
* @n.xreplica.xr0.nsg13_lv_nmos[ids].
.include benches/ota2_replicas.inc
xreplica xdut.xcore.xota2.tail xdut.xcore.xota2.tailcm xdut.xcore.ib2 xdut.xcore.xota2.d1
+ xdut.xcore.xota2.x1 xdut.xcore.xota2.vcas xdut.g2p ota2_replicas
