# inis-rauch datasheet

inis-rauch is a transmit baseband reconstruction filter for a 2.4 GHz short-range radio on IHP SG13G2. You place it between a 50 MS/s transmit DAC and a passive upconversion mixer. It passes the baseband at 0 dB and removes the DAC's images around 50 MHz and its multiples, so that they do not reach the mixer.

The filter is a fully differential third-order Butterworth low-pass with its corner at 4.24 MHz at tt. A lossy integrator around ota1 sets the real pole, and a multiple-feedback (Rauch) biquad around ota2 with a Q of 1 sets the complex pair. Both OTAs are two-stage Miller-compensated amplifiers with a CMFB of their own that holds the common mode of their virtual grounds at VDD/2, and the nulling resistor of each Miller capacitor is a triode PMOS that tracks 1/gm of the output device. The capacitors are predistorted to offset the corner lost to the OTAs' finite bandwidth, and a 5-bit code trims them together, with code 13 as the untrimmed state at which the specification's rows are judged.

Every figure in this datasheet names the run that made it. Unless a figure says otherwise, it comes from the transistor netlists with ota2 extracted from its layout (capacitance only) and every other block simulated from its schematic with estimated wire loads.

## Ports

You instantiate `txfilter` from `ip/txfilter.sp` together with the leaf blocks in `ip/` (bias_tree, ota1, ota2, res_array, cap_array).

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | differential input from the DAC, common mode VDD/2 |
| outp, outn | output | differential output to the mixer, common mode that of the DAC (VDD/2 with the DAC centred) |
| ibias | input | 10 uA bias current, sunk into an NMOS diode |
| pd | input | power-down, static CMOS level, high for power-down; hold it low to run |
| trim4 to trim0 | input | capacitor trim code, static CMOS levels, MSB first; 13 is the untrimmed state |
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | substrate and ground |

