Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand
calculation against the requirements and the locked limits. Each finding
below was shown with a failing case. The plan was changed for each, and no
requirement was eased. The last column names the test or run that covers the
finding now. A second review of the plan added the case S1, a review of
the first circuit added C1 to C4, a review of the signed-off filter added F1
to F9, and a review of the plan for trim, the I/Q pair and power-down added
E1 to E5. E3, E4 and E5 concern the trim and the I/Q pair and are listed
here. E1 and E2 concern the calibration, and are listed with it. A review
of the trimmed filter added G1 to G10, a review of its repair plan P1 to
P5, and a review of the datasheet D1. What is still unmet stands on the
pending list with its figure.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - PMOS input and CMFB pairs at a 0.54 V common mode need 0.51 to
       0.55 V of source-gate voltage at ss_cold, where 0.42 V is left, so
       the tail has no room.
     - serious
     - Long-channel NMOS input and CMFB pairs, PMOS first-stage loads
       driven by the CMFB, PMOS second stage with NMOS sinks.
     - Rows ``headroom_tail_ota1/2``, ``headroom_cmtail_ota1/2``,
       ``headroom_pair_ota1/2`` and ``headroom_cascode_ota1/2`` (bench
       ``headroom``) at every corner, and the ss_cold tail currents in the
       run records.
   * - DR2
     - The CM break sits between a 4 to 6 kohm diode and a 0.13 to 0.2 pF
       gate load, so one series voltage source reads a 45 to 50 deg margin
       as 51 to 66 deg, or finds no crossover at all.
     - serious
     - Two injections (voltage and current, two AC runs) at every break,
       combined as in Tian's method.
     - Bench ``loop`` prints both margins at every corner. Its known-answer
       test (``test_loop_known_margins``) runs four loops with unequal
       impedances on both sides of the break. The CM current step
       (``make cm-step``) is in the run records.
   * - DR3
     - Read at the filter pins, the 200 ohm DAC source is left out and a
       correct filter reads +0.92 dB. Low OTA gain costs a further 0.2 to
       0.4 dB.
     - moderate
     - Every gain and image level is referred to the DAC EMF node, and
       each OTA keeps 50 dB of open-loop gain with its real load.
     - Rows ``ota1_gain`` and ``ota2_gain`` (bench ``ac``, in place at
       1 kHz) at every corner, and row ``tone_gain_vs_ac`` at tt.
   * - DR4
     - Finite loop bandwidth lowers the corner by 5 to 6 %, which leaves
       the ss_hot corner near 3.25 MHz, 8 % above the 3 MHz limit.
     - moderate
     - The capacitors of both stages are predistorted so that tt lands on
       4.24 MHz.
     - Row ``f3db`` at ss_hot and ff_cold: 3.44 and 5.34 MHz in the
       clean-clone run of commit c224c2d, 15 % and 11 % inside the
       limits. The model bench prints the corner shift against ideal
       OTAs at every corner (4.7 to 8.0 % in the run records).
   * - DR5
     - With default settings fourier prints 10 harmonics and resamples on
       200 points, so the 49 MHz image is missing or reads far too high.
     - moderate
     - ``nfreqs`` 60, ``fourgridsize`` 8000, a 0.5 ns step aligned with
       the 20 ns DAC clock.
     - Row ``dac_image`` (-33.8 dB within 0.3 dB) at every corner, the
       tests ``test_tran_single_pole`` and ``test_tran_ladder_against_ac``
       (a passive third-order ladder through the same bench, against its
       AC attenuation).
   * - DR6
     - With the true noise gains the first plan reached 38.4 nV/rtHz at
       ss_hot before any flicker noise.
     - moderate
     - 200 uA tails with the Miller capacitors scaled to hold the
       crossover, and input devices large enough that flicker noise is
       small at 1 MHz.
     - Row ``noise_1m`` at every corner, and the per-device noise run at
       ss_hot (``make noise-devices``) in the run records and the
       datasheet's noise section.
   * - DR7
     - The output impedance of ota2 feeds the stopband through, so the
       attenuation at 50 MHz is about 53 dB at ff_hot rather than 58.
     - moderate
     - The budget states 53 dB at ff_hot, and ota2 keeps its planned
       second-stage current.
     - Row ``atten_50m`` at ff_hot (56.8 dB in the clean-clone run of commit
       c224c2d), and the sweep of the left-out corner pairings (``make
       pairings``, 57.4 dB at its worst) in the run records. The model
       carries ota2's output resistance and reads 57.1 dB at ff_hot.
   * - DR8
     - A signed model error fails the max-only ``model_f3db`` row whenever
       the model reads low.
     - moderate
     - The model bench prints the magnitude of its error.
     - ``signoff sim signoff/txfilter.toml model`` at each corner on
       commit cbfc4eb: the model reads low at ff_cold (5.334 against
       5.335 MHz) and the row is met with 0.007 %. The tests
       ``test_error_is_magnitude`` feed it a model that reads low and one
       that reads high.
   * - S1
     - The input-stage headroom was only printed, with no limit, and its
       budget used the room-temperature threshold. With the cold shift
       and body effect the tail has about 0.12 V at ss_cold and can fall
       into triode while every locked row still passes.
     - serious
     - The headroom rows are binding at every corner: the tails, the input
       pairs and their cascodes keep VDS at least 50 mV above the
       saturation voltage that the device model reports. The budget was
       redone from the operating point at ss_cold, which includes the cold
       threshold shift and the body effect: the pairs need 0.36 V (ota1)
       and 0.32 V (ota2) of VGS at a 0.535 V input common mode, which
       leaves the tails 0.18 and 0.21 V, 69 and 55 mV above saturation.
       Both tails were given a bias reference whose drain sits near the
       tail voltage, so their currents stay within 5 % of tt at ss_cold.
       At ff_hot ota1's tail runs 14 % above tt, where its VDS is far from
       the reference's, which rows ``op_tail1_*`` bound.
     - Rows ``headroom_*`` (bench ``headroom``), at ss_cold in particular.
       The cascode rows, which missed at ss_hot, were closed under C1.
   * - C1
     - At 1.08 V the tail, pair and cascode under x1 left the tail and pair
       rows 2 to 19 mV above 50 mV at the slow corners, and the cascodes
       25 and 35 mV short at ss_hot. A DAC common mode 50 mV off VDD/2 took
       ota1's tail under its margin at ss_cold. In deep weak inversion the
       model's saturation voltage does not fall below about 0.127 V at
       85 C, so the 0.358 V between tail and x1 could not hold both the pair
       and the cascode.
     - serious
     - Both OTAs lift x1 with a second stage at L 0.2 um in weak inversion
       (ota2 1920 um, ota1 900 um). ota2 shortens its tail mirrors to L 5 um,
       halves its pair and sets the pair's VDS with mk4 and rk, whose sum
       holds the pair's margin over temperature. ota1 halves its mirror
       density, widens its cascode and sets its split in the same way. Every
       headroom row keeps at least 66 mV at every sign-off corner in the
       clean-clone run of commit c224c2d. At the fs_hot pairing ota2's
       cascode keeps only 48.0 mV after the changes of F1 and F7, which
       stays open on the pending list.
     - Rows ``headroom_*`` (bench ``headroom``) at every corner, with ota2
       extracted. ``make dac-cm`` records the DAC common-mode range per
       corner (-50 to +80 mV at every corner) and ``make pairings`` the
       left-out pairings, both in the run records.
   * - C2
     - ota2's cascode bias device mk3 took its gate from cmo, ahead of the
       cmo/cmg break, so the loop bench measured the load path with the
       cascode path closed.
     - moderate
     - mk3 was removed and the cascode bias mirrors the zero replica, so
       every common-mode path passes the break. The complete loop showed a
       positive inner loop through the tail's output conductance (the plant
       started at 180 deg), which diode and cross-coupled common-mode loads
       (m9, m10, m13, m14) now hold below unity, as in ota1.
     - Rows ``pm_cm_ota1`` and ``pm_cm_ota2`` (bench ``loop``) at every
       corner, and the common-mode step (``make cm-step``) in the run
       records.
   * - C3
     - At the cold corners and in some mismatch samples the operating point
       came only from ngspice's transient fallback, and no figure confirmed
       the state that the small-signal benches linearised around.
     - moderate
     - Every bench that starts from an operating point prints both output
       common modes and both tail currents from ``benches/op_state.inc``. A
       starting point near the intended state (``benches/op_setup.inc``)
       makes the operating point converge directly in most runs, but the
       transient benches and 7 of 30 offset samples at ss_hot still fell
       back in the clean-clone run of commit c224c2d, so rows hold the
       state.
     - Rows ``op_cm1_*``, ``op_cm2_*``, ``op_tail1_*`` and ``op_tail2_*`` at
       every corner, and the offset bench's state rows in all 30 mismatch
       samples. Tests ``test_state_known``, ``test_state_wrong_caught`` and
       ``test_state_missing_fails`` check the figures on a stand-in.
   * - C4
     - ota1's second-stage sinks were commented as 48 times mb where the
       netlist made them 24 times.
     - minor
     - The comment was corrected (28 times mb after the redesign) and every
       size comment of ota1 and ota2 was read against its device line.
     - Reading, at each review.
   * - F1
     - The diode and cross-coupled common-mode loads cancelled for
       differential signals, so the differential conductance at x1 and x2
       held gm9 - gm13. In 30 mismatch samples at ff_hot the gain in place
       spread from 49.65 to 52.66 dB (ota1) and 49.15 to 53.17 dB (ota2),
       and 6 samples missed 50 dB.
     - serious
     - In both OTAs m13 and m14 sense x1 and x2 into one node, and two
       mirrors return the summed current to x1 and x2 through m9 and m10.
       The loads act in common mode only, and their differential
       conductance is gds9 alone. The worst sample now reads 51.73 dB
       (ota1, ff_hot) in ``signoff sim signoff/txfilter.toml offset
       --samples 30`` on commit 7676a2f.
     - Rows ``ota1_gain_offset`` and ``ota2_gain_offset`` (bench
       ``offset``) in all 30 samples at every corner, and the rows
       ``ota1_gain``, ``ota2_gain`` and ``pm_cm_ota1/2``. Test
       ``test_offset_gains_in_place``.
   * - F2
     - The loop bench took the margin from the crossover alone, so a
       return ratio starting at 180 deg (a positive loop, or a plant with a
       right-half-plane pole) read above 180 deg and passed.
     - serious
     - The bench prints each return ratio's phase at 10 kHz, and breaks
       each OTA's input common-mode loop with the CMFB opened for small
       signals and prints its largest gain.
     - Rows ``loop_start_dm_ota1/2``, ``loop_start_cm_ota1/2`` and
       ``loop_input_cm_ota1/2`` at every corner. Tests
       ``test_loop_known_margins``, ``test_loop_input_common_mode``,
       ``test_loop_positive_refused`` and
       ``test_loop_positive_input_common_mode_refused`` on a stand-in.
   * - F3
     - A state with ota1's outputs at opposite rails passed every state
       row, which held common modes and tail currents only.
     - serious
     - Every bench that starts from an operating point also prints both
       OTAs' differential outputs.
     - Rows ``op_dm1_*`` and ``op_dm2_*`` at every corner and in the 30
       offset samples. Tests ``test_state_known`` and
       ``test_state_latched_caught``.
   * - F4
     - ota1's mq ran at 4.9 times the pair's current density, so its bias
       reference sat far from the tail's drain voltage and the tail read
       240.9 uA at ff_hot.
     - serious
     - mq runs at the pair's density, and every copy of mb in ota1 (tail,
       sinks, CMFB tail, cascode and zero bias) is 2 um long, which cuts
       the DIBL. The ``op_tail1_*`` rows are back to 180 to 220 uA.
     - Rows ``op_tail1_*`` at every corner and in the 30 offset samples.
   * - F5
     - ``make record`` took the newest parameters file under any run
       folder, never checked its corner and fell back to a kept copy.
     - serious
     - The record reads each corner from the model bench's folder of the
       named run only, refuses another corner or another commit, and keeps
       no copy. The model bench stamps the commit.
     - Tests ``test_collect_reads_the_named_run``,
       ``test_collect_refuses_another_corner``,
       ``test_collect_refuses_a_stale_file`` and
       ``test_record_refuses_a_file_older_than_head``.
   * - F6
     - The image bands above 60 MHz came from a model unchecked there, and
       the band measurement had no known-answer test.
     - moderate
     - The model bench prints model and transistor attenuation at 100, 150
       and 200 MHz.
     - Row ``model_atten_high`` at every corner. Tests
       ``test_image_bands_hold_sinc``, ``test_image_bands_butterworth`` and
       ``test_image_sidebands_told_apart``.
   * - F7
     - The headroom rows read the idle operating point, while a full-scale
       tone swings the cascodes.
     - moderate
     - The hd3 bench prints the smallest headroom of each device over its
       tone (the worse side of each pair, ota2 through replicas). ota1's
       mr1 was narrowed, so that mz gets its replica's drive at ss_cold,
       and the Rz times gm5 comments give the figures of the runs (1.5 to
       3.3 in ota1, 5.4 to 5.9 in ota2). ota2's rk was shortened to
       25.5 um, so that its cascode keeps 53.0 mV over the tone at ss_hot.
       The fs_hot pairing is not mended: ota2's cascode keeps 48.0 mV there
       and its pair 47.0 mV at ss_bcs_cold, because rk's drop follows the
       sheet resistance (a triode NMOS in its place failed). Both stay on
       the pending list.
     - Rows ``headroom_tone_*`` at every corner. Test
       ``test_hd3_headroom_over_the_tone``. ``make pairings`` in the run
       records.
   * - F8
     - The power table printed a difference of two benches as the bias
       tree's power, a test helper dropped garbled figures, the OTA fit
       accepted 6 dB of misfit, the polarity test flipped a single-ended
       source, the README overstated a repeated run, and the state rows
       repeated a long text.
     - minor
     - Each was corrected, the fit's limits are 2.5 dB and 25 deg, and the
       misfits are in the run records.
     - Tests ``test_power_by_block``, ``test_figures_garbled_fail``,
       ``test_fit_refuses_misfit_beyond_limit``, ``test_ac_swapped_pins``
       and ``test_swapped_outputs_refused``.
   * - F9
     - At ss_cold a power-up with the DAC common mode 70 mV below VDD/2
       ended with both OTAs' outputs near ground, a second stable state.
     - serious
     - Each OTA has a start-up path. m18 senses the output common mode on
       cms, and while it sits near ground m20 and m21 pull x1 and x2 down
       until the second stage lifts the outputs. In normal operation the
       path is off.
     - Rows ``startup_dac_cm`` (DAC common mode 100 mV either side of
       VDD/2), ``startup_dac_late`` (DAC held at ground through the supply
       ramp) and ``startup_vod1/2`` at every corner. ``make dac-cm`` takes
       the DAC common-mode range from power-up runs as well as operating
       points. Tests ``test_startup_late_dac``,
       ``test_startup_dac_shift``, ``test_startup_differential_outputs``
       and those of ``tests/test_dac_cm.py``.
   * - E3
     - The first trim plan set 0.76 at code 0, 1.00 at code 16 and 1.30 at
       code 31, which contradict each other. With a 1.5 % LSB ff_cold could
       not be trimmed closer than 3.7 %, and with 2 % code 0 put ff_hot
       near 7.2 MHz at about 48 dB of attenuation.
     - serious
     - Every filter capacitor is a fixed part of 41 LSB plus a 1 to 16 LSB
       binary bank, so code k gives (41 + k)/54 of nominal: 0.759 at code
       0, 1.000 at code 13 (untrimmed) and 1.333 at code 31, in steps of
       1.852 %. The best code must come within 1.5 % of 4.24 MHz, and the
       stopband row is judged at the codes within 3 of each corner's best.
     - Rows ``trim_error``, ``trim_monotonic`` and ``trim_atten_50m``
       (bench ``trim``) at every corner, and the trim bench at the twelve
       left-out pairings in the run records (worst best-code error
       1.13 % at ff_wcs_hot). Fault ``cap_array_cf_msb_stuck_off`` is
       caught by ``trim_monotonic``.
   * - E5
     - Switches sized from the long-channel threshold would not turn on
       at ss_cold with their source near VDD/2 and the DAC common mode
       70 mV high, and one switch per C1 unit leaves an off unit hanging on
       the other X node, which raises Q to about 1.07.
     - moderate
     - Each switch is an NMOS at L 0.5 um (threshold 0.40 V with body
       effect at ss_cold, against 0.54 V at the minimum length) in
       parallel with a PMOS, sized for on-resistance times the bit's
       capacitance near 0.25 ns. Cf and C2 are switched at their bottom
       plates on the OTA outputs, every C1 unit is switched at both ends,
       and every off plate is pulled to vss.
     - Row ``trim_switch_ron_c`` (bench ``switch``, at most 0.5 ns) at
       every corner, the switch check at ss_bcs_cold in the run records,
       and the rows ``pm_dm_ota1_trim``, ``pm_dm_ota2_trim``,
       ``pm_cm_ota1_trim`` and ``pm_cm_ota2_trim`` (bench ``loop`` at codes
       0 and 31) at every corner.
   * - E4
     - The kit's rppd mismatch, about 0.30 % for a 2 um by 15.2 um unit,
       alone gives about 0.051 dB of I-Q gain sigma against a 0.05 dB
       budget, which about half of the 30-sample sets would fail.
     - serious
     - The filter resistor units are 3 um wide (l 22.899 um for 2.0 kohm,
       20.582 um for the 1.8 kohm input resistor), which takes the
       resistors' share to about 0.034 dB. The I-Q gain sigma at 1 MHz
       fell from 0.047 to 0.030 dB at tt, and reads 0.030 dB at every corner.
     - Rows ``iq_gain_1m`` and ``iq_gain_2m`` (bench ``iq``, 30 samples at
       ss_cold and ff_hot in CI, every corner in ``make iq-corners``).
   * - G1
     - With the bias current held at zero the start-up bench read 0.98 us,
       both output common modes at VDD/2 and 0.0145 mW, because the
       resistors alone hold every node at the DAC's common mode. Every
       start-up row passed a filter whose amplifiers were off.
     - serious
     - The start-up bench reads both tail currents over its last
       microsecond and reads the whole run (9 us) as its settling time
       when either lies outside 180 to 220 uA. The supply power has a
       floor at each supply that the filter misses with either OTA's bias
       shorted (1.39 to 2.21 mW against floors of 2.0, 2.3 and 2.7 mW).
     - Rows ``startup_tail1/2``, ``startup_tail1/2_dac_cm``,
       ``startup_tail1/2_dac_late`` and ``power_alive_slow``,
       ``power_alive_tt``, ``power_alive_fast`` at every corner. Tests
       ``test_startup_tails_read``, ``test_startup_one_tail_off_fails``
       and ``test_startup_amplifiers_off_fails``.
   * - G2
     - Each trim bit's pull-downs share the gate net of its PMOS switches,
       so a code step from 13 to 0 during a full-scale tone pulls the X
       nodes' common mode to 38 mV at ff_hot.
     - serious
     - Every bit has a static break-before-make drive: its parking
       devices turn on only once both of its switches are off, and its
       switches only once the parking devices are off. pd holds them all
       off. The switch gates swing slowly, so that their channel charge
       does not kick the X nodes (failure notes).
     - Rows ``trim_step_cm_x``, ``trim_step_cm_vg1``, ``trim_step_cm_vg2``,
       ``trim_step_recovery``, ``trim_step_dc1/2``, ``trim_step_tone`` and
       ``trim_step_tail1/2`` (bench ``trim_step``, codes 13 to 0, 0 to 31
       and 31 to 13 under a full-scale tone) at every corner, and the
       tests ``test_trim_step_*`` on a stand-in.
   * - G3
     - A switched bit puts its bottom plate's step onto a virtual ground,
       74 to 107 mV of differential error settling in 170 to 350 ns, with
       no rule for when the code may change.
     - moderate
     - The datasheet states that the code may change while the filter
       runs, with the glitch and recovery that the code-step bench
       measures.
     - Row ``trim_step_recovery`` at every corner.
   * - G4
     - The switch parasitics raise the biquad's Q, so the passband peaks
       by 0.39 dB at tt at code 13 and up to 0.61 dB at ff_hot at code 0.
     - moderate
     - C1's unit is 0.87 of the others (``shunt_ratio`` in cap_array),
       because the switch junctions and the plates' own parasitics on the
       X nodes add about that much to C1, and the predistortion (0.931)
       puts code 13 on 4.237 MHz at tt. The ratio was taken from the
       model with the plate capacitances that the model bench measures at
       tt and ff_hot, which gave the transistors' peaking within 0.01 dB.
     - Rows ``peak_untrimmed`` and ``peak_trim_ends`` (bench ``ac``, at
       most 0.2 dB at codes 13, 0 and 31) at every corner, and
       ``f3db_untrimmed_tt``. Test ``test_ac_peaking_known`` on stand-ins
       of known Q.
   * - G5
     - The switch row is judged with the switches at VDD/2, while over the
       output swing their on-resistance rises 1.83 times at ss_cold.
     - moderate
     - The switch bench sweeps copies of every bank's MSB and LSB switch
       from 200 mV below to 200 mV above VDD/2 and keeps the figure in
       place at VDD/2. The off units sit on virtual grounds, so the off
       switches have no voltage across them.
     - Rows ``trim_switch_ron_c`` and ``trim_switch_x_cm`` (the X nodes'
       common mode from code 0 to 31, at most 5 mV) at every corner.
   * - G6
     - With the reference cut and the outputs pulled to vss, ota2's m19
       gate floats 0.15 V below VDD while m18 sees 20 mV, so su rises, m20
       and m21 pull x1 and x2 down and m5 and m6 drive into the clamps:
       2.5 rising to 6.0 mA, still 4.3 mA after 36 us.
     - serious
     - Every bias and gate node is tied in power-down to the rail that turns
       its devices off (node list in the datasheet's power-down section),
       ota1's outputs and the filter outputs are clamped to vss, and the
       trim bits read 0.
     - Rows ``pd_current`` (tt) and ``pd_current_corners`` (bench ``pd``),
       entered from a running filter, at every corner, and the planted
       fault ``ota1_bias_gate_floating``.
   * - G7
     - At ss_hot ota1's cascode keeps 54.4 mV under the tone at VDD/2,
       34.5 mV with the DAC common mode 50 mV high and 22.8 mV at 80 mV,
       against a stated range of -50 to +80 mV taken at idle.
     - serious
     - The CMFB of each OTA senses its own virtual grounds (mc1 on inp,
       mc5 on inn) and holds their common mode at vcm, so that the DAC's
       common mode moves ota1's outputs the other way and the filter
       outputs with it, and leaves both input stages where they are. In
       ota1, m5 and m6 are twice as wide, which lowers their source-gate
       drop by about 30 mV at 85 C and lifts x1, and the input pairs of
       both OTAs are narrower, which lowers the tails.
     - Rows ``headroom_tone_dac_*`` (bench ``hd3`` with the DAC common mode
       50 mV either side of VDD/2) at the slow corners, and ``make
       dac-cm``, which takes the range from the tone as well, at every
       corner in the run records.
   * - G8
     - Under the tone both cascodes keep about 24 mV at fs_hot and ota2's
       pair 44.9 mV at ss_bcs_cold, and the cascode bias drop follows the
       rppd sheet.
     - serious
     - The changes of G7 give the cascodes the room, and rk is longer in
       both OTAs, which moves about 8 mV from each cascode to its pair.
       The cascode bias still follows the sheet: a VGS across rppd in its
       place followed the NMOS threshold instead, and left ota1's pair
       17.8 mV at fs_hot (failure notes).
     - The tone rows of ``make pairings`` at every pairing, in the run
       records, and the pending list where a pairing misses.
   * - G9
     - The trim and switch benches print no differential state, so a
       latched ota1 passes their rows.
     - moderate
     - The switch bench prints both differential outputs and both tail
       currents at codes 0 and 31, and the code-step bench after its last
       step, with rows. The trim sweep prints both differential outputs,
       both tails and the peaking at every code, and holds the worst.
     - Rows ``op_dm1/2_switch``, ``op_tail1/2_switch`` and
       ``trim_step_dc1/2``, ``trim_step_tail1/2``, and the tests
       ``test_switch_latched_ota1_fails`` and
       ``test_trim_step_latched_fails`` with ota1 300 mV off balance, and
       rows ``op_dm1/2_trim``, ``op_tail1/2_trim`` with the tests
       ``test_trim_state_ota1_off_balance_caught`` and
       ``test_trim_state_tail_off_caught``.
   * - G10
     - The datasheet quoted figures of earlier circuits, ``make record``
       built its model without the plate capacitances, and size comments
       disagreed with the operating point.
     - moderate
     - Every size comment of ota1, ota2 and bias_tree was read against the
       operating point at tt and ss_cold, and those that disagreed (mq,
       m19 and mk4 among them) were corrected. The model testbench writes
       the plate capacitances by code into its parameters file, and the
       record builds the rows' model from them and refuses a file without
       them. The datasheet's dated sections are open, with the trim work
       that follows.
     - Reading, at each review. The record's response equals the model
       testbench's written response within 1e-5 dB, and differs by 2.9 dB
       without the plates (test
       ``test_record_response_is_the_model_bench_response``).
   * - P1
     - At fs_hot with the DAC common mode 50 mV high, ota1's pair and
       cascode margins sum to 54.5 mV where both need 50 mV, so more room
       at x1 alone cannot carry the shift.
     - serious
     - The DAC's common mode is taken out of both input stages by the
       CMFBs of G7, which hold the virtual grounds at vcm. ota1's wider
       second stage has a header that opens in power-down, because it
       leaks with the full supply across it. ota2's stayed as it was,
       because its doubled width slowed every bench past CI's budget
       (failure notes), so its cascode keeps 30.2 mV over the tone at
       fs_hot, which is on the pending list.
     - Rows ``headroom_tone_dac_*``, and the tone rows at the pairings.
   * - P2
     - Break-before-make alone leaves a plate that steps from vss to the
       output common mode, about 200 mV on a virtual ground from code 0
       to 31.
     - serious
     - Each off unit is shorted across itself and held on a virtual
       ground (the C1 units of each bit in two groups, one on each of
       ota2's virtual grounds), so a plate steps only by the signal.
     - Rows ``trim_step_cm_*`` at every corner.
   * - P3
     - With the outputs held at vss, a DAC left at its common mode drives
       75 to 150 uA per side through the filter resistors, and a tied ibias
       sinks the 10 uA reference, neither through vdd.
     - serious
     - The power-down current adds vdd, the ibias pin and both DAC outputs,
       the datasheet states that the reference and the DAC are off in
       power-down, and ota1's output clamps are sized for the DAC at its
       common mode.
     - Rows ``pd_current`` and ``pd_current_corners``, and ``pd_clamp``
       (bench ``pd`` with the DAC held at its common mode) at every corner.
   * - P4
     - The rows that power-down, the tone and the I/Q pair add do not fit
       in the 196 CPU minutes that CI took, against 240 on 2 cores in
       120 minutes.
     - serious
     - ``.ci/run`` prints its CPU time, 185.2 minutes on commit 7da13ab.
       The tone transients are shorter (2 us at 1 MHz, 3 us at a 2 ns step
       at 500 kHz), the start-up runs 9 us and saves only what it reads,
       the model bench seeks the transistors' best code from a window
       around the model's instead of sweeping all 32 codes, the two
       capacitor faults aim at a two-code bench and a one-corner row,
       nodesets spare most gmin stepping, the pd pulse runs at two
       corners, and the rows of the DAC's shift under the tone run at the
       slow corners, with every corner in ``make dac-cm``.
     - The CPU time that ``.ci/run`` prints, and each bench's CPU minutes
       in the run records. For the trim drive, the code steps and the I/Q
       pair, the start-up and power-down transients take steps of up to
       20 ns, the code-step, HD3 and pd pulse benches are driven by a plain
       sine in place of the DAC's 50 MS/s steps, the 32-code trim sweep
       runs at tt, ss_cold and ff_hot, the pair's samples at ss_cold and
       ff_hot and the loop at codes 0 and 31 at ff_cold and ff_hot, with
       every corner in ``make trim-corners``, ``make iq-corners`` and
       ``make loop-codes`` (run records). The clean-clone run of commit
       f8d20f8 still took 262.7 CPU minutes, against the 200 of the budget:
       the pair's samples (46 minutes), the model bench (40) and the offset
       samples (39) lead, and every run took about twice its CPU time alone
       with eight runs at once. The clean-clone run of commit 04cc16e, with
       nothing beside it, took 206.1 CPU minutes. The budget is not met.
   * - P5
     - At the first I/Q sigma budgets 44 % of 30-sample sets have a worst
       sample under 40 dB of sideband suppression.
     - moderate
     - Gain sigma at most 0.05 dB with the wider resistor units of E4.
       The lowest suppression in 150 samples is 47.4 dB. One sample's
       ota1 tail first fell 0.55 uA under its window at ss_cold, so ota1's
       reference is twice as wide and fed 20 uA, which takes the tail's
       mismatch sigma there from 2.7 to 1.6 uA (failure notes).
     - Rows ``iq_gain_*``, ``iq_phase_*``, ``iq_sbs_1m`` and ``iq_sbs_2m``
       and the pair's state rows ``iq_op_*`` (bench ``iq``, 30 samples at
       ss_cold and ff_hot in CI, every corner in ``make iq-corners``).
   * - D1
     - The datasheet extended the code-step glitch, measured at one point
       of the tone's period, to any time.
     - moderate
     - The datasheet says where the steps fall, and that a step elsewhere
       can give a larger glitch.
     - None; documents only.

Findings not taken
------------------

One finding held that the drawn ota2's own configuration would fail the lock
check because no locked limits file carries its name. The sign-off fails a
configuration only where such a file exists and is not included, so the
configuration stands. The build order it pointed to does hold: the layout is
built before ``signoff run``, and ``make check`` does that.

Another finding proposed holding the OTA input common mode by current
injection at node X instead of changing the pair's polarity. That costs about
8 nV/rtHz and 140 uA per side, and the NMOS pair of DR1 needs neither.
