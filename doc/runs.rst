Run records
===========

These are the one-off runs that back the design review and the results table.
Each names its command, date, corner and result. All were made on
2026-12-19 from the schematic netlists with estimated wire loads, on the code
of commit 338ae0e unless a run says otherwise.

Loop margins, two injections against one
----------------------------------------

Command: ``signoff sim signoff/txfilter.toml loop --corner tt``, with ota2
extracted, on commit 545b8a5. The loop bench prints the two-injection margin
and the margin read from the voltage injection alone at every break. The CM
break of ota2 lies between cmo and cmg, which every common-mode path of ota2
now passes (finding C2).

.. list-table::
   :header-rows: 1

   * - Break
     - Crossover (MHz)
     - Two injections (deg)
     - Voltage injection alone (deg)
   * - ota1, DM
     - 52.5
     - 94.5
     - 98.1
   * - ota2, DM
     - 52.1
     - 91.3
     - 104.1
   * - ota1, CM
     - 19.2
     - 62.5
     - 76.4
   * - ota2, CM
     - 19.9
     - 66.3
     - 83.1

The single injection reads every margin high, by 14 to 17 deg on the CM
breaks, as the review predicted for a break between a diode and a gate.

Common-mode current step
------------------------

Command: ``make cm-step`` (bench ``cm_step`` of ``sweeps/stability.toml``,
with ota2 extracted), corner tt, on commit 545b8a5. A 0.5 uA step enters the
CMFB diode node of ota1 at 1 us and of ota2 at 3 us, with the loops closed.

.. list-table::
   :header-rows: 1

   * - Loop
     - Settled shift (mV)
     - Peak above the settled shift (%)
     - Swing back past the settled shift (%)
   * - ota1, CM
     - 0.94
     - 10.4
     - 0.0
   * - ota2, CM
     - 1.85
     - 19.8
     - 0.005

The response has no ringing. A second-order loop with a 62 deg margin swings
back by about 0.7 % and one with 50 deg by 3.3 %, so the swing-back is
consistent with the two-injection margins of 62.5 and 66.3 deg and not with a
margin near 50 deg. The peak above the settled shift does not come from the
crossover. It decays monotonically over about a microsecond, and it matches a
low-frequency doublet in the loop gain. The ota2 CM loop gain, read by the loop
bench's two injections, rises from 32.0 dB at 10 kHz to 33.6 dB at 300 kHz.
With mk3 gone, the doublet is no longer the cascode bias (it was 2.7 dB
before). Its likely source is the inner loop through the tail, whose input
common mode follows the outputs through C2 above a few hundred kilohertz and
through R2 and R3 below, which was not isolated further. Note that the peak is
therefore not a measure of the margin in this circuit.

Tail currents at ss_cold
------------------------

Command: ``.ci/run`` in a clean clone of commit c224c2d, which runs
``signoff run signoff/txfilter.toml`` with ota2 extracted, 2026-12-19. The
tail currents are the ``op_tail1_ua`` and ``op_tail2_ua`` figures of the
``ac`` bench: ota1's from its m0, ota2's from the replica of its m0 held at the
same voltages.

.. list-table::
   :header-rows: 1

   * - OTA
     - tt (uA)
     - ss_cold (uA)
     - Change
   * - ota1
     - 211.1
     - 204.2
     - -3.3 %
   * - ota2
     - 204.3
     - 199.4
     - -2.4 %

Both lie within 5 % of tt at ss_cold. At ff_hot ota1's tail reads 240.9 uA,
14 % above tt, because its 0.45 V of VDS lies far from the drain of its bias
diode, and ota2's reads 215.0 uA (+5 %). Before ota2's bias diode got its
drain-holding device mq, ota2's tail fell by 5.5 % at ss_cold (190.1 against
201.2 uA, run on commit 07e4b18), which missed this check.

Operating point at every corner
-------------------------------

Command: ``.ci/run`` in a clean clone of commit c224c2d, 2026-12-19, with
ota2 extracted. Every bench that starts from an operating point prints the
state it found, and the ``op_*`` rows hold it. The benches start from
``benches/op_setup.inc``, a nodeset near the ss_cold state of the final
circuits. The state is the same in every bench to within 0.01 mV and 0.01 uA
(the two transient benches start with the DAC at its first sample). Common
modes are given less VDD/2.

.. list-table::
   :header-rows: 1

   * - Corner
     - ota1 common mode (mV)
     - ota2 common mode (mV)
     - ota1 tail (uA)
     - ota2 tail (uA)
   * - tt
     - -4.07
     - -1.72
     - 211.1
     - 204.3
   * - ss_cold
     - -6.39
     - 0.53
     - 204.2
     - 199.4
   * - ss_hot
     - -4.97
     - -2.99
     - 208.5
     - 200.5
   * - ff_cold
     - -3.01
     - -0.22
     - 217.9
     - 210.2
   * - ff_hot
     - -1.35
     - -3.20
     - 240.9
     - 215.0

The offset bench's 30 mismatch samples at each corner read as follows.

.. list-table::
   :header-rows: 1

   * - Corner
     - ota1 common mode (mV)
     - ota2 common mode (mV)
     - ota1 tail (uA)
     - ota2 tail (uA)
   * - tt
     - -15.7 to 10.4
     - -11.4 to 13.9
     - 206.4 to 216.4
     - 200.8 to 207.8
   * - ss_cold
     - -16.7 to 7.0
     - -8.3 to 14.7
     - 198.9 to 211.6
     - 195.1 to 203.6
   * - ss_hot
     - -15.5 to 8.2
     - -11.7 to 11.1
     - 204.7 to 213.6
     - 197.7 to 203.2
   * - ff_cold
     - -15.7 to 12.8
     - -11.0 to 17.0
     - 211.7 to 224.8
     - 205.6 to 214.7
   * - ff_hot
     - -14.2 to 14.3
     - -13.8 to 13.9
     - 236.2 to 245.8
     - 211.9 to 217.9

The operating point converged directly in the ac, noise, loop and headroom
benches at every corner. It came from ngspice's transient fallback in the tran
and hd3 benches at ss_hot and in 7 of the 30 offset samples at ss_hot (the
run logs show "Transient op started"), and in every such run the state rows
held. On the circuits before this change the same starting point, then tuned
to their ss_cold state, made every bench and all 150 offset samples converge
directly (commit 28fa9f2), which shows how narrow its reach is. ota2's tail
reaches 217.9 uA in one ff_hot sample, 1 % under the 220 uA of its row.

Passive ladder through the transient bench
-------------------------------------------

Command: ``make test`` (``test_tran_ladder_against_ac``), with the passive
third-order RC ladder of ``tests/cases/rc_ladder.sp`` in place of the filter.
The transient bench reads an image rejection of 54.84 dB at 49 MHz. An AC run
of the same ladder with the same source and load gives 54.80 dB between 1 and
49 MHz, so the two agree within 0.05 dB, well inside 1 dB. The DAC-side image
of the same run reads -33.84 dB.

Noise contributions at ss_hot
-----------------------------

Command: ``make noise-devices``, corner ss_hot, on commit 07e4b18, before
ota2's bias change (the input-referred noise of commit 338ae0e at ss_hot is
33.40 nV/rtHz). The input-referred noise is
33.4 nV/rtHz at 1 MHz (33.7 nV/rtHz at the output). Summed in power at the
output, the filter resistors give 28.4 nV/rtHz, ota1 11.7 and ota2 13.9, close
to the plan's budget of 28 and 13 for each OTA. The largest single sources
are R2 (14.9 nV/rtHz at the output from each side), then the first-stage loads
m3 and m4 of ota2 (7.9 each, of which 6.1 is flicker noise), then R3, R1 and
Rf (6.6 to 6.9 each).

Corner pairings left out of sign-off
------------------------------------

Command: ``make pairings`` (``sweeps/pairings.toml``, with ota2 extracted),
on commit 954ac47, 2026-12-19. Corners: ss devices with bcs passives, hot and
cold, ff devices with wcs passives, hot, and sf and fs devices at 1.08 V, hot
and cold, with tt for reference. The run ended SIGNOFF PASS on its rows of
that commit, which held only the tails of the headroom. The pair and cascode
margins below come from the logs of the same run, and the configuration now
holds rows for them too, so that the next run shows the miss.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - At
   * - -3 dB frequency
     - 3 to 6 MHz
     - 3.48 MHz
     - ff_wcs_hot
   * - Attenuation at 50 MHz
     - at least 48 dB
     - 57.4 dB
     - ss_bcs_hot
   * - DM phase margin, ota1 and ota2
     - at least 55 deg
     - 87.9 and 86.2 deg
     - ff_wcs_hot, sf_cold
   * - CM phase margin, ota1 and ota2
     - at least 50 deg
     - 62.4 and 63.4 deg
     - ff_wcs_hot, ss_bcs_cold
   * - Tail headroom, ota1 and ota2
     - at least 50 mV
     - 78.5 and 65.7 mV
     - ss_bcs_cold
   * - Pair headroom, ota1 and ota2
     - at least 50 mV
     - 56.1 and 54.2 mV
     - ss_bcs_hot, ss_bcs_cold
   * - Cascode headroom, ota1 and ota2
     - at least 50 mV
     - 51.6 and 42.1 mV
     - fs_hot

ota2's cascode misses its 50 mV at fs_hot, with fast NMOS and slow PMOS devices
at 1.08 V and 85 C. The slow PMOS raises m5's source-gate drop and lowers x1,
and the fast NMOS lowers the pair's VGS and raises the tail, so both ends of
the stack close in. The pair has 71.9 mV there, but moving the split toward the
cascode would take the pair under 50 mV at ss_bcs_cold, where the low sheet
resistance shrinks the drop on rk. On commit 675c8c4, before this redesign,
ota2's cascode read -18.4 mV there and ota1's -1.5 mV. The sign-off corners
do not include fs_hot, and this miss is not fixed yet.

The operating point came from ngspice's transient fallback in the ac, loop
and headroom benches at ss_bcs_hot and in the loop bench at ss_bcs_cold. That
run held no state rows, but the state those benches printed there (common
modes within 6.5 mV of VDD/2, tails of 199 to 209 uA) meets the state rows
that the sweep holds now.

Crossed corners
---------------

Each block's shortest bench was run once outside CI at the crossings that the
specification's ranges allow and the sign-off corners leave out: fast devices
at 1.08 V, hot and cold, slow devices at 1.32 V, cold and hot, and fast
devices with wcs passives, cold. The commands were ``signoff sim
sweeps/pairings.toml BENCH --corner C`` for the benches ``headroom`` (the bias
tree and both OTAs at their operating point), ``ac`` (both OTAs' gain in place
and the arrays through the -3 dB frequency), ``ota2_gain`` (ota2 alone with
the biquad around it) and ``loop``, on commit 6f54c4a with ota2 extracted. The
circuits are those of the clean-clone run on commit c224c2d. Every row of the
sweep was met at every crossing, so nothing was mended.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - At
   * - -3 dB frequency
     - 3 to 6 MHz
     - 3.456 and 5.315 MHz
     - ss_highv_hot, ff_lowv_cold
   * - Attenuation at 50 MHz
     - at least 48 dB
     - 56.8 dB
     - ff_lowv_hot
   * - OTA gain in place, ota1 and ota2
     - at least 50 dB
     - 50.5 and 50.7 dB
     - ff_lowv_hot
   * - ota2 gain alone with the biquad
     - at least 50 dB
     - 52.0 dB
     - ff_lowv_hot
   * - DM phase margin, ota1 and ota2
     - at least 55 deg
     - 88.6 and 86.0 deg
     - ff_lowv_hot, ff_lowv_cold
   * - CM phase margin, ota1 and ota2
     - at least 50 deg
     - 59.5 and 62.3 deg
     - ff_lowv_cold
   * - Tail headroom, ota1 and ota2
     - at least 50 mV
     - 164.2 and 146.4 mV
     - ff_lowv_cold
   * - Pair headroom, ota1 and ota2
     - at least 50 mV
     - 58.8 and 72.0 mV
     - ff_lowv_hot, ff_lowv_cold
   * - Cascode headroom, ota1 and ota2
     - at least 50 mV
     - 111.1 and 96.5 mV
     - ff_lowv_hot
   * - Output common mode less VDD/2
     - within 30 mV
     - -5.2 mV
     - ss_highv_cold
   * - Tail current, ota1 and ota2
     - 180 to 250 and 180 to 220 uA
     - 225.0 and 210.2 uA
     - ff_lowv_hot, ff_wcs_cold

