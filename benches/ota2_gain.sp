ota2_gain: open-loop gain of ota2 with the biquad around it
.include ip/ota2.sp
.include ip/cap_array.sp

vdd vdd 0 {vdd}

* bias as the filter feeds it
iib vdd ib dc 10u
vvcm vcm 0 {vdd/2}

xdut g2p g2n outp outn ib vcm cmo cmg pd vdd 0 ota2
vcmfb cmg cmo dc 0

* biquad network around ota2, as in the filter
* R1 is driven by ota1, whose output is an AC ground at VDD/2. Cf is shorted there.
va1 a1 0 {vdd/2}
xr1p a1 xp 0 rppd w=2u l=15.205u b=0 m=1
xr1n a1 xn 0 rppd w=2u l=15.205u b=0 m=1
xr2p xp s2n 0 rppd w=2u l=15.205u b=0 m=1
xr2n xn s2p 0 rppd w=2u l=15.205u b=0 m=1
xr3p outp xp 0 rppd w=2u l=15.205u b=0 m=1
xr3n outn xn 0 rppd w=2u l=15.205u b=0 m=1
xcap a1 a1 a1 a1 s2n outp s2p outn xp xn trim4 trim3 trim2 trim1 trim0 pd vdd 0 cap_array
.include benches/trim_code.inc
.include benches/pd_pin.inc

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
