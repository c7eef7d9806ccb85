Design review
=============

The plan was reviewed before any design work by working concrete cases through
it: operation at typical, limits and mode changes at the corners, and every
budget line including CI time. Seven faults were found and the plan was fixed.
The table keeps each fault, what was done about it, and the test or run that
covers it now. "Next" marks a run that is planned and not yet made.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Hard-switched cells on a loosely coupled centre-tapped primary. At
       ff_cold one drain sits near 0.3 V for half a cycle, so the other reaches
       a half-sine near 7.6 V, and a common-mode resonance at 2.8 to 3.5 GHz
       adds 1.6 to 2.9 V of second harmonic.
     - blocker
     - Cells are switched current sources with complementary 50% duty, the
       halves couple at 0.75 (0.7016 to the segment), C_in sits only across the
       primary, and the common-mode resonance stays at 4.6 GHz or above.
     - ``band`` prints drain_peak_v and cm_2f_v; the cascode_drain_peak row runs
       it at ff_cold at 1.2, 1.4, 1.6, 1.8 and 2.0 GHz. The 50 MHz drain-peak
       sweep, the common-mode impedance deck and the centre-tap coupling sweep
       are next.
   * - 2
     - A switched-resistance array into about 74 ohm per half-primary gives
       amplitude N/(N + 13), so code 63 over code 1 is 21 dB against the 30 dB
       rows.
     - blocker
     - Cells are current sources, so amplitude is close to linear in code up to
       the voltage limit. With the first switch width the array held the unit
       current within 1% from code 1 to 40 at tt; the 1.4 times wider switch
       has been run at code 63 only.
     - Array bench ``bench/array_cell.sp`` (``code`` parameter) at codes 1, 8,
       16, 40 and 63 with the first switch width. The ``model`` dynamic-range
       rows, ``agreement`` and the every-code sweep are next.
   * - 3
     - Peak detection in weak inversion reads short of the tap amplitude by 2
       to 3 nVt, so a 157 mV tap at code 16 reads 1.7 to 2.8 dB low after a
       gain trim at code 40, and the loss moves with temperature.
     - blocker
     - Code-16 tap of 0.3 V or more (306 mV at tt in ``bench/detector_law.sp``), up to 60 fF on each drain,
       and readings converted through the committed nominal detector law before
       the one gain.
     - ``bench/detector_law.sp`` makes the law for ``make trim``; ``testpin``
       prints error_db and untrimmed_error_db at codes 16 and 63 at every corner
       with two mismatch samples. The law at -40 and 85 C is next as a recorded
       sweep.
   * - 4
     - A carrier stopped high or low holds one side's cells on, drawing 90 mA
       to 0.85 A from VDRAIN, and every deck starts in that state.
     - major
     - ``hustel_carrier`` gates every code line low until carrier edges arrive
       and within 2 ns of the last one.
     - ``tests/cases/carrier_activity.sp`` (``make test``) stops the carrier
       high and low and restarts it at tt: the code lines fall 1.27 to 1.54 ns
       after the last edge and rise 0.70 to 1.22 ns after the first. The
       whole-chip stopped-carrier run with VDRAIN current and drain peaks, at tt
       and ff_cold, is next.
   * - 5
     - In reset SEL picked way 0 with no DISCH, carrying a code-63 reading into a
       code-16 one, and DISCH grounding a conducting follower drew up to 0.3 A.
     - major
     - While TEST is low SEL is zero and DISCH high, and DISCH also opens a
       series switch in each follower's drain.
     - ``tests/cases/hustel_seq_tb.sv`` checks the reset outputs in Icarus
       (``make test``). ``testpin`` starts with 30 cycles at TEST low and
       AMP 63 and prints hold_end_disch_mv, atest_end_disch_mv and
       vdd_disch_ma.
   * - 6
     - With TEST high the code comes from the list, so a loading deck at AMP 63
       and TEST high actually runs code 16.
     - major
     - Fast STROBEs reach code 63 before the 30-cycle settle.
     - ``loading`` prints code_seen and exits with an error unless every run saw
       code 63.
   * - 7
     - The first ``testpin`` took 15 readings of 40 cycles in each of 9 runs,
       about 220 CPU-minutes for the row.
     - major
     - One run per code, reached with fast STROBEs, five readings in cycles 30
       to 40 after each STROBE, one device per cell with fingers, and CI
       planned by run count from a measured run.
     - CPU times of ``band`` and ``testpin`` at tt and the whole CI time are in
       the README.