The closest figures are the OTA gains at ff_lowv_hot, where the fast devices'
output conductance is highest and 1.08 V leaves the least drain voltage, and
ota1's pair headroom there. The sweep now holds these corners and rows, so
``make pairings`` repeats them.

Predistortion of the capacitors
-------------------------------

A development deck with the same source and load as the ``ac`` bench, which
is not part of the project, was swept over the predistortion factor of
``cap_array`` at tt. A factor of 0.95 put tt at 4.26 MHz and 0.955 at
4.24 MHz with the OTAs of the first cut. The sign-off run on commit 338ae0e
reads 4.239 MHz at tt with 0.955. After both OTAs were redesigned the factor
became 0.933, and the clean-clone run of commit c224c2d reads 4.241 MHz at tt
with ota2 extracted.

DAC common-mode range
---------------------

Command: ``make dac-cm`` (benches ``headroom`` and ``startup`` of
``sweeps/dac_cm.toml``, with ota2 extracted), on commit 88936a9 (the circuits
of commit 7676a2f), 2026-12-20, at all five corners. The DAC common mode is
moved from -100 to +100 mV around VDD/2 in 10 mV steps, and each range is the
widest run of steps around zero over which every headroom row keeps 50 mV and
the start-up from a supply ramp settles within 5 us with both differential
outputs within 30 mV. A DAC shift of dV moves the input common mode of ota1
by dV/2, so the tail of ota1 loses room when the DAC common mode falls and its
cascode when it rises. ota2 does not see the DAC common mode, and its rows
hold over the whole sweep at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Every row (mV)
     - Low end limited by
     - High end limited by
   * - tt
     - -100 to +100
     - end of sweep
     - end of sweep
   * - ss_cold
     - -50 to +100
     - ota1 tail, 49.0 mV at -60 mV
     - end of sweep
   * - ss_hot
     - -100 to +80
     - end of sweep
     - ota1 cascode, 47.0 mV at +90 mV
   * - ff_cold
     - -100 to +100
     - end of sweep
     - end of sweep
   * - ff_hot
     - -100 to +100
     - end of sweep
     - end of sweep

Every headroom row holds for a DAC common mode from 50 mV below to 80 mV above
VDD/2 at every corner. The start-up settles within 2.30 us (ss_cold) at every
step of every corner, and both differential outputs end below 4 uV. The
earlier run on commit 545b8a5, before ota1's bias mirrors were lengthened,
gave -60 to +70 mV from the headroom rows alone, with ota1's tail at 47.1 mV
at -70 mV (ss_cold) and its cascode at 46.5 mV at +80 mV (ss_hot).

Planted fault
-------------

Command: ``signoff sim signoff/txfilter.toml startup`` on a copy patched with
``tests/faults/ota1_cmfb_inputs_swapped.patch``, made before ota2's bias
change of commit 338ae0e. With the inputs of ota1's CMFB error amplifier
exchanged, the output common mode of ota1 runs towards a rail (1.12 V at tt,
0.07 V at ss_cold), and the start-up bench reads 12 us (the whole run, never
settled) at every corner. On commit 338ae0e the ``faults`` check of
``signoff run signoff/txfilter.toml`` passed, so the ``startup`` row still
catches the fault.

The patch was regenerated for the input stage of commit a07f859 with the same
exchange of the gates of mc1 and mc2. The start-up bench on the patched copy
reads 12 us at all five corners.

ota2 drawn and extracted
------------------------

Commands: ``signoff run signoff/ota2.toml``, and ``signoff sim
signoff/txfilter.toml BENCH --corner CORNER`` for the benches ``ac`` and
``loop``, once with ota2 extracted and once with ``--schematic``. All were run
on 2026-12-19 with the ota2 netlist of commit 1c018b5 and the layout that
``make layout`` draws from it, before ota1's redesign was merged. The README's
table under Layout of ota2 comes from the later clean-clone run of commit
c224c2d instead.

``signoff run signoff/ota2.toml`` ended SIGNOFF PASS: DRC clean in the kit's
deck, LVS matched, the gain row met at every corner, and the planted fault
``ota2_pair_finger_crossed`` refused by LVS. The other benches of the filter
ran once each at tt with ota2 extracted, with no schematic run beside them:

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures at tt
   * - ``noise``
     - 28.9 nV/rtHz at the input at 1 MHz
   * - ``startup``
     - settled in 1.74 us, 2.70 mW
   * - ``tran``
     - tone gain -0.035 dB, image 61.5 dB below the tone, DAC image -33.84 dB
   * - ``hd3``
     - -58.8 dBc at 794 mVpp
   * - ``offset``
     - output offset sigma 1.21 mV over 30 samples
   * - ``headroom``
     - ota2's tail 173.9 mV, CMFB tail 197.2 mV, pair 83.2 mV and cascode
       175.9 mV above saturation

The extracted capacitance of the nets that the margins depend on is listed
below, from ``signoff extract signoff/ota2.toml``. The 0.77 pF from ib to vss
follows the gate area of the bias devices and the second-stage sinks.

.. list-table::
   :header-rows: 1

   * - Net
     - Total (fF)
     - Largest share (fF)
   * - outp, outn
     - 532, 522
     - 255, 250 to vdd
   * - x1, x2
     - 331, 321
     - 110, 102 to vdd
   * - cmo, cmg
     - 39, 27
     - 15 from cmg to vdd
   * - cms
     - 56
     - 26 to vss

Model against the transistors
-----------------------------

Command: ``signoff sim signoff/txfilter.toml model --corner CORNER`` for each
of the five corners, on commit cbfc4eb, 2026-12-19, with ota2 extracted.
The bench (``python -m model.bench``) simulates the rppd unit, the 1.8 kohm
input resistor and one MIM unit, each OTA open loop in its load, the bias
tree and the filter's own response from the DAC EMF, then evaluates the
model from those values. You find its decks, ``parameters.json`` and
``responses.csv`` (both responses in dB and degrees) in the run folder under
``build/signoff/txfilter.sim.model/spec/model/CORNER``.

.. list-table::
   :header-rows: 1

   * - Corner
     - -3 dB, transistors (MHz)
     - -3 dB, model (MHz)
     - Error (%)
     - Ideal OTAs (MHz)
     - Corner shift (%)
     - 50 MHz, transistors (dB)
     - 50 MHz, model (dB)
     - Noise, model (nV/rtHz)
   * - tt
     - 4.241
     - 4.245
     - 0.11
     - 4.542
     - -6.5
     - 62.23
     - 62.38
     - 29.1
   * - ss_cold
     - 3.602
     - 3.615
     - 0.34
     - 3.793
     - -4.7
     - 67.91
     - 66.94
     - 26.2
   * - ss_hot
     - 3.443
     - 3.454
     - 0.31
     - 3.722
     - -7.2
     - 66.77
     - 66.82
     - 34.6
   * - ff_cold
     - 5.335
     - 5.334
     - 0.007
     - 5.641
     - -5.4
     - 57.08
     - 57.21
     - 23.5
   * - ff_hot
     - 5.097
     - 5.097
     - 0.004
     - 5.538
     - -8.0
     - 56.76
     - 57.09
     - 31.1

The corner shift is the model's -3 dB frequency against the same resistors
and capacitors with ideal OTAs. The model's DC gain lies within 0.18 dB of
0 dB at every corner, and the model's noise at 1 MHz agrees with the
``noise`` bench (29.1 at tt and 34.7 nV/rtHz at ss_hot in the results table).
The model reads the 50 MHz attenuation 1.0 dB low at ss_cold, where the
two-pole form misses ota1 most (see the design failure notes).

The OTA figures below come from the same runs. A0, GBW and p2 belong to the
source behind the output resistance, so A0 lies above the gain into the load
(by 1.0 dB for ota1 and 1.3 dB for ota2 at tt). p2 sits at its bound of
100 GHz in six of the ten fits and lies between 0.45 and 81 GHz in the others.

.. list-table::
   :header-rows: 1

   * - Corner
     - ota1 A0 (dB), GBW (MHz), Rout (ohm)
     - ota2 A0 (dB), GBW (MHz), Rout (ohm)
     - Input capacitance, ota1, ota2 (fF)
     - Input noise at 1 MHz, ota1, ota2 (nV/rtHz)
     - Power, ota1, ota2, bias tree (mW)
   * - tt
     - 57.8, 58.1, 140
     - 56.7, 75.5, 118
     - 614, 1448
     - 5.17, 5.69
     - 1.27, 1.60, 0.04
   * - ss_cold
     - 61.1, 66.2, 104
     - 59.1, 85.9, 102
     - 640, 1516
     - 4.29, 4.57
     - 1.21, 1.29, 0.04
   * - ss_hot
     - 56.3, 44.9, 156
     - 54.9, 58.2, 131
     - 592, 1409
     - 6.21, 6.95
     - 1.14, 1.42, 0.04
   * - ff_cold
     - 59.8, 81.6, 118
     - 58.8, 104.9, 101
     - 663, 1543
     - 4.01, 4.35
     - 1.44, 1.80, 0.05
   * - ff_hot
     - 53.3, 60.0, 159
     - 53.4, 72.4, 129
     - 624, 1443
     - 5.73, 6.62
     - 1.51, 1.97, 0.05

Model above the first image and its fit
---------------------------------------

Command: ``signoff sim signoff/txfilter.toml model --corner CORNER --out
build/final/model_CORNER`` for each of the five corners, on commit e943863,
2026-12-20, with ota2 extracted. The circuits are those of the table above.
The attenuation is taken below the gain at 10 kHz, and the misfit is the
largest difference between each OTA's two-pole fit and its simulated gain
from 1 kHz to 60 MHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - 100 MHz, transistors, model (dB)
     - 150 MHz, transistors, model (dB)
     - 200 MHz, transistors, model (dB)
     - Largest difference (dB)
     - Misfit, ota1 (dB, deg)
     - Misfit, ota2 (dB, deg)
   * - tt
     - 74.01, 75.88
     - 78.53, 82.44
     - 82.40, 86.83
     - 4.43
     - 0.44, 2.4
     - 0.89, 1.3
   * - ss_cold
     - 80.67, 81.03
     - 84.70, 87.84
     - 87.03, 92.31
     - 5.28
     - 1.81, 17.1
     - 1.01, 2.6
   * - ss_hot
     - 76.87, 79.29
     - 80.96, 85.36
     - 85.37, 89.54
     - 4.40
     - 0.86, 5.9
     - 1.35, 1.7
   * - ff_cold
     - 70.61, 71.78
     - 76.06, 78.99
     - 79.56, 83.77
     - 4.20
     - 0.22, 0.2
     - 0.51, 0.7
   * - ff_hot
     - 68.40, 70.18
     - 73.80, 76.78
     - 78.85, 81.36
     - 2.97
     - 0.01, 0.3
     - 0.75, 1.3

