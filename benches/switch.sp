switch: trim switch resistance against its bit's capacitance, and the X nodes against the code
.include ip/txfilter.sp
.include benches/dac_load.inc
.include benches/bias_feed.inc

vdd vdd 0 {vdd}

* DAC at its common mode, mid-scale
vcm emfc 0 {vdd/2}
vdp emfp emfc dc 0
vdn emfn emfc dc 0

xdut inp inn outp outn ibias pd trim4 trim3 trim2 trim1 trim0 vdd 0 txfilter
.include benches/trim_code.inc
.include benches/pd_pin.inc
.include benches/op_setup.inc

* lone switch pairs for the length check, 10 mV across, source 70 mV above VDD/2
vls ls 0 {vdd/2 + 0.07}
vld ld ls 0.01
xln013 ld vdd ls 0 sg13_lv_nmos w=10u l=0.13u ng=1 m=1
xlp013 ld 0 ls vdd sg13_lv_pmos w=10u l=0.13u ng=1 m=1
xln02 ld vdd ls 0 sg13_lv_nmos w=10u l=0.2u ng=1 m=1
xlp02 ld 0 ls vdd sg13_lv_pmos w=10u l=0.2u ng=1 m=1
xln03 ld vdd ls 0 sg13_lv_nmos w=10u l=0.3u ng=1 m=1
xlp03 ld 0 ls vdd sg13_lv_pmos w=10u l=0.3u ng=1 m=1
xln05 ld vdd ls 0 sg13_lv_nmos w=10u l=0.5u ng=1 m=1
xlp05 ld 0 ls vdd sg13_lv_pmos w=10u l=0.5u ng=1 m=1
xln1 ld vdd ls 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
xlp1 ld 0 ls vdd sg13_lv_pmos w=10u l=1u ng=1 m=1

* copies of the MSB and LSB switches of each bank, swept over the output swing
* Their nodes are named apart from the filter's pd pin. The C1 copies are one group's
* switch at one end.
vsmid smid 0 {vdd/2}
vsweep ssrc smid 0
vcf4 scf4 ssrc 0.01
xcf4n scf4 vdd ssrc 0 sg13_lv_nmos w=224u l=0.5u ng=32 m=1
xcf4p scf4 0 ssrc vdd sg13_lv_pmos w=224u l=0.2u ng=32 m=1
vcf0 scf0 ssrc 0.01
xcf0n scf0 vdd ssrc 0 sg13_lv_nmos w=14u l=0.5u ng=2 m=1
xcf0p scf0 0 ssrc vdd sg13_lv_pmos w=14u l=0.2u ng=2 m=1
vc24 sc24 ssrc 0.01
xc24n sc24 vdd ssrc 0 sg13_lv_nmos w=80u l=0.5u ng=16 m=1
xc24p sc24 0 ssrc vdd sg13_lv_pmos w=80u l=0.2u ng=16 m=1
vc20 sc20 ssrc 0.01
xc20n sc20 vdd ssrc 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=1
xc20p sc20 0 ssrc vdd sg13_lv_pmos w=5u l=0.2u ng=1 m=1
vc14 sc14 ssrc 0.01
xc14n sc14 vdd ssrc 0 sg13_lv_nmos w=320u l=0.5u ng=64 m=1
xc14p sc14 0 ssrc vdd sg13_lv_pmos w=320u l=0.2u ng=64 m=1
vc10 sc10 ssrc 0.01
xc10n sc10 vdd ssrc 0 sg13_lv_nmos w=22.5u l=0.5u ng=5 m=1
xc10p sc10 0 ssrc vdd sg13_lv_pmos w=22.5u l=0.2u ng=5 m=1

