swing: output amplitude at 1 dB compression of a 1 MHz tone
.include ip/txfilter.sp
.include benches/dac_load.inc
.include benches/bias_feed.inc

vdd vdd 0 {vdd}

* full-scale DAC tone on inner nodes
.subckt dac_tone_1m emfp emfn emfc
.include benches/dac_1m.inc
.ends dac_tone_1m
xtone tonep tonen 0 dac_tone_1m

* DAC EMF, the tone scaled from full scale upward
vcm emfc 0 {vdd/2}
escalep emfp emfc tonep 0 1
escalen emfn emfc tonen 0 1

xdut inp inn outp outn ibias pd trim4 trim3 trim2 trim1 trim0 vdd 0 txfilter
.include benches/trim_code.inc
.include benches/pd_pin.inc
.include benches/op_setup.inc

.control
* state at the operating point
op
set core = xdut.xcore
.include benches/op_state.inc

* small-signal gain at the tone
ac lin 1 1meg 1meg
let gain_ac = db(v(outp,outn)/v(emfp,emfn))
set acplot = $curplot
setplot const
let gain_ss_db = {$acplot}.gain_ac
echo "gain_ss_db = $&gain_ss_db"

* keep the transients small
save outp outn emfp emfn

* Step the scale by 0.25 of full scale until the gain has lost 1 dB, then halve the bracket
* twice. The DAC's full-scale limit does not apply to this measurement.
set nfreqs = 60
set fourgridsize = 8000
let full_scale_mvpp = 800
let top_scale = 3.5
let next_scale = 1
let runs = 0
let bisections = 0
let have_below = 0
let have_above = 0
let below_scale = 0
let below_loss = 0
let above_scale = 0
let above_loss = 0
while runs < 16
  let scale = next_scale
  alter escalep gain = $&scale
  alter escalen gain = $&scale

  * run the tone and read its gain by fourier
  tran 0.5n 4u 0 0.5n
  fourier 1meg v(outp,outn) v(emfp,emfn)
  set tranplot = $curplot
  setplot const
  let runs = runs + 1
  set run = "$&runs"
  let out1 = {$tranplot}.fourier{$run}1[1][1]
  let emf1 = {$tranplot}.fourier{$run}2[1][1]
  let loss = gain_ss_db - db(out1/emf1)
  let emf_mvpp = 2e3*emf1
  let out_mvpp = 2e3*out1
  echo "swing: run $run, EMF $&emf_mvpp mVpp, output $&out_mvpp mVpp, gain $&loss dB below small signal"

  * keep the bracket around 1 dB
  if loss < 1
    let have_below = 1
    let below_scale = scale
    let below_loss = loss
  else
    let have_above = 1
    let above_scale = scale
    let above_loss = loss
  end

  * choose the next scale, or stop
  if have_below = 0
    break
  end
  if have_above = 0
    let next_scale = scale + 0.25
    if next_scale > top_scale
      break
    end
  else
    if bisections >= 2
      break
    end
    let next_scale = (below_scale + above_scale)/2
    let bisections = bisections + 1
  end
end

* Interpolate the loss linearly inside the last bracket. A missing bracket prints no
* figure, so that the row fails.
if have_below = 0
  echo "swing: the gain has lost 1 dB already at full scale"
else
  if have_above = 0
    echo "swing: the gain has not lost 1 dB at $&top_scale times full scale"
  else
    let scale_1db = below_scale + (1 - below_loss)*(above_scale - below_scale)/(above_loss - below_loss)
    let swing_emf_mvpp = full_scale_mvpp*scale_1db
    let swing_mvpp = swing_emf_mvpp*10^((gain_ss_db - 1)/20)
    echo "swing_emf_mvpp = $&swing_emf_mvpp"
    echo "swing_mvpp = $&swing_mvpp"
  end
end
.endc
.end
