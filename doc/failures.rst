Design failures
===============

Each note gives a failure met while the first cut was designed, its cause and
its fix. The figures of the failing versions come from development runs of
single blocks, which are not part of the project. The figures of the present
design come from the sign-off run and the runs in the run records.

Open-loop gain short of 50 dB
-----------------------------

The plain two-stage OTA reached only 35 to 46 dB into its real load of about
1 kohm per side (ota1) and 0.67 kohm per side (ota2). The sg13_lv NMOS gives
an intrinsic gain of only 20 to 40 even at long channels, and the second stage
adds at most about 15 dB into such a load. Both input pairs now drain into NMOS
cascodes (m11, m12) whose gates ride on the tail, which brings the in-place
gain to 50.7 dB (ota1) and 51.5 dB (ota2) at ff_hot.

Tail current low at ss_cold
---------------------------

With a plain diode as the bias reference, ota1's tail came out 17 % low at
ss_cold and ota2's 5.5 % low. The diode sat at a much higher drain voltage than
the tail, whose VDS is only about 0.2 V there, so DIBL set the ratio. In both
OTAs a device mq (gate on vcm, at the pair's current density) now holds the
diode's drain near the tail voltage. The tails are within 3.5 % (ota1) and
1.6 % (ota2) of tt at ss_cold.

Bias mirror high at large VDS
-----------------------------

The first bias tree sent 6 to 12 % more than 10 uA to the OTAs, from DIBL in
its NMOS mirror. Both NMOS devices are now self-cascode pairs, and the
outputs lie within 1.5 % of 10 uA over the corners in the bias tree's
development runs. No project bench measures the bias tree's outputs alone.

Positive common-mode loop inside the CMFB
-----------------------------------------

In both stages the input common mode follows the output common mode through
the feedback resistors, and the tail current rises with the tail voltage. That
formed a positive inner loop with a gain near 10, and the CM loop gain at the
cmo/cmg break started at -180 deg. ota1 now has diode and cross-coupled PMOS
loads on x1 and x2 (m9, m10, m13, m14) that cancel for differential signals and
load the first stage only in common mode. ota2 feeds most of its cascode bias
from cmo, which adds an opposing local loop. Both CM loops now start at 0 deg
and keep at least 60 deg of margin.

Tracking nulling resistor without gate drive
--------------------------------------------

With the wells of the triode nulling device mz and its replica mr2 on vdd, the
body effect left mz with no gate drive at ss_cold, where x1 sits near 0.55 V.
A first cut of ota2 fell back to a fixed rppd. The wells of mz and mr2 now sit
on their own sources in both OTAs, and the replica keeps mz in triode at every
corner. Rz times gm5 lies between 1.2 and 2.4 in ota1 and between 5.3 and 5.6
in ota2 over the five corners.

Input pair too close to saturation at tt
----------------------------------------

The first headroom run left the input pairs 46 mV (ota1) and 40 mV (ota2) above
their saturation voltage at tt, under the 50 mV of the headroom rows. The
cascode bias resistor of ota1 was raised from 25 to 30 kohm, and in ota2 the
second-stage devices were doubled in width, which lifts x1 by about 35 mV, and
the cascode bias diode mk4 was narrowed. The pairs now keep 52 mV or more at
every corner. At ss_hot the pair and its cascode share only 0.35 V in ota2
above the tail against about 0.27 V of saturation voltage, so its cascode keeps
only 15 mV there. That row is open. ota1 had the same shortfall (25 mV), which
the next note covers.

Input cascode of ota1 out of saturation at ss_hot
-------------------------------------------------

At 1.08 V the tail, the input pair and its cascode of ota1 sit under x1, one
source-gate drop of m5 below VDD. At ss_hot x1 was 0.623 V and the tail
0.265 V, so the pair and the cascode shared 0.358 V against 0.28 V of
saturation voltage, and the cascode kept 25 mV. In weak inversion the model's
saturation voltage does not fall below about four thermal voltages (0.127 V at
85 C), so no split of that 0.358 V could hold both rows. The tail rises by
about 90 mV from ss_cold to ss_hot, because the pair's VGS falls, while x1
rises by only 65 mV. Three changes made the room:

- m5 and m6 went from 270/0.3 um to 900/0.2 um at 375 uA, which lowers their
  source-gate drop to 0.39 V at ss_hot and lifts x1 by 62 mV.
- The cascodes m11 and m12 were widened from 160 to 240 um, which takes their
  saturation voltage from 146 to 140 mV at ss_hot.
- Every NMOS mirror of ota1 runs at half its first density (0.5 uA/sq), which
  takes the tail's saturation voltage at ss_cold from 107 to 98 mV and gives
  the tail 79 mV of margin there.

Each cost something elsewhere, and the notes below give those failures. The
narrowest rows of ota1 are now the pair and the cascode at ss_hot (72 and
77 mV) and the CMFB tail and the tail at ss_cold (78 and 79 mV). A change of
the input pair's width or length moves room between the cold tail and the hot
stack at about one to one, so the pair was kept. Note that this kit's NMOS
threshold rises at shorter channels, so a pair at 0.4 um needs more VGS than
one at 0.5 um.

Output common mode off centre with a short second stage
-------------------------------------------------------

The common-mode loads m9 and m13 sit at the source-gate voltage of m5. With m5
at 0.2 um and the loads still at 1 um, their current fell by half and the
output common mode of ota1 rose by up to 50 mV. Loads at 0.5 um gave the right
current at tt but a different temperature slope, and the output common mode
fell by 30 mV at ss_cold. The loads now have m5's length and density (m5/37.5),
so their current follows m5 over the corners, and the output common mode lies
within 7 mV of vcm at every corner.

Gain of ota1 short at ff_hot with the lower VSG of m5
-----------------------------------------------------

With VSG of m5 down to 0.30 V at ff_hot, the first-stage load m3 was pushed
toward triode (46 to 108 mV above its saturation voltage in the attempts), and
the short loads m9 and m13 added their output conductance. ota1 gave 47.8 to
49.4 dB in place at ff_hot. m3 and m4 are now 80/1 um, and the second stage
carries 375 uA instead of 300 uA. The in-place gain is 51.05 dB at ff_hot.

CM phase margin of ota1 lost with the larger m3
-----------------------------------------------

The gates of the wider m3 and m4 load the diode node cmo of the CMFB error
amplifier, whose pole then fell near the CM crossover. The CM margin of ota1
dropped to 46.9 deg at ff_cold. The error amplifier now runs at 80 uA and the
Miller capacitors are 6.0 pF instead of 4.2 pF, which gives 57.1 deg at
ff_cold. The DM crossover at tt moved from 62.6 to 52.5 MHz, and the -3 dB
frequency at tt from 4.24 to 4.20 MHz.

Pair VDS of ota1 set by the resistor corner
-------------------------------------------

With the split between the pair and its cascode set by the bias current of the
cascode diode through rk alone, the pair's VDS followed the rppd sheet. At ss
devices with bcs passives, a pairing that the sign-off corners leave out, the
pair of ota1 kept only 43 mV. The cascode bias diode mk4 now runs at five times
the density of m11, so that part of the pair's VDS is a VGS difference that
does not follow the resistor, and rk is 14 kohm instead of 29. The pair keeps
56 mV there, and its VDS rises from 0.19 V at ss_cold to 0.21 V at ss_hot along
with its saturation voltage. The split is set so that the cascode also keeps
52 mV at fs devices, hot, where the pair and the cascode share only 0.11 V of
margin.

Operating point lost in single tt runs
--------------------------------------

With rk at 28 um, the operating point at tt failed in one mismatch sample of
the offset bench and at one step (-60 mV) of the DAC common-mode sweep. Gmin
stepping, source stepping and the transient fallback all failed, the last with
every node at NaN, and the offset row was left unmeasured. rk at 27.5, 28.5 or
29 um and mk4 at 4 um converged in the same runs, so this is a narrow numerical
failure and not a second state of the circuit. rk is now 27.5 um, with which
every offset sample and every sweep step converges. The cause inside the
simulator is not found, and it belongs to the open operating-point problem of
the note on the transient fallback. Even at tt, 7 of the 21 sweep steps reach
their operating point only through the transient fallback.

Second stable state with a fixed load current
---------------------------------------------

Two attempts to relieve the CMFB of ota1 gave the first-stage loads a current
that the CMFB cannot turn off: a fixed PMOS source beside m3, and a current
sink on the diode node cmo. In both the ss_cold operating point settled with
the outputs of ota1 near 43 mV. When the outputs sit low, the input common mode
is near 0.29 V and the pair carries only about 15 uA, less than the fixed
load, so x1 rises to VDD and m5 stays off. Both were dropped. Every pull-up on
x1 and x2 is now either driven by the CMFB or a diode.

Operating point only through the transient fallback
---------------------------------------------------

ngspice's operating point of the whole filter failed from zero at every corner:
Newton, gmin stepping and source stepping all failed, and ngspice fell back to
its transient operating point, which the sign-off notes for each bench where it
happens. The fallback lands on the intended state, with both output common
modes at VDD/2 as in the start-up transient. A nodeset on every node of the tt
solution converges directly, and a search over subsets found that a nodeset on
one thermal node of the kit's rppd model was enough at tt. Those thermal nodes
are tied to ground only by the model's 1e-12 S, so the configurations now set
``rshunt=1e12``, a 1 Tohm shunt on every node. With it the operating point
converges directly at tt and at both hot corners, and the figures are unchanged
to the printed digits. The cold corners and many mismatch samples still fell
back: ss_cold and ff_cold, and of the 30 offset samples 16 at tt, 30 at
ss_cold, 7 at ss_hot, 20 at ff_cold and none at ff_hot. Larger iteration
limits, more gmin and source steps, other gmin values, looser abstol and vntol,
other pivot tolerances, noopiter and rshunt down to 100 Mohm did not help
there, nor did nodesets on up to a dozen circuit nodes or on the signal path at
VDD/2 together with the second-stage gates. With the ss_cold models and supply
the operating point converged directly at 27 and 85 C but not at 50 C or at
10 C and below, so convergence depends erratically on where Newton starts
rather than on one bad node. Note that the fallback alone proves nothing: with
it cut to 1 ps at ff_cold, ngspice reported success with the outputs at -6 mV.

A nodeset on every node of the ss_cold solution, scaled to the supply,
converges directly at all five corners and in all 150 offset samples, while the
tt solution used the same way fails at ss_cold. A search over subsets kept 32
nodes: the signal path at VDD/2, the bias nodes, the second-stage gates of both
OTAs, ota1's common-mode sense node and ota2's cascode and CMFB bias. The
benches now start from these. The nodes of ``txfilter_core`` follow the supply,
and the nodes inside the blocks get plain numbers near their ss_cold values,
because ngspice stops with a syntax error on a nodeset expression for a node
that does not exist. On the circuits of commit 28fa9f2, before both OTAs were
redesigned, every bench then converged directly at every corner and in every
offset sample, and the ac bench did at the eight corners of the pairing sweep.
With the final circuits and the values retaken from their ss_cold state, the
clean-clone run of commit c224c2d still fell back in the tran and hd3 benches
and in 7 of 30 offset samples at ss_hot. The figures agree with those from the fallback within 0.3 uV on the
common modes. The margin is small. With the inner values rounded by 2 to 4 mV,
ff_cold fell back again in five of the six benches and in 13 of its samples,
and a straight-line fit of every node against the supply, within 60 mV of the
solution at each corner, left 2 of the 155 runs on the fallback. A redesign or
an extraction can therefore bring the fallback back, so every bench that starts
from an operating point prints the state it found (both output common modes and
both tail currents), and the ``op_*`` rows hold it at every corner and in every
offset sample.

The rows confirm an equilibrium, not that it is stable. With the planted fault
(ota1's CMFB inputs exchanged) the operating point still converges directly
with ota1's common mode at VDD/2 at tt, and the loop and start-up benches catch
the fault.

Corner off 4.24 MHz at tt
---------------------------

With the capacitors predistorted by 0.95, the real OTAs put tt at 4.26 MHz
rather than at the plan's estimate. The factor is set once, in
``cap_array``. It became 0.955 with the OTAs of the first cut, and 0.933
after both OTAs were redesigned, which puts tt at 4.241 MHz with ota2
extracted (clean-clone run of commit c224c2d).

ota2's input cascode out of room at ss_hot
------------------------------------------

At ss_hot the stack of ota2 had 0.358 V between its tail and x1 for the pair
and its cascode, whose saturation voltages the PSP model puts at 0.132 and
0.140 V. In deep weak inversion that model does not report less than about
0.127 V at 85 C (0.085 V at -40 C), so the two devices need at least 0.354 V
before any margin, and no split of the stack could give both 50 mV. The
cascode row read 14.7 mV. Three changes were recorded on the way to the fix,
each run with ``signoff sim signoff/txfilter.toml headroom`` at every corner.

#. m5 and m6 doubled to 1920 um, which lowers their source-gate drop by about
   30 mV at 85 C and lifts x1. The cascode came to 58 mV at ss_hot, but the
   tail and the pair then read 51 and 54 mV at ss_cold.
#. The bias mirrors of the tail, the CMFB tail and the zero replica shortened
   from L 10 to 5 um, which lowers the tail's saturation voltage from 0.16 to
   0.13 V at ss_cold. The tail came to 81 mV there. The second-stage sinks
   m7 and m8, which copy mb at another length, then carried half their
   current, and the attenuation at 50 MHz fell to 52 dB at ff_hot. The sinks
   are now 58 units of 10 um by 2.5 um, 545 uA at tt and 469 to 622 uA over
   the corners.
#. The input pair halved to 300 um, whose larger VGS lowers the tail by about
   28 mV at 85 C and hands that voltage to the pair and the cascode. The pair's
   margin still rose by 28 mV from ss_cold to ss_hot, because mk4 alone set
   its drain and mk4's VGS falls more slowly with temperature than the
   cascode's. mk4 was widened and put in series with rk (15 kohm of rppd),
   whose drop does not move with temperature.

The rows of ota2 now read at least 64.6 mV (tail, ss_cold), 88.0 mV (CMFB
tail, ss_cold), 68.8 mV (pair, ss_cold) and 72.2 mV (cascode, ss_hot) on the
schematic.

Common-mode plant of ota2 unstable once the break was complete
--------------------------------------------------------------

With mk3's gate moved from cmo to the load side of the break, the common-mode
loop gain of ota2 started at 180 deg: the loop bench printed 427 deg of
margin. The inner loop that the old mk3 had masked is positive. The input
common mode of ota2 follows its outputs through R2, R3 and C2, the tail
current rises with the tail voltage, and the cascoded x1 node turns that
current into a large common-mode swing. Without the CMFB the plant had a
right-half-plane pole. Diode and cross-coupled PMOS loads (m9, m10, m13, m14)
now load x1 and x2 in common mode only and hold that inner loop below unity.
mk3 was removed and mk5, which feeds the cascode bias, now mirrors the zero
replica instead of the CMFB's reference side, so that no common-mode path
bypasses the cmo/cmg break.

Common-mode loads that shifted the output common mode
-----------------------------------------------------

The first common-mode loads had L 0.6 um. Their current, set by the source-gate
drop of m5, moved by 30 % over the corners against m5's own, and the CMFB,
whose loop gain the loads lower, left ota2's output common mode up to 39 mV
below VDD/2 at ss_cold. The loads now have m5's length of 0.2 um, so their
current stays a fixed share of m5's, and m3 (3.4 times mc3) supplies what is
left of the pair current. The start-up bench reads ota2's output common mode
within 6 mV of VDD/2 at every corner.

ota2's gain at ff_hot with the first-stage load near triode
----------------------------------------------------------

With the wider m5, x1 sits only 0.27 V below the supply at ff_hot, and m3
(28 um by 0.6 um, saturation voltage 0.24 V) came within 30 mV of triode. Its
output conductance then set the first stage's gain, and ota2's in-place gain
fell to 49.7 dB at ff_hot. m3 is now 64 um by 0.7 um, which leaves it 0.18 V
of saturation voltage. ota2's gain reads 51.1 dB at ff_hot. A length of
1 um gave 51.8 dB but lowered ota2's common-mode margin to 49.8 deg at
ff_cold, through the larger gate load on cmo.

Gain bench of ota2 off its operating point
------------------------------------------

The first open-loop bench of ota2 closed the loop for DC through 1 Tohm
resistors from the network to the gates and drove the gates through 1 F. At
ss_cold its operating point converged only through the transient fallback and
landed with the outputs at 0.28 V (layout) and 0.35 V (schematic), where the
gain read 1.2 dB and 46.3 dB. The DC path is now a 1 MH inductor, which is a
short at the operating point and an open at 1 kHz. The outputs then sit at
0.49 to 0.54 V at ss_cold and the gain reads 62.8 dB on the layout.

First layout of ota2 refused by DRC
-----------------------------------

The first drawn ota2 matched in LVS but failed three DRC rules. The p+ implant
of neighbouring PMOS units left gaps of 0.24 um (pSD.b asks 0.31 um), the gate
contacts at the ends of a bar over 0.2 um fingers had less than 0.07 um of
poly around them (Cnt.d), and the label boxes on short trunks stuck out of
their metal (Pin.f_M3). Each segment of a PMOS row now has one implant and one
well over all its units, each gate bar runs 0.15 um past its outer fingers,
and a label box never runs past its trunk.

Output tracks coupled in the first layout
-----------------------------------------

In the first layout the outp and outn tracks ran side by side, 0.3 um apart,
through the five rows of m7 and m8. Extraction gave 186 fF from outp to outn
and about 590 fF on outp in all. The tracks of each row are now stacked so
that the two halves of a differential pair lie on either side of the rails and
single nets, and every other row is stacked upside down so that both halves
see the same neighbours. The coupling fell to 18 fF and outp to 411 fF.

Common-mode margin lost on the CMFB nodes
-----------------------------------------

With ota2 extracted, the common-mode margin of ota2 at tt read 63.0 deg
against 67.9 deg from the schematic. Adding the extracted capacitance of each
group of nodes to the schematic in turn showed that cmo and cmg alone
(114 fF) cost 5 deg, while the outputs, x1 and x2, and the tracking-zero nodes
cost less than 0.6 deg each. The CMFB devices sat at the right-hand ends of
rows that started at the left edge, so their tracks ran up to 80 um to the
channel beside the tracks of bal and tailcm. The rows are now flush right
against the channel, and cmo and bal lie on either side of the single nets,
which brought cmo and cmg to 39 fF and 24 fF and the margin to 64.6 deg.

Headroom bench lost ota2's device names
---------------------------------------

Once the filter's benches ran ota2 extracted, the headroom bench stopped with
"no such device" at every corner, because it read the saturation voltage and
current of ota2's tail, CMFB tail, pair and cascode from the devices by name,
and the extracted netlist numbers its devices afresh. The bench now reads them
from replicas of those four devices, sized as in the ota2 netlist, whose
terminals are held at the voltages of the originals by controlled sources. At
tt the replicas give the same figures as the named devices to the printed
digits. The operating-point state (``benches/op_state.inc``) met the same
problem with ota2's tail current, so the replicas now live in
``benches/ota2_replicas.inc``, instantiated by ``benches/op_setup.inc`` for
every bench, and ``test_replicas_follow_ota2`` fails when their sizes part from
``ip/ota2.sp``.

Latch-up spacing in the PMOS rows
---------------------------------

With the final ota2 netlist the first PMOS row held mk5, whose fingers grew to
12 um, beside nine source and drain tracks. The top of its active area came out
more than 20 um from the well tap along the row's lower edge (LU.a). mk5 now
sits in the second PMOS row beside mr1, which leaves seven source and drain
tracks in each PMOS row and every active area within 20 um of its tap.

ota2's cascode short at fs_hot
------------------------------

The pairing sweep (``make pairings``) found ota2's input cascode 42.1 mV above
saturation at fs_hot (fast NMOS, slow PMOS, 1.08 V, 85 C), with its pair at
71.9 mV. The slow PMOS lowers x1 and the fast NMOS raises the tail, so the two
devices share only about 114 mV of margin there. Three splits of mk4 and rk
were run with ``signoff sim signoff/txfilter.toml headroom`` at tt, ss_cold
and ss_hot, and ``signoff sim sweeps/pairings.toml headroom`` at fs_hot,
ss_bcs_cold and ss_bcs_hot (margins of ota2's pair and cascode in mV).

.. list-table::
   :header-rows: 1

   * - mk4, rk
     - ss_cold pair
     - ss_hot cascode
     - fs_hot cascode
     - ss_bcs_cold pair
     - ss_bcs_hot pair
   * - 4 um, 29 um (kept)
     - 68.6
     - 75.3
     - 42.1
     - 54.2
     - 59.5
   * - 6 um, 37 um
     - 64.2
     - 87.3
     - 54.6
     - 46.0
     - 43.8
   * - 8 um, 44 um
     - 65.5
     - 90.0
     - 58.0
     - 44.1
     - 37.6
   * - 2.5 um, 22 um
     - 82.4
     - 50.1
     - 17.3
     - 71.6
     - 87.4

A larger share of rk's drop moves margin from the cascode to the pair at
85 C, as fs_hot needs, but that drop falls by 18 % with the bcs sheet
resistance, and the pair then misses at ss_bcs_cold and ss_bcs_hot. With
this bias the pair reads about 16 mV more at fs_hot than at ss_bcs_hot, so a
pair at 50 mV there leaves the cascode at most about 48 mV at fs_hot. The
split that keeps every sign-off corner with the most room (4 um, 29 um) is
kept. A fix needs a cascode bias whose drop does not follow the sheet
resistance (a current set across an rppd of the same kind, for example) or
more room at fs_hot, and is not made yet.

Output impedance of the OTAs read at half its value
---------------------------------------------------

The first open-loop deck of the model bench injected 0.5 A into one output and
took 0.5 A from the other, then read half the differential voltage as the
impedance of one side. That is half the true value, so the series resistance
left after the load was taken off came out as 66 ohm for ota1 at tt instead
of 140 ohm. The deck now injects 1 A into each side. A test runs the same deck
on a stand-in OTA with 120 ohm a side and reads it within 0.5 %.

Second pole of the OTAs lost to the tracking zero
-------------------------------------------------

The open-circuit gain of each OTA, found from its gain into its load and its
output resistance, has less phase lag above 20 MHz than one pole gives. The
nulling device sits above 1/gm of the second stage, so the compensation
leaves a left-half-plane zero. A fit of A0, GBW and p2 from 1 kHz to 100 MHz
then pushed p2 beyond 10^16 Hz and still missed ota2 by 1.7 dB near 100 MHz,
which pulled the fit off by 0.2 dB in the passband. The fit now runs from
1 kHz to 60 MHz with p2 bounded at 100 GHz. At ss_cold, where the zero of ota1
is lowest, the two-pole form still misses ota1 by 1.8 dB and 17 deg near
60 MHz. The model then reads the attenuation at 50 MHz 1.0 dB low, while the
-3 dB frequency agrees within 0.34 %. A zero in the OTA model would remove
that error, and it is not part of the model.

Gmin stepping read as a failed run
----------------------------------

The first log check of the model bench treated every "singular matrix" line
as a failure. At ss_cold the operating point of the OTA decks passes through a
singular matrix during dynamic gmin stepping and then converges, so the bench
stopped on a good run. The check now fails on errors, aborted runs and
iteration limits, and the bench checks the output common mode of both copies
of each OTA against VDD/2 instead.

Power by block read from a log the model bench does not write
-------------------------------------------------------------

The datasheet's table generator read the OTAs' power from ``run.log`` in the
model bench's run folder, which a command bench does not have. Its figures
are in ``command.log``, so the clean-clone run of commit 28fe626 first gave
"not measured" for ota1 and ota2. The generator now reads ``command.log``,
and a garbled power figure there makes it fail rather than read as missing.

Phase margin read on a positive loop
------------------------------------

The loop bench took the margin as 180 deg plus the phase at the 0 dB
crossover and never looked at the phase below it, so a return ratio that
starts at 180 deg (a positive loop, or a plant with a right-half-plane pole)
read above 180 deg and passed the min-only margin rows. The bench now prints
each return ratio's phase at 10 kHz, held within 45 deg of 0 by rows of the
project's own. It also breaks the input common-mode loop of each OTA (the
input common mode moving the tail) with the CMFB opened for small signals and
prints that loop's largest gain. A stand-in with a positive DM loop reads
about 218 deg of margin and is refused by the new rows in the bench tests.
The positive input common-mode loop of ota1 reads -1.0 dB at tt and -0.43 dB
at ss_cold (`signoff sim signoff/txfilter.toml loop`, circuits of commit
7cc3d79), so it stays below unity with little to spare.

``continue`` in a nested ngspice loop
-------------------------------------

The first version of that bench skipped the rest of the input common-mode
branch with ``continue`` inside ``foreach n`` inside ``foreach kind``. ngspice
left the inner loop, so ota2's input common-mode loop was never printed and
the stand-in test found the figure missing. The branch is now an ``if`` with
an ``else``.

Bias tree power taken as a difference
-------------------------------------

The power table in the datasheet's row tables gave the bias tree and the vcm
divider as the start-up bench's total less the model bench's two OTAs,
0.069 mW at tt, while the model bench measures the bias tree alone at
0.04 mW. The two benches run the OTAs at slightly different points, so the
difference carried their disagreement. The table now prints the model bench's
``bias_power_mw``.

Long record fed from another corner's parameters
------------------------------------------------

``make record`` took the newest ``parameters.json`` under any run folder by
file time, never compared its corner field with the corner it stood for, and
fell back to a kept copy when none was found. A tt file with a doubled
capacitor placed under another run's ss_hot folder was used for ss_hot. The
record now reads each corner only from the model bench's folder of the run
that ``RUN`` names, refuses a file whose corner or commit differs, and keeps
no copy. The model bench stamps the commit into the file.
Gain of the OTAs spread by mismatch in the common-mode loads
------------------------------------------------------------

The diode loads m9/m10 and the cross-coupled loads m13/m14 cancelled for
differential signals, so the differential conductance at x1 and x2 held the
difference gm9 - gm13, which is 10 to 20 times gds. In the 30 mismatch samples
at ff_hot the in-place gain spread from 49.65 to 52.66 dB (ota1) and from
49.15 to 53.17 dB (ota2), and 6 samples missed 50 dB. In both OTAs m13 and m14
now sense x1 and x2 into one node, so a differential signal leaves their sum
unchanged, and two mirrors (m15/m16, then m17) return that sum to x1 and x2
through m9 and m10. The common-mode conductance is the same as before, and the
differential one is gds9 alone. With ``signoff sim signoff/txfilter.toml
offset --corner ff_hot --samples 30`` (ota2 extracted) the gains now spread
from 51.73 to 52.03 dB (ota1) and from 52.46 to 52.64 dB (ota2).

Two first cuts of the new loads failed. With m15/m16 at L 0.5 um their drains
sat 0.41 V apart, so DIBL made m9 carry 27 uA against a sensed 21 uA, and the
output common modes moved to -14 mV (ota1) and -20 mV (ota2) at tt. m15/m16
are now 2 um long and in strong inversion, which lifts sl to within 70 mV of
cl at ss_cold, and mc3/mc4 were resized to centre the error amplifiers. With
m9, m10 and m17 at L 0.2 um, m9 sat at 0.29 V VSD at ff_hot, and the gains fell
to 50.3 dB (ota1) and 49.9 dB (ota2). They are now 0.5 um (ota1) and 0.4 um
(ota2) long.

Tail current of ota1 high at ff_hot with mq at the pair's density
-----------------------------------------------------------------

mq at the pair's current density held mb's drain within 8 mV of the tail at
ss_cold, but at ff_hot the gate of mb sits at 0.18 V against a tail at 0.45 V.
mq, whose drain is mb's gate, then ran at 3 mV VDS and could not lift nb, and
the tail still read 238.7 uA. Every copy of mb in ota1 (m0, mk1, mr3, mc0 and
the sinks m7/m8) is now 2 um long, which cuts the DIBL, and m0 is 18.5 times
mb. The tail reads 186 to 215 uA over the corners and 182.3 to 218.0 uA in the
mismatch samples at ss_cold and ff_hot. The longer mk1 carried 10 % less
current, which moved 10 mV of margin from ota1's pair to its cascode and left
the pair at 46.4 mV at ss_bcs_hot in ``make pairings``. mk1 is now 10.4 um
wide. The 2 um tail also has a saturation voltage 7 mV higher at ss_cold,
so the DAC common-mode range of ``make dac-cm`` there ends at -50 mV
instead of -60 mV.

Dead state after power-up with the DAC common mode low
------------------------------------------------------

With the DAC common mode 70 mV below VDD/2, a power-up at ss_cold ended with
both OTAs' outputs near ground. The pair of ota1 then sees an input common
mode near 0.27 V and carries almost nothing, the CMFB turns m3 off, and
nothing pulls x1 and x2 down, so m5 and m6 stay off. Each OTA now has a
start-up path. m18 senses the output common mode on cms, and while it is low
m19 lifts su and m20 and m21 pull x1 and x2 down. In normal
operation su sits below 10 mV. With m20 and m21 removed from the run deck the
new circuit still ends at 0.028 V and 0.001 V with 0.35 mW drawn, and with
them it settles in 2.29 us. It also starts with the DAC common mode 200 mV
below VDD/2 and with the DAC held at ground until after the supply ramp.

Cascode bias of ota2 from a triode NMOS
---------------------------------------

To make the drop between ota2's tail and its cascode bias follow the NMOS
rather than the sheet resistance, rk was replaced by an NMOS of 1 um by 1 um
in triode with its gate on vcas. The drop then rose by about 28 mV from the
cold to the hot corners, because the mobility falls with temperature, while
the NMOS corner moved it by only 6 mV. The cascode read -4.6 mV at fs_hot and
24 mV at ss_hot (``signoff sim`` of the headroom bench with ``--schematic``),
so rk was put back. A drop that tracks the NMOS without that temperature
coefficient, such as a current set by an NMOS VGS across an rppd of the same
kind as rk, is not made yet.

Latch-up spacing with the new loads in ota2's layout
----------------------------------------------------

The new loads added the tracks sl and cl to the second PMOS row of ota2, and
the top of its active area came out more than 20 um from the well tap (LU.a).
m13/m14 now sit in the first PMOS row, m19 has a well segment of its own in
the third, and mk5 has 6 um fingers instead of 12 um.

Substrate ties out of reach of ota2's top NMOS row
--------------------------------------------------

The top NMOS row of ota2 (the cascodes m11/m12, the CMFB's input devices, mq
and smaller devices) carries the source and drain tracks of 15 nets, and its
devices reach 20.8 um above the substrate taps along its lower edge. Above it
lie the PMOS wells, whose taps do not tie the substrate, so the upper 0.8 um
of 13 of its active areas lay more than 20 um from a substrate tie (LU.b).
The kit's main deck, whose LU.b passes an active area once any part of it is
near a tie, did not flag it. The row now has a second strip of substrate taps over
its gate tracks, and ``tests/test_layout.py`` counts every part of active
area beyond the kit's LU.a and LU.b distances.

Operating points of the trimmed filter fell to source stepping
--------------------------------------------------------------

With the trim banks in cap_array, dynamic and true gmin stepping failed at
tt at every code tried, and ngspice reached each operating point only by
source stepping or its transient fallback, in 20 to 60 s. The ac analysis
makes its own operating point, so the first trim sweep took about a minute
a code. Replacing switches by 1 ohm resistors pinned the failure on the C1
switches at both ends of each bit, and neither the pull-downs, the switch
width, abstol, gmin nor the iteration limit changed it. The nodesets of
op_setup.inc belong to earlier OTAs (ota1's second-stage gates at 0.60 V
against 0.81 V now), and with every OTA node seeded from a converged run the
operating point converges directly in about 4 s at any code. The trim sweep
now seeds all 32 codes from its own first operating point. Skipping gmin
stepping altogether (gminsteps=0) brought the other benches to source
stepping in about 16 s, but sent the model bench's amplifier decks, whose DC
feedback runs through 1 MH inductors, to a transient operating point that
did not finish, so it was dropped. The inner values of op_setup.inc are still
those of the earlier OTAs.

Nodesets on the trim nets
-------------------------

The first cut of the benches' starting point set every trim gate net to its
rail and every switched plate to VDD/2 or vss by the code. At tt the ac
bench's operating point then failed source stepping as well and came from the
transient fallback, while without those nodesets source stepping converged,
and at ss_hot both took gmin stepping. The -3 dB frequency was the same to
the printed digits. The nodesets were removed.

Off trim bits behind weak pull-downs
------------------------------------

Every off plate of the trim banks was held at vss by a minimum NMOS (0.5 by
0.13 um, about 1.5 kohm). With the MSB of Cf (5.2 pF) that is a time constant
of 7.8 ns, so above about 20 MHz an off bit hung on the virtual ground as a
resistor to vss rather than a capacitor. The stopband let more through than
the model, which takes the plates' capacitance at 1 MHz, and the row
``model_atten_high`` failed at four corners in the sign-off run of commit
8582a3c (9.4 dB at ss_cold, against 5.3 dB before the trim). The pull-downs
now double in width with their bit, which holds each near 0.5 ns. In
``signoff sim signoff/txfilter.toml model --corner ss_cold`` the error fell to
3.8 dB and the transistors' attenuation at 200 MHz rose from 88.5 to 94.1 dB,
and the loop margins at ff_cold and ff_hot and the noise at ss_hot stayed met.

ota2's cascode under a full-scale tone at ss_hot
------------------------------------------------

With the tone headroom rows in place, the sign-off run of commit 8582a3c found
ota2's input cascode 42.0 mV above saturation at ss_hot over the full-scale
500 kHz tone (66.4 mV idle), because the tone swings x1 by about 24 mV and the
summed common-mode loads had taken about 9 mV from the idle margin. The pair
kept 73.4 mV there. rk sets the split between pair and cascode, and its drop
follows the sheet resistance, so shortening it moves the same millivolts from
the pair at every corner. At 26.5 um (``signoff sim`` of hd3 at ss_hot and of
the pairings' headroom bench) the cascode kept 49.9 mV and the pair 49.3 mV at
ss_bcs_cold. At 25.5 um the cascode keeps 53.0 mV at ss_hot, the pair 57.7 mV
over the tone at ss_cold, and every sign-off headroom row is met, but ota2's
pair keeps 47.0 mV at the ss_bcs_cold pairing, which stays open with the
fs_hot cascode (now 48.0 mV).

Power-down current at ff_hot with the trim code held
----------------------------------------------------

The first cut of power-down tied every bias node of the bias tree and both
OTAs and clamped the outputs, but left the trim code as the pins set it. In
``signoff sim signoff/txfilter.toml pd --corner ff_hot --schematic`` the
power-down current read 13.4 uA against its 10 uA limit (0.63 uA at tt). An
operating point in power-down with a 0 V source in each block's supply gave
3.8 uA for cap_array alone, nearly all of it the gate current of the on NMOS
trim switches (bits 0, 2 and 3 at code 13), whose channels sit at vss once
the outputs are clamped. At code 0 cap_array drew 0.22 uA. The code buffers
now read every bit as 0 in power-down, and the same run reads 9.73 uA at
ff_hot and 0.24 uA at tt. The rest is the off current of the output devices
m5 and m6 (4.4 uA at ff_hot, with the full supply across them) and of the
tails and CMFB tails under the tied nodes, which the ties cannot remove.

Input stages out of room under the tone and with the DAC off centre
--------------------------------------------------------------------

Over the full-scale 500 kHz tone, ota1's cascode kept 54.4 mV at ss_hot with
the DAC common mode at VDD/2 and 34.5 mV with it 50 mV high, because ota1's
virtual grounds sit halfway between the DAC's and the output common mode, and
the tail and the cascode gate rise with them while x1 stays. At fs_hot both
cascodes kept about 24 mV at VDD/2, since a fast NMOS lifts the tail and the
tone pulls x1 down by about 27 mV on the side whose m5 conducts most. Three
changes were made, each checked with ``signoff sim`` of the headroom bench
at the five corners and at six pairings with ``--schematic``, and then with
the hd3 bench.

#. The error amplifier of each OTA now senses its own virtual grounds (mc1
   on inp, mc5 on inn) instead of the output sense node. The input stages no
   longer see the DAC's common mode, which ota1's outputs take up the other
   way and ota2's outputs follow. ota1 alone would have handed half the
   shift to ota2's input, where ota2's tail (71.5 mV at ss_cold) and its
   cascode over the tone (53 mV at ss_hot) had no room for it. The common-mode
   margins rose (74.8 and 80.2 deg at ff_cold, ``signoff sim
   signoff/txfilter.toml loop --corner ff_cold``).
#. The second-stage devices m5 and m6 doubled in width in both OTAs (1800 and
   3840 um), which lowers their source-gate drop by about 30 mV at 85 C. The
   first try left the common-mode sense devices m13 and m14 at their old
   width, so their share of m5's current halved and the output common modes
   rose by 25 to 37 mV. m13, m14, the zero replica mr1 and the mirrors that
   copy it (mk5, m19 in ota2) now scale with m5.
#. The input pairs were narrowed (ota1 240 to 200 um, ota2 300 to 200 um).
   Their larger VGS lowers the tail by about 17 mV at 85 C and by 12 mV at
   -40 C, where the tails had room to give.

With more room at 85 C, rk was lengthened (ota1 27.5 to 30 um, ota2 25.5 to
29 um), which moves about 8 mV from each cascode to its pair and lifts ota2's
pair at ss_bcs_cold to 54 mV over the tone. HD3 at ss_hot went from -57.6 to
-55.7 dBc with the narrower pairs and wider second stages.

Cascode current from a VGS over rppd
------------------------------------

To take the sheet resistance out of the pair's drain voltage, a follower
loop (mv1, mv2) held one VGS of an NMOS sized as mk4 across 65 kohm of rppd,
and a PMOS diode mirrored that current into the cascode bias in place of
the copy of ib. The drop on rk then followed the NMOS threshold instead of the
sheet: VGS(mv1) was 0.404 V at ss_cold and 0.286 V at fs_hot, and mk4's own
VGS fell with its current, so ota1's pair kept 17.8 mV at fs_hot and 25.8 mV
at ff_hot (``signoff sim`` of the headroom bench, idle). In ota1 the long
PMOS diode also left mv2 in triode at ss_cold. The branch was removed. The
pair's drain voltage is the drop on rk, which follows the sheet, plus a VGS
difference of mk4 and m11, which rises with temperature like the pair's
saturation voltage. The drop that the hot corners need without the sheet
would have to be flat over process as well, which neither a VGS nor a
fixed current through rppd gives.

Output common mode of ota1 spread by the vcm divider
----------------------------------------------------

With ota1's CMFB on its virtual grounds, ota1's output common mode is twice
vcm less the DAC's common mode, so it carries twice the mismatch of the rhigh
divider that makes vcm. ``signoff sim signoff/txfilter.toml offset --corner
ff_hot --samples 30 --schematic`` read op_cm1 from -21.1 to 37.4 mV (sigma
10.9 mV), and one sample missed the 30 mV row. ota2's output common mode does
not depend on vcm to first order, and its sigma stayed at 3.4 mV. The divider
resistors now have four times their area (1 by 80 um), which gives -10.4 to
21.3 mV (sigma 5.8 mV) in the same run.

Power-down leakage and simulation time of the wider second stages
-------------------------------------------------------------------

Doubling the width of m5 and m6 for room under the tone lowered their
source-gate drop by about 30 mV, and their off current in power-down, with
the full supply across them, doubled with it. On the merge of power-down and
the new input stage (commit 11c1a8c), ``signoff sim signoff/txfilter.toml pd
--corner ff_hot`` read 14.3 uA against the 10 uA row. The off current of a
device in weak inversion is its running current times exp(-VSG/(n kT/q)),
so a lower VSG at the same current costs leakage in proportion, whatever the
width. A PMOS header between vdd and the second stage of ota2, open in
power-down, brought it to 8.9 uA (``--schematic``).

The extraction of ota2 splits every finger into a device, and the doubled
second stage took the extracted netlist from about 1250 to 1757 devices.
Every bench slowed with it: the loop bench took 34 CPU minutes over the five
corners and its code runs, the offset bench's 150 samples 34 and the tran
bench 23 (``/usr/bin/time signoff sim ... -j 1`` on commit 4eb2eb7, with
other runs sharing the machine), which put CI far over its 200 CPU minutes.
ota2's second stage went back to its former width (m5 and m6 1920 um, with
m13, m14, mr1, mk5 and m19), without its header. ota1, which is simulated
from its schematic, keeps the doubled stage and has the header (600 um at L
0.13 um, 2.0 to 3.3 mV at idle), and the power-down current at ff_hot reads
8.6 uA (11.1 uA without it). ota2's cascode then keeps 58.7 mV over the tone
at ss_hot, and 30.2 mV at the fs_hot pairing, which stays on the pending
list.

