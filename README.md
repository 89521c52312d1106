# inis-rauch: transmit baseband reconstruction filter

inis-rauch is the transmit baseband reconstruction filter of a 2.4 GHz short-range radio on IHP SG13G2. It takes the differential output of a 50 MS/s transmit DAC, passes the baseband at 0 dB and removes the DAC images ahead of a passive upconversion mixer. It is a fully differential third-order active-RC Butterworth low-pass with its corner at 4.24 MHz, built from a lossy integrator and a multiple-feedback (Rauch) biquad with a Q of 1. It runs from one supply of 1.08 to 1.32 V over -40 to 85 C, on sg13_lv devices, rppd resistors and cap_cmim capacitors.

Each stage has its own two-stage Miller-compensated fully differential OTA with a resistive-sense CMFB. The input pairs are NMOS devices (L of 0.5 and 1 um) behind NMOS cascodes. The second stages are wide PMOS devices at L 0.2 um in weak inversion, whose low source-gate drop leaves the tail, the pair and the cascode at least 66 mV above saturation at every sign-off corner, 1.08 V and -40 or 85 C included. Each cascode gate sits one diode and one rppd drop above its tail, so the pair keeps its margin over temperature. Common-mode loads on the first-stage outputs sense x1 and x2 into one node and return the summed current to both through two mirrors, so they act in common mode only, keep each CMFB loop's plant stable and leave the differential gain free of their mismatch. A start-up device in each OTA pulls x1 and x2 down while the output common mode sits near ground, so the filter starts whatever the DAC's common mode during the supply ramp. The nulling resistor in series with each Miller capacitor is a triode PMOS whose gate comes from a replica of the second stage, so that the compensation zero follows 1/gm of the output device over process, supply and temperature. ota2 is drawn, and every figure of the filter is simulated with ota2's extracted netlist.

The [datasheet](doc/datasheet.md) describes the filter for its users: ports, source and load, every row with its worst corner and origin, the response and noise plots, the output swing and the device choices.

```
 DAC EMF --200 ohm--+-- Rin --+-- ota1 (Rf || Cf) --+-- R1 --X-- R2 --+-- ota2 (R3, C2, C1) --+-- outp/outn
 (50 MS/s, ZOH)     1 pF      |                     |         C1      |                       |   2 kohm || 2 pF
                              vcm, ib1              |                 vcm, ib2                    (mixer input)
                                 ^                                       ^
                                 +------------ bias_tree <-- ibias (10 uA) ----+
```

## Results

Every figure below comes from `signoff run signoff/txfilter.toml` as `.ci/run` ran it in a clean clone of commit 28fe626 (2026-12-20), which ended SIGNOFF PASS for both configurations. The circuits are those of the earlier clean-clone run of commit c224c2d, and the worst figure of every transistor row and its figure at tt repeat that run's to the printed digits. That run had no model row, so the model row's figures come from the run of commit 28fe626 alone. ota2 is simulated from its extracted layout (with wiring capacitance) and every other block from its schematic netlist with estimated wire loads. The sign-off prints each row as "on the schematic", although its netlists folder shows ota2's extracted netlist in every bench. The worst corner is the one of the five sign-off corners where the figure is closest to its limit.

| Row | Limit | tt | Worst | At | Status |
|---|---|---|---|---|---|
| -3 dB frequency | 3 to 6 MHz | 4.24 MHz | 3.44 MHz | ss_hot | met |
| Attenuation at 50 MHz | at least 48 dB | 62.2 dB | 56.8 dB | ff_hot | met |
| Input-referred noise at 1 MHz | at most 40 nV/rtHz | 29.1 | 34.7 | ss_hot | met |
| Input-referred noise at 1 MHz, goal | at most 25 nV/rtHz | 29.1 | 34.7 | ss_hot | missed (stretch) |
| Output offset sigma, 30 samples | at most 8 mV | 1.32 mV | 1.35 mV | ss_hot | met |
| DM phase margin, ota1 | at least 55 deg | 94.5 | 86.3 | ff_hot | met |
| DM phase margin, ota2 | at least 55 deg | 91.3 | 85.0 | ff_cold | met |
| CM phase margin, ota1 | at least 50 deg | 62.5 | 57.0 | ff_cold | met |
| CM phase margin, ota2 | at least 50 deg | 66.3 | 61.3 | ff_cold | met |
| Start-up from a 1 us supply ramp | at most 5 us | 1.74 us | 2.25 us | ss_cold | met |
| Supply power | at most 4 mW at tt | 2.95 mW | | tt | met |
| Gain of a 1 MHz DAC tone | -0.5 to 0.5 dB at tt | -0.04 dB | | tt | met |
| 49 MHz image below the tone | at least 48 dB | 64.0 dB | 57.7 dB | ff_hot | met |
| HD3, 800 mVpp, 500 kHz | at most -55 dBc | -61.2 dBc | -58.6 dBc | ss_hot | met (stretch) |
| Model against transistors, -3 dB | at most 5 % | 0.11 % | 0.34 % | ss_cold | met |

