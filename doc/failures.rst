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
digits.

Latch-up spacing in the PMOS rows
---------------------------------

With the final ota2 netlist the first PMOS row held mk5, whose fingers grew to
12 um, beside nine source and drain tracks. The top of its active area came out
more than 20 um from the well tap along the row's lower edge (LU.a). mk5 now
sits in the second PMOS row beside mr1, which leaves seven source and drain
tracks in each PMOS row and every active area within 20 um of its tap.