The model reads more attenuation than the transistors at every one of these
frequencies, by up to 5.28 dB at ss_cold and 200 MHz, because its OTAs keep
the output resistance fitted up to 50 MHz while ota2's rises above it. The
row ``model_atten_high`` holds the largest difference under 6 dB. The fit
refuses a misfit beyond 2.5 dB or 25 deg, and ota1 at ss_cold, at 1.81 dB and
17.1 deg, comes closest.

Doubled C2 against the model
----------------------------

Command: ``signoff sim signoff/txfilter.toml model --corner CORNER`` for each
of the five corners on a copy of commit e02947e patched with
``tests/faults/cap_array_c2_units_doubled.patch``, 2026-12-19, with ota2
extracted. With C2 at 8 units a side, the model, which keeps the design's
4 units, misses the transistors by 64 to 67 % at every corner, so the
``model_f3db`` row catches the fault everywhere. The ``f3db`` row of the
``ac`` bench would catch it only at tt, ss_cold and ss_hot.
``signoff run signoff/txfilter.toml --only faults`` on commit 4b3b6d6 then
planted the patch in its own copy of the project and ran the row at every
corner: it failed at all five, from 63.76 to 66.64 %, and the faults check
passed both of its items.

.. list-table::
   :header-rows: 1

   * - Corner
     - -3 dB, transistors (MHz)
     - -3 dB, model (MHz)
     - Error (%)
   * - tt
     - 2.576
     - 4.253
     - 65.1
   * - ss_cold
     - 2.171
     - 3.617
     - 66.6
   * - ss_hot
     - 2.100
     - 3.458
     - 64.7
   * - ff_cold
     - 3.222
     - 5.344
     - 65.9
   * - ff_hot
     - 3.120
     - 5.110
     - 63.8

Long modulated record
---------------------

Command: ``make record RUN=build/signoff/txfilter``, which is not part of CI.
It reads each corner's ``parameters.json`` from the model bench's folder of
the sign-off run that ``RUN`` names (``RUN/spec/model/CORNER/``) and runs
``python -m model.record`` on all five corners. A file whose corner field is
not its folder's corner, or whose commit is not the checkout's HEAD (or the
commit given with ``--commit``), is refused. The model bench stamps the commit
into the file, with ``-dirty`` when tracked files differ from it, so you
commit before the sign-off run whose parameters the record uses. Nothing is
kept between runs. The summary, which names the run and the commit, is
written to ``build/record/summary.txt`` and the figures to
``build/record/figures.csv``.
``make record-plot`` draws ``doc/record_spectrum.png`` from the 2 Mb/s GFSK
record at tt and at the corner with the worst image band.

Three baseband records are generated from fixed seeds. Each is 4 ms long at
the DAC rate of 50 MS/s and repeats without a step, so it can be filtered as
one period. Its larger peak of I and Q lies 1 dB below the DAC's full scale of
400 mV differential (800 mVpp). The DAC is not quantized in the record.

.. list-table::
   :header-rows: 1

   * - Record
     - Data
     - Shaping
     - Wanted band
   * - GFSK, 1 Mb/s
     - 4000 bits
     - Gaussian, BT 0.5, index 0.5, deviation 250 kHz
     - 0 to 1 MHz
   * - GFSK, 2 Mb/s
     - 8000 bits
     - Gaussian, BT 0.5, index 0.5, deviation 500 kHz
     - 0 to 2 MHz
   * - 8DPSK, 1 Msym/s
     - 4000 symbols, Gray-coded steps of pi/4, with no rotation as in BR/EDR
     - root raised cosine, roll-off 0.4
     - 0 to 0.7 MHz

The GFSK records close their phase over the record, which flips the last bit
where needed. I and Q are run through the filter one after the other, because
the filter is one real channel, and their powers are summed.

The DAC samples are placed on a grid of 500 MS/s, and the zero-order hold is
applied as its continuous-time transfer (the sinc of the 20 ns hold and of the
benches' 1 ns edges). The held waveform is therefore exact up to 250 MHz.
Repeating each sample on the fine grid instead folds the tail of the sinc back
and reads the 49 MHz image of a 1 MHz tone 0.14 dB high. With the 1 ns edges
the record's hold reads that image at -33.84 dB, the figure of the ``tran``
bench. The model's response at the corner is then applied in the frequency
domain, from the DAC EMF to the differential output.

Spectra are averaged over Hann windows of 200 us with half overlap, which gives
39 averages over the 4 ms and a resolution bandwidth of 7.5 kHz. Every image
sideband at 50, 100, 150 and 200 MHz, as wide as the wanted band, is compared
with the wanted band at the output (dBc) and with its own level at the DAC
(attenuation). The worst image band is the one that lies least far below the
wanted band at the output. The error vector magnitude compares the filter
output with the filter input over the wanted band, after one best-fit complex
gain and delay. For GFSK it is taken on every sample at 50 MS/s, and for 8DPSK
on the symbol instants behind a matched root-raised-cosine filter. The
known-answer tests of these measures are in ``tests/test_record.py``.

A corner takes about 9 s for the three records on this machine, plus the model
bench.

Command: ``make record`` on commit cee5812, 2026-12-19, with the model bench
run at each corner with ota2 extracted. ``make record-plot`` then drew
``doc/record_spectrum.png`` (the 2 Mb/s GFSK record at tt and at ff_hot). For
every record and corner, the worst image band is the lower sideband of the
first image, next to 50 MHz, and its attenuation through the filter is
within 0.4 dB of the model's attenuation at 50 MHz at that
corner. The images at 100, 150 and 200 MHz lie at least 18.7 dB below it at
the output. The error vector of the filter alone stays under 0.25 % everywhere,
and is largest for the 2 Mb/s GFSK record at the slow corners, whose corner
frequency lies closest to its 2 MHz band.

.. list-table::
   :header-rows: 1

   * - Corner
     - Record
     - Worst image band (MHz)
     - Image at the output (dBc)
     - Attenuation of that band (dB)
     - EVM (%)
   * - tt
     - GFSK, 1 Mb/s
     - 49 to 50
     - -109.75
     - 62.30
     - 0.0206
   * - tt
     - GFSK, 2 Mb/s
     - 48 to 50
     - -103.53
     - 62.15
     - 0.1231
   * - tt
     - 8DPSK, 1 Msym/s
     - 49.3 to 50
     - -106.48
     - 62.26
     - 0.0244
   * - ss_cold
     - GFSK, 1 Mb/s
     - 49 to 50
     - -114.31
     - 66.76
     - 0.0263
   * - ss_cold
     - GFSK, 2 Mb/s
     - 48 to 50
     - -108.08
     - 66.61
     - 0.1840
   * - ss_cold
     - 8DPSK, 1 Msym/s
     - 49.3 to 50
     - -111.04
     - 66.73
     - 0.0267
   * - ss_hot
     - GFSK, 1 Mb/s
     - 49 to 50
     - -114.20
     - 66.67
     - 0.0333
   * - ss_hot
     - GFSK, 2 Mb/s
     - 48 to 50
     - -107.99
     - 66.53
     - 0.2231
   * - ss_hot
     - 8DPSK, 1 Msym/s
     - 49.3 to 50
     - -110.94
     - 66.64
     - 0.0360
   * - ff_cold
     - GFSK, 1 Mb/s
     - 49 to 50
     - -104.57
     - 57.21
     - 0.0126
   * - ff_cold
     - GFSK, 2 Mb/s
     - 48 to 50
     - -98.34
     - 57.06
     - 0.0671
   * - ff_cold
     - 8DPSK, 1 Msym/s
     - 49.3 to 50
     - -101.30
     - 57.17
     - 0.0160
   * - ff_hot
     - GFSK, 1 Mb/s
     - 49 to 50
     - -104.47
     - 57.13
     - 0.0183
   * - ff_hot
     - GFSK, 2 Mb/s
     - 48 to 50
     - -98.25
     - 56.99
     - 0.0907
   * - ff_hot
     - 8DPSK, 1 Msym/s
     - 49.3 to 50
     - -101.20
     - 57.09
     - 0.0242

.. image:: record_spectrum.png
   :alt: output spectrum of the 2 Mb/s GFSK record at tt and ff_hot

Before the model was merged, the code was run once with ``python -m
model.record --butterworth`` on commit 95fee45, which puts an analytic
third-order Butterworth at 4.24 MHz in place of the model. That stand-in has
no OTAs, no DAC source and no load, and its figures below are not the
filter's.

.. list-table::
   :header-rows: 1

   * - Record (stand-in)
     - Lower first image at the DAC (dBc)
     - Worst image band (MHz)
     - Worst image at the output (dBc)
     - Attenuation of that band (dB)
     - EVM (%)
   * - GFSK, 1 Mb/s
     - -47.51
     - 49 to 50
     - -111.64
     - 64.13
     - 0.0105
   * - GFSK, 2 Mb/s
     - -41.43
     - 48 to 50
     - -105.38
     - 63.95
     - 0.0922
   * - 8DPSK, 1 Msym/s
     - -44.27
     - 49.3 to 50
     - -108.35
     - 64.08
     - 0.0023

Largest output swing
--------------------

Command: ``make swing``, which runs ``signoff sim sweeps/swing.toml swing
--corner CORNER`` one corner at a time, with ota2 extracted, on the bench of
commit cc40313 and the circuits of commit c224c2d, 2026-12-19 and 20. The
bench plays the coherent 1 MHz DAC tone of the ``tran`` bench with the same
time step and fourier settings, scaled from the 800 mVpp full scale upward
in steps of 200 mVpp. Once the 1 MHz gain has fallen 1 dB below the
small-signal gain of an AC analysis at 1 MHz, it halves the last step twice
and interpolates the loss linearly inside the final 50 mVpp bracket. The
DAC's full-scale limit does not apply to this measurement. The amplitudes
are differential peak-to-peak values at the DAC EMF and at the output.

.. list-table::
   :header-rows: 1

   * - Corner
     - Small-signal gain at 1 MHz (dB)
     - Loss at full scale (dB)
     - EMF at 1 dB loss (mVpp)
     - Output at 1 dB loss (mVpp)
     - Transients
   * - tt
     - -0.04
     - 0.007
     - 1594
     - 1415
     - 7
   * - ss_cold
     - +0.05
     - 0.004
     - 1477
     - 1324
     - 7
   * - ss_hot
     - +0.05
     - 0.007
     - 1632
     - 1463
     - 8
   * - ff_hot
     - -0.16
     - 0.014
     - 1653
     - 1447
     - 8

The ``swing`` row of the sweep (at least the 800 mVpp full scale) and its
state rows were met at each of these corners. ss_hot was run in addition to
the default corners of ``make swing`` (``SWING_CORNERS=ss_hot``), and ff_cold
was not run. The
smallest swing, 1324 mVpp at ss_cold, lies 4.4 dB above full scale. The
gain loss rises steeply near the 1 dB point (from 0.35 to 1.02 dB between
1400 and 1600 mVpp at tt), so each figure holds only to within its 50 mVpp
bracket of EMF. The operating point came from ngspice's transient fallback at
ss_hot, where the state rows held.

Noise contributions at ss_hot with ota2 extracted
-------------------------------------------------

Command: ``make noise-devices``, corner ss_hot, on commit 776d2f1 (the
circuits of commit c224c2d), 2026-12-20. The noise bench reads
34.67 nV/rtHz at the input and 34.87 nV/rtHz at the output at 1 MHz, as in
the clean-clone run. Summed in power at the output, the filter resistors give
28.3 nV/rtHz, ota2 16.1 and ota1 12.6, and the bias tree under 0.01. The
largest single sources are R2 (14.87 nV/rtHz from each side), then R3, R1 and
Rf (6.60 to 6.90 each), Rin (6.32 each), ota1's input pair m1 and m2 (5.62
each) and its loads m3 and m4 (5.33 each). The extraction splits ota2's
devices into fingers, so ota2 is given as a block. ota2's share is
16.1 nV/rtHz against 13.9 in the schematic run of commit 07e4b18 above, which
came before ota2's bias change, and ota1's is 12.6 against 11.7, before
ota1's redesign. The causes of the two rises were not separated.

