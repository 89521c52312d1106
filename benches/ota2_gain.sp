ota2_gain: open-loop gain of ota2 with the biquad around it
.include ip/ota2.sp

vdd vdd 0 {vdd}

* bias as the filter feeds it
iib vdd ib dc 10u
vvcm vcm 0 {vdd/2}

xdut g2p g2n outp outn ib vcm cmo cmg vdd 0 ota2
vcmfb cmg cmo dc 0

* biquad network around ota2, as in the filter
* R1 is driven by ota1, whose output is an AC ground at VDD/2.
.param unit_ff={0.933*1564}
.param side_um={(sqrt(0.16*0.16+6*unit_ff)-0.16)/3}
.param side={floor(side_um/0.005+0.5)*5n}
va1 a1 0 {vdd/2}
xr1p a1 xp 0 rppd w=2u l=15.205u b=0 m=1
xr1n a1 xn 0 rppd w=2u l=15.205u b=0 m=1
xr2p xp s2n 0 rppd w=2u l=15.205u b=0 m=1
xr2n xn s2p 0 rppd w=2u l=15.205u b=0 m=1
xr3p outp xp 0 rppd w=2u l=15.205u b=0 m=1
xr3n outn xn 0 rppd w=2u l=15.205u b=0 m=1
xc2p s2n outp cap_cmim w={side} l={side} m=4
xc2n s2p outn cap_cmim w={side} l={side} m=4
xc1a xp xn cap_cmim w={side} l={side} m=9
xc1b xn xp cap_cmim w={side} l={side} m=9

* mixer input
rload outp outn 2k
cload outp outn 2p

* loop closed for DC only, AC driven at the gates
* The DC path is an inductor, because 1 Tohm resistors here left the operating point to
* ngspice's transient fallback at ss_cold, where it settled with the outputs near 0.3 V.
lfp g2p s2p 1e6
lfn g2n s2n 1e6
cinp g2p drvp 1
cinn g2n drvn 1
vdp drvp 0 dc 0 ac 0.5
vdn drvn 0 dc 0 ac -0.5

.control
op
let vout_cm = (v(outp) + v(outn))/2
let vout_dm = (v(outp) - v(outn))*1e3
echo "out_cm_v = $&vout_cm"
echo "out_dm_mv = $&vout_dm"
ac dec 20 100 1meg
let adb = db(v(outp,outn)/v(g2p,g2n))
let gain = 0
unlet gain
meas ac gain find adb at=1k
let gain_db = gain
echo "gain_db = $&gain_db"
.endc
.end