`txfilter_core` is the filter without its bias tree. It takes the two OTA bias currents and vcm (ib1, ib2, vcm) as ports in place of ibias, and brings its differential-mode loop breaks (g1p/g1n against s1p/s1n, g2p/g2n against s2p/s2n) and its common-mode breaks (cmo1/cmg1, cmo2/cmg2) out as separate ports. `txfilter` holds one `bias_tree` (xbias) and one `txfilter_core` (xcore) with each break pair on one net. The stability testbench uses the core with a bias tree of its own, and the I/Q pair uses two cores on one tree (see [I/Q pair](#iq-pair)).

The filter has no logic and no registers. It settles from a supply ramp on its own (see the `startup` row) while pd is low, and from the falling edge of pd (see [Power-down](#power-down)).

## Supply, temperature and corners

The filter runs from one supply of 1.08 to 1.32 V over -40 to 85 C, on sg13_lv MOS devices, rppd and rhigh resistors and cap_cmim capacitors. Every row is checked at the five sign-off corners below. The res and cap columns give the kit's corners of the rppd sheet resistance and the MIM density.

| Corner | MOS | VDD (V) | Temperature (C) | res, cap |
|---|---|---|---|---|
| tt | typical | 1.20 | 27 | typical |
| ss_cold | slow | 1.08 | -40 | wcs |
| ss_hot | slow | 1.08 | 85 | wcs |
| ff_cold | fast | 1.32 | -40 | bcs |
| ff_hot | fast | 1.32 | 85 | bcs |

Pairings that these corners leave out (slow devices with bcs passives, fast devices with wcs passives, sf and fs devices, fast devices at 1.08 V and slow devices at 1.32 V) are run by `make pairings` and recorded in the run records (`doc/runs.rst`). ota2's input cascode misses its 50 mV headroom at fs_hot there, and that item stays open on the pending list. At the supply and temperature crossings (commit 8373892) every row held. The closest figures were the OTA gains in place, 50.5 dB (ota1) and 50.7 dB (ota2), with fast devices at 1.08 V and 85 C.

## Source and load

Every testbench drives the filter from the same DAC model and loads it with the same mixer model. You get the figures below only with a source and a load like these.

| Item | Model |
|---|---|
| DAC | zero-order hold at 50 MS/s with 1 ns edges, 800 mVpp differential full scale, common mode VDD/2 |
| DAC output | the EMF node, then 200 ohm and 1 pF to ground on each side |
| Mixer load | 2 kohm in parallel with 2 pF across outp and outn |
| Bias | 10 uA into ibias, with 10 Mohm and 1 pF of source impedance |

Gains and image levels are referred to the DAC's EMF node, ahead of the 200 ohm, so the 200 ohm is part of the filter's input resistor (1.8 kohm on chip). A DAC with another output resistance changes the passband gain and the real pole. The DAC resistors and the load are noiseless in the noise testbench, so the noise figures hold the filter's own noise alone.

## Performance

Every row of the specification and every row that the project adds is listed with its limit, its worst figure over the five corners, the corner of that figure and its origin in [Sign-off rows](datasheet_rows.md). That page is generated by `doc/tables.py` from a sign-off run (`make datasheet`), and its first line names the run. It comes from the clean-clone sign-off run on commit 7da13ab, which ended SIGNOFF PASS. Sections below that cite an earlier run say so.

The table below gives the rows of the specification, with the figure at tt beside the worst one. It is generated together with that page.

<!-- begin of the table generated by doc/tables.py -->

Generated by `doc/tables.py` from clean-clone run of commit f8d20f8.

| Row | Limit | tt | Worst | At | Status |
|---|---|---|---|---|---|
| -3 dB frequency, untrimmed | 3 to 6 MHz | 4.237 MHz | 3.436 MHz | ss_hot | met |
| Attenuation at 50 MHz below the passband gain | at least 48 dB | 61.56 dB | 56.37 dB | ff_hot | met |
| Input-referred differential noise at 1 MHz, from .noise | at most 40 nV/rtHz | 29.45 nV/rtHz | 35 nV/rtHz | ss_hot | met |
| Input-referred differential noise at 1 MHz, low-noise goal | at most 25 nV/rtHz | 29.45 nV/rtHz | 35 nV/rtHz | ss_hot | goal, missed |
| Differential output offset sigma, untrimmed (sigma of 30 samples at each corner) | at most 8 mV | 1.34 mV | 1.364 mV | ss_hot | met |
| Differential-mode loop phase margin, first OTA in the filter | at least 55 deg | 85.07 deg | 80.28 deg | ff_hot | met |
| Differential-mode loop phase margin, second OTA in the filter | at least 55 deg | 94.89 deg | 89.26 deg | ff_cold | met |
| Common-mode loop phase margin, first OTA | at least 50 deg | 83.8 deg | 77.93 deg | ff_cold | met |
| Common-mode loop phase margin, second OTA | at least 50 deg | 83.76 deg | 79.19 deg | ff_cold | met |
| Supply ramp until both OTAs hold their outputs near half the supply | at most 5 us | 1.901 us | 2.497 us | ss_cold | met |
| Supply power, idle, from a transient | at most 4 mW, tt only | 2.969 mW | 2.969 mW | tt | met |
| Gain of a 1 MHz tone from the 50 MS/s DAC model, transient | -0.5 to 0.5 dB, tt only | -0.04034 dB | -0.04034 dB | tt | met |
| 49 MHz DAC image attenuated below the 1 MHz tone gain, transient | at least 48 dB | 62.47 dB | 56.65 dB | ff_cold | met |
| HD3 at 800 mVpp differential output, 500 kHz | at most -55 dBc | -59.54 dBc | -57.13 dBc | ff_hot | goal, met |
| Model against transistors on the -3 dB frequency | at most 5 % |  | not measured |  | not measured |

<!-- end of the table generated by doc/tables.py -->

### Response

![Response over the five corners](response.png)

The plot shows the gain from the DAC EMF at the five corners, from `make plots`, which runs `signoff sim signoff/txfilter.toml ac` at each corner on commit 41b31df, whose circuits are those of commit c224c2d. Up to 1 MHz the gain lies between -0.18 and +0.05 dB at every corner. Above about 50 MHz the slope flattens at the fast corners, because the output impedance of ota2 rises with frequency and feeds the input through to the load. That is why the attenuation at 50 MHz is lowest at ff_hot.

### Stability

Both OTAs are stable in differential and in common mode at every corner. The loop testbench breaks each loop at the OTA input gates (differential mode) and between the CMFB diode and the load gates (common mode), and combines a voltage and a current injection at each break. The clean-clone run of commit f8d20f8 gives these ranges over the five corners at code 13.

| Loop | Phase margin (deg) | Crossover (MHz) |
|---|---|---|
| ota1, differential | 80.3 to 94.8 | 32.3 to 60.0 |
| ota2, differential | 89.3 to 99.1 | 31.6 to 56.6 |
| ota1, common mode | 77.9 to 87.9 | 10.6 to 20.1 |
| ota2, common mode | 79.2 to 86.8 | 11.6 to 20.2 |

Every return ratio starts as a negative loop, with its phase at 10 kHz within 17.9 deg of 0 at every corner in the same run. The input common mode of each OTA is a further loop, because it moves the tail and the outputs return it through the resistors. That loop is positive, and with the CMFB opened for small signals its largest gain is -8.7 to -4.1 dB for ota1 and -7.4 to -3.1 dB for ota2 (ss_cold closest to unity), so the common-mode loops are closed around plants without a right-half-plane pole. Since each CMFB senses its OTA's virtual grounds, the common-mode loop runs through the filter's resistors, which halve its gain and lower its crossover.

### Capacitor trim

You set the -3 dB frequency with the five trim pins, a static CMOS code from trim4 (MSB) to trim0. Every filter capacitor (Cf, C2 and C1) follows the same code, so the corner moves without changing Q. Code k connects (41 + k)/54 of the nominal capacitance, 0.759 at code 0 to 1.333 at code 31 in steps of 1.85 %, and code 13 is the untrimmed state that the specification's rows are judged at. The -3 dB frequency falls with every code step. The code is not stored in the filter, so you must hold the pins at the rails.

The trim bench (`signoff sim signoff/txfilter.toml trim`) steps all 32 codes at a corner. CI runs it at tt, ss_cold and ff_hot, and `make trim-corners` at all five. The clean-clone sign-off run of commit f8d20f8 gives, with ota2 extracted, and `make trim-corners` on the same circuits adds ff_cold (its runs at tt, ss_cold and ss_hot did not finish within the sign-off's 30 minutes a run on a busy machine, and ss_hot was not run again):

| Corner | Untrimmed (MHz) | Best code | At best code (MHz) | Error (%) | Step (%) | Worst 50 MHz attenuation within 3 codes of the best (dB) |
|---|---|---|---|---|---|---|
| tt | 4.237 | 13 | 4.237 | 0.07 | 1.34 to 2.28 | 60.6 |
| ss_cold | 3.600 | 5 | 4.205 | 0.82 | 1.34 to 2.32 | 62.7 |
| ff_hot | 5.077 | 24 | 4.253 | 0.31 | 1.33 to 2.26 | 58.7 |
| ff_cold (record) | 5.330 | 27 | 4.254 | 0.32 | 1.36 to 2.33 | 60.4 |

The switches and the parked plates add capacitance to the X nodes that grows with the code, which raised the biquad's Q. C1's unit is therefore 0.87 of the others (`shunt_ratio` in cap_array), taken from the model with the plate capacitances that the model bench measures, and the predistortion of every capacitor (0.931) puts code 13 on 4.237 MHz at tt. The passband peaking above the gain at 10 kHz is at most 0.106 dB at code 13, 0.039 dB at code 0 and 0.169 dB at code 31, each at ff_hot, in the same run (rows `peak_untrimmed` and `peak_trim_ends`, at most 0.2 dB, from the `ac` bench at every corner). The slow corners droop by a few thousandths of a dB instead.

Each bit is switched by an NMOS and a PMOS in parallel. At ss_cold (1.08 V, -40 C) a switch whose source sits 70 mV above VDD/2 has too little gate drive for a minimum-length NMOS, whose threshold with body effect is 0.54 V. At L 0.5 um the kit's reverse short-channel effect brings it to 0.40 V, so the NMOS is 0.5 um long. The PMOS (threshold about 0.55 V) carries the upper part of the swing. The widths hold on-resistance times the bit's capacitance under 0.5 ns at every corner over 200 mV either side of VDD/2 (row `trim_switch_ron_c`, bench `switch`). The Cf and C2 switches sit at the bottom plates on the OTA outputs, and every C1 unit is switched at both ends, so an off unit hangs on neither X node and Q stays at 1. An off unit is shorted across itself by small NMOS devices and held on a virtual ground: a Cf or C2 unit on its own top plate, and each C1 bit in two groups, one on each of ota2's virtual grounds. Its plates therefore sit at the common mode at low impedance, not on the shared vcm, the off switches have no voltage across them to leak through, and the X nodes' common mode moves by less than 5 mV between codes 0 and 31 (row `trim_switch_x_cm`). Each bit has its own break-before-make drive: the parking devices turn on only once both switches of the bit are off, and the switches only once the parking devices are off. The switch gates swing in 30 to 100 ns, slowly on purpose, so that the switches' channel charge does not kick the X nodes. The -3 dB frequency of every code at tt is tabled in the [row tables](datasheet_rows.md).

You can change the code while the filter runs. A step puts a differential glitch on the output, because the units that turn on start uncharged, and the filter then settles to the tone at its new phase. The code-step bench (`signoff sim signoff/txfilter.toml trim_step`) steps the code from 13 to 0, 0 to 31 and 31 to 13 during a full-scale 1 MHz tone, at 1.01, 2.01 and 3.01 us, about 10 ns after a zero crossing of the tone, and the clean-clone sign-off run of commit f8d20f8 reads:

| Corner | X nodes' common mode (mV) | Virtual grounds' common mode, ota1 / ota2 (mV) | Peak supply current (mA) | Largest glitch (mV) | Slowest recovery to 5 mV (us) | Tails after the steps (uA) |
|---|---|---|---|---|---|---|
| tt | 24.6 | 7.8 / 11.6 | 2.98 | 120 | 0.43 | 193.4 / 203.4 |
| ss_cold | 21.9 | 4.4 / 8.7 | 2.61 | 137 | 0.34 | 185.2 / 198.9 |
| ss_hot | 15.1 | 5.6 / 8.1 | 2.69 | 142 | 0.37 | 188.0 / 199.8 |
| ff_cold | 39.1 | 10.2 / 15.9 | 3.47 | 97 | 0.21 | 201.0 / 209.1 |
| ff_hot | 22.8 | 11.3 / 17.8 | 3.55 | 100 | 0.33 | 214.2 / 213.5 |

The common modes are excursions from their idle values under the tone, against 100 mV, and the recovery holds 0.5 us (rows `trim_step_*`). After the last step the tone's amplitude is within 0.015 dB of its amplitude before the steps and both differential outputs' DC parts within 1.2 mV. The code may change at any time while the filter runs, but the glitch depends on where in the signal's period the step falls, and a step elsewhere in the tone's period gives a larger glitch than the table's. If your system cannot take such a glitch, which settles within 0.5 us, change the code while the DAC is idle or in power-down.

The loop margins hold at codes 0 and 31 as well. CI runs them at the fast corners, where they are smallest: at least 75.0 deg in differential mode (ota1, code 31, ff_hot) and 74.6 deg in common mode (ota1, code 31, ff_cold), in the same run (rows `pm_*_trim`). `make loop-codes` runs them at all five corners.

### Noise

![Noise spectrum at tt and ss_hot](noise.png)

The plot shows the differential noise density referred to the DAC EMF (solid) and at the output (dashed), from `make plots`, which runs `signoff sim signoff/txfilter.toml noise` at tt and ss_hot on commit 41b31df. Input-referred, the density is lowest near 800 kHz (28.9 nV/rtHz at tt and 34.1 nV/rtHz at ss_hot) and stays within 4 nV/rtHz of that from 200 kHz to 2 MHz. Above the corner it rises because the filter's gain falls faster than the output density does.

At ss_hot, the noisiest corner, `make noise-devices` (on commit 776d2f1) splits the 34.9 nV/rtHz at the output at 1 MHz into the contributions below, summed in power. At 1 MHz the filter's gain is close to 0 dB, so the output and input-referred figures differ by less than 1 %.

| Source | Output noise at 1 MHz, ss_hot (nV/rtHz) |
|---|---|
| Filter resistors, all ten | 28.3 |
| ota2 with its CMFB | 16.1 |
| ota1 with its CMFB | 12.6 |
| bias_tree | under 0.01 |

The largest single sources are R2 (14.9 nV/rtHz from each side), then R3, R1 and Rf (6.6 to 6.9 each), Rin (6.3 each), ota1's input pair m1 and m2 (5.6 each) and its loads m3 and m4 (5.3 each). ota2 runs extracted, and the extraction splits its devices into fingers, so its noise is given for the block alone. The resistors set most of the floor, so the 25 nV/rtHz goal needs lower resistor values and larger capacitors.

### Input common-mode range

Each OTA's CMFB holds the common mode of its own virtual grounds at vcm, so neither input stage sees the DAC's common mode. A DAC common mode off VDD/2 moves ota1's outputs by the same amount the other way and the filter's outputs by the same amount with it, so the mixer sees the DAC's common mode. You should still hold the DAC's common mode near VDD/2.

In the clean-clone run on commit 7da13ab, with the full-scale 500 kHz tone (the hd3 testbench), every headroom margin (tails, CMFB tails, pairs and cascodes of both OTAs) stays at 58.7 mV or more at the five corners with the DAC common mode at VDD/2 (ota2's cascode at ss_hot), and at 56.5 mV or more with it 50 mV either side at the slow corners (ota2's tail at ss_cold, +50 mV), against 50 mV. The filter starts within 2.49 us from a supply ramp with the DAC common mode 100 mV either side of VDD/2 at every corner, with both tails in their window.

| Corner | Tail, ota1, ota2 (mV) | CMFB tail, ota1, ota2 (mV) | Pair, ota1, ota2 (mV) | Cascode, ota1, ota2 (mV) |
|---|---|---|---|---|
| tt | 185.8, 156.4 | 191.1, 196.5 | 81.8, 81.5 | 184.8, 165.6 |
| ss_cold | 70.2, 58.9 | 74.1, 89.1 | 96.1, 65.0 | 140.3, 144.6 |
| ss_hot | 108.4, 72.4 | 108.4, 113.1 | 72.5, 71.4 | 82.6, 58.7 |
| ff_cold | 261.4, 239.2 | 270.6, 276.8 | 92.2, 92.7 | 295.5, 279.2 |
| ff_hot | 296.4, 248.7 | 302.7, 299.3 | 78.6, 98.6 | 232.5, 202.5 |

The table gives the smallest margins over the tone with the DAC common mode at VDD/2, from the same run.

`make dac-cm` (on commit 136fb9d, whose circuits are those of commit 7da13ab, with ota2 extracted) moves the DAC's common mode from 100 mV below to 100 mV above VDD/2, in 10 mV steps at idle, 20 mV steps for the power-up and 50 mV steps with the full-scale tone, and finds the range over which every headroom row keeps its 50 mV and the filter starts within 5 us with both differential outputs within 30 mV.

| Corner | Range around VDD/2 (mV) | Smallest margin over the tone at either end (mV) |
|---|---|---|
| tt | -100 to +100, whole sweep | 80.8 (ota2's pair, -100 mV) |
| ss_cold | -100 to +100, whole sweep | 53.9 (ota2's tail, +100 mV) |
| ss_hot | -100 to +100, whole sweep | 57.8 (ota2's cascode, -100 mV) |
| ff_cold | -100 to +100, whole sweep | 88.1 (ota1's pair, +100 mV) |
| ff_hot | -100 to +100, whole sweep | 77.2 (ota1's pair, +100 mV) |

Every headroom row, idle and over the tone, and the start-up hold over the whole sweep at every corner. The sweep ends at 100 mV either side, so the range beyond it is not stated.

### Output swing

The largest output swing is the differential output amplitude at which the gain of a 1 MHz tone has fallen 1 dB below its small-signal value. `make swing` (bench `swing` of `sweeps/swing.toml`, with ota2 extracted, on commit cc40313, whose circuits are those of commit c224c2d) steps the DAC tone from its 800 mVpp full scale upward, past the DAC's own limit, and reads the gain by fourier with the settings of the tone testbench.

| Corner | VDD (V) | Output at 1 dB loss (mVpp) | DAC EMF at 1 dB loss (mVpp) | Gain loss at full scale (dB) |
|---|---|---|---|---|
| tt | 1.20 | 1415 | 1594 | 0.007 |
| ss_cold | 1.08 | 1324 | 1477 | 0.004 |
| ss_hot | 1.08 | 1463 | 1632 | 0.007 |
| ff_hot | 1.32 | 1447 | 1653 | 0.014 |

The loss rises steeply near the 1 dB point, so each figure holds to within 50 mVpp of EMF. ff_cold was not run. At the DAC's full scale you keep at least 4.4 dB of amplitude (at ss_cold) below the 1 dB point, and the HD3 row above holds the distortion at full scale.

### Power

The supply power is 2.96 mW at tt, idle, from the start-up testbench's transient (the `power` row of the clean-clone run on commit 7da13ab). Its split by block is in the last table of [Sign-off rows](datasheet_rows.md), where the two OTAs come from the model testbench, which runs each OTA alone with its own supply.

## Power-down

When pd is high, the filter draws only leakage. The bias tree stops its mirrors and cuts the vcm divider at its top, every bias and gate node of both OTAs is tied to the rail that turns its devices off, and small NMOS clamps hold ota1's outputs and the filter outputs at vss, so that the mixer sees a defined input. Each block makes the complement of pd from its own inverter. A reference cut without the ties would leave the mirror gates floating, and the start-up path would then drive the output stages on against the clamps (several mA), so every node in the table below is tied.

| Block | Node | Held at | Devices held off |
|---|---|---|---|
| bias_tree | ibias | vss | mn0 to mn3 |
| bias_tree | pb | vdd | mp0 to mp4 |
| bias_tree | vcm | vss, divider cut | r1, r2, and mq and the CMFB reference input of both OTAs |
| ota1, ota2 | ib | vss | mb, m0, m7, m8, mr3, mc0, and mk1 in ota1 |
| ota1, ota2 | x1, x2 | vdd | m5, m6, m13, m14 |
| ota1 | vs2, the second stage's supply | cut from vdd by the header hd | m5, m6, m13, m14, mr1 |
| ota1, ota2 | su | vss | m20, m21 |
| ota1 | kp | vdd | mk2, mk3, m19 |
| ota2 | zr | vdd | mr1, mk5, m19 |
| ota1 (cg), ota2 (vcas) | cascode gate | vss | m11, m12, mk4 |
| ota1, ota2 | cmo, cmg | vdd | mc3, m3, m4 |
| ota1, ota2 | zg | vdd | mz1, mz2, mr2 |
| ota1, ota2 | sl | vss | m15, m16 |
| ota1, ota2 | cl | vdd | m17, m9, m10 |
| ota1 (cmb), ota2 (bal) | CMFB balance diode | vdd | mc4 |
| ota1 | outputs (a1p, a1n) | vss, through about 0.15 kohm | |
| ota2 | outp, outn | vss, through about 0.15 kohm | |
| cap_array | trim bits | every switch and parking device off, whatever the pins | every trim switch |

In power-down you must stop the 10 uA reference where it is made and turn the DAC off with its outputs at vss. The power-down current below counts every source: vdd, the ibias pin and both DAC outputs. A reference left on flows into the tie of ibias and adds its 10 uA. A DAC left at its common mode drives the filter resistors into the clamps on ota1's outputs, which then sit about 20 mV above vss while the filter outputs stay within 1 mV of it, and the DAC then supplies 236 to 357 uA in all.

To wake the filter up, take pd low and start the reference and the DAC with it. The filter has settled when the start-up criterion holds: both OTAs' output common modes within 10 mV of their final values and within 0.1 VDD of VDD/2, the differential output within 5 mV, and both tail currents within 180 to 220 uA. The same holds after a power-up with pd held high through the supply ramp. The trim code can stay on the pins through power-down, and the switches return with the wake-up.

The figures below come from the clean-clone sign-off run on commit 7da13ab, with ota2 extracted, and the pulse row from the clean-clone run on commit d313d11, whose circuits are the same and which ran the pulse at every corner. The power-down current is read over the last microsecond of 3 us in power-down, entered from a running filter. The wake-up is from pd falling after that, and the start from pd falling 0.5 us after a 1 us supply ramp with pd high.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Power-down current, uA | 1 at tt, 10 elsewhere | 0.23 | 0.02 | 0.74 | 0.11 | 8.59 |
| Wake-up time, us | 5 | 1.23 | 1.88 | 1.43 | 1.00 | 0.74 |
| Start after a power-up with pd high, us | 5 | 1.24 | 1.87 | 1.43 | 1.00 | 0.74 |
| Higher filter output with the DAC at its common mode, mV | 50 | 0.53 | 0.54 | 0.74 | 0.48 | 0.79 |
| ota1's higher output with the DAC at its common mode, mV | | 17.8 | 17.1 | 19.8 | 17.6 | 21.3 |
| DAC current with the DAC at its common mode, uA | | 291 | 241 | 236 | 357 | 349 |
| Change of the 1 MHz tone gain across a 2 us pd pulse, dB | 0.1 | under 0.00002 at every corner | | | | |

Most of the 8.59 uA at ff_hot is the off current of the output devices m5 and m6 of both OTAs, which carry the full supply with their gates tied to vdd and their drains clamped at vss, and of the tails and CMFB tails under the tied nodes. ota1's second stage is twice as wide as before, for room at x1, so a header (hd, 600 um at L 0.13 um) between vdd and that stage opens in power-down. Without it the current read 11.1 uA at ff_hot (run records). The pd pulse of the `pd_pulse` testbench comes during a full-scale 1 MHz tone with the DAC and the reference left running, and both OTAs' differential outputs are within 0.002 mV of zero at idle afterwards, with both tails in their window. With pd low the power-down ties, before the header and the input-stage change, moved no row by more than a few hundredths of its unit at tt and ss_hot (`signoff sim signoff/txfilter.toml ac noise loop startup --corner tt,ss_hot --schematic` on commit 7c0f853, before and after).

## I/Q pair

`txfilter_iq` holds the radio's I and Q channels, each a `txfilter_core`, on one bias tree. The tree's four mirror outputs feed the four OTAs from one reference current and its one vcm sets the common mode of all four, so the channels' bias currents and common modes track. Both channels share pd and the trim code. The ports are listed in the README. Each channel is driven and loaded as the single filter (the DAC model, and 2 kohm in parallel with 2 pF).

The mismatch between the channels sets the sideband suppression of the upconverter, SBS = 10 log10((1 + 2g cos p + g^2)/(1 - 2g cos p + g^2)), where g is the I over Q gain ratio and p their phase difference. The filter resistors set most of the gain mismatch, so their units are 3 um wide. The table gives the 30 mismatch samples of each corner, with ota2 extracted, from `signoff sim signoff/txfilter.toml iq --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 30` on commit d1d0517. Sigma is the sample standard deviation, and the crosstalk is the undriven channel's output below the driven one's at 1 MHz, the worse of the two directions.

| Corner | Gain sigma, 1 / 2 MHz (dB) | Phase sigma, 1 / 2 MHz (deg) | Lowest SBS, 1 / 2 MHz (dB) | Lowest crosstalk (dB) |
|---|---|---|---|---|
| tt | 0.030 / 0.028 | 0.061 / 0.128 | 48.0 / 47.5 | 126.2 |
| ss_cold | 0.030 / 0.027 | 0.067 / 0.145 | 47.9 / 47.4 | 128.8 |
| ss_hot | 0.030 / 0.027 | 0.072 / 0.156 | 47.9 / 47.5 | 128.4 |
| ff_cold | 0.030 / 0.029 | 0.050 / 0.103 | 48.1 / 47.7 | 125.2 |
| ff_hot | 0.030 / 0.029 | 0.052 / 0.107 | 48.1 / 47.8 | 125.5 |

The budgets are 0.05 dB and 0.3 deg of sigma, 40 dB of suppression and 60 dB of crosstalk. With the former 2 um units the gain sigma was 0.047 dB at 1 MHz and the lowest suppression 43.2 dB at tt (the same bench on commit 6185c42). The shared nets couple the channels only through mismatch, because a differential signal in one channel leaves the common nodes still, so the crosstalk lies far below its budget.

The `iq` testbench reads all four tail currents, differential outputs and output common modes at the operating point first. If one of them lies outside the windows of the single filter's state rows (180 to 220 uA, 30 mV), it prints no mismatch figure and 0 dB of suppression and crosstalk, so that a dead or latched pair, whose channels can match as well as live ones, fails every row. On the circuits of that run one sample at ss_cold had the Q channel's ota1 tail at 179.45 uA. ota1's reference is now twice as wide and fed 20 uA, which took the tail's mismatch sigma at ss_cold from 2.7 to 1.6 uA, and in the clean-clone sign-off run of commit f8d20f8 the pair's tails lie between 181.7 uA (ss_cold) and 218.0 uA (ff_hot). CI runs the pair at those two corners, where its tails bind: gain sigma 0.031 dB, phase sigma 0.123 deg and the lowest suppression 47.7 dB at ss_cold, and 0.031 dB, 0.084 deg and 48.5 dB at ff_hot. `make iq-corners` runs all five.

Both channels draw 5.92 mW at tt, and 0.68 uA in power-down from vdd, the ibias pin and both DACs (`iq_power` in the clean-clone run of commit f8d20f8), against budgets of 6.5 mW and 2 uA. The `iq_power` testbench reads the supply over a microsecond of running from the operating point, with all four tails in their window, then raises pd with the DAC and the bias current off, as the `pd` testbench does.

## Behavioural model

The Python package `model/` describes the filter in its differential half circuit as nodal equations. Each OTA is an open-loop gain A0 with its unity-gain frequency and a second pole, behind an output resistance and with an input capacitance, and each resistor and capacitor is a value. It gives the passband gain error, the corner shift that the OTAs cause, the input-referred noise, and the stopband feedthrough at 50 MHz. The model testbench writes its parameters and each cap_array plate's capacitance to ground at every code into one `parameters.json`, and `Filter(read(path), parasitics=read_plates(path)).response(freq_hz)` (from `model.parameters`) returns the differential transfer from the DAC EMF to the output, as the rows' model computes it. `read_plates` refuses a file without the plates.

The model takes its parameters from block simulations at each corner. The `model` testbench of the sign-off configuration simulates the rppd unit, the input resistor and one MIM unit, and each OTA open loop with the filter's elements as its load, with ota2 extracted. It fits A0, GBW and p2 to each OTA's response, reads its output resistance, input capacitance, input noise and supply current, then runs the filter's own AC beside the model. The unit counts come from the design, so a netlist that departs from it (a doubled C2, say) shows up as a disagreement. The planted fault that doubles C2 is caught by the -3 dB frequency at code 13 at tt (row `f3db_untrimmed_tt`, 2.56 MHz on a patched copy), a one-corner ac run. The row `model_f3db` holds the magnitude of the difference between the two -3 dB frequencies.

| Corner | -3 dB, transistors (MHz) | -3 dB, model (MHz) | Difference (%) | With ideal OTAs (MHz) | 50 MHz, transistors (dB) | 50 MHz, model (dB) | Noise, model (nV/rtHz) |
|---|---|---|---|---|---|---|---|
| tt | 4.241 | 4.245 | 0.11 | 4.542 | 62.23 | 62.38 | 29.1 |
| ss_cold | 3.602 | 3.615 | 0.34 | 3.793 | 67.91 | 66.94 | 26.2 |
| ss_hot | 3.443 | 3.454 | 0.31 | 3.722 | 66.77 | 66.82 | 34.6 |
| ff_cold | 5.335 | 5.334 | 0.007 | 5.641 | 57.08 | 57.21 | 23.5 |
| ff_hot | 5.097 | 5.097 | 0.004 | 5.538 | 56.76 | 57.09 | 31.1 |

These figures come from `signoff sim signoff/txfilter.toml model` at each corner on commit cbfc4eb, and the row's figures from the sign-off run are in [Sign-off rows](datasheet_rows.md). The OTAs' finite bandwidth lowers the corner by 4.7 to 8.0 % against ideal OTAs, which the capacitor predistortion offsets at tt. The model's passband gain lies within 0.18 dB of 0 dB at every corner. Its 50 MHz attenuation reads 1.0 dB low at ss_cold, where the two-pole form fits ota1 worst near 60 MHz. The fitted OTA parameters at each corner are in the run records.

With the trim in place, the bench also measures each cap_array plate's capacitance to ground at every code and takes the model's best trim code from its own -3 dB frequency at each code. The row `model_best_code` holds it within one code of the transistors' best code. On commit 93375e7 the model reads the -3 dB frequency 0.25 to 0.83 % high over the five corners, and its best code matches the transistors' at ff_cold and ff_hot and lies one code above at tt, ss_cold and ss_hot (run records, "Model bench with the trim"). The table above predates the trim.

### Long modulated record

`make record` runs three baseband records through the DAC's zero-order hold and the model at each corner: Bluetooth LE GFSK at 1 and 2 Mb/s (BT 0.5, index 0.5) and a BR/EDR 8DPSK record at 1 Msym/s (root raised cosine, roll-off 0.4). Each is 4 ms long at 50 MS/s, 1 dB below full scale, and its spectrum is averaged over 200 us Hann windows (7.5 kHz resolution). Each image band at 50, 100, 150 and 200 MHz, as wide as the wanted band, is compared with the wanted band at the output, and the error vector of the filter alone is taken over the wanted band after one best-fit gain and delay.

| Record | Worst image at the output (dBc) | At | Its attenuation (dB) | Largest EVM (%) | At |
|---|---|---|---|---|---|
| GFSK, 1 Mb/s | -104.47 (49 to 50 MHz) | ff_hot | 57.13 | 0.033 | ss_hot |
| GFSK, 2 Mb/s | -98.25 (48 to 50 MHz) | ff_hot | 56.99 | 0.223 | ss_hot |
| 8DPSK, 1 Msym/s | -101.20 (49.3 to 50 MHz) | ff_hot | 57.09 | 0.036 | ss_hot |

These figures come from `make record` on commit cee5812 with the model testbench run at each corner, before the record's model carried the plate capacitances. The record now builds exactly the model of the rows, with the plates that the model testbench measured, and stops on a parameters file without them. The worst image is always the lower sideband of the first image, and the images at 100 MHz and above lie at least 18.7 dB below it at the output. Those higher images rest on the model alone. The model and the transistors differ by 1.0 to 3.8 dB in attenuation at 100, 150 and 200 MHz (row `model_atten_high`, at most 6 dB, in the clean-clone sign-off run of commit 04f2b7e), so they lie at least about 15 dB below the first image. The 2 Mb/s GFSK record has the largest error vector because its 2 MHz band reaches closest to the corner, which is lowest at ss_hot.

![Spectrum of the 2 Mb/s GFSK record](record_spectrum.png)

### I/Q pair

Two filter channels (I and Q) drive the upconverter, and their mismatch sets its sideband suppression. `model.iq` works in the model's own terms. `channel_difference` gives the gain (dB) and phase (deg) of one channel against the other at each frequency, where each channel has its own relative value of every resistor and capacitor of the half circuit (Rin, Rf, R1, R2, R3, Cf, C2, C1). `difference` does the same for two responses. `sideband_suppression_db` turns a gain ratio g and a phase difference p into the suppression

    SBS = 10 log10((1 + 2 g cos p + g^2) / (1 - 2 g cos p + g^2))

which is infinite for equal channels, 46.0 dB for a 1 % gain error alone and 41.2 dB for 1 deg alone.

`make iq-mismatch` (`RUN=` and `CORNER=` name the model testbench's folder) draws the kit's mismatch for pairs of channels with a fixed seed: each side's rppd resistor 0.30 % for a unit of 2 by 15.2 um, scaled by the square root of its area, and every cap_cmim unit 1 % over the square root of its area in um2, each unit its own draw. The half circuit takes the mean of its two sides. It prints the I-Q gain and phase sigma at 1 and 2 MHz and the share of pairs, and of sets of 30 pairs, with a pair under 40 dB at either frequency. Because a few thousand pairs seldom reach 40 dB, that share is read from a normal fit to the drawn differences. OTA mismatch is not drawn.

## Layout of ota2

ota2 is the drawn block. Its layout is 275.0 by 238.8 um (65,678 um2), clean in DRC with the kit's deck and matched in LVS against `ip/ota2.sp`, with 3.47 pF of extracted wiring capacitance, in the clean-clone run on commit a11f16d (`signoff run signoff/ota2.toml`). Every part of its transistors' active area lies within the kit's 20 um of a tie (LU.a and LU.b, counted by `tests/test_layout.py` in the same run, because the kit's main deck passes an N+ active area under LU.b once any part of it is near a tie). Its open-loop gain with the biquad network and the mixer load around it (bench `ota2_gain`) is 57.2 dB at tt, 60.4 dB at ss_cold and 53.2 dB at ff_hot in the same run.

![ota2 layout](ota2_layout.png)

The input pair is laid out common-centroid with a dummy at each end, and the loads, the common-mode sense and load devices, the second-stage devices and the CMFB pairs are interdigitated. The tracking-zero devices and their replica each sit in an n-well of their own, tied to their source. The other blocks are not drawn, and their wire loads are estimates in `ip/*.sp`.

## Design choices for this kit

### Devices

The input and CMFB pairs are NMOS because the kit's long-channel NMOS threshold is 0.20 V against 0.36 V for PMOS (SG13G2 process specification, section 2). At 1.08 V and -40 C the input common mode is 0.54 V, and a PMOS pair would leave its tail no room. The sg13_lv NMOS has an intrinsic gain of only 20 to 40, so both input pairs drain into NMOS cascodes to reach 50 dB of open-loop gain with the real load. The second stages are wide PMOS devices at L 0.2 um in weak inversion, whose low source-gate drop keeps the first-stage output high enough for the pair and its cascode at 1.08 V.

Widths are the total over all fingers, and every MOS device is an sg13_lv device.

| ota1 device | Type | W / L (um) | Fingers | m | Purpose and reason |
|---|---|---|---|---|---|
| mb | NMOS | 40 / 2 | 8 | 1 | bias reference for the 20 uA from bias_tree, L 2 um like every copy to keep the DIBL small, wide so that the tail's mismatch sigma is 0.9 % at ss_cold |
| mq | NMOS | 48 / 0.5 | 6 | 1 | near the pair's current density, holds mb's drain at the tail voltage at ss_cold, so that m0 copies mb at the same VDS |
| m0 | NMOS | 370 / 2 | 74 | 1 | tail, 9.25 times mb, 185 to 214 uA over the corners (offset samples) |
| m1, m2 | NMOS | 200 / 0.5 | 20 | 1 | input pair, whose VGS lowers the tail at 85 C, 100 um2 each for offset |
| m11, m12 | NMOS | 240 / 1 | 24 | 1 | input cascodes, wide for a low saturation voltage at 85 C |
| mk1 | NMOS | 10.4 / 2 | 2 | 1 | cascode bias current, 0.26 times mb, sets the split between pair and cascode |
| mk2, mk3 | PMOS | 4 / 2 | 1 | 1 | mirror that feeds the cascode bias stack |
| mk4 | NMOS | 3 / 1 | 1 | 1 | cascode bias diode at five times the density of m11 |
| rk | rppd | 0.5 / 30 | | 1 | about 15.6 kohm in series with mk4, so that the cascode gate sits a diode and a resistor drop above the tail |
| m3, m4 | PMOS | 80 / 1 | 8 | 1 | first-stage loads driven by the CMFB, 1.78 times mc3 |
| m13, m14 | PMOS | 48 / 0.2 | 6 | 1 | sense x1 and x2 into one node, at m5's density, so their sum ignores a differential signal |
| m15, m16 | NMOS | 4 / 2 | 1 | 1 | mirror of the summed current, long and in strong inversion against DIBL |
| m17 | PMOS | 24 / 0.5 | 3 | 1 | diode that m9 and m10 copy |
| m9, m10 | PMOS | 24 / 0.5 | 3 | 1 | common-mode loads, return the summed current to x1 and x2 |
| m5, m6 | PMOS | 1800 / 0.2 | 200 | 1 | second stage in weak inversion, wide for a low source-gate drop that keeps x1 high |
| hd | PMOS | 600 / 0.13 | 60 | 1 | header between vdd and the second stage with m13, m14 and mr1, open in power-down so that the wide second stage does not leak |
| m7, m8 | NMOS | 560 / 2 | 112 | 1 | second-stage current sinks, 14 times mb |
| mz1, mz2 | PMOS | 288 / 0.2 | 36 | 1 | triode nulling resistors, 12 times mr2 |
| mr1 | PMOS | 42 / 0.2 | 6 | 1 | replica of m5 at 10 uA, 1.3 times m5's density so that mz gets mr2's drive at ss_cold |
| mr2 | PMOS | 24 / 0.2 | 3 | 1 | replica of mz that sets its gate |
| mr3 | NMOS | 20 / 2 | 4 | 1 | 10 uA into the replica, half of mb |
| mc0 | NMOS | 160 / 2 | 32 | 1 | CMFB tail, 4 times mb |
| mc1, mc5 | NMOS | 40 / 0.5 | 4 | 1 | CMFB sense of the virtual grounds inp and inn, in weak inversion for tail headroom at ss_cold |
| mc2 | NMOS | 80 / 0.5 | 8 | 1 | CMFB reference side on vcm, as mc1 and mc5 together |
| mc3, mc4 | PMOS | 45 / 1 | 5 | 1 | CMFB diode loads, cmo drives m3 and m4 |
| m18 | NMOS | 2 / 1 | 1 | 1 | start-up sense of the output common mode on cms |
| m19 | PMOS | 1 / 2 | 1 | 1 | start-up pull-up, a quarter of mk2 |
| m20, m21 | NMOS | 1 / 1 | 1 | 1 | pull x1 and x2 down while the outputs sit near ground, off in normal operation |

| ota2 device | Type | W / L (um) | Fingers | m | Purpose and reason |
|---|---|---|---|---|---|
| mb | NMOS | 16.8 / 5 | 2 | 1 | bias reference for the 10 uA from bias_tree |
| mq | NMOS | 30 / 1 | 3 | 1 | holds mb's drain near the tail voltage at ss_cold, in triode at the other corners |
| m0 | NMOS | 16.8 / 5 | 2 | 20 | tail, 20 times mb, L 5 um for a low saturation voltage at ss_cold |
| m1, m2 | NMOS | 200 / 1 | 20 | 1 | input pair, whose VGS lowers the tail at 85 C |
| m11, m12 | NMOS | 240 / 1 | 24 | 1 | input cascodes, wide for a low saturation voltage at 85 C |
| mk4 | NMOS | 4 / 2 | 1 | 1 | cascode bias diode, in series with rk |
| rk | rppd | 0.5 / 29 | | 1 | about 15 kohm, whose drop does not move with temperature, so the pair keeps its margin from ss_cold to ss_hot |
| mk5 | PMOS | 24 / 0.2 | 4 | 1 | cascode bias current, 0.6 times mr1, mirrored from the zero replica so that every common-mode path passes the CMFB break |
| m3, m4 | PMOS | 64 / 0.7 | 8 | 1 | first-stage loads driven by the CMFB, 3 times mc3 |
| m13, m14 | PMOS | 60 / 0.2 | 6 | 1 | sense x1 and x2 into one node, at m5's length and density, so their sum ignores a differential signal |
| m15, m16 | NMOS | 6 / 2 | 1 | 1 | mirror of the summed current, long and in strong inversion against DIBL |
| m17 | PMOS | 60 / 0.4 | 6 | 1 | diode that m9 and m10 copy |
| m9, m10 | PMOS | 60 / 0.4 | 6 | 1 | common-mode loads, return the summed current to x1 and x2 |
| m5, m6 | PMOS | 1920 / 0.2 | 192 | 1 | second stage in weak inversion, sized for the mixer load and wide for a low source-gate drop |
| m7, m8 | NMOS | 10 / 2.5 | 2 | 58 | second-stage current sinks |
| mz1, mz2 | PMOS | 360 / 0.3 | 72 | 1 | triode nulling resistors, 9 times mr2 |
| mr1 | PMOS | 40 / 0.2 | 4 | 1 | replica of m5 at 10 uA |
| mr2 | PMOS | 40 / 0.3 | 8 | 1 | replica of mz that sets its gate |
| mr3 | NMOS | 16.8 / 5 | 2 | 1 | 10 uA into the replica |
| mc0 | NMOS | 16.8 / 5 | 2 | 4 | CMFB tail, 4 times mb |
| mc1, mc5 | NMOS | 50 / 1 | 5 | 1 | CMFB sense of the virtual grounds inp and inn, in weak inversion |
| mc2 | NMOS | 100 / 1 | 10 | 1 | CMFB reference side on vcm |
| mc3, mc4 | PMOS | 21.4 / 0.7 | 2 | 1 | CMFB diode loads |
| m18 | NMOS | 2 / 1 | 1 | 1 | start-up sense of the output common mode on cms |
| m19 | PMOS | 2 / 0.2 | 1 | 1 | start-up pull-up, a twentieth of mr1 |
| m20, m21 | NMOS | 1 / 1 | 1 | 1 | pull x1 and x2 down while the outputs sit near ground, off in normal operation |

bias_tree sinks the 10 uA from ibias in a self-cascode NMOS diode (mn0 40/1 um over mn2 4/8 um) and mirrors it through an identical pair into a PMOS diode mp0 (32/4 um), which sends 20 uA to ota1 through mp1 (twice as wide) and 10 uA to ota2 through mp2. ota1's reference takes twice the current in twice the width, so that its tail matches to 0.9 % sigma at ss_cold. Two more copies, mp3 (as mp1) and mp4 (as mp2), feed the second channel of the I/Q pair, and a single filter leaves them on vdd, where they carry no current. The self-cascode keeps the mirror from gaining current through DIBL when its output sits far above the diode.

### Resistors and capacitors

| Element | Device | Value | Reason |
|---|---|---|---|
| Filter resistors (Rf, R1, R2, R3) | rppd, w 3 um, l 22.899 um | 2.0 kohm, one unit each side | set by the noise budget; at w 3 um a unit's mismatch (about 0.2 %) leaves 0.034 dB of I-Q gain sigma, against 0.051 dB at w 2 um |
| Input resistor Rin | rppd, w 3 um, l 20.582 um | 1.8 kohm | with the DAC's 200 ohm it gives 2.0 kohm and 0 dB |
| End dummies | rppd unit | two | keep the edge etch off the outer resistors |
| Cf | cap_cmim, 246 fixed units and a bank of 6 to 96 units a side | 17.5 pF at code 13 | integrator capacitor of stage 1 |
| C2 | cap_cmim, 82 fixed units and a bank of 2 to 32 units a side | 5.84 pF at code 13 | feedback capacitor of the biquad |
| C1 | cap_cmim, 369 fixed units and a bank of 9 to 144 units across X+ and X- | 26.3 pF at code 13 | half the units of each group face each way, so both nodes see the same bottom-plate parasitic |
| Trim switches, Cf and C2 | NMOS l 0.5 um with PMOS l 0.2 um, 14 and 5 um a side for the LSB, binary above | Ron times bit capacitance under 0.5 ns over the swing | at the bottom plates on the OTA outputs |
| Parking devices | NMOS l 0.5 um, 0.5 um for the LSB, up to 8 um | 6 to 9 ns with their units at ss_cold | short each off unit on a virtual ground |
| Trim switches, C1 | the same pair at both ends of each bit, in two groups of 22.5 and 18 um for the LSB, 40 um above | two in series under 0.5 ns over the swing | an off bit hangs on neither X node |
| vcm divider | rhigh, w 0.5 um, l 40 um, two | about 130 kohm each | mid-supply reference at a few uA |
| vcm bypass | cap_cmim, 50 by 50 um | about 3.8 pF | bypasses the divider's noise |
| CMFB sense, ota1 | rhigh, w 1 um, l 35 um, with 28 by 28 um cap_cmim bypass | about 52 kohm and 1.2 pF | light load on the outputs |
| CMFB sense, ota2 | rppd, w 1 um, l 150 um, with 26 by 26 um cap_cmim bypass | about 39 kohm and 1 pF | the bypass swamps the CMFB pair's gate |

The capacitor unit is 1/108 of C2 at 4.24 MHz with 2 kohm, scaled by the predistortion of 0.933 that `cap_array` applies to every capacitor (about 54 fF, 5.95 um square). Each capacitor is a fixed part of 41 LSB and a binary bank of 1 to 16 LSB, with an LSB of 6, 2 and 9 units for Cf, C2 and C1, so code k gives (41 + k)/54 of the nominal value: 0.759 at code 0, 1.000 at code 13 and 1.333 at code 31, in steps of 1.85 %. Every unit is its own instance, so mismatch draws one value per unit. The predistortion offsets the corner lost to the OTAs' finite loop bandwidth and was tuned from the whole filter at tt with ota2 extracted. Cf and C2 keep their bottom plates on the OTA outputs, because the bottom plate carries the larger parasitic to substrate, and on the virtual ground it would lower the feedback factor and raise the noise gain. The values in this table are design values from `ip/*.sp`, not measurements.

The rppd sheet and the MIM density each move by about 10 % at the kit's res and cap corners, so the RC product alone spans about 0.81 to 1.21 of nominal. That sets most of the spread of the -3 dB frequency, 3.44 to 5.33 MHz over the five corners in the clean-clone run of commit f8d20f8.

### Compensation

| Element | ota1 | ota2 | Reason |
|---|---|---|---|
| Miller capacitors cc1, cc2 | cap_cmim 63 by 63 um (about 6.0 pF) | cap_cmim 51 by 51 um (about 3.9 pF) | set the differential crossover (32.3 to 60.0 MHz for ota1 and 31.6 to 56.6 MHz for ota2 over the corners in the clean-clone run of commit f8d20f8), bottom plate on the output |
| Nulling resistors mz1, mz2 | PMOS 288/0.2 um, triode | PMOS 360/0.3 um, triode | place the zero that cancels the output pole |
| Replica mr1, mr2 | PMOS at m5's density, 10 uA | PMOS at m5's density, 10 uA | give mz the source-gate voltage that makes its resistance follow 1/gm5 |

A fixed nulling resistor sized at one corner leaves the zero away from the output pole at the others, because gm of the weak-inversion second stage follows its current and the temperature. The triode device takes its gate from a replica of the second stage, so that its resistance follows 1/gm5 at every corner. Its n-well sits on its own source, because with the well on vdd the body effect left it no gate drive at ss_cold. ota1's Miller capacitors are larger than its differential loop needs, to hold its common-mode margin at ff_cold.

## Limitations

The following items are open on the pending list (`signoff/pending`), with their reasons.

- The noise goal of 25 nV/rtHz at 1 MHz (a stretch row) is met only at ff_cold (23.8 nV/rtHz) and missed at the other four corners (35.0 nV/rtHz at ss_hot) in the clean-clone run of commit f8d20f8. The filter resistors alone gave 28.3 nV/rtHz at ss_hot at the output in `make noise-devices` on earlier circuits (run records), so the goal needs lower resistor values.
- ota2's input cascode keeps only 30.2 mV above saturation over the full-scale tone at fs_hot (fast NMOS, slow PMOS, 1.08 V, 85 C), which is outside the sign-off corners, against 50 mV (pairings run on the circuits of commit e6fc627, pending list).


The model testbench still simulates the 2 um resistor unit of the former res_array (its design data), so its resistor parameters at each corner come from a unit that the filter no longer uses. The resistance is the same 2.0 kohm, and the unit's parasitic capacitance is about twice as large at 3 um.

The sign-off tool labels every row "on the schematic", although its netlists show that ota2 ran extracted in every testbench. In the clean-clone run, at ss_hot, the operating point of the tran and hd3 testbenches and of 7 of the 30 offset samples came from ngspice's transient fallback, and the `op_*` rows confirm the state that each run started from.
