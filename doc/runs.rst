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
and headroom benches at ss_bcs_hot and in the loop bench at ss_bcs_cold. The
sweep holds no state rows, but the state those benches printed there (common
modes within 6.5 mV of VDD/2, tails of 199 to 209 uA) would meet them.

Predistortion of the capacitors
-------------------------------

A development deck with the same source and load as the ``ac`` bench, which
is not part of the project, was swept over the predistortion factor of
``cap_array`` at tt. A factor of 0.95 put tt at 4.26 MHz and 0.955 at
4.24 MHz with the OTAs of the first cut. The sign-off run on commit 338ae0e
reads 4.239 MHz at tt with 0.955.

DAC common-mode range
---------------------

Command: ``make dac-cm`` (bench ``headroom`` of ``sweeps/dac_cm.toml``, with
ota2 extracted), on commit 545b8a5, 2026-12-19, at all five corners. The DAC
common mode is moved from -100 to +100 mV around VDD/2 in 10 mV steps, and each range is the widest run
of steps around zero over which every headroom row keeps 50 mV. A DAC shift of
dV moves the input common mode of ota1 by dV/2, so the tail of ota1 loses room
when the DAC common mode falls and its cascode when it rises. ota2 does not
see the DAC common mode, and its rows hold over the whole sweep at every
corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Every headroom row (mV)
     - Low end limited by
     - High end limited by
   * - tt
     - -100 to +100
     - end of sweep
     - end of sweep
   * - ss_cold
     - -60 to +100
     - ota1 tail, 47.1 mV at -70 mV
     - end of sweep
   * - ss_hot
     - -100 to +70
     - end of sweep
     - ota1 cascode, 46.5 mV at +80 mV
   * - ff_cold
     - -100 to +100
     - end of sweep
     - end of sweep
   * - ff_hot
     - -100 to +100
     - end of sweep
     - end of sweep

Every headroom row holds for a DAC common mode from 60 mV below to 70 mV above
VDD/2 at every corner.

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
