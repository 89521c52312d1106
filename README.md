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

Every figure below comes from `signoff run signoff/txfilter.toml` as `.ci/run` ran it in a clean clone of commit f8d20f8 (2026-12-20). ota2's own configuration ended SIGNOFF PASS. The filter's ended SIGNOFF ERROR, because the model bench's open-loop deck of ota1 found no operating point at ss_cold after ota1's reference went to 20 uA, so its three rows had no value there. Every other row item was met at every corner where it runs. The commits after f8d20f8 start that deck from the benches' operating point, after which the model bench at ss_cold meets two of its rows and misses `model_atten_high` (6.17 dB against 6, on the pending list), and until commit a11f16d change documents and the pending list only. Commit a11f16d adds a strip of substrate taps to ota2's layout; it changes no schematic, and the extracted ota2 that the benches simulate changes with the layout. `.ci/run` printed a CPU time of 262.7 minutes there, with three record runs beside it, and 206.1 minutes in a clean clone of commit 04cc16e with nothing else running, over its budget of 200 (run records). In a clean clone of commit b442f4b, which keys that miss on the pending list, `.ci/run` exited 0 with ota2 SIGNOFF PASS and the filter SIGNOFF OPEN, in 236.3 CPU minutes, and in a clean clone of commit a11f16d it did the same, with the same 162 of 163 spec items met, in 264.3 CPU minutes. ota2 is simulated from its extracted layout (with wiring capacitance) and every other block from its schematic netlist with estimated wire loads, at the untrimmed code 13 with pd low. The worst corner is the one of the five sign-off corners where the figure is closest to its limit.

| Row | Limit | tt | Worst | At | Status |
|---|---|---|---|---|---|
| -3 dB frequency | 3 to 6 MHz | 4.24 MHz | 3.44 MHz | ss_hot | met |
| Attenuation at 50 MHz | at least 48 dB | 61.6 dB | 56.4 dB | ff_hot | met |
| Input-referred noise at 1 MHz | at most 40 nV/rtHz | 29.4 | 35.0 | ss_hot | met |
| Input-referred noise at 1 MHz, goal | at most 25 nV/rtHz | 29.4 | 35.0 | ss_hot | missed (stretch) |
| Output offset sigma, 30 samples | at most 8 mV | 1.34 mV | 1.36 mV | ss_hot | met |
| DM phase margin, ota1 | at least 55 deg | 85.1 | 80.3 | ff_hot | met |
| DM phase margin, ota2 | at least 55 deg | 94.9 | 89.3 | ff_cold | met |
| CM phase margin, ota1 | at least 50 deg | 83.8 | 77.9 | ff_cold | met |
| CM phase margin, ota2 | at least 50 deg | 83.8 | 79.2 | ff_cold | met |
| Start-up from a 1 us supply ramp | at most 5 us | 1.90 us | 2.50 us | ss_cold | met |
| Supply power | at most 4 mW at tt | 2.97 mW | | tt | met |
| Gain of a 1 MHz DAC tone | -0.5 to 0.5 dB at tt | -0.04 dB | | tt | met |
| 49 MHz image below the tone | at least 48 dB | 62.5 dB | 56.7 dB | ff_cold | met |
| HD3, 800 mVpp, 500 kHz | at most -55 dBc | -59.5 dBc | -57.1 dBc | ff_hot | met (stretch) |
| Model against transistors, -3 dB | at most 5 % | 0.23 % | 0.53 % | ss_cold (rerun alone) | met |

The project adds rows of its own. Those of the trim and the I/Q pair are below; the others are listed with their worst figures in the datasheet's [row tables](doc/datasheet_rows.md), all met in the same run.

