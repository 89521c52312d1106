* res_array: filter resistors in rppd
.subckt res_array rin_p_a rin_p_b rin_n_a rin_n_b rf_p_a rf_p_b rf_n_a rf_n_b
+ r1_p_a r1_p_b r1_n_a r1_n_b r2_p_a r2_p_b r2_n_a r2_n_b r3_p_a r3_p_b r3_n_a r3_n_b sub

* The 2.0 kohm unit is w 3 um, l 22.899 um, which includes the two 11.7 ohm heads of the
* kit model. At w 3 um one unit has about 0.2 % mismatch sigma, against 0.3 % at w 2 um,
* which takes the resistors' share of the I-Q gain sigma from 0.051 to 0.034 dB.

* input resistors
xrin_p rin_p_a rin_p_b sub rppd w=3u l=20.582u b=0 m=1  ; 1.8 kohm at its own length, the untracked 200 ohm DAC source moves the gain more than the head does
xrin_n rin_n_a rin_n_b sub rppd w=3u l=20.582u b=0 m=1  ; as xrin_p

* stage-1 feedback
xrf_p rf_p_a rf_p_b sub rppd w=3u l=22.899u b=0 m=1  ; unit
xrf_n rf_n_a rf_n_b sub rppd w=3u l=22.899u b=0 m=1  ; unit

* biquad resistors
xr1_p r1_p_a r1_p_b sub rppd w=3u l=22.899u b=0 m=1  ; unit
xr1_n r1_n_a r1_n_b sub rppd w=3u l=22.899u b=0 m=1  ; unit
xr2_p r2_p_a r2_p_b sub rppd w=3u l=22.899u b=0 m=1  ; unit
xr2_n r2_n_a r2_n_b sub rppd w=3u l=22.899u b=0 m=1  ; unit
xr3_p r3_p_a r3_p_b sub rppd w=3u l=22.899u b=0 m=1  ; unit
xr3_n r3_n_a r3_n_b sub rppd w=3u l=22.899u b=0 m=1  ; unit

* end dummies
xdummy_left sub sub sub rppd w=3u l=22.899u b=0 m=1   ; unit, keeps the edge etch off the first resistor
xdummy_right sub sub sub rppd w=3u l=22.899u b=0 m=1  ; unit, keeps the edge etch off the last resistor
.ends res_array
