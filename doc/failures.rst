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
that does not exist. Every bench then converges directly at every corner and in
every offset sample, and the ac bench does at the eight corners of the pairing
sweep. The figures agree with those from the fallback within 0.3 uV on the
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
``cap_array``, and is now 0.955, which puts tt at 4.24 MHz.
