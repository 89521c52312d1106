* The cells of bench model
* ota2, extracted by Magic
.subckt ota2 inp inn outp outn ib vcm cmo cmg vdd vss
X0 z2 zg x2 x2 sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.3u pre_layout=0
X1 vdd x2 outn vdd sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.2u pre_layout=0
Cw213 x1 z2 1.02733e-15
Cw214 x1 zg 2.33796e-14
.ends ota2

* bias_tree
.subckt bias_tree ibias ib1 ib2 vcm vdd vss
xr1 vdd vcm vss rhigh w=0.5u l=40u b=0 m=1
Cw_vcm vcm vss 20f
.ends bias_tree
