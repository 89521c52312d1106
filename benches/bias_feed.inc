* bias current feed

* 10 uA with 10 Mohm and 1 pF of source impedance
ib 0 ibias dc 10u
rib ibias 0 10meg
cib ibias 0 1p
