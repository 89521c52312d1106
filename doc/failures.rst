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
every corner. At ss_hot the pair and its cascode share only 0.36 V (ota1) and
0.35 V (ota2) above the tail against about 0.28 V of saturation voltage, so the
cascodes keep only 25 mV and 15 mV there. That row is open.

Operating point only through the transient fallback
---------------------------------------------------

ngspice's operating point of the whole filter failed from zero at every
corner: Newton, gmin stepping and source stepping all failed, and ngspice fell
back to its transient operating point, which the sign-off notes for each bench
where it happens. The fallback lands on the intended state, with both output
common modes at VDD/2 as in the start-up transient. A nodeset on every node of
the tt solution converges directly, and a search over subsets found that a
nodeset on one thermal node of the kit's rppd model was enough at tt. Those
thermal nodes are tied to ground only by the model's 1e-12 S, so the
configurations now set ``rshunt=1e12``, a 1 Tohm shunt on every node. With it
the operating point converges directly at tt and at both hot corners, and the
figures are unchanged to the printed digits. The cold corners and some
mismatch samples still fall back to the transient operating point. Larger
iteration limits, more gmin and source steps, other gmin values and nodesets
on up to a dozen circuit nodes did not help there. This is still open.

Corner off 4.24 MHz at tt
---------------------------

With the capacitors predistorted by 0.95, the real OTAs put tt at 4.26 MHz
rather than at the plan's estimate. The factor is set once, in
``cap_array``, and is now 0.955, which puts tt at 4.24 MHz.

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