.control
* X nodes and state at codes 0 and 31
* The common mode of the X nodes moves with the code only through what the off switches
* and parked plates leak. ota1's tail is read by device name, and ota2's from its replica.
set core = xdut.xcore
alterparam code = 0
reset
op
let cm_x = ((v({$core}.xp) + v({$core}.xn))/2 - v(vdd)/2)*1e6
let dm1 = (v({$core}.a1p) - v({$core}.a1n))*1e3
let dm2 = (v(outp) - v(outn))*1e3
let cm1 = ((v({$core}.a1p) + v({$core}.a1n))/2 - v(vdd)/2)*1e3
let cm2 = ((v(outp) + v(outn))/2 - v(vdd)/2)*1e3
let tail1 = @n.{$core}.xota1.xm0.nsg13_lv_nmos[ids]*1e6
let tail2 = @n.xreplica.xr0.nsg13_lv_nmos[ids]*1e6
set cm_x_0 = "$&cm_x"
set dm1_0 = "$&dm1"
set dm2_0 = "$&dm2"
set cm1_0 = "$&cm1"
set cm2_0 = "$&cm2"
set tail1_0 = "$&tail1"
set tail2_0 = "$&tail2"
echo "code 0: X common mode $&cm_x uV from VDD/2, ota1 $&dm1 mV and ota2 $&dm2 mV differential, tails $&tail1 and $&tail2 uA"

alterparam code = 31
reset
op
let cm_x = ((v({$core}.xp) + v({$core}.xn))/2 - v(vdd)/2)*1e6
let dm1 = (v({$core}.a1p) - v({$core}.a1n))*1e3
let dm2 = (v(outp) - v(outn))*1e3
let cm1 = ((v({$core}.a1p) + v({$core}.a1n))/2 - v(vdd)/2)*1e3
let cm2 = ((v(outp) + v(outn))/2 - v(vdd)/2)*1e3
let tail1 = @n.{$core}.xota1.xm0.nsg13_lv_nmos[ids]*1e6
let tail2 = @n.xreplica.xr0.nsg13_lv_nmos[ids]*1e6
set cm_x_31 = "$&cm_x"
set dm1_31 = "$&dm1"
set dm2_31 = "$&dm2"
set cm1_31 = "$&cm1"
set cm2_31 = "$&cm2"
set tail1_31 = "$&tail1"
set tail2_31 = "$&tail2"
echo "code 31: X common mode $&cm_x uV from VDD/2, ota1 $&dm1 mV and ota2 $&dm2 mV differential, tails $&tail1 and $&tail2 uA"

let x_cm_shift_mv = ($cm_x_31 - $cm_x_0)/1e3
echo "x_cm_shift_mv = $&x_cm_shift_mv"

* state, the worse of the two codes
let op_dm1_mv = $dm1_0
if abs($dm1_31) > abs($dm1_0)
  let op_dm1_mv = $dm1_31
end
let op_dm2_mv = $dm2_0
if abs($dm2_31) > abs($dm2_0)
  let op_dm2_mv = $dm2_31
end
let op_cm1_mv = $cm1_0
if abs($cm1_31) > abs($cm1_0)
  let op_cm1_mv = $cm1_31
end
let op_cm2_mv = $cm2_0
if abs($cm2_31) > abs($cm2_0)
  let op_cm2_mv = $cm2_31
end
let op_tail1_ua = $tail1_0
if abs($tail1_31 - 200) > abs($tail1_0 - 200)
  let op_tail1_ua = $tail1_31
end
let op_tail2_ua = $tail2_0
if abs($tail2_31 - 200) > abs($tail2_0 - 200)
  let op_tail2_ua = $tail2_31
end
echo "op_dm1_mv = $&op_dm1_mv"
echo "op_dm2_mv = $&op_dm2_mv"
echo "op_cm1_mv = $&op_cm1_mv"
echo "op_cm2_mv = $&op_cm2_mv"
echo "op_tail1_ua = $&op_tail1_ua"
echo "op_tail2_ua = $&op_tail2_ua"

* switches in place at code 31, and the copies over the swing
.include benches/switch_ron.inc
.endc
.end
