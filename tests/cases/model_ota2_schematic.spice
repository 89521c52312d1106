* The cells of bench model
* ota2
.subckt ota2 inp inn outp outn ib vcm cmo cmg vdd vss
xm5 outp x1 vdd vdd sg13_lv_pmos w=1920u l=0.2u ng=192 m=1
xm6 outn x2 vdd vdd sg13_lv_pmos w=1920u l=0.2u ng=192 m=1
.ends ota2