The project adds rows of its own, all met at every corner in the same run. The input-stage headroom rows hold the tails, the CMFB tails, the input pairs and the input cascodes of both OTAs above their saturation voltage by at least 50 mV. The smallest margins are 66.3 mV (ota2's tail, ss_cold), 68.6 mV (ota2's pair, ss_cold), 71.9 mV (ota1's pair, ss_hot), 75.3 mV (ota2's cascode, ss_hot) and 77.1 mV (ota1's cascode, ss_hot). Every headroom row also holds for a DAC common mode from 50 mV below to 80 mV above VDD/2 at every corner, and the filter starts from a supply ramp over 100 mV either side (`make dac-cm`, run records). The open-loop gain of each OTA, measured in place with its real load, is at least 51.1 dB (ota1) and 51.2 dB (ota2), both at ff_hot. The DAC-side 49 MHz image reads -33.84 dB at every corner, against the zero-order-hold value of -33.8 dB.

Every bench that starts from an operating point prints the state it found, and the `op_*` rows hold it at every corner and, on the offset bench, in each of the 30 mismatch samples: both output common modes within 30 mV of VDD/2, ota1's tail current within 180 to 250 uA and ota2's within 180 to 220 uA. The benches start the operating point from a nodeset near the ss_cold state. In the same run it still came from ngspice's transient fallback in the tran and hd3 benches at ss_hot and in 7 of the 30 offset samples at ss_hot, where the state rows held.

The [datasheet](doc/datasheet.md) lists every row with its worst figure, corner and origin, in a table that `make datasheet` generates from a sign-off run, and adds the response over the corners, the noise spectrum, the DAC common-mode range and the largest output swing.

The filter capacitors are trimmed by a 5-bit code on pins trim4 to trim0 (code 13 untrimmed), which scales Cf, C2 and C1 together from 0.76 to 1.33 of nominal in steps of 1.85 %. The trim bench steps all 32 codes at a corner, and its rows of the project hold the error at the best code within 1.5 % of 4.24 MHz, a -3 dB frequency that falls with every code, and 48 dB at 50 MHz within three codes of the best. They held at the five corners and at the pairings of `make pairings` in the runs of `doc/runs.rst`, with at most 0.53 % at the sign-off corners and 1.13 % at ff_wcs_hot, but not yet in a clean-clone sign-off run. The datasheet describes the trim.

Every open item, with its best figure and reason, is listed in `signoff/pending`, which CI prints.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | differential input from the DAC, common mode VDD/2 |
| outp, outn | output | differential output to the mixer, common mode VDD/2 |
| ibias | input | 10 uA bias current into an NMOS diode |
| trim4 to trim0 | input | capacitor trim code, static CMOS levels, code 13 untrimmed |
| vdd, vss | supply | 1.08 to 1.32 V |

You instantiate `txfilter` from `ip/txfilter.sp` together with the leaf blocks in `ip/`. `txfilter_core` is the same circuit with its loop breaks brought out for the stability bench.

## Source and load

Every bench drives the filter from a DAC model: a zero-order hold at 50 MS/s with 1 ns edges, 800 mVpp differential full scale and a VDD/2 common mode, through 200 ohm and 1 pF per side. Gains and image levels are referred to the DAC's EMF node ahead of the 200 ohm. The bias current comes through 10 Mohm and 1 pF. The outputs are loaded with 2 kohm in parallel with 2 pF across them, which stands for the mixer. The DAC resistors and the load are noiseless in the noise bench, so that only the filter's own noise counts.

## Layout of ota2

ota2 is drawn by `layout/ota2.py`, which places the kit's PCells one instance at a time and draws every wire itself. The transistors stand in rows that end flush against a channel of vertical Metal3 trunks, one for each net. Each row has its substrate or well taps along its lower edge, its source and drain tracks in Metal2 above the taps, and its gate tracks above the devices. The two halves of each differential net run on either side of the rails and single nets, so that outp and outn, x1 and x2 see the same neighbours. The capacitors and the resistors (the CM sense pair and rk) lie right of the channel, with each pair mirrored about the middle of the array.

The input pair m1/m2 is laid out common-centroid (ABBA ABBA ABBA, five fingers a unit) with a dummy at each end. The loads m3/m4, the second-stage devices and the CMFB pairs are interdigitated in the same way, the common-mode sense devices m13/m14 are interdigitated, and the mirror m9, m17, m10 is laid out ABC CBA. The tracking-zero devices mz1, mz2 and the replica mr2 each have an n-well of their own, tied to its source by its own tap, and every other PMOS device shares the well on vdd.

![ota2 layout](doc/ota2_layout.png)

`signoff/ota2.toml` signs off ota2 alone: DRC in the kit's deck, LVS against `ip/ota2.sp`, and its open-loop gain with the biquad network and the mixer load around it (bench `ota2_gain`) at tt, ss_cold and ff_hot. In `signoff/txfilter.toml` every bench simulates ota2 from its extracted netlist, with wiring capacitance. The planted layout fault `ota2_pair_finger_crossed` wires one finger of m1 to the other input, which LVS must refuse.

The area, wiring capacitance and gains below come from `signoff run signoff/ota2.toml` in the clean-clone CI run of commit 04f2b7e (2026-12-20). The other rows compare `signoff sim signoff/txfilter.toml ac --corner tt` and `signoff sim signoff/txfilter.toml loop --corner tt,ff_cold --at code=13`, each run once with `--schematic` and once with ota2 extracted, on the same circuits.

| Figure | Schematic | ota2 extracted |
|---|---|---|
| Area | | 62,270 um2 (273.2 x 227.9 um) |
| DRC in the kit's deck, LVS against `ip/ota2.sp` | | clean, match |
| Wiring capacitance | | 3.36 pF |
| Open-loop gain (bench `ota2_gain`), tt, ss_cold, ff_hot | | 57.8, 61.1, 53.9 dB |
| -3 dB frequency, tt | 4.269 MHz | 4.274 MHz |
| Attenuation at 50 MHz, tt | 63.52 dB | 63.46 dB |
| ota2 gain in place, tt | 56.60 dB | 56.60 dB |
| DM phase margin of ota2, tt | 93.8 deg at 40.0 MHz | 92.7 deg at 39.8 MHz |
| CM phase margin of ota2, tt | 71.0 deg at 17.8 MHz | 70.2 deg at 17.3 MHz |
| DM phase margin of ota2, ff_cold | 88.2 deg at 55.6 MHz | 87.1 deg at 55.5 MHz |
| CM phase margin of ota2, ff_cold | 66.3 deg at 24.0 MHz | 65.7 deg at 23.3 MHz |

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

Further targets run the one-off checks recorded in `doc/runs.rst`: `make noise-devices` lists the largest noise contributors at ss_hot, `make pairings` runs the corner pairings and the supply and temperature crossings that the five sign-off corners leave out, the trim bench included, `make cm-step` runs the common-mode current step, `make dac-cm` finds the range of DAC common mode over which every headroom row holds at each corner, `make swing` finds the largest output swing at tt, ss_cold and ff_hot, and `make record` runs the long GFSK and 8DPSK records through the model at every corner and reports the image bands and the error vector magnitude (`make record-plot` draws their spectrum).

## Repository

| Folder | Contents |
|---|---|
| `ip/` | one block a file: bias_tree, ota1, ota2, res_array, cap_array and the top level |
| `layout/` | the script that draws ota2 from the kit's PCells, and the one that renders its picture |
| `model/` | the behavioural model of the filter and its bench, which fits both OTAs, the resistor and the capacitor units from block simulations at each corner |
| `benches/` | ngspice testbenches, their shared operating-point includes and ota2 replicas, the DAC tone generator and its generated sources, and the scripts of the one-off runs |
| `signoff/` | the sign-off configurations of the filter and of the drawn ota2, the locked limits and the pending list |
| `sweeps/` | configurations for the recorded sweeps |
| `tests/` | known-answer tests of the benches' measurements, their stand-in circuits and the planted faults |
| `doc/` | the datasheet with its generated row tables and plots, the scripts that make them, the design review table, the failure notes and the run records |

The filter has no logic, so it has no logic bench, synthesis flow or logic fault.
