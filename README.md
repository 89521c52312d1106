# inis-rauch: transmit baseband reconstruction filter

inis-rauch is the transmit baseband reconstruction filter of a 2.4 GHz short-range radio on IHP SG13G2. It takes the differential output of a 50 MS/s transmit DAC, passes the baseband at 0 dB and removes the DAC images ahead of a passive upconversion mixer. It is a fully differential third-order active-RC Butterworth low-pass with its corner at 4.24 MHz, built from a lossy integrator and a multiple-feedback (Rauch) biquad with a Q of 1. It runs from one supply of 1.08 to 1.32 V over -40 to 85 C, on sg13_lv devices, rppd resistors and cap_cmim capacitors.

Each stage has its own two-stage Miller-compensated fully differential OTA with a CMFB that holds the common mode of its virtual grounds at VDD/2, so that a DAC common mode off VDD/2 moves the outputs and not the input stages. The input pairs are NMOS devices (L of 0.5 and 1 um) behind NMOS cascodes. The second stages are wide PMOS devices at L 0.2 um in weak inversion, whose low source-gate drop leaves the tail, the pair and the cascode at least 50 mV above saturation over a full-scale tone at every sign-off corner and pairing, 1.08 V and -40 or 85 C included. Each cascode gate sits one diode and one rppd drop above its tail, so the pair keeps its margin over temperature. Common-mode loads on the first-stage outputs sense x1 and x2 into one node and return the summed current to both through two mirrors, so they act in common mode only, keep each CMFB loop's plant stable and leave the differential gain free of their mismatch. A start-up device in each OTA pulls x1 and x2 down while the output common mode sits near ground, so the filter starts whatever the DAC's common mode during the supply ramp. A power-down pin ties every bias and gate node to the rail that turns its devices off and clamps the outputs to vss, and a header in series with ota1's second stage, twice as wide as it was for a lower source-gate drop, opens so that its low-VSG devices do not leak. The nulling resistor in series with each Miller capacitor is a triode PMOS whose gate comes from a replica of the second stage, so that the compensation zero follows 1/gm of the output device over process, supply and temperature. ota2 is drawn, and every figure of the filter is simulated with ota2's extracted netlist.

The [datasheet](doc/datasheet.md) describes the filter for its users: ports, source and load, every row with its worst corner and origin, the response and noise plots, the output swing and the device choices.

```
 DAC EMF --200 ohm--+-- Rin --+-- ota1 (Rf || Cf) --+-- R1 --X-- R2 --+-- ota2 (R3, C2, C1) --+-- outp/outn
 (50 MS/s, ZOH)     1 pF      |                     |         C1      |                       |   2 kohm || 2 pF
                              vcm, ib1              |                 vcm, ib2                    (mixer input)
                                 ^                                       ^
                                 +------------ bias_tree <-- ibias (10 uA) ----+
                       trim4..trim0 --> Cf, C2, C1 banks (break-before-make drive)   pd --> every block

 txfilter_iq:  inp_i/inn_i --> txfilter_core (I) --> outp_i/outn_i
               inp_q/inn_q --> txfilter_core (Q) --> outp_q/outn_q
                               ^ ib1..ib4, vcm from one bias_tree; shared trim4..trim0 and pd
```

## Results

Every figure below comes from `signoff run signoff/txfilter.toml` as `.ci/run` ran it in a clean clone of commit 7da13ab (2026-12-20), which ended SIGNOFF PASS for both configurations: all 129 row items met at every corner and all four planted faults caught, in 185.2 CPU minutes for the whole of `.ci/run`. ota2 is simulated from its extracted layout (with wiring capacitance) and every other block from its schematic netlist with estimated wire loads, at the untrimmed code 13 with pd low. The worst corner is the one of the five sign-off corners where the figure is closest to its limit.

