* cap_array: filter capacitors in cap_cmim
.subckt cap_array cf_p_top cf_p_bottom cf_n_top cf_n_bottom c2_p_top c2_p_bottom c2_n_top c2_n_bottom c1_a c1_b
+ predistortion=0.933

* Predistortion scales every capacitor, so it is set here only. It offsets the corner
* lost to the finite OTA bandwidth and is tuned from the whole filter at tt
* (0.933 puts tt at 4.24 MHz with ota2 extracted).

* unit size
* The unit is a quarter of C2 for 4.24 MHz with 2 kohm (6.256 pF), so Cf = 12, C2 = 4 and
* C1 = 18 units. The side solves 1.5 fF/um2 area plus 40 aF/um edge and snaps to 5 nm.
.param unit_ff={predistortion*1564}
.param side_um={(sqrt(0.16*0.16+6*unit_ff)-0.16)/3}
.param side={floor(side_um/0.005+0.5)*5n}

* Cf and C2 have the bottom plate on the OTA output. The bottom plate carries the larger
* parasitic to substrate, which the output drives easily but which at the virtual ground
* would lower the feedback factor and raise the noise gain.

* stage-1 feedback
xcf_p cf_p_top cf_p_bottom cap_cmim w={side} l={side} m=12  ; 12 units, 17.51 pF
xcf_n cf_n_top cf_n_bottom cap_cmim w={side} l={side} m=12  ; as xcf_p

* biquad feedback
xc2_p c2_p_top c2_p_bottom cap_cmim w={side} l={side} m=4  ; 4 units, 5.84 pF
xc2_n c2_n_top c2_n_bottom cap_cmim w={side} l={side} m=4  ; as xc2_p

* C1 halves
* The two halves face opposite ways, so both X nodes see the same bottom-plate parasitic.
xc1_a c1_a c1_b cap_cmim w={side} l={side} m=9  ; 9 units, half of 26.27 pF
xc1_b c1_b c1_a cap_cmim w={side} l={side} m=9  ; 9 units, the mirrored half
.ends cap_array