ota1's tail starved at start-up with the DAC common mode low
------------------------------------------------------------

Once the start-up bench read both tail currents over its last microsecond and
counted a tail outside 180 to 220 uA as a filter that has not started, the
``startup_dac_cm`` row failed at ss_cold with the DAC common mode 100 mV below
VDD/2 (``signoff sim signoff/txfilter.toml startup --corner ss_cold`` on
commit 0ab6571). The filter settled in 2.30 us with both output common modes
at VDD/2, but ota1's tail ended at 179.1 uA, because ota1's virtual grounds
sat about 50 mV low and took that from its tail's drain. It was 183.5 uA at
ss_hot and 185.9 uA at ss_cold with the DAC centred. With each OTA's CMFB on
its own virtual grounds (the input-stage change recorded above), ota1's tail
no longer sees the DAC's common mode.

Switch bench shorted by the pd pin
----------------------------------

The switch bench's lone switch pair, swept over the output swing, had its
drain on a node named pd. Once the filter took its power-down pin, the pin's
source drove the same node, and the two sources in parallel left the
operating point singular at every corner (the clean-clone run of commit
d313d11: ``trim_switch_ron_c`` gave no value). The pair's nodes now have names
of their own, and ``signoff sim signoff/txfilter.toml switch --corner
tt,ss_cold`` reads 0.113 and 0.383 ns.