Runs behind the datasheet's plots
---------------------------------

Commands: ``doc/plots/response.py`` and ``doc/plots/noise.py`` (which
``make plots`` now runs) on commit 41b31df, 2026-12-19. They run ``signoff
sim signoff/txfilter.toml ac`` at the five sign-off corners and ``signoff sim
signoff/txfilter.toml noise`` at tt and ss_hot, with ota2 extracted. The ``ac`` bench now writes its response and the ``noise`` bench a
spectrum from 10 kHz to 100 MHz after its 1 MHz point. Every figure that the
two benches print matched the clean-clone run of commit c224c2d to the
printed digits, at every corner run.

Common-mode loads, ota1's bias and start-up
-------------------------------------------

Commands: ``signoff sim signoff/txfilter.toml BENCH --corner CORNER`` for the
benches ac, loop, headroom, noise and startup at the five sign-off corners,
and ``signoff sim signoff/txfilter.toml offset --corner CORNER --samples 30``,
with ota2 extracted, 2026-12-20. The circuits are those of commit 7676a2f
(summed common-mode loads in both OTAs, a start-up path in both, ota1's bias
mirrors at 2 um). Every row of ``signoff/txfilter.toml`` on these benches was
met at every corner. The gains in the offset samples are the smallest and
largest of the 30.
Capacitor trim at the sign-off corners
--------------------------------------

Command: ``signoff sim signoff/txfilter.toml trim --corner CORNER`` at each
sign-off corner, with ota2 extracted, on commit bdc4013, 2026-12-20. The
bench steps all 32 codes in one ngspice run, and each code's -3 dB frequency
is read from an ac analysis with 100 points a decade. The error is taken
against 4.24 MHz, and a step is the fall of the -3 dB frequency from one code
to the next in percent.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 13 (MHz)
     - Best code
     - At best (MHz)
     - Error (%)
     - Steps (%)
     - Falls every step
     - 50 MHz, best +-3 (dB)
   * - tt
     - 4.262
     - 13
     - 4.262
     - 0.53
     - 1.38 to 2.44
     - yes
     - 63.6
   * - ss_cold
     - 3.621
     - 5
     - 4.261
     - 0.49
     - 1.38 to 2.45
     - yes
     - 66.0
   * - ss_hot
     - 3.467
     - 3
     - 4.250
     - 0.24
     - 1.37 to 2.38
     - yes
     - 65.7
   * - ff_cold
     - 5.341
     - 27
     - 4.227
     - 0.31
     - 1.41 to 2.50
     - yes
     - 62.0
   * - ff_hot
     - 5.098
     - 24
     - 4.242
     - 0.05
     - 1.37 to 2.40
     - yes
     - 60.9

Code 13 lies 0.53 % above 4.24 MHz at tt, within half a step, so the
predistortion of 0.933 was kept. The switches and the off bits on the
virtual grounds raised the untrimmed corner by about 0.5 % at every corner
(ss_hot 3.467 MHz against 3.443 MHz in the clean-clone run of commit 28fe626). The output common modes
of both OTAs stayed within 6.4 mV of VDD/2 at every code and corner.

Loop margins at the extreme trim codes
--------------------------------------

Command: ``signoff sim signoff/txfilter.toml loop --corner CORNER --at code=N``
for codes 0, 13 and 31 at each sign-off corner, with ota2 extracted, on
commit bdc4013, 2026-12-20 (tt at codes 0 and 13 on commit 8bdf7b5, whose
circuits are the same). Code 0 leaves 31 LSB of Cf and C2 off on the virtual
grounds, which lowers the differential feedback factor and the crossover, and
code 31 connects every bit. The margins in degrees are:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - ota1 DM
     - ota2 DM
     - ota1 CM
     - ota2 CM
   * - tt
     - 0
     - 98.6
     - 105.3
     - 61.9
     - 67.0
   * - tt
     - 13
     - 93.5
     - 97.2
     - 61.3
     - 66.6
   * - tt
     - 31
     - 84.8
     - 84.6
     - 61.0
     - 66.6
   * - ss_cold
     - 0
     - 113.8
     - 104.3
     - 69.5
     - 68.6
   * - ss_cold
     - 13
     - 107.5
     - 95.0
     - 69.2
     - 68.2
   * - ss_cold
     - 31
     - 99.3
     - 82.5
     - 68.6
     - 68.0
   * - ss_hot
     - 0
     - 102.2
     - 109.7
     - 66.7
     - 71.0
   * - ss_hot
     - 13
     - 97.2
     - 101.6
     - 66.2
     - 70.5
   * - ss_hot
     - 31
     - 89.9
     - 89.6
     - 65.7
     - 70.3
   * - ff_cold
     - 0
     - 95.8
     - 100.0
     - 56.2
     - 61.9
   * - ff_cold
     - 13
     - 89.4
     - 91.2
     - 55.7
     - 61.6
   * - ff_cold
     - 31
     - 79.0
     - 77.7
     - 55.2
     - 61.6
   * - ff_hot
     - 0
     - 92.6
     - 108.1
     - 58.1
     - 65.4
   * - ff_hot
     - 13
     - 86.8
     - 99.0
     - 57.4
     - 65.0
   * - ff_hot
     - 31
     - 75.7
     - 85.9
     - 57.0
     - 65.0

The smallest margins are 75.7 deg in differential mode (ota1 at ff_hot,
code 31) and 55.2 deg in common mode (ota1 at ff_cold, code 31), against 55
and 50 deg. The common-mode margin of ota1 at ff_cold was 57.0 deg before the
trim (clean-clone run of commit 28fe626), and the switches take 0.8 to 1.8 deg
of it over the codes.

Trim switch check at the cold slow corners
------------------------------------------

Commands: ``signoff sim signoff/txfilter.toml switch --corner ss_cold`` and
``signoff sim sweeps/pairings.toml switch --corner ss_bcs_cold`` (ss devices,
1.08 V, -40 C, res and cap wcs and bcs), with ota2 extracted, on commit
4824084 with the swing sweep of the ``switch`` bench added, 2026-12-20. The
bench lifts the DAC common mode 70 mV above VDD/2. Lone devices 10 um wide
sit with their source 70 mV above VDD/2, their gate at the rail and 10 mV
across them. The MOS figures are the same at both corners, because the two
differ only in the passives.

.. list-table::
   :header-rows: 1

   * - Length (um)
     - NMOS threshold (V)
     - NMOS Ron x W (kohm um)
     - PMOS threshold (V)
     - PMOS Ron x W (kohm um)
   * - 0.13
     - 0.539
     - 1012
     - 0.598
     - 54.8
   * - 0.2
     - 0.483
     - 122
     - 0.547
     - 39.9
   * - 0.3
     - 0.438
     - 38.1
     - 0.525
     - 42.3
   * - 0.5
     - 0.399
     - 23.9
     - 0.510
     - 54.4
   * - 1.0
     - 0.363
     - 25.5
     - 0.499
     - 90.3

The gate drive is 0.47 V for each device at that point. A minimum-length
NMOS (threshold 0.54 V with body effect) stays off, and the kit's reverse
short-channel effect lowers the NMOS threshold toward longer devices, so the
NMOS is 0.5 um long, where its on-resistance per width is lowest. The PMOS is
best at 0.2 um. Neither device alone conducts over the output swing, so each
switch is an NMOS and a PMOS in parallel of equal width. The pair's
on-resistance times width is 8.5 kohm um at VDD/2 and at most 15.5 kohm um
over the swing of 200 mV either side (at 125 mV above VDD/2).

In the filter, at code 31, the switches of Cf and C2 sit at the OTA outputs
and those of C1 at the X nodes, all at VDD/2 whatever the DAC common mode,
which lifts only the stage-1 virtual grounds (by 34 mV). On-resistance times
the capacitance of its bit is the same for every bit of a bank, because the
widths follow the bits.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ota1 gain in place (dB)
     - 57.31
     - 62.22
     - 55.74
     - 59.36
     - 51.85
   * - ota2 gain in place (dB)
     - 56.59
     - 59.99
     - 54.89
     - 58.56
     - 52.56
   * - ota1 gain, 30 samples (dB)
     - 57.24 to 57.44
     - 62.15 to 62.33
     - 55.66 to 55.83
     - 59.26 to 59.51
     - 51.73 to 52.04
   * - ota2 gain, 30 samples (dB)
     - 56.47 to 56.69
     - 59.83 to 60.11
     - 54.77 to 54.97
     - 58.41 to 58.68
     - 52.46 to 52.64
   * - ota1 tail, 30 samples (uA)
     - 191.2 to 197.4
     - 182.3 to 189.9
     - 186.3 to 191.4
     - 198.0 to 206.1
     - 212.3 to 218.0
   * - Offset sigma (mV)
     - 1.05
     - 1.06
     - 1.08
     - 1.02
     - 1.06
   * - DM margin, ota1 / ota2 (deg)
     - 90.1 / 91.4
     - 101.6 / 88.7
     - 92.6 / 96.0
     - 87.1 / 85.1
     - 84.6 / 93.7
   * - CM margin, ota1 / ota2 (deg)
     - 69.4 / 69.6
     - 73.5 / 71.4
     - 72.6 / 73.2
     - 65.1 / 64.8
     - 67.0 / 67.8
   * - Noise at 1 MHz (nV/rtHz)
     - 28.86
     - 25.88
     - 34.28
     - 23.36
     - 30.91
   * - Start-up (us)
     - 1.76
     - 2.29
     - 1.92
     - 1.59
     - 1.42
   * - Start-up, DAC common mode -60 / +70 mV (us)
     - 1.76 / 1.76
     - 2.30 / 2.30
     - 1.92 / 1.92
     - 1.60 / 1.60
     - 1.42 / 1.42
   * - Start-up from the DAC's late ramp (us)
     - 0.64
     - 0.67
     - 0.67
     - 0.60
     - 0.67
   * - Power (mW)
     - 2.96
     - 2.50
     - 2.59
     - 3.38
     - 3.58

