Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand
calculation against the requirements and the locked limits. Each finding
below was shown with a failing case. The plan was changed for each, and no
requirement was eased. The last column names the test or run that covers the
finding now. A second review of the plan added the case S1.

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
     - Row ``f3db`` at ss_hot and ff_cold: 3.45 and 5.32 MHz, 15 % and
       11 % inside the limits. The model's corner shift is not built yet.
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
       ss_hot (``make noise-devices``) in the run records. The datasheet
       that is to keep it is not written yet.
   * - DR7
     - The output impedance of ota2 feeds the stopband through, so the
       attenuation at 50 MHz is about 53 dB at ff_hot rather than 58.
     - moderate
     - The budget states 53 dB at ff_hot, and ota2 keeps its planned
       second-stage current.
     - Row ``atten_50m`` at ff_hot (54.1 dB), and the sweep of the
       left-out corner pairings (``make pairings``, 54.4 dB at its worst) in
       the run records.
   * - DR8
     - A signed model error fails the max-only ``model_f3db`` row whenever
       the model reads low.
     - moderate
     - The model bench prints the magnitude of its error.
     - Not built yet, with the model (pending).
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
       tail voltage, so their currents stay within 5 % of tt.
     - Rows ``headroom_*`` (bench ``headroom``), at ss_cold in particular.
       The ota2 cascode row misses at ss_hot and is open.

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