I-Q share under 40 dB read from too few pairs
---------------------------------------------

The first cut of ``model.iq`` counted the drawn channel pairs under 40 dB of
sideband suppression directly. From the model bench's parameters at tt
(``signoff sim signoff/txfilter.toml model --corner tt`` on commit 515f298)
its 2000 pairs gave 0 %, and so 0 % of 30-pair sets, although the I-Q gain
sigma of 0.051 dB puts 40 dB about 3.4 sigma out, where 2000 pairs expect one
or two hits at most. The share is now read from a normal fit to the drawn
gain and phase differences with 10^6 draws, which gives 0.078 % of pairs and
2.3 % of sets. A test holds the fit against the normal tail by hand for a
gain spread alone (1.31 % of pairs at 0.07 dB).

I/Q pair inside the offset deck
-------------------------------

The pair was first added to the offset deck beside the single filter, so that
one operating point and the AC runs after it would serve both. One sample of
that deck took 67 CPU s at tt against 6 s for the offset deck alone
(``time signoff sim signoff/txfilter.toml offset --corner tt --samples 2``,
on the circuits of commit 6185c42). ngspice's subcircuit expansion grew from
5.8 to 27.8 s and each Newton iteration of the operating point from 0.03 to
0.33 s, both far faster than the deck, which had three filters' worth of
devices in place of one. The two AC runs that the crosstalk needs then paid
for that operating point twice. The pair now runs in a deck of its own, the
iq bench, with the offset bench's 30 samples at every corner. A sample of it
takes about 22 CPU s at tt, and the offset deck is unchanged.

