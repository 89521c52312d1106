* bias_tree: reference mirrors and mid-supply
.subckt bias_tree ibias ib1 ib2 ib3 ib4 vcm pd vdd vss

* The I/Q pair takes all four outputs and the one vcm from a single tree, so that both
* channels share one reference and one common mode and their bias and common mode track.
* The crosstalk through the shared nodes is measured by the iq bench. A single filter
* leaves ib3 and ib4 on vdd.

* input diode and nmos mirror
* Both NMOS devices are self-cascode pairs, because a plain long-channel mirror gains
* 6 to 12 % from DIBL with pb up to 0.45 V above the diode.
xmn0 ibias ibias ns0 vss sg13_lv_nmos w=40u l=1u ng=4 m=1 ; upper half, weak inversion
xmn2 ns0 ibias vss vss sg13_lv_nmos w=4u l=8u ng=1 m=1 ; lower half, long and narrow so it works near triode
xmn1 pb ibias ns1 vss sg13_lv_nmos w=40u l=1u ng=4 m=1 ; matches mn0
xmn3 ns1 ibias vss vss sg13_lv_nmos w=4u l=8u ng=1 m=1 ; matches mn2

* pmos mirrors
xmp0 pb pb vdd vdd sg13_lv_pmos w=32u l=4u ng=4 m=1 ; 1.25 uA/sq keeps pb at 0.5 V at ss_cold
xmp1 ib1 pb vdd vdd sg13_lv_pmos w=64u l=4u ng=8 m=1 ; 2x mp0, 20 uA to ota1, whose reference then matches to 1.6 uA of tail at ss_cold
xmp2 ib2 pb vdd vdd sg13_lv_pmos w=32u l=4u ng=4 m=1 ; 1x mp0, 10 uA to ota2
xmp3 ib3 pb vdd vdd sg13_lv_pmos w=64u l=4u ng=8 m=1 ; as mp1, 20 uA to the Q channel's ota1
xmp4 ib4 pb vdd vdd sg13_lv_pmos w=32u l=4u ng=4 m=1 ; 1x mp0, 10 uA to the Q channel's ota2

* mid-supply reference
xr1 vtop vcm vss rhigh w=1u l=80u b=0 m=1 ; 130 kohm, 4.6 uA at tt, four times the area of the first cut for half the mismatch
xr2 vcm vss vss rhigh w=1u l=80u b=0 m=1 ; matches r1
xcv vcm vss cap_cmim w=50u l=50u ; 3.8 pF, 650 kHz corner with the divider

* power-down
* The divider is cut at its top, so vcm can be held at vss without drawing current.
xpd_inv_n pdb pd vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 ; static inverter, long for low leakage
xpd_inv_p pdb pd vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 ; static
xpd_cut vtop pd vdd vdd sg13_lv_pmos w=10u l=0.2u ng=1 m=1 ; about 0.3 kohm against r1's 130 kohm, moves vcm under 1 mV
xpd_vcm vcm pd vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 ; discharges xcv in about 0.1 us
xpd_ibias ibias pd vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 ; holds the diode gates off, sinks 10 uA if the reference is left on
xpd_pb pb pdb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 ; holds all five pmos mirror gates off

* estimated wire loads
Cw_ibias ibias vss 10f
Cw_ib1 ib1 vss 20f
Cw_ib2 ib2 vss 20f
Cw_ib3 ib3 vss 20f
Cw_ib4 ib4 vss 20f
Cw_vcm vcm vss 20f
Cw_pb pb vss 5f
Cw_ns0 ns0 vss 2f
Cw_ns1 ns1 vss 2f
Cw_pdb pdb vss 2f

.ends bias_tree
