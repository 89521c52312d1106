loop: DM and CM loop gain of both OTAs, two injections
.include ip/txfilter.sp
.include benches/dac_load.inc
.include benches/bias_feed.inc

vdd vdd 0 {vdd}

* DAC at mid-scale on both sides
vcm emfc 0 {vdd/2}
vdp emfp emfc dc 0
vdn emfn emfc dc 0

* bias, its spare outputs on vdd where they carry no current
xbias ibias ib1 ib2 vdd vdd vcm pd vdd 0 bias_tree

xdut inp inn outp outn ib1 ib2 vcm pd trim4 trim3 trim2 trim1 trim0 vdd 0 g1p g1n s1p s1n g2p g2n s2p s2n cmo1 cmg1 cmo2 cmg2 txfilter_core
.include benches/trim_code.inc
.include benches/pd_pin.inc
.include benches/op_setup_core.inc

* DM breaks at the OTA input gates
vi1p g1p s1p dc 0 ac 0
vi1n g1n s1n dc 0 ac 0 180
ii1p 0 g1p dc 0 ac 0
ii1n 0 g1n dc 0 ac 0 180
vi2p g2p s2p dc 0 ac 0
vi2n g2n s2n dc 0 ac 0 180
ii2p 0 g2p dc 0 ac 0
ii2n 0 g2n dc 0 ac 0 180

* CM breaks between the CMFB diode and the load gates
vc1 cmg1 cmo1 dc 0 ac 0
ic1 0 cmg1 dc 0 ac 0
vc2 cmg2 cmo2 dc 0 ac 0
ic2 0 cmg2 dc 0 ac 0

* AC grounds for the load gates, switched in by raising them to 1 F
* They open the CMFB for small signals while the input common-mode loop is measured, so that
* its plant is the OTA without CMFB. They carry no current at the operating point.
cg1 cmg1 0 1e-18
cg2 cmg2 0 1e-18

.control
* state at the operating point
op
set core = xdut
.include benches/op_state.inc

foreach kind dm icm cm
  foreach n 1 2
    strcmp notdm "$kind" "dm"
    strcmp noticm "$kind" "icm"

    * voltage injection, then current injection
    if $notdm eq 0
      alter @vi{$n}p[acmag] = 0.5
      alter @vi{$n}n[acmag] = 0.5
      ac dec 50 10k 3g
      let tv = -v(s{$n}p,s{$n}n)/v(g{$n}p,g{$n}n)
      set voltplot = "$curplot"
      alter @vi{$n}p[acmag] = 0
      alter @vi{$n}n[acmag] = 0
      alter @ii{$n}p[acmag] = 1
      alter @ii{$n}n[acmag] = 1
      ac dec 50 10k 3g
      let iy = (i(vi{$n}p) - i(vi{$n}n))/2
      alter @ii{$n}p[acmag] = 0
      alter @ii{$n}n[acmag] = 0
    else
    if $noticm eq 0
      * input common mode, both legs in phase, CMFB opened
      alter cg{$n} = 1
      alter @vi{$n}n[acphase] = 0
      alter @ii{$n}n[acphase] = 0
      alter @vi{$n}p[acmag] = 0.5
      alter @vi{$n}n[acmag] = 0.5
      ac dec 50 10k 3g
      let tv = -(v(s{$n}p) + v(s{$n}n))/(v(g{$n}p) + v(g{$n}n))
      set voltplot = "$curplot"
      alter @vi{$n}p[acmag] = 0
      alter @vi{$n}n[acmag] = 0
      alter @ii{$n}p[acmag] = 1
      alter @ii{$n}n[acmag] = 1
      ac dec 50 10k 3g
      let iy = (i(vi{$n}p) + i(vi{$n}n))/2
      alter @ii{$n}p[acmag] = 0
      alter @ii{$n}n[acmag] = 0
      alter @vi{$n}n[acphase] = 180
      alter @ii{$n}n[acphase] = 180
      alter cg{$n} = 1e-18
    else
      alter @vc{$n}[acmag] = 1
      ac dec 50 10k 3g
      let tv = -v(cmo{$n})/v(cmg{$n})
      set voltplot = "$curplot"
      alter @vc{$n}[acmag] = 0
      alter @ic{$n}[acmag] = 1
      ac dec 50 10k 3g
      let iy = i(vc{$n})
      alter @ic{$n}[acmag] = 0
    end
    end

    * combine the two injections
    let ti = iy/(1 - iy)
    let tv = {$voltplot}.tv
    let t = (tv*ti - 1)/(tv + ti + 2)

    * phase at 10 kHz
    * A positive loop, or a plant with a right-half-plane pole, starts near 180 deg and reads
    * above 180 deg of margin, so the start is printed and held near 0 deg by its own row.
    let tdb = db(t)
    let tph = cph(t)*180/pi
    let ph_lf = tph[0]
    echo "ph_lf_{$kind}{$n}_deg = $&ph_lf"

    * largest gain of the input common-mode loop, which is positive
    * Below 0 dB it cannot encircle -1, so the CMFB's plant has no right-half-plane pole.
    if $noticm eq 0
      let peak = vecmax(tdb)
      echo "peak_icm{$n}_db = $&peak"
    else

    * crossover and margin; a failed meas keeps its old value, so each result is cleared first
    let fc = 0
    let phc = 0
    unlet phc
    meas ac fc when tdb=0 fall=1
    if fc > 0
      meas ac phc find tph at=fc
      let pm = 180 + phc
      let fc_mhz = fc/1e6
      echo "pm_{$kind}{$n}_deg = $&pm"
      echo "fc_{$kind}{$n}_mhz = $&fc_mhz"
    else
      echo "loop {$kind}{$n} never crosses 0 dB"
    end

    * single voltage injection, for comparison only
    let tdb = db(tv)
    let tph = cph(tv)*180/pi
    let fcv = 0
    let phv = 0
    unlet phv
    meas ac fcv when tdb=0 fall=1
    if fcv > 0
      meas ac phv find tph at=fcv
      let pmv = 180 + phv
      echo "pm_{$kind}{$n}_single_deg = $&pmv"
    else
      echo "single injection of {$kind}{$n} never crosses 0 dB"
    end
    end
  end
end
.endc
.end
