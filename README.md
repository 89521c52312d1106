# inis-rauch: transmit baseband reconstruction filter

inis-rauch is the transmit baseband reconstruction filter of a 2.4 GHz short-range radio on IHP SG13G2. It takes the differential output of a 50 MS/s transmit DAC, passes the baseband at 0 dB and removes the DAC images ahead of a passive upconversion mixer. It is a fully differential third-order active-RC Butterworth low-pass with its corner at 4.24 MHz, built from a lossy integrator and a multiple-feedback (Rauch) biquad with a Q of 1. It runs from one supply of 1.08 to 1.32 V over -40 to 85 C, on sg13_lv devices, rppd resistors and cap_cmim capacitors.

Each stage has its own two-stage Miller-compensated fully differential OTA with a resistive-sense CMFB. The input pairs are NMOS devices (L of 0.5 and 1 um) behind NMOS cascodes, which keeps the input stage in saturation at 1.08 V and -40 C. The nulling resistor in series with each Miller capacitor is a triode PMOS whose gate comes from a replica of the second stage, so that the compensation zero follows 1/gm of the output device over process, supply and temperature.

```
 DAC EMF --200 ohm--+-- Rin --+-- ota1 (Rf || Cf) --+-- R1 --X-- R2 --+-- ota2 (R3, C2, C1) --+-- outp/outn
 (50 MS/s, ZOH)     1 pF      |                     |         C1      |                       |   2 kohm || 2 pF
                              vcm, ib1              |                 vcm, ib2                    (mixer input)
                                 ^                                       ^
                                 +------------ bias_tree <-- ibias (10 uA) ----+
```

## Results

Every figure below comes from `signoff run signoff/txfilter.toml` as `.ci/run` ran it in a clean clone of commit ff77154 (2026-12-19), with every block simulated from its schematic netlist with estimated wire loads. No block is drawn or extracted yet. The worst corner is the one of the five sign-off corners where the figure is closest to its limit.

| Row | Limit | tt | Worst | At | Status |
|---|---|---|---|---|---|
| -3 dB frequency | 3 to 6 MHz | 4.24 MHz | 3.45 MHz | ss_hot | met |
| Attenuation at 50 MHz | at least 48 dB | 59.3 dB | 54.1 dB | ff_hot | met |
| Input-referred noise at 1 MHz | at most 40 nV/rtHz | 28.1 | 33.4 | ss_hot | met |
| Input-referred noise at 1 MHz, goal | at most 25 nV/rtHz | 28.1 | 33.4 | ss_hot | missed (stretch) |
| Output offset sigma, 30 samples | at most 8 mV | 1.24 mV | 1.31 mV | ff_hot | met |
| DM phase margin, ota1 | at least 55 deg | 76.2 | 68.4 | ff_cold | met |
| DM phase margin, ota2 | at least 55 deg | 91.0 | 84.4 | ff_cold | met |
| CM phase margin, ota1 | at least 50 deg | 66.6 | 60.2 | ff_cold | met |
| CM phase margin, ota2 | at least 50 deg | 67.0 | 61.2 | ff_cold | met |
| Start-up from a 1 us supply ramp | at most 5 us | 1.74 us | 2.31 us | ss_cold | met |
| Supply power | at most 4 mW at tt | 2.73 mW | | tt | met |
| Gain of a 1 MHz DAC tone | -0.5 to 0.5 dB at tt | -0.03 dB | | tt | met |
| 49 MHz image below the tone | at least 48 dB | 62.6 dB | 55.9 dB | ff_hot | met |
| HD3, 800 mVpp, 500 kHz | at most -55 dBc | -60.3 dBc | -57.3 dBc | ff_hot | met (stretch) |
| Model against transistors, -3 dB | at most 5 % | | | | not built |

The project adds rows of its own. The input-stage headroom rows hold the tails, the input pairs and the input cascodes of both OTAs at least 50 mV above their saturation voltage. They are met at every corner except the cascodes at ss_hot (25.2 mV in ota1, 14.7 mV in ota2), which stand in `signoff/pending`. The open-loop gain of each OTA, measured in place with its real load, is at least 50.7 dB (ota1) and 51.5 dB (ota2), both at ff_hot. The DAC-side 49 MHz image reads -33.84 dB at every corner, against the zero-order-hold value of -33.8 dB.

Every bench that starts from an operating point prints the state it found, and the `op_*` rows hold it at every corner and, on the offset bench, in each of the 30 mismatch samples: both output common modes within 30 mV of VDD/2, ota1's tail current within 180 to 250 uA and ota2's within 180 to 220 uA. The benches start the operating point from a nodeset near the ss_cold state, from which it converges directly where ngspice otherwise falls back to a transient operating point.

Every open item, with its best figure and reason, is listed in `signoff/pending`, which CI prints.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | differential input from the DAC, common mode VDD/2 |
| outp, outn | output | differential output to the mixer, common mode VDD/2 |
| ibias | input | 10 uA bias current into an NMOS diode |
| vdd, vss | supply | 1.08 to 1.32 V |

You instantiate `txfilter` from `ip/txfilter.sp` together with the leaf blocks in `ip/`. `txfilter_core` is the same circuit with its loop breaks brought out for the stability bench.

## Source and load

Every bench drives the filter from a DAC model: a zero-order hold at 50 MS/s with 1 ns edges, 800 mVpp differential full scale and a VDD/2 common mode, through 200 ohm and 1 pF per side. Gains and image levels are referred to the DAC's EMF node ahead of the 200 ohm. The bias current comes through 10 Mohm and 1 pF. The outputs are loaded with 2 kohm in parallel with 2 pF across them, which stands for the mixer. The DAC resistors and the load are noiseless in the noise bench, so that only the filter's own noise counts.

## Using the project

You need ngspice, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with venv, and `signoff`, the project's sign-off tool. Two commands cover the work:

| Command | What it does |
|---|---|
| `make` | installs the Python packages in `.venv` and runs every bench at tt, printing its figures |
| `make check` | regenerates the DAC tone sources, runs the tests, then `signoff run` on `signoff/txfilter.toml` |

The last line of `signoff run` decides the state of the design. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on `signoff/pending`, and it is not a sign-off.

Further targets run the one-off checks recorded in `doc/runs.rst`: `make noise-devices` lists the largest noise contributors at ss_hot, `make pairings` runs the corner pairings that the five sign-off corners leave out, and `make cm-step` runs the common-mode current step.

## Repository

| Folder | Contents |
|---|---|
| `ip/` | one block a file: bias_tree, ota1, ota2, res_array, cap_array and the top level |
| `benches/` | ngspice testbenches, their shared operating-point includes, the DAC tone generator and its generated sources |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `sweeps/` | configurations for the recorded sweeps |
| `tests/` | known-answer tests of the benches' measurements, their stand-in circuits and the planted faults |
| `doc/` | the design review table, the failure notes and the run records |

The filter has no logic, so it has no logic bench, synthesis flow or logic fault.