The smallest headroom margins are 65.9 mV (ota2's cascode, ss_hot),
67.9 mV (ota1's pair, ss_hot), 69.5 mV (ota2's pair, ss_cold), 71.9 mV
(ota2's tail, ss_cold), 75.2 mV (ota1's CMFB tail, ss_cold) and 81.7 mV
(ota1's cascode, ss_hot). Both differential outputs at the end of every
start-up run read below 1 uV, and both output common modes at the
nominal operating point of every corner lie within 6.8 mV of VDD/2.

The benches tran, hd3 and model, run the same way on the same circuits, met
every row at every corner. The tone gain reads -0.033 dB at tt and -0.162 to
0.058 dB over the corners, the image rejection at least 57.46 dB (ff_cold),
HD3 at most -58.06 dBc (ss_hot), the model's error on the -3 dB frequency at
most 0.26 % (ss_cold), and the transient agrees with the AC gain within
0.005 dB at tt. The CM loop gain at 20 kHz, read from the loop bench's decks,
has a phase between -3.2 and -0.1 deg at every corner, so neither CMFB plant
holds a positive loop.

``signoff sim sweeps/pairings.toml headroom`` at the twelve pairings other
than tt, on the same circuits, met every headroom row except ota2's cascode
at fs_hot, which keeps 34.0 mV with its pair at 74.0 mV. The next smallest
margins are ota1's pair at ss_bcs_hot (52.8 mV), ota1's cascode at fs_hot
(53.1 mV) and ota2's pair at ss_bcs_cold (55.0 mV).
   * - Bank
     - LSB switch (ohm)
     - Ron x C at ss_cold (ns)
     - Ron x C at ss_bcs_cold (ns)
   * - Cf
     - 627
     - 0.223
     - 0.184
   * - C2
     - 1972
     - 0.234
     - 0.192
   * - C1 (two in series)
     - 243 each
     - 0.260
     - 0.213

The largest, 0.26 ns for C1 at ss_cold, rises to about 0.47 ns at the weakest
point of the swing, still under the 0.5 ns budget. The row
``trim_switch_ron_c`` (the largest of the three banks) reads 0.114 ns at tt,
0.242 at ss_hot, 0.055 at ff_cold and 0.075 at ff_hot (``signoff sim
signoff/txfilter.toml switch`` on commit 4824084 at ff_hot and df35935 at the
others, same circuits).

The switches of Cf and C2 are placed at the bottom plates, on the OTA
outputs. An off bit then hangs on the virtual ground as a capacitor to vss,
which lowers the differential feedback factor (the crossover falls, the
margin rises), while the switch channels and junctions load the output, which
the OTA drives easily. Switches at the virtual grounds would instead put the
off bits (up to 10 pF on ota1) on the OTA outputs as a load to ground, and
the common-mode loop of ota1 had only 57 deg at ff_cold before the trim. That
placement was not simulated.

Capacitor trim at the corner pairings
-------------------------------------

Command: ``signoff sim sweeps/pairings.toml trim --corner CORNER`` at each
pairing of ``sweeps/pairings.toml`` other than tt (``make pairings`` runs the
same bench), with ota2 extracted, 2026-12-20, on the circuits and trim bench of
commit bdc4013, which are unchanged through commit 93375e7. The error is
against 4.24 MHz at the best code.

.. list-table::
   :header-rows: 1

   * - Pairing
     - Code 13 (MHz)
     - Best code
     - At best (MHz)
     - Error (%)
     - Falls every step
     - 50 MHz, best +-3 (dB)
   * - ss_bcs_hot
     - 5.050
     - 24
     - 4.215
     - 0.59
     - yes
     - 61.4
   * - ss_bcs_cold
     - 5.307
     - 27
     - 4.215
     - 0.59
     - yes
     - 62.9
   * - ff_wcs_hot
     - 3.490
     - 4
     - 4.192
     - 1.13
     - yes
     - 65.9
   * - ff_wcs_cold
     - 3.640
     - 6
     - 4.198
     - 1.00
     - yes
     - 65.8
   * - sf_hot
     - 4.154
     - 12
     - 4.232
     - 0.18
     - yes
     - 63.1
   * - sf_cold
     - 4.350
     - 14
     - 4.269
     - 0.69
     - yes
     - 63.8
   * - fs_hot
     - 4.157
     - 12
     - 4.235
     - 0.11
     - yes
     - 63.5
   * - fs_cold
     - 4.349
     - 14
     - 4.269
     - 0.68
     - yes
     - 64.3
   * - ff_lowv_hot
     - 5.072
     - 24
     - 4.228
     - 0.29
     - yes
     - 60.9
   * - ff_lowv_cold
     - 5.321
     - 27
     - 4.218
     - 0.53
     - yes
     - 62.2
   * - ss_highv_hot
     - 3.482
     - 3
     - 4.279
     - 0.92
     - yes
     - 65.9
   * - ss_highv_cold
     - 3.631
     - 5
     - 4.279
     - 0.91
     - yes
     - 66.0

The largest error at the best code is 1.13 % at ff_wcs_hot (fast devices with
wcs passives, 1.32 V, 85 C), within the 1.5 % budget but above the 1 % goal.
Every step was between 1.36 % and 2.49 %, and the output common modes stayed
within 6.5 mV of VDD/2 at every code.

Noise with the trim switches
----------------------------

Command: ``signoff sim signoff/txfilter.toml noise --corner CORNER`` at the
five sign-off corners, code 13, with ota2 extracted, on commit bdc4013,
2026-12-20. The input-referred noise at 1 MHz is 29.34 nV/rtHz at tt, 26.42 at
ss_cold, 35.07 at ss_hot, 23.62 at ff_cold and 31.56 at ff_hot, against
40 nV/rtHz. Before the trim the clean-clone run of commit 28fe626 read 34.67
at ss_hot, so the switches' channels and the off bits on the virtual grounds
add about 0.4 nV/rtHz there. The operating points of these runs went through
source stepping or the transient fallback, and the op rows held at every
corner.

Planted fault: Cf MSB switch stuck off
--------------------------------------

Command: ``signoff sim signoff/txfilter.toml trim --corner CORNER`` in a copy
of the project with ``tests/faults/cap_array_cf_msb_stuck_off.patch``
applied, at tt and ss_hot, with ota2 extracted, on commit 93375e7,
2026-12-20. The whole ``signoff run --only faults`` was not run. At tt the
-3 dB frequency rose from 4.109 MHz at code 15 to 4.329 MHz at code 16, a step
of -5.38 %, and at ss_hot the smallest step was -5.55 %, so ``trim_monotonic``
read 0 at both corners and failed, while ``trim_error`` still passed (0.20 %
at tt, at code 17).

Model bench with the trim
-------------------------

Command: ``signoff sim signoff/txfilter.toml model --corner CORNER`` at the
five sign-off corners, with ota2 extracted, on commit 93375e7, 2026-12-20.
The model bench now measures each plate's capacitance to ground in cap_array
at every code (the off bits on the virtual grounds, the switch channels and
junctions), runs the transistors' trim sweep, and finds the model's own best
code from its -3 dB frequency at every code.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors (MHz)
     - Model (MHz)
     - Error (%)
     - C1 plate to ground (pF)
     - Best code
     - Model's best code
   * - tt
     - 4.262
     - 4.282
     - 0.45
     - 5.34
     - 13
     - 14
   * - ss_cold
     - 3.621
     - 3.648
     - 0.74
     - 4.60
     - 5
     - 6
   * - ss_hot
     - 3.467
     - 3.496
     - 0.83
     - 4.89
     - 3
     - 4
   * - ff_cold
     - 5.341
     - 5.354
     - 0.25
     - 5.72
     - 27
     - 27
   * - ff_hot
     - 5.097
     - 5.126
     - 0.57
     - 5.70
     - 24
     - 24

The C1 switches put about 5 pF on each X node at code 13 (10.9 pF at code 31
at tt), mostly the channels of the on switches. Before the model counted
them, it read the -3 dB frequency 1.49 % high at ss_hot, in a run made before
the plate measurement was added. It still reads 0.25 to 0.83 % high,
against 0.11 to 0.34 % before the trim, and so picks the code above the
transistors' at tt, ss_cold and ss_hot, where the transistors' best code lies
near the middle of its step. The ``model_best_code`` row (at most one code
apart) holds at every corner, but with no margin at three of them.

Offset with one mismatch draw per capacitor unit
------------------------------------------------

Command: ``signoff sim signoff/txfilter.toml offset -j 1 --corner ss_hot
--samples 30``, code 13, with ota2 extracted, on commit 93375e7, 2026-12-20.
Every cap_array unit is now its own instance and draws its own mismatch. The
output offset sigma over the 30 samples is 1.35 mV against 8 mV, as in the
clean-clone run of commit 28fe626 (1.35 mV). The output common modes of ota1
and ota2 stayed within -15.5 to 8.2 mV and -11.7 to 11.0 mV of VDD/2, and the
tail currents within 204.7 to 213.6 uA and 197.7 to 203.3 uA, so every op row
held in every sample. The other corners were not run with samples.

Transient rows at code 13 with the trim
---------------------------------------

Commands: ``signoff sim signoff/txfilter.toml startup|tran|hd3 --corner
CORNER``, code 13, with ota2 extracted, 2026-12-20, on commit 8fc10f6 (the
circuits of bdc4013), and ``signoff sim signoff/ota2.toml gain --corner tt``.
The trim pins follow the supply ramp of the start-up bench.

.. list-table::
   :header-rows: 1

   * - Row
     - Corners run
     - Figures
   * - startup
     - all five
     - 1.75 us (tt), 2.24 (ss_cold), 1.90 (ss_hot), 1.58 (ff_cold), 1.39 (ff_hot)
   * - power
     - tt
     - 2.946 mW, as before the trim
   * - tone_gain
     - tt, ff_hot
     - +0.030 dB (tt), -0.110 dB (ff_hot)
   * - image_rejection
     - tt, ff_hot
     - 64.9 dB (tt), 59.4 dB (ff_hot)
   * - hd3
     - tt, ss_hot
     - -60.9 dBc (tt), -58.1 dBc (ss_hot)
   * - ota2 gain, ``signoff/ota2.toml``
     - tt
     - 55.8 dB

HD3 at ss_hot rose from -58.6 dBc in the clean-clone run of commit 28fe626 to
-58.1 dBc, because the on-resistance of the output-side switches of Cf and C2
moves with the output swing. The tran and hd3 benches were not run at the
other corners.

Power-up at the extreme trim codes with the DAC off-centre
----------------------------------------------------------

Commands: ``signoff sim signoff/txfilter.toml startup --corner ss_cold --at
code=31 --at dac_shift=-0.1`` and ``signoff sim signoff/txfilter.toml startup
--corner ff_cold --at code=0 --at dac_on=4e-6``, with ota2 extracted, on commit
763224f. These combine a trim code at either end with a DAC common mode 100 mV
below VDD/2, or with the DAC at ground until 4 us, which no row runs together.
At ss_cold and code 31 the filter settles in 2.29 us with the DAC 100 mV low
and 0.72 us after a late DAC. At ff_cold and code 0 it settles 0.60 us after
the DAC is switched on at 4 us, and within 0.65 us with the DAC 100 mV either
side. Every run ends with both output common modes near VDD/2 and both
differential outputs under 1 uV.

Power with one OTA off
----------------------

Commands: the start-up bench, copied with a 1 ohm short from ota1's or ota2's
bias input (``ib1`` or ``ib2``) to ground, through ``signoff sim`` at tt,
ss_cold, ff_cold and ff_hot, with ota2 extracted, on commit 80800de. The
short turns one OTA off and leaves the other and the bias tree running. These
runs set the floors of the ``power_alive_*`` rows.

.. list-table::
   :header-rows: 1

   * - Corner
     - Both OTAs on (mW)
     - ota1 off (mW)
     - ota2 off (mW)
   * - tt
     - 2.96
     - 1.75
     - 1.26
   * - ss_cold
     - 2.50
     - 1.39
     - 1.14
   * - ff_cold
     - 3.38
     - 1.98
     - 1.45
   * - ff_hot
     - 3.62
     - 2.21
     - 1.53

In every run with one OTA off, its tail reads under 4 uA at the end of the
start-up run, and the bench reads the run as unsettled (12 us). At ss_hot the
filter draws 2.59 mW with both OTAs on (start-up bench, same commit). The
floors are 2.0 mW at 1.08 V, 2.3 mW at 1.2 V and 2.7 mW at 1.32 V.

Tone transients cut to what fourier reads
-----------------------------------------

Commands: ``signoff sim signoff/txfilter.toml tran --corner tt`` on commit
c3c2162, and ``signoff sim signoff/txfilter.toml hd3 --corner ss_hot --at
dac_shift=-0.05,0.05`` on the same circuits. The tran bench now runs 2 us in
place of 4 us, and the hd3 bench 4 us in place of 6 us, because fourier reads
only the last period and the filter settles from the DAC's first sample,
which the operating point holds, within the first microsecond. At tt the tone
gain reads +0.042 dB, the image rejection 64.32 dB, the DAC-side image
-33.84 dB and the tone gain against AC 0.0045 dB, the figures of the 4 us run
of the clean-clone run of commit 3cfc272 to their printed digits. ota1's
cascode keeps 34.5 mV over the 4 us tone at ss_hot with the DAC common mode
50 mV high, the figure that the review found over 6 us.

Second-stage header and power-down leakage
------------------------------------------

Commands: ``signoff sim signoff/txfilter.toml pd --corner ff_hot``, with ota2
extracted, and a copy of the headroom bench that prints the drop across
ota1's header, at ss_cold, ss_hot, fs_hot and ff_hot, on the circuits of
commit e6fc627. The power-down current at ff_hot reads 11.1 uA with ota1's
doubled second stage and no header, and 8.6 uA with the 600 um header. The
header drops 3.1 mV at ss_cold, 3.3 mV at ss_hot, 3.1 mV at fs_hot and 2.0 mV
at ff_hot. With ota2's second stage also doubled (commit 11c1a8c) the current
read 14.3 uA, and with a header of 800 um on ota2 as well 8.9 uA
(``--schematic``). ota1's cascode keeps 54.0 mV over the tone at fs_hot with
its header, against 57.5 mV without (``signoff sim sweeps/pairings.toml hd3
--corner fs_hot``).

Operating point of the loop bench at tt
---------------------------------------

Command: ``signoff sim signoff/txfilter.toml loop --corner tt``, on commits
e6fc627 and d313d11. Without a nodeset on ota1's second-stage supply node
vs2, each of the thirteen operating points of the code-13 run at tt needed
dynamic gmin stepping, and the run took 192 s of wall time, against 37 and 58 s at codes 0
and 31. With vs2 started at the rail it takes 61 s, and two operating points
still step gmin. Nothing fell back to a transient operating point.

Power-down pulse at every corner
--------------------------------

Command: ``.ci/run`` in a clean clone of commit d313d11 (2026-12-20), with
ota2 extracted, which ran the ``pd_pulse`` bench at all five corners before
its rows were held to ss_cold and ff_hot to save CI time. A 2 us pulse on pd
during the full-scale 1 MHz tone moved the tone's gain by at most 1.4e-5 dB
(ss_hot), against 0.1 dB, and both OTAs' differential outputs at idle
afterwards stayed within 0.002 mV of zero at every corner, with both tails in
their window. The gain read before and after the pulse was -0.079 (ff_cold),
-0.108 (ff_hot), +0.142 (ss_cold), +0.160 (ss_hot) and +0.046 dB (tt). The
same run's ``pd`` bench read a power-down current of 0.23 uA at tt and 0.020
to 8.59 uA at the other corners (the most at ff_hot), a wake-up of 0.74
(ff_hot) to 1.88 us (ss_cold), and the outputs held within 0.80 mV of vss with
the DAC left at its common mode.

Headroom over the tone at the pairings
--------------------------------------

Command: ``signoff sim sweeps/pairings.toml hd3 headroom --corner
ss_bcs_hot,ss_bcs_cold,ff_wcs_hot,sf_hot,fs_hot,sf_cold,fs_cold,ff_lowv_hot,ff_lowv_cold,ss_highv_cold,ss_highv_hot,ff_wcs_cold``,
with ota2 extracted, on commit 136fb9d, whose circuits are those of the
clean-clone run of commit 7da13ab. The other benches of the pairings sweep
(ac, loop, ota2_gain, trim, switch) were not rerun on these circuits. Every
headroom row holds at idle and over the full-scale 500 kHz tone at every
pairing, except ota2's cascode over the tone at fs_hot.

.. list-table::
   :header-rows: 1

   * - Row
     - Smallest, idle (mV)
     - Smallest over the tone (mV)
   * - tail, ota1 / ota2
     - 70.3 / 60.1 (ss_bcs_cold)
     - 68.9 / 57.9 (ss_bcs_cold)
   * - CMFB tail, ota1 / ota2
     - not in the pairings' headroom rows
     - 73.7 / 88.7 (ss_bcs_cold)
   * - pair, ota1 / ota2
     - 59.9 (ss_bcs_hot) / 52.8 (ss_bcs_cold)
     - 56.4 (ss_bcs_hot) / 50.7 (ss_bcs_cold)
   * - cascode, ota1 / ota2
     - 79.1 / 53.4 (fs_hot)
     - 54.0 / 30.2 (fs_hot)

The operating point held at every pairing (output common modes within 11.7 mV
of VDD/2, tails 185.1 to 214.3 uA). ota2's cascode keeps 30.2 mV over the tone
at fs_hot, against 50 mV, and stays on the pending list. With ota2's second
stage twice as wide it kept 57.1 mV there on the input-stage branch (commit
c6bf7e6, ``--schematic``), and 54.4 mV with a power-down header on ota2
(commit e74a3d2, ``--schematic``), a stage that was not kept (design failure
notes). ota1's cascode keeps 57.5 mV there without its header and 54.0 mV
with it.

CPU time of CI by bench
-----------------------

Command: ``.ci/run`` in a clean clone of commit 7da13ab (2026-12-20), on a
machine with 8 cores and nothing else running, with an empty HOME. It printed
a CPU time of 185.2 minutes (user and system, the whole of ``.ci/run``),
against 329.9 minutes in the clean clone of commit d313d11, before the cuts
of commit 7da13ab and the switch bench's repair. Each bench's share below is
the sum over its runs of the time from the first to the last file of the run,
with one run per core, so it stands for the CPU minutes of those runs. The
planted faults took 313 s of wall time and ota2's own configuration under a
minute.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes
   * - offset (30 samples at each corner)
     - 150
     - 25.5
   * - startup (with the DAC shifted and late)
     - 20
     - 22.4
   * - loop (codes 13, 0 and 31)
     - 15
     - 19.8
   * - trim (32 codes)
     - 5
     - 19.6
   * - hd3 (with the DAC shifted at the slow corners)
     - 9
     - 18.3
   * - model
     - 5
     - 16.7
   * - tran
     - 5
     - 16.6
   * - pd_pulse (ss_cold and ff_hot)
     - 2
     - 11.7
   * - pd (with the DAC held)
     - 10
     - 9.2
   * - trim_msb
     - 5
     - 2.1
   * - noise
     - 5
     - 1.9
   * - ac
     - 5
     - 1.7
   * - switch
     - 5
     - 1.2
   * - headroom
     - 5
     - 0.8

Wake-up with the DAC left at its common mode
--------------------------------------------

Command: a copy of the ``pd`` bench in which the DAC stays at its common mode
through the supply ramp, the power-down and the wake-up, through ``signoff
sim`` at ss_cold and ff_hot, with ota2 extracted, on commit 136fb9d. No row
runs this case, which a user who leaves the DAC on would meet. The filter
starts in 1.87 us (ss_cold) and 0.74 us (ff_hot) after pd falls, and wakes up
in 1.88 and 0.74 us, with both tails in their window (185.2 and 198.9 uA at
ss_cold, 214.1 and 213.4 uA at ff_hot). In power-down the DAC then drives
241 uA (ss_cold) and 358 uA (ff_hot) in all into the clamps, as the
datasheet's power-down section states.

DAC common-mode range with the tone
-----------------------------------

Command: ``python3 benches/dac_cm.py --corner CORNER -j 1`` for each of the
five corners (``make dac-cm`` runs them one after the other), with ota2
extracted, on commit 136fb9d, whose circuits are those of the clean-clone run
of commit 7da13ab. The headroom bench ran every 10 mV, the start-up every 20 mV
and the hd3 tone every 50 mV from -100 to +100 mV. At every corner every
headroom row, idle and over the tone, and every start-up row hold over the
whole sweep. The smallest margins over the tone at either end of the sweep are
80.8 mV (tt, ota2's pair at -100 mV), 53.9 mV (ss_cold, ota2's tail at +100
mV), 57.8 mV (ss_hot, ota2's cascode at -100 mV), 88.1 mV (ff_cold, ota1's
pair at +100 mV) and 77.2 mV (ff_hot, ota1's pair at +100 mV).

Model bench and record with the plates in the parameters file
-------------------------------------------------------------

Command: ``signoff sim signoff/txfilter.toml model --corner tt --out
build/sim/model_tt``, with ota2 extracted, on commit 515f298, whose circuits
are those of the clean-clone run of commit 7da13ab, then ``make record
RUN=build/sim/model_tt RECORD_CORNERS=tt`` on the same commit. The bench now
writes each plate's capacitance to ground at all 32 codes into
``parameters.json``, and the record builds its model from them. Every figure of
the bench repeats that run's at tt: the -3 dB frequency reads 4.240 MHz on the
transistors and 4.250 MHz in the model (0.23 %), the attenuation at 50 MHz
63.88 and 63.98 dB, the largest model error at 100 to 200 MHz 1.79 dB, and
the best code is 13 for both. At code 13 the plates are 5.84 pF (Cf top),
1.90 pF (Cf bottom), 1.95 pF (C2 top), 0.70 pF (C2 bottom) and 5.35 pF (each
side of C1).

I/Q pair at every corner
------------------------

Command: ``signoff sim signoff/txfilter.toml iq --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 30 -j 2``, with ota2 extracted, on
commit d1d0517 (3 um resistor units), and the same at tt on commit 6185c42
(2 um units). Each figure below was computed from the runs' logs, and sigma
is the sample standard deviation, as the rows take it.

Trim drive with parked off units
--------------------------------

Commands: ``signoff sim signoff/txfilter.toml BENCH --corner CORNER`` with
ota2 extracted, on commit 95248dc (the comment change of the commit after it
leaves the netlists as they were). Each bench ran one corner at a time.

The code-step bench steps the code from 13 to 0 at 1.01 us, from 0 to 31 at
2.01 us and from 31 to 13 at 3.01 us during a full-scale 1 MHz tone. The
excursions are from the mean over the half period before the first step, the
glitch is the largest differential error against the tone fitted after each
step, and the state is read over the fit after the last step.

.. list-table::
   :header-rows: 1

   * - Record at tt
     - Worst image at the output (dBc)
     - Its attenuation (dB)
     - EVM (%)
   * - GFSK, 1 Mb/s
     - -111.35 (49 to 50 MHz)
     - 63.88
     - 0.071
   * - GFSK, 2 Mb/s
     - -105.12 (48 to 50 MHz)
     - 63.73
     - 0.311
   * - 8DPSK, 1 Msym/s
     - -108.08 (49.3 to 50 MHz)
     - 63.84
     - 0.099

The other four corners were not run, so the datasheet's record table still
comes from its earlier run.

Expected I-Q mismatch from the model
------------------------------------

Command: ``.venv/bin/python -m model.iq
build/sim/model_tt/spec/model/tt/parameters.json`` (``make iq-mismatch
RUN=build/sim/model_tt``) on commit 41fa38a, 2000 pairs of channels with seed 1
through the model at tt and code 13. Each side's rppd resistor draws 0.30 %
(w 2 um) and every cap_cmim unit 0.17 %. OTA mismatch is not drawn.

   * - Corner
     - Gain sigma, 1 / 2 MHz (dB)
     - Phase sigma, 1 / 2 MHz (deg)
     - Lowest SBS, 1 / 2 MHz (dB)
     - Lowest crosstalk (dB)
     - Tails (uA)
   * - tt, 2 um units
     - 0.047 / 0.045
     - 0.077 / 0.165
     - 43.4 / 43.2
     - 122.5
     - 188.6 to 206.1
   * - tt
     - 0.030 / 0.028
     - 0.061 / 0.128
     - 48.0 / 47.5
     - 126.2
     - 188.6 to 206.1
   * - ss_cold
     - 0.030 / 0.027
     - 0.067 / 0.145
     - 47.9 / 47.4
     - 128.8
     - 179.45 to 202.2
   * - ss_hot
     - 0.030 / 0.027
     - 0.072 / 0.156
     - 47.9 / 47.5
     - 128.4
     - 184.1 to 202.1
   * - ff_cold
     - 0.030 / 0.029
     - 0.050 / 0.103
     - 48.1 / 47.7
     - 125.2
     - 194.9 to 212.3
   * - ff_hot
     - 0.030 / 0.029
     - 0.052 / 0.107
     - 48.1 / 47.8
     - 125.5
     - 209.8 to 219.5

The tail of 179.45 uA is the Q channel's ota1 in sample 9 at ss_cold (a copy
of the bench that prints each tail, run for samples 1 to 9 at ss_cold). The
bench withholds that sample's figures, so the rows ``iq_gain_*`` and
``iq_phase_*`` read "not measured" and ``iq_sbs_*``, ``iq_xtalk_*`` and
``iq_op_tail_low`` fail there.

``signoff sim signoff/txfilter.toml iq_power --corner tt`` on commit d1d0517
reads 5.90 mW for both channels with all four tails at 193.4 to 203.4 uA,
and 0.47 uA in power-down (0.47 uA from vdd, under 0.01 uA from the DACs and
the ibias pin).

Resistor units of 3 um
----------------------

Commands: ``signoff sim signoff/txfilter.toml ac noise --corner
tt,ss_hot`` and ``signoff sim signoff/txfilter.toml offset --corner
tt,ss_hot --samples 30``, with ota2 extracted, on commit d1d0517, against
the same ac and noise runs on commit 1d63268 (2 um units). The kit's rppd
model gives 2000.0 and 1800.0 ohm at tt for the new units, against 1999.9
and 1800.2 ohm before (a one-resistor deck of the kit's typical corner).

   * - Corner
     - X CM (mV)
     - ota1 VG CM (mV)
     - ota2 VG CM (mV)
     - Supply, idle and peak (mA)
     - Largest glitch (mV)
     - Recovery 13-0, 0-31, 31-13 (us)
     - DC parts, ota1 and filter (mV)
     - Tone change (dB)
     - Tails (uA)
     - CPU (s)
   * - tt
     - 24.6
     - 7.8
     - 11.6
     - 2.46, 2.97
     - 124.2
     - 0.148, 0.458, 0.214
     - 0.34, -1.09
     - -0.002
     - 193.4, 203.4
     - 200
   * - ss_cold
     - 22.0
     - 4.4
     - 8.7
     - 2.31, 2.60
     - 141.9
     - 0.173, 0.365, 0.242
     - 0.18, -0.83
     - 0.015
     - 185.2, 198.9
     - 234
   * - ss_hot
     - 15.1
     - 5.6
     - 8.1
     - 2.39, 2.68
     - 147.1
     - 0.211, 0.402, 0.277
     - 0.39, -1.13
     - 0.022
     - 188.0, 199.8
     - 278
   * - ff_cold
     - 39.1
     - 10.3
     - 15.9
     - 2.55, 3.46
     - 99.1
     - 0.056, 0.334, 0.152
     - 0.26, -0.61
     - 0.000
     - 201.0, 209.1
     - 294
   * - ff_hot
     - 22.7
     - 11.4
     - 17.8
     - 2.70, 3.54
     - 102.3
     - 0.133, 0.385, 0.188
     - 0.56, -1.15
     - -0.002
     - 214.2, 213.6
     - 242

The five corners take 20.8 CPU minutes, which puts ``.ci/run`` about 21
minutes above its 185.2 (the switch bench's two operating points add about
one more), over the 200 minute budget. A maximum step of 4 ns in place of
2 ns gave the same figures within 0.1 % and the same 200 s at tt, because the
DAC's edges every 20 ns set the step.

The switch bench reads the on-resistance of copies of every bank's MSB and
LSB switch from 200 mV below to 200 mV above VDD/2 (C1's two in series, at
mirrored points of the sweep), the same in place at VDD/2 at code 31, and the
X nodes' common mode at codes 0 and 31.

.. list-table::
   :header-rows: 1

   * - Resistor units
     - Gain sigma, 1 and 2 MHz (dB)
     - Phase sigma, 1 and 2 MHz (deg)
     - Sets of 30 pairs with one under 40 dB
   * - w 2 um (today)
     - 0.051, 0.048
     - 0.059, 0.131
     - 2.3 %
   * - w 3 um, same resistance
     - 0.034, 0.032
     - 0.040, 0.088
     - under 0.1 %

The w 3 um line is the same draw with the design's resistor sizes scaled in a
one-off script, not a circuit. With today's units the gain sigma at 1 MHz sits
just over the I/Q budget of 0.05 dB, as design review finding E4 foresaw.

   * - Figure
     - tt, 2 um
     - tt, 3 um
     - ss_hot, 2 um
     - ss_hot, 3 um
   * - -3 dB frequency (MHz)
     - 4.2401
     - 4.2398
     - 3.4499
     - 3.4469
   * - Attenuation at 50 MHz (dB)
     - 63.875
     - 63.878
     - 68.763
     - 68.787
   * - Input-referred noise at 1 MHz (nV/rtHz)
     - 29.709
     - 29.706
     - 35.453
     - 35.465
   * - Offset sigma, 30 samples (mV)
     - 1.64 (sign-off run of 7da13ab)
     - 1.34
     - not run
     - 1.36

CPU time of the I/Q pair
------------------------

Command: ``time signoff sim signoff/txfilter.toml offset --corner tt
--samples 8 -j 1``, with the machine shared with other runs. It took 48.2 CPU
s (user and system) on commit 1d63268 and 58.4 s on commit d1d0517, whose
offset deck is the same, so the difference comes from the load on the
machine. The same command for the ``iq`` bench took 152.3 s, 19.0 s a
sample, and ``iq_power`` at tt took 71.4 s. With the offset bench's 150 runs
at 25.5 CPU minutes in CI, the ``iq`` bench's 150 runs come to about 48 to 66
CPU minutes and ``iq_power`` to about 1.2, which takes CI past its 200 CPU
minutes. A copy of the offset deck that held the pair beside the single
filter took 67 CPU s a sample at tt (design failures, "I/Q pair inside the
offset deck").

Benches after the bias tree moved into txfilter
-----------------------------------------------

Commands: ``signoff sim signoff/txfilter.toml BENCH --corner tt --samples 0``
for the benches that name the moved nodes or the core, with ota2 extracted.
Every row of loop (on commit 6185c42), and of startup, headroom, pd,
trim_msb, hd3 and model (on commit d1d0517) is met at tt. ac and noise at tt
read the same figures on commit 6185c42 as on commit 1d63268 (4.2401 MHz,
63.875 dB, 29.709 nV/rtHz). The model bench reads 0.24 % against the
transistors at tt, although it still simulates the former 2 um resistor
unit. tran, pd_pulse, switch, trim, cm_step, the other corners of these
benches and the sweeps were not rerun.

   * - Corner
     - Cf, over the swing (ns)
     - C2, over the swing (ns)
     - C1, over the swing (ns)
     - Largest in place at VDD/2 (ns)
     - X nodes, code 31 less code 0 (mV)
   * - tt
     - 0.142
     - 0.135
     - 0.116
     - 0.114
     - 0.001
   * - ss_cold
     - 0.425
     - 0.423
     - 0.308
     - 0.278
     - 0.000
   * - ss_hot
     - 0.280
     - 0.270
     - 0.247
     - 0.247
     - 0.008
   * - ff_cold
     - 0.073
     - 0.069
     - 0.059
     - 0.055
     - 0.005
   * - ff_hot
     - 0.079
     - 0.075
     - 0.075
     - 0.074
     - 0.023

The X nodes moved by 15 mV from code 0 to 31 at ff_hot with the off plates at
vss. The C1 figure over the swing stays near its value at VDD/2 because its
two switches sit on X nodes that swing in opposite directions.

The ac bench at tt (``--at code=0,13,31``) on commit 1d63268, before the
change, and on commit 826f3e5, whose capacitors and switches are those of
95248dc, gives the -3 dB frequency and the passband peaking (the largest gain
above that at 10 kHz):

.. list-table::
   :header-rows: 1

   * - Code
     - -3 dB before (MHz)
     - -3 dB after (MHz)
     - Peaking before (dB)
     - Peaking after (dB)
   * - 0
     - 5.626
     - 5.466
     - 0.508
     - 0.241
   * - 13
     - 4.240
     - 4.194
     - 0.393
     - 0.304
   * - 31
     - 3.177
     - 3.177
     - 0.360
     - 0.362

The parked units load ota2's virtual grounds with the off switches' junctions
instead of the X nodes, which lowers Q at the low codes and the corner at
code 0. The capacitor ratios are to be recentred for it (finding G4).

The loop bench at codes 0, 13 and 31 at tt, ss_cold and ff_hot (34.6 CPU
minutes) gives these phase margins in degrees, DM and CM of each OTA:

.. list-table::
   :header-rows: 1

   * - Corner, code
     - DM ota1
     - DM ota2
     - CM ota1
     - CM ota2
   * - tt, 0
     - 89.1
     - 102.2
     - 86.9
     - 82.7
   * - tt, 31
     - 80.5
     - 88.2
     - 80.1
     - 82.7
   * - ss_cold, 0
     - 98.0
     - 99.3
     - 85.9
     - 82.9
   * - ss_cold, 31
     - 91.1
     - 86.7
     - 79.9
     - 80.7
   * - ff_hot, 0
     - 85.0
     - 106.7
     - 88.1
     - 82.2
   * - ff_hot, 31
     - 75.0
     - 89.5
     - 81.6
     - 84.4

The planted fault ``cap_array_cf_msb_stuck_off``, applied to a copy of the
worktree, reads 4.049 MHz at code 15 and 4.259 MHz at code 16 at tt
(``trim_msb``), so ``trim_msb_step`` fails as it must.

The pd bench at tt, ss_cold and ff_hot reads 0.34, 0.02 and 8.71 uA in
power-down (0.23 and 8.59 uA at tt and ff_hot before the change), and the
wake-up takes at most 1.87 us (ss_cold).

With the drive's nodesets (the commit after 95248dc's records), the trim
sweep at tt needs no gmin stepping and takes 5.8 CPU minutes with the same
figures (best code 12, 0.71 % from 4.24 MHz), the loop bench at tt 6.1 CPU
minutes for codes 13, 0 and 31, and the code-step bench at tt repeats the
figures above in 231 s. These times were taken with other runs sharing the
machine.

Shorter transients for CI's budget
----------------------------------

Command: ``signoff sim signoff/txfilter.toml BENCH --corner CORNER`` with
``time``, on the circuits of the commit named, once with each bench as it was
and once as changed, in a worktree of its own. CPU times are user times, taken
with other runs sharing the machine.

.. list-table::
   :header-rows: 1

   * - Change
     - Run
     - Figures before and after
     - CPU time before and after
   * - start-up, steps of up to 20 ns (was 5 ns)
     - startup, tt, four runs, commit 2276f12
     - settle 1.876, 1.100, 1.870 and 1.876 us against 1.866, 1.096, 1.877
       and 1.877 us
     - 4 min 26 s, 1 min 56 s
   * - power-down, steps of up to 20 ns (was 10 ns)
     - pd, tt, two runs, commit 2276f12
     - pd current 0.2343 and 0.2343 uA, wake-up 1.232 and 1.235 us
     - 2 min 7 s, 1 min 43 s
   * - trim sweep, code set by altering the pin sources (no reset)
     - trim, tt, commit 2276f12 (before the break-before-make drive)
     - the same figures (4.2402 MHz at code 13, peaking 0.508, 0.393 and
       0.360 dB at codes 0, 13 and 31)
     - 3 min 50 s, 2 min 30 s
   * - the same, with the break-before-make drive
     - trim, tt, commit 31f2687, against a reset at every code
     - the same figures
     - 9 min 54 s (no reset), 5 min 40 s (reset, kept)
   * - code step driven by a sine (was the DAC's steps at up to 2 ns)
     - trim_step, tt, commit 31f2687
     - recovery 0.458 us (DAC steps) against 0.463 us (sine, 10 ns) and
       0.467 us (sine, 20 ns), X nodes' excursion 24.6 and 24.65 mV
     - 200 to 231 s, 102 s (10 ns, kept), 64 s (20 ns)
   * - HD3 driven by a sine (was the DAC's steps at up to 2 ns)
     - hd3, ss_hot, commit 4a4a014 against its copy
     - HD3 -57.18 and -57.16 dBc, ota2's cascode margin 58.72 and 58.71 mV,
       every other margin within 0.7 mV
     - 2 min 17 s, 30 s
   * - pd pulse driven by a sine (was the DAC's steps at up to 5 ns)
     - pd_pulse, ss_cold, commit 4a4a014 against its copy
     - gain change over the pulse 0.0002 dB with the sine; the run with the
       DAC's steps was stopped after 5 min 35 s of CPU
     - over 5 min 35 s, 1 min 43 s

Recentred capacitor ratios
--------------------------

Command: ``signoff sim signoff/txfilter.toml model --corner CORNER`` at tt and
ff_hot on commit 4a4a014 (C1's unit equal to the others), whose
``parameters.json`` carries the plate capacitances by code. The model with
those plates gave the transistors' passband peaking within 0.01 dB at tt
(0.241, 0.301 and 0.355 dB at codes 0, 13 and 31, against 0.241, 0.304 and
0.362 dB in the ac bench). Scaling C1 in the model gave at codes 0, 13 and 31:

.. list-table::
   :header-rows: 1

   * - C1 against its prototype value
     - tt (dB)
     - ff_hot (dB)
   * - 1.00
     - 0.241, 0.301, 0.355
     - 0.339, 0.405, 0.463
   * - 0.90
     - 0.028, 0.079, 0.129
     - 0.091, 0.159, 0.219
   * - 0.88
     - 0.003, 0.045, 0.091
     - 0.052, 0.116, 0.174
   * - 0.85
     - 0.000, 0.006, 0.041
     - 0.005, 0.058, 0.113

C1's unit was set to 0.87 of the others (0.8695 after both sides snap to
5 nm) and the predistortion to 0.931. ``signoff sim signoff/txfilter.toml ac
--corner tt,ss_cold,ss_hot,ff_cold,ff_hot`` with the rows at codes 0 and 31,
on the commit that made the change (a03b905, before it was committed), reads:

.. list-table::
   :header-rows: 1

   * - Corner
     - -3 dB at codes 0, 13, 31 (MHz)
     - Peaking at codes 0, 13, 31 (dB)
     - 50 MHz attenuation at code 13 (dB)
   * - tt
     - 5.513, 4.237, 3.213
     - 0.000, 0.033, 0.080
     - 61.6
   * - ss_cold
     - 4.703, 3.600, 2.723
     - 0.000, 0.000, 0.008
     - 67.0
   * - ss_hot
     - 4.452, 3.436, 2.615
     - 0.000, 0.007, 0.030
     - 65.8
   * - ff_cold
     - 6.976, 5.329, 4.022
     - 0.002, 0.069, 0.144
     - 56.7
   * - ff_hot
     - 6.592, 5.077, 3.855
     - 0.039, 0.106, 0.169
     - 56.4

The model bench at tt on commit 823a11b meets its rows (the model 0.23 % from
the transistors' -3 dB frequency, best codes equal, 3.15 dB in attenuation at
100 to 200 MHz).

Clean-clone run of commit f8d20f8
---------------------------------

Command: ``.ci/run`` in a clean clone of commit f8d20f8 (2026-12-20), with an
empty HOME, on a machine with 8 cores and, for part of the run, three niced
record runs beside it. ota2's configuration ended SIGNOFF PASS. The filter's
ended SIGNOFF FAIL: 161 of 164 spec items passed and the four planted faults
were caught, but the model bench's open-loop deck of ota1 found no operating
point at ss_cold (gmin and source stepping failed after ota1's reference went
to 20 uA, and the transient fallback left ota1's output common mode 167 mV
low), so ``model_f3db``, ``model_atten_high`` and ``model_best_code`` had no
value there. ``.ci/run`` printed a CPU time of 262.7 minutes, against its
budget of 200.

Each bench's share below is the sum over its runs of the time from the first
to the last file of the run, with eight runs at once, which adds up to the
CPU time within a few minutes. The planted faults took 16.1 minutes, 10.6 of
them the C2 fault's model run at tt.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes
   * - iq (30 samples at ss_cold and ff_hot)
     - 60
     - 46.0
   * - model
     - 5
     - 40.3
   * - offset (30 samples at each corner)
     - 150
     - 38.7
   * - tran
     - 5
     - 23.8
   * - loop (code 13 at each corner, codes 0 and 31 at ff_cold and ff_hot)
     - 9
     - 23.3
   * - trim (tt, ss_cold, ff_hot)
     - 3
     - 17.2
   * - startup
     - 20
     - 13.4
   * - pd
     - 10
     - 11.5
   * - trim_step
     - 5
     - 5.9
   * - ac (codes 13, 0 and 31)
     - 15
     - 5.3
   * - hd3
     - 9
     - 5.2
   * - pd_pulse
     - 2
     - 3.7
   * - trim_msb
     - 5
     - 3.2
   * - switch
     - 5
     - 2.7
   * - noise
     - 5
     - 2.2
   * - iq_power
     - 1
     - 1.5
   * - headroom
     - 5
     - 0.9

Each run took about twice the CPU time that the same bench took alone on the
machine (for example one offset sample 15.5 s against about 8 s, and one iq
sample 46 s against about 14 s), so the estimates of the cuts, made from runs
alone, fell short. The model bench at ss_cold, rerun alone with its decks
started from the benches' operating point (commit 36c23d0, ``signoff sim
signoff/txfilter.toml model --corner ss_cold``), meets ``model_f3db`` (0.53 %)
and ``model_best_code`` (0 codes) and misses ``model_atten_high`` with
6.17 dB against 6 dB, which is on the pending list.

``make trim-corners`` on commit f8d20f8, niced beside that run, finished at
ff_cold (best code 27, 4.254 MHz, 0.32 %, steps 1.36 to 2.33 %, 60.4 dB) and
ff_hot (the same figures as the sign-off run). Its runs at tt, ss_cold and
ss_hot passed the sign-off's 30 minutes a run and were stopped, and the
``iq-corners`` and ``loop-codes`` records were stopped before they finished,
to leave the machine to the next clean-clone run. The I/Q pair at every
corner is recorded above on commit d1d0517 (before ota1's wider reference and
the recentred ratios), and the loop at codes 0 and 31 at tt, ss_cold and
ff_hot on commit 95248dc (before the recentred ratios).

Clean-clone run of commit 04cc16e
---------------------------------

Command: ``.ci/run`` in a clean clone of commit 04cc16e (2026-12-21), with an
empty HOME, on the same machine with nothing else running. ota2's
configuration ended SIGNOFF PASS. The filter's ended SIGNOFF FAIL with 163 of
164 spec items met and the four planted faults caught: ``model_atten_high``
read 6.17 dB at ss_cold (at most 6 dB), and its pending entry was keyed
without the configuration and check, so the tool did not count it as open.
The model bench's operating point at ss_cold was found in every deck.
``.ci/run`` printed a CPU time of 206.1 minutes, 56.6 fewer than in the run of
commit f8d20f8 beside three record runs, and still over the budget of 200.
The faults took 569 s of wall time, most of it the C2 fault's model run at
tt, which commit b442f4b replaces with the one-corner row of code 13's -3 dB
frequency (2.56 MHz at tt on a patched copy, ``signoff sim
signoff/txfilter.toml ac --corner tt``, 40 CPU s).

Clean-clone run of commit b442f4b
---------------------------------

Command: ``.ci/run`` in a clean clone of commit b442f4b (2026-12-21), with an
empty HOME and nothing else running. It exited 0. ota2's configuration ended
SIGNOFF PASS and the filter's SIGNOFF OPEN: 162 of 163 spec items met, the one
open item ``model_atten_high`` (6.17 dB at ss_cold) on the pending list, and
the four planted faults caught in 137 s. ``.ci/run`` printed a CPU time of
236.3 minutes, against 206.1 for the same benches in the run of commit
04cc16e, so the CPU time of a whole run varies by about 15 % on this machine.
Both are over the budget of 200.

Clean-clone run of commit a11f16d
---------------------------------

Command: ``.ci/run`` in a clean clone of commit a11f16d (2026-12-24), with an
empty HOME and nothing else running, the first run with the substrate taps
over ota2's top NMOS row. It exited 0 after about 35 minutes of wall time. The
tests passed (326, among them ``tests/test_layout.py``, which counts no part
of ota2's active area beyond the kit's LU.a and LU.b distances of 20 um and
finds the parts that the planted bug ``ota2_top_row_taps_dropped`` leaves).
ota2's configuration ended SIGNOFF PASS: 275.0 by 238.8 um (65,678 um2),
3.47 pF of wiring capacitance, and an open-loop gain of 57.2, 60.4 and
53.2 dB at tt, ss_cold and ff_hot. The filter's ended SIGNOFF OPEN: 162 of
163 spec items met, the one open item ``model_atten_high`` (6.17 dB at
ss_cold, at most 6 dB) on the pending list, and the four planted faults
caught in 127 s. ``.ci/run`` printed a CPU time of 264.3 minutes, over the
budget of 200, as in the runs of commits 04cc16e and b442f4b.