| Rows | Worst figure | At |
|---|---|---|
| Passband peaking at codes 13, 0 and 31, at most 0.2 dB | 0.106, 0.039 and 0.169 dB | ff_hot |
| Code 13 within 0.5 % of 4.24 MHz at tt | 4.237 MHz | tt |
| Trim error at the best code, within 1.5 % of 4.24 MHz (tt, ss_cold, ff_hot) | 0.82 % | ss_cold |
| Trim code order, -3 dB frequency falls with every step, and from code 15 to 16 alone | monotonic | every corner run |
| 50 MHz attenuation within 3 codes of the best, at least 48 dB | 58.7 dB | ff_hot |
| Switch on-resistance times bit capacitance over 200 mV either side of VDD/2, at most 0.5 ns | 0.42 ns | ss_cold |
| X nodes' common mode from code 0 to 31, within 5 mV | 0.02 mV | ff_hot |
| Code steps 13 to 0, 0 to 31 and 31 to 13 under a full-scale tone: common modes within 100 mV | 39.1 mV (X nodes) | ff_cold |
| The same: recovery to 5 mV within 0.5 us | 0.43 us | tt |
| Phase margins at trim codes 0 and 31 (ff_cold and ff_hot), DM 55 deg, CM 50 deg | 75.0 deg (ota1 DM, code 31), 74.6 deg (ota1 CM, code 31) | ff_hot, ff_cold |
| Tails at every trim code and after the code steps, 180 to 220 uA | 185.2 and 214.2 uA | ss_cold, ff_hot |
| Open-loop gain of each OTA in 30 mismatch samples, at least 50 dB | 50.7 dB (ota1) | ff_hot |
| Tail currents in 30 samples, 180 to 220 uA | 182.6 and 218.0 uA (ota1) | ss_cold, ff_hot |
| Power-down current from vdd, ibias and the DAC, at most 1 uA at tt and 10 uA elsewhere | 0.34 uA (tt), 8.72 uA | ff_hot |
| Wake-up from power-down, at most 5 us | 1.89 us | ss_cold |

The I/Q pair (`txfilter_iq`) has its rows on two benches. CI runs the `iq` bench's 30 mismatch samples at ss_cold and ff_hot, where the pair's tails bind, and `make iq-corners` runs them at every corner (run records). In the same run:

| Rows | Limit | ss_cold | ff_hot |
|---|---|---|---|
| I over Q gain, sigma, 1 and 2 MHz (`iq_gain_1m`, `iq_gain_2m`) | at most 0.05 dB | 0.031 / 0.028 dB | 0.031 / 0.030 dB |
| I less Q phase, sigma, 1 and 2 MHz (`iq_phase_1m`, `iq_phase_2m`) | at most 0.3 deg | 0.056 / 0.123 deg | 0.040 / 0.084 deg |
| Sideband suppression, every sample (`iq_sbs_1m`, `iq_sbs_2m`) | at least 40 dB | 48.6 / 47.7 dB | 48.5 / 48.7 dB |
| Crosstalk at 1 MHz each way, every sample (`iq_xtalk_iq`, `iq_xtalk_qi`) | at least 60 dB | 127.5 dB | 129.7 dB |
| Tails of the pair's four OTAs (`iq_op_tail_low`, `iq_op_tail_high`) | 180 to 220 uA | 181.7 uA | 218.0 uA |
| Differential outputs and output common modes (`iq_op_dm`, `iq_op_cm`) | at most 30 mV | 3.5 and 18.7 mV | 3.6 and 22.9 mV |

At tt both channels draw 5.92 mW (`iq_power`, at most 6.5 mW) and 0.68 uA in power-down from vdd, the ibias pin and both DACs (`iq_pd_current`, at most 2 uA).

Each OTA's CMFB holds its virtual grounds at vcm, so the filter's output common mode follows the DAC's. The filter capacitors are trimmed by a 5-bit code on pins trim4 to trim0 (code 13 untrimmed), which scales Cf, C2 and C1 together from 0.76 to 1.33 of nominal in steps of 1.85 %. C1's unit is 0.87 of the others, because the switches and the plates add about that much on the X nodes, which keeps the response Butterworth at every code. Each off unit is shorted across itself and held on a virtual ground, and each bit has a break-before-make drive, so the code can change while the filter runs. Pin pd (high for power-down) ties every bias node to the rail that turns its devices off, turns every trim switch off and clamps ota1's and the filter's outputs to vss. In power-down you must stop the bias current and hold the DAC's outputs at vss. The [datasheet](doc/datasheet.md) gives the details.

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