Trim code step that shorted the X nodes to vss
-----------------------------------------------

Each trim bit's pull-downs, which held the off plates at vss, shared the gate
net of the bit's PMOS switches, so on turn-off a pull-down conducted before
the NMOS switch opened. A code step from 13 to 0 during a full-scale 1 MHz
tone pulled the X nodes' common mode to 62 mV at ss_cold and 38 mV at ff_hot.
Break-before-make alone would still have moved each plate from vss to the
output common mode when its bit turned on, about 200 mV on a virtual ground
from code 0 to 31. Every bit now has a static non-overlap drive of its own,
and each off unit is shorted across itself and held on a virtual ground (the
C1 units of each bit in two groups, one on each of ota2's virtual grounds),
so a plate steps only by the signal.

Trim switch edges that kicked the X nodes
-----------------------------------------

The first non-overlap drive had tapered buffers (8 and 16 um at 0.13 um on the
MSB) for edges of a few ns. The code-step bench
(``signoff sim signoff/txfilter.toml trim_step`` on commit 826f3e5) read the
X nodes' common mode 156 mV (tt), 129 mV (ss_cold) and 276 mV (ff_hot) from
its idle value, each a spike of a few ns. The channel charge of the C1
switches, about 1 fC per um of NMOS at 0.5 um and a third of that for the
PMOS, goes to the X nodes, whose common mode has only their parasitics and
about 0.7 kohm to hold it. Three changes followed:

- Drivers a fifth as wide (1.5 and 3 um on the MSB), meant for 20 ns edges,
  gave 73 mV at tt and 119 mV at ff_hot. The edges stayed at 4 to 7 ns at
  ff_hot, because the channel forms only over the top of the gate swing, so
  the driver moves far less charge than 9.8 pF times VDD.
- Both gates of a bit swinging together, on one fast stage after onb, so that
  the NMOS and PMOS overlap charges cancel, gave 75 mV at tt and 104 mV at
  ff_hot. The NMOS channel charge, about three times the PMOS's, is left.
- Drivers of about 130 uA on the MSB at ff_hot (long channels below that)
  stretch the edges to 30 to 50 ns at ff_hot and about twice that at
  ss_cold. The X nodes' resistors then take the charge, and the excursion is
  25 mV at tt and 22 mV at ss_cold (commit 95248dc).

The slower edges delay the differential glitch of a step by the same tens of
ns, which the recovery row carries: 0.46 us at tt from code 0 to 31.

Operating points of the trim drive that needed gmin stepping
------------------------------------------------------------

With the break-before-make drive in place, every operating point started the
drive's cross-coupled enables and the floating plates from zero. The trim
sweep needed gmin stepping at all 32 codes and took 43 CPU minutes at tt,
ss_cold and ff_hot, against about 4 minutes a corner before (``signoff sim
signoff/txfilter.toml trim --corner tt,ss_cold,ff_hot`` on commit 95248dc),
and each loop run needed it 13 times. The sweep's own nodesets leave out
cap_array's nets, because they follow the code. Nodesets for each bit's drive
nets, written from the code, and for the plates at VDD/2 now go with the
starting point of every bench and of the sweep, and the operating points
converge without gmin stepping.

The same start from zero held up two decks that do not include the benches'
starting point. The model bench's cap_array deck needed gmin stepping at all
32 codes, about 20 CPU minutes at each corner against under a minute before
(``signoff sim signoff/txfilter.toml model`` on commit 31f2687), and the
pair's deck needed it in both AC runs, 83 CPU s for its nominal run at tt.
The model's decks now carry the drive's nodesets for each copy of cap_array,
and the pair's starting point those of both channels
(``benches/op_setup_trim_iq.inc``, generated by ``make``), which took the
pair's nominal run to 34 CPU s.

A trim sweep that stepped the code by altering the pin sources, without a
reset, kept the nodesets of code 13 at every code and took 9.9 CPU minutes at
tt, against 5.7 with a reset, which lets the nodesets follow the code
(``signoff sim signoff/txfilter.toml trim --corner tt`` on commit 31f2687).
The sweep sets the code with a reset.

A tail of the I/Q pair under its window
---------------------------------------

In the pair's 30 samples at ss_cold (``signoff sim signoff/txfilter.toml iq
--corner ss_cold --samples 30`` on commit d1d0517), the Q channel's ota1 tail
read 179.45 uA in sample 9, under the state rows' 180 uA, so that sample's
figures were withheld and the rows failed. ota1's tail spreads from 185.2 uA
(ss_cold) to 214.1 uA (ff_hot) over the corners, which leaves about 5 uA at
each end, and its mismatch sigma was 2.68 uA at ss_cold, against 1.88 uA for
ota2's. The single filter's lowest sample there was 180.8 uA. About 70 % of
ota1's spread was its own, not shared with ota2, which pointed at ota1's
reference mb (w 20 um, l 2 um). mb and mq are now twice as wide and the bias
tree sends ota1 20 uA, so every copy of mb keeps its current density. At
ss_cold the tail's sigma fell to 1.62 uA in the single filter (lowest sample
182.6 uA) and the pair's lowest tail rose to 180.9 uA (the same benches on
commit 1e2f705 with the change, which is commit e9c2212). The corner spread is
unchanged, so the margin at each end is about three sigma.
