* ota2 tail replica

* The extracted ota2 keeps no device names, so a transient reads its tail current from the
* copy of op_setup.inc, held at the tail's voltages.
.include benches/ota2_replicas.inc
xreplica xdut.xcore.xota2.tail xdut.xcore.xota2.tailcm xdut.ib2 xdut.xcore.xota2.d1
+ xdut.xcore.xota2.x1 xdut.xcore.xota2.vcas xdut.g2p ota2_replicas