| Row | Limit | tt | Worst | At | Status |
|---|---|---|---|---|---|
| -3 dB frequency | 3 to 6 MHz | 4.24 MHz | 3.45 MHz | ss_hot | met |
| Attenuation at 50 MHz | at least 48 dB | 63.9 dB | 58.4 dB | ff_cold | met |
| Input-referred noise at 1 MHz | at most 40 nV/rtHz | 29.7 | 35.5 | ss_hot | met |
| Input-referred noise at 1 MHz, goal | at most 25 nV/rtHz | 29.7 | 35.5 | ss_hot | missed (stretch) |
| Output offset sigma, 30 samples | at most 8 mV | 1.64 mV | 1.66 mV | ff_hot | met |
| DM phase margin, ota1 | at least 55 deg | 81.2 | 77.5 | ff_hot | met |
| DM phase margin, ota2 | at least 55 deg | 95.5 | 90.2 | ff_cold | met |
| CM phase margin, ota1 | at least 50 deg | 80.0 | 75.5 | ff_cold | met |
| CM phase margin, ota2 | at least 50 deg | 82.6 | 79.8 | ff_cold | met |
| Start-up from a 1 us supply ramp | at most 5 us | 1.88 us | 2.48 us | ss_cold | met |
| Supply power | at most 4 mW at tt | 2.96 mW | | tt | met |
| Gain of a 1 MHz DAC tone | -0.5 to 0.5 dB at tt | +0.04 dB | | tt | met |
| 49 MHz image below the tone | at least 48 dB | 63.7 dB | 57.8 dB | ff_cold | met |
| HD3, 800 mVpp, 500 kHz | at most -55 dBc | -59.2 dBc | -56.6 dBc | ss_hot | met (stretch) |
| Model against transistors, -3 dB | at most 5 % | 0.23 % | 0.50 % | ss_cold | met |

The project adds rows of its own, all met at every corner in the same run:

| Rows | Worst figure | At |
|---|---|---|
| Headroom of tails, CMFB tails, pairs and cascodes, idle, at least 50 mV | 61.1 mV (ota2's tail) | ss_cold |
| The same over a full-scale 500 kHz tone (hd3 bench), at least 50 mV | 58.7 mV (ota2's cascode) | ss_hot |
| The same with the DAC common mode 50 mV either side of VDD/2, at the slow corners | 56.5 mV (ota2's tail, +50 mV) | ss_cold |
| Open-loop gain of each OTA in place, at least 50 dB | 50.9 dB (ota1) | ff_hot |
| The same in each of 30 mismatch samples (offset bench) | 50.8 dB (ota1) | ff_hot |
| Phase of each return ratio at 10 kHz, within 45 deg of 0 | -18.0 deg (ota1, DM) | ss_cold |
| Largest gain of the input common-mode loop with the CMFB open, at most 0 dB | -3.1 dB (ota2) | ss_cold |
| Start-up with the DAC common mode 100 mV either side of VDD/2, at most 5 us | 2.49 us | ss_cold |
| Start-up with the DAC at ground through the supply ramp, from its switch-on | 1.13 us | ss_hot |
| Tail currents at the end of every start-up run, 180 to 220 uA | 184.4 and 214.9 uA (ota1, DAC 100 mV low and high) | ss_cold, ff_hot |
| Supply power at the end of start-up, above what the filter draws with either OTA off (2.0, 2.3 and 2.7 mW at 1.08, 1.2 and 1.32 V) | 2.50 mW | ss_cold |
| Differential outputs of both OTAs at every operating point and after start-up, within 30 mV | 25.3 mV (ota1, tran bench, whose operating point holds the DAC's first sample) | ss_hot |
| Output common modes at every operating point and in 30 samples, within 30 mV of VDD/2 | 16.6 mV (ota2, offset sample) | ss_cold |
| Tail currents at every operating point and in 30 samples, 180 to 220 uA | 180.8 and 219.3 uA (ota1, offset samples) | ss_cold, ff_hot |
| Trim error at the best code, within 1.5 % of 4.24 MHz | 0.68 % | ff_hot |
| Trim code order, -3 dB frequency falls with every step, and from code 15 to 16 alone | monotonic | every corner |
| 50 MHz attenuation within 3 codes of the best, at least 48 dB | 60.1 dB | ff_hot |
| Switch on-resistance times bit capacitance, at most 0.5 ns | 0.38 ns | ss_cold |
| Phase margins at trim codes 0 and 31, DM 55 deg, CM 50 deg | 75.0 deg (ota1 DM, code 31), 73.7 deg (ota2 CM, code 0) | ff_hot, ff_cold |
| Model's best trim code against the transistors', within one code | 1 code | ff_hot |
| Model against transistors in attenuation at 100 to 200 MHz, at most 6 dB | 4.1 dB | ss_cold |
| Power-down current from vdd, ibias and the DAC, at most 1 uA at tt and 10 uA elsewhere | 0.23 uA (tt), 8.59 uA | ff_hot |
| Wake-up from power-down and start with pd held through the supply ramp, at most 5 us | 1.88 us | ss_cold |
| Filter outputs in power-down with the DAC left at its common mode, at most 50 mV | 0.79 mV | ff_hot |
| Change of the 1 MHz tone gain across a 2 us pd pulse, at most 0.1 dB (ss_cold and ff_hot) | 1e-5 dB | ss_cold |

Each OTA's CMFB holds its virtual grounds at vcm, so the filter's output common mode follows the DAC's: a DAC common mode 50 mV above VDD/2 puts the outputs 50 mV above it, and the input stages see none of it. The DAC-side 49 MHz image reads -33.84 dB at every corner, against the zero-order-hold value of -33.8 dB. At the twelve pairings that the sign-off corners leave out every headroom row also holds over the tone, except ota2's cascode at fs_hot (30.2 mV), which is on the pending list, and at every corner every headroom row, idle and over the tone, and the start-up hold for a DAC common mode from 100 mV below to 100 mV above VDD/2 (`make dac-cm`, run records).

The filter capacitors are trimmed by a 5-bit code on pins trim4 to trim0 (code 13 untrimmed), which scales Cf, C2 and C1 together from 0.76 to 1.33 of nominal in steps of 1.85 %. The best codes in that run are 13 (tt), 5 (ss_cold), 3 (ss_hot), 26 (ff_cold) and 23 (ff_hot). The switches are NMOS (L 0.5 um, for its lower threshold with body effect at ss_cold) and PMOS devices in parallel, at the bottom plates of Cf and C2 on the OTA outputs and at both ends of every C1 unit. Each off unit is shorted across itself and held on a virtual ground, and each bit has a break-before-make drive, so the code can change while the filter runs. The [datasheet](doc/datasheet.md) gives the trim by corner and the switch choice, and its [row tables](doc/datasheet_rows.md) list the -3 dB frequency of every code at tt.

Pin pd (high for power-down) ties every bias node to the rail that turns its devices off, cuts the vcm divider, opens ota1's second-stage header, turns every trim switch off and clamps ota1's and the filter's outputs to vss. In power-down you must stop the bias current and hold the DAC's outputs at vss. The filter wakes up within 1.9 us of pd falling at every corner. The datasheet lists the state of every node.

The I/Q pair (`txfilter_iq`) has rows of its own on two benches, which were not in that run. The `iq` bench runs the offset bench's 30 samples at every corner in a deck of its own, and the `iq_power` bench runs at tt. In `signoff sim` runs on commit d1d0517, with ota2 extracted, they read:

| Rows | Limit | Worst figure | At |
|---|---|---|---|
| I over Q gain, sigma, 1 and 2 MHz (`iq_gain_1m`, `iq_gain_2m`) | at most 0.05 dB | 0.030 dB | every corner |
| I less Q phase, sigma, 1 and 2 MHz (`iq_phase_1m`, `iq_phase_2m`) | at most 0.3 deg | 0.156 deg (2 MHz) | ss_hot |
| Sideband suppression, every sample (`iq_sbs_1m`, `iq_sbs_2m`) | at least 40 dB | 47.4 dB (2 MHz) | ss_cold |
| Crosstalk at 1 MHz each way, every sample (`iq_xtalk_iq`, `iq_xtalk_qi`) | at least 60 dB | 125.2 dB | ff_cold |
| Tails of the pair's four OTAs (`iq_op_tail_low`, `iq_op_tail_high`) | 180 to 220 uA | 179.45 uA (missed) and 219.51 uA | ss_cold, ff_hot |
| Differential outputs and output common modes (`iq_op_dm`, `iq_op_cm`) | at most 30 mV | 3.9 and 20.3 mV | ss_cold |
| Supply power of both channels (`iq_power`) | at most 6.5 mW at tt | 5.90 mW | tt |
| Power-down current of the pair (`iq_pd_current`) | at most 2 uA at tt | 0.47 uA | tt |

The low tail is the Q channel's ota1 in sample 9 at ss_cold. The `iq` bench withholds the mismatch figures of a sample whose tails leave their window, so the gain, phase, suppression and crosstalk rows fail at ss_cold, although that sample's own figures lie within the table's. The datasheet's I/Q section gives the figures by corner, and its limitations say what the tail needs.

Every open item, with its best figure and reason, is listed in `signoff/pending`, which CI prints.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | differential input from the DAC, common mode VDD/2 |
| outp, outn | output | differential output to the mixer, common mode that of the DAC (VDD/2 with the DAC centred) |
| ibias | input | 10 uA bias current into an NMOS diode |
| pd | input | power-down, static CMOS level, high for power-down |
| trim4 to trim0 | input | capacitor trim code, static CMOS levels, code 13 untrimmed |
| vdd, vss | supply | 1.08 to 1.32 V |

You instantiate `txfilter` from `ip/txfilter.sp` together with the leaf blocks in `ip/`. It holds the bias tree and `txfilter_core`, which is the filter without its bias, with the OTA bias currents and vcm as ports and its loop breaks brought out for the stability bench.

For the radio's two channels you instantiate `txfilter_iq` from `ip/txfilter_iq.sp`, which also needs `ip/txfilter.sp`. It holds two cores (I and Q) on one bias tree, which gives both channels one reference current and one vcm, and they share pd and the trim bus. Its ports are those of `txfilter` with each signal port named once for each channel:

| Port | Direction | Description |
|---|---|---|
| inp_i, inn_i, inp_q, inn_q | input | differential inputs of the I and Q channels from their DACs |
| outp_i, outn_i, outp_q, outn_q | output | differential outputs of the I and Q channels to the mixer |
| ibias | input | 10 uA bias current for both channels |
| pd, trim4 to trim0 | input | power-down and trim code of both channels |
| vdd, vss | supply | 1.08 to 1.32 V |

## Source and load

Every bench drives the filter from a DAC model: a zero-order hold at 50 MS/s with 1 ns edges, 800 mVpp differential full scale and a VDD/2 common mode, through 200 ohm and 1 pF per side. Gains and image levels are referred to the DAC's EMF node ahead of the 200 ohm. The bias current comes through 10 Mohm and 1 pF. The outputs are loaded with 2 kohm in parallel with 2 pF across them, which stands for the mixer. The DAC resistors and the load are noiseless in the noise bench, so that only the filter's own noise counts.

## Layout of ota2

ota2 is drawn by `layout/ota2.py`, which places the kit's PCells one instance at a time and draws every wire itself. The transistors stand in rows that end flush against a channel of vertical Metal3 trunks, one for each net. Each row has its substrate or well taps along its lower edge, its source and drain tracks in Metal2 above the taps, and its gate tracks above the devices. The two halves of each differential net run on either side of the rails and single nets, so that outp and outn, x1 and x2 see the same neighbours. The capacitors and the resistors (the CM sense pair and rk) lie right of the channel, with each pair mirrored about the middle of the array.

The input pair m1/m2 is laid out common-centroid (ABBA ABBA, five fingers a unit) with a dummy at each end. The loads m3/m4 and the second-stage devices are interdigitated in the same way, the common-mode sense devices m13/m14 are interdigitated, the CMFB's sense devices mc1 and mc5 flank the two units of its reference device mc2, and the mirror m9, m17, m10 is laid out ABC CBA. The power-down ties and output clamps sit at the spare ends of the short rows. The tracking-zero devices mz1, mz2 and the replica mr2 each have an n-well of their own, tied to its source by its own tap, and every other PMOS device shares the well on vdd.

![ota2 layout](doc/ota2_layout.png)

`signoff/ota2.toml` signs off ota2 alone: DRC in the kit's deck, LVS against `ip/ota2.sp`, and its open-loop gain with the biquad network and the mixer load around it (bench `ota2_gain`) at tt, ss_cold and ff_hot. In `signoff/txfilter.toml` every bench simulates ota2 from its extracted netlist, with wiring capacitance. The planted layout fault `ota2_pair_finger_crossed` wires one finger of m1 to the other input, which LVS must refuse.

The area, wiring capacitance and gains below come from `signoff run signoff/ota2.toml` in the clean-clone CI run of commit 7da13ab (2026-12-20), with the power-down devices and the input stage of that commit.

| Figure | ota2 extracted |
|---|---|
| Area | 65,237 um2 (275.0 x 237.2 um) |
| DRC in the kit's deck, LVS against `ip/ota2.sp` | clean, match |
| Wiring capacitance | 3.47 pF |
| Open-loop gain (bench `ota2_gain`), tt, ss_cold, ff_hot | 57.2, 60.4, 53.4 dB |

The comparison of schematic and extracted ota2 in the filter (within 0.12 % in -3 dB frequency, 0.06 dB in attenuation at 50 MHz and 1.1 deg in ota2's margins) was made on the circuits of commit 3cfc272, before power-down and the input-stage change, and has not been repeated.

## Using the project

You need ngspice, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with venv, KLayout's Python module (`klayout`, taken from `$PYTHON_EXE` where that is set), and `signoff`, the project's sign-off tool. These commands cover the work:

| Command | What it does |
|---|---|
| `make` | installs the Python packages in `.venv`, draws ota2 and runs every bench at tt in parallel (`CORNER=` names another corner), printing its figures; the mismatch samples are left to `make check` |
| `make layout` | draws ota2 into `build/gds/ota2.gds` |
| `make layout-png` | renders `doc/ota2_layout.png` from that GDS |
| `make datasheet` | regenerates the datasheet's row tables from the sign-off run in `build/signoff/txfilter` (`RUN=` names another) |
| `make plots` | reruns the ac and noise benches for the datasheet's plots and redraws them |
| `make check` | draws ota2, regenerates the DAC tone sources, runs the tests, then `signoff run` on `signoff/ota2.toml` and on `signoff/txfilter.toml` |

The last line of `signoff run` decides the state of the design. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on `signoff/pending`, and it is not a sign-off.

Further targets run the one-off checks recorded in `doc/runs.rst`: `make noise-devices` lists the largest noise contributors at ss_hot, `make pairings` runs the corner pairings and the supply and temperature crossings that the five sign-off corners leave out, the trim bench and the headroom over the tone included, `make cm-step` runs the common-mode current step, `make dac-cm` finds the range of DAC common mode over which every headroom row, idle and over the tone, and the start-up hold at each corner, `make swing` finds the largest output swing at tt, ss_cold and ff_hot, `make record` runs the long GFSK and 8DPSK records through the model at every corner and reports the image bands and the error vector magnitude (`make record-plot` draws their spectrum), and `make iq-mismatch` draws the kit's resistor and capacitor mismatch for pairs of I and Q channels through the model and gives the expected I-Q gain and phase sigma at 1 and 2 MHz. CI runs a few benches only at the corners where their rows bind, to stay within its CPU budget: `make trim-corners` runs the 32-code trim sweep, `make iq-corners` the I/Q pair's 30 samples and `make loop-codes` the loop at codes 0 and 31 at all five corners.

## Repository

| Folder | Contents |
|---|---|
| `ip/` | one block a file: bias_tree, ota1, ota2, res_array, cap_array, the filter (txfilter with txfilter_core) and the I/Q pair (txfilter_iq) |
| `layout/` | the script that draws ota2 from the kit's PCells, and the one that renders its picture |
| `model/` | the behavioural model of the filter and its bench, which fits both OTAs, the resistor and the capacitor units from block simulations at each corner |
| `benches/` | ngspice testbenches, their shared operating-point includes and ota2 replicas, the DAC tone generator and its generated sources, and the scripts of the one-off runs |
| `signoff/` | the sign-off configurations of the filter and of the drawn ota2, the locked limits and the pending list |
| `sweeps/` | configurations for the recorded sweeps |
| `tests/` | known-answer tests of the benches' measurements, their stand-in circuits and the planted faults |
| `doc/` | the datasheet with its generated row tables and plots, the scripts that make them, the design review table, the failure notes and the run records |

The filter has no logic, so it has no logic bench, synthesis flow or logic fault.