ota2 is drawn by `layout/ota2.py`, which places the kit's PCells one instance at a time and draws every wire itself. The transistors stand in rows that end flush against a channel of vertical Metal3 trunks, one for each net. Each row has its substrate or well taps along its lower edge, its source and drain tracks in Metal2 above the taps, and its gate tracks above the devices. The top NMOS row, whose devices reach 20.8 um above its lower taps and which has the PMOS wells above it, has a second strip of substrate taps over its gate tracks, so that every part of its devices lies within the kit's 20 um of a substrate tie (LU.b). The two halves of each differential net run on either side of the rails and single nets, so that outp and outn, x1 and x2 see the same neighbours. The capacitors and the resistors (the CM sense pair and rk) lie right of the channel, with each pair mirrored about the middle of the array.

The input pair m1/m2 is laid out common-centroid (ABBA ABBA, five fingers a unit) with a dummy at each end. The loads m3/m4 and the second-stage devices are interdigitated in the same way, the common-mode sense devices m13/m14 are interdigitated, the CMFB's sense devices mc1 and mc5 flank the two units of its reference device mc2, and the mirror m9, m17, m10 is laid out ABC CBA. The power-down ties and output clamps sit at the spare ends of the short rows. The tracking-zero devices mz1, mz2 and the replica mr2 each have an n-well of their own, tied to its source by its own tap, and every other PMOS device shares the well on vdd.

![ota2 layout](doc/ota2_layout.png)

`signoff/ota2.toml` signs off ota2 alone: DRC in the kit's deck, LVS against `ip/ota2.sp`, and its open-loop gain with the biquad network and the mixer load around it (bench `ota2_gain`) at tt, ss_cold and ff_hot. In `signoff/txfilter.toml` every bench simulates ota2 from its extracted netlist, with wiring capacitance. The planted layout fault `ota2_pair_finger_crossed` wires one finger of m1 to the other input, which LVS must refuse. The kit's main DRC deck, which the sign-off runs, flags an N+ active area under LU.b only when no part of it comes within 20 um of a substrate tie (its 7.2 latch-up table), so a long row can pass it with its far part out of reach. `tests/test_layout.py` therefore draws ota2 and counts each part of active area farther than the kit's LU.a and LU.b distances from a tie (`tests/latchup.py`, in KLayout's Python), which must be none, and it applies the planted bug `tests/faults/ota2_top_row_taps_dropped.patch`, which takes away the top NMOS row's upper taps, to a copy of the layout script, where the count must find the parts beyond 20 um.

The area, wiring capacitance and gains below come from `signoff run signoff/ota2.toml` in the clean-clone CI run of commit a11f16d (2026-12-24), with the top NMOS row's upper substrate taps of that commit. The latch-up count comes from `tests/test_layout.py` in the same run.

| Figure | ota2 extracted |
|---|---|
| Area | 65,678 um2 (275.0 x 238.8 um) |
| DRC in the kit's deck, LVS against `ip/ota2.sp` | clean, match |
| Parts of active area beyond the kit's 20 um of a tie (LU.a, LU.b) | none, none |
| Wiring capacitance | 3.47 pF |
| Open-loop gain (bench `ota2_gain`), tt, ss_cold, ff_hot | 57.2, 60.4, 53.2 dB |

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
| `tests/` | known-answer tests of the benches' measurements, their stand-in circuits and the planted faults, and the latch-up count of the drawn ota2 |
| `doc/` | the datasheet with its generated row tables and plots, the scripts that make them, the design review table, the failure notes and the run records |

The filter has no logic, so it has no logic bench, synthesis flow or logic fault.
