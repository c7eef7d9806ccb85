Design review
=============

The plan was reviewed before any design work by working concrete cases through
it: operation at typical, limits and mode changes at the corners, and every
budget line including CI time. Seven faults were found and the plan was fixed.
The first cut was then read as a design review (rows 8 to 14), and the revised
plan was reviewed once more by a reviewer who had no part in it (rows 15 to
20). The table keeps each fault, what was done about it, and the test or run
that covers it now. "Next" marks a run that is planned and not yet made.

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
       16, 40 and 63 with the first switch width. ``make sweep-codes`` records
       every code in the whole chip at ff_cold. The ``model`` bench gives the
       dynamic-range and monotonic rows at every corner, and ``agreement``
       holds the model to the whole chip at codes 16 and 63.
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
     - ``seqbench`` checks SEL at zero and DISCH high from power-up around the
       model and counts unknown outputs after reset (sequencer_bench,
       sequencer_reset); ``tests/cases/hustel_seq_tb.sv`` checks the RTL alone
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
   * - 8
     - Equal C_in on every way: the linear combiner gives 20% imbalance at
       2.0 GHz, and C_bc from 1 pF to 1 nF moves it by 8 points at most.
     - blocker
     - C_in graded along the chain (135, 69, 27 and 9 fF from the output end)
       and tuned with C_bc (22.9 pF) for 0.51 pF on each drain.
     - ``make combiner`` (``doc/sweeps/combiner.txt``): 3.98% worst from 1.2
       to 2.0 GHz, 4.14% and 4.71% at the capacitor corners. way_balance in
       ``band`` with three mismatch samples at every corner.
   * - 9
     - 6.3 nH halves with 0.95 pF on each drain put the common-mode resonance
       on the second harmonic, and way 0 peaked at 6.05 V at ff_cold.
     - blocker
     - Cascode sized for the ss_hot current (882 um a side), 3.25 nH halves,
       and common-mode damping through a capacitor from each drain to a
       midpoint and 30 ohm to the centre tap.
     - ``band`` prints cm_2f_v and cm_peak_v; cascode_drain_peak at five
       frequencies at ff_cold; ``make sweep-drain-peak`` and
       ``make sweep-centre-tap`` recorded.
   * - 10
     - Cascode source nodes never switched fully at 2.0 GHz, and ss_hot did not
       reach the knee where the load is lowest.
     - major
     - Cascode 7 um a finger, two fingers a unit; switch 2.2 um a unit.
     - ``band`` prints drain_trough_v and each way's amplitude;
       function_corners at every corner.
   * - 11
     - A load that changes by 1.4 across the band puts the ff_cold knee near
       code 25, about 28 dB of dynamic range.
     - major
     - Knee code recorded before the binary cells are changed.
     - ``make sweep-codes`` (``doc/sweeps/codes.txt``) gives the knee code at
       ff_cold at 1.2 and 2.0 GHz (44 and 46). The ``model`` rows
       dynamic_range_1g2 and dynamic_range_2g0 run at every corner.
   * - 12
     - The follower gate reached 2.03 V at -40 C, and the law stopped at 2.1 V
       while ff_cold drains swing 2.6 V.
     - major
     - Native followers with VDB at 0.15 V, law from 0.35 to 2.7 V.
     - ``band`` prints gate_peak_v; ``make sweep-detector-law`` and
       ``make crossed`` record it at every corner.
   * - 13
     - One ``band`` run took 105 CPU-s and one ``testpin`` run 665 CPU-s, so
       CI would need about 115 minutes on 2 cores.
     - major
     - Shorter ``testpin`` timeline, one decoder for all four ways, and the
       drawn blocks extracted with parallel fingers merged.
     - CPU of each bench and of the whole run in the README.
   * - 14
     - ATEST was 42 mV at tt and 139 mV at ss_hot at the end of DISCH.
     - minor
     - Local DISCH buffers in every detector and a 64 um pin pull-down.
     - ``testpin`` prints atest_end_disch_mv at every corner.
   * - 15
     - The combiner was tuned for 0.25 pF on each drain, but the cascode that
       the ss_hot current needs puts near 0.4 pF there.
     - major
     - The extracted array gives 0.47 pF at 2.5 V; with the tap the combiner
       is tuned for 0.51 pF.
     - AC run of the extracted array; ``make combiner-tune CDRAIN=0.51p``.
   * - 16
     - Raising the common-mode resonance lands it on the fourth harmonic of
       the upper band.
     - major
     - Common-mode impedance bounded at 2f, 4f and 6f of every carrier.
     - ``make combiner``: 56 ohm worst, against 100 ohm.
   * - 17
     - Dropping every code line within one driver edge on a stopped carrier
       lifts the off drain by about 2 V.
     - major
     - The unary lines pass graded delays 0.3 ns apart, decoded once in
       ``hustel_carrier`` for all four ways.
     - ``tests/cases/carrier_activity.sp`` checks the grading (``make test``);
       ``make stopped-carrier`` records the drain peak and VDRAIN current.
   * - 18
     - The revised ``testpin`` still ran 150 and 166 cycles.
     - major
     - Code 63 starts in test mode, code 16 after 10 cycles of reset, later
       readings at cycles 8 to 18 after their STROBE.
     - ``testpin`` prints settling_db; CPU in the README.
   * - 19
     - A 35% drain-efficiency budget at ss_hot is above the 34% ceiling.
     - minor
     - Budget 32%.
     - ``band`` drain_eff_pct at ss_hot.
   * - 20
     - Halved binary cells leave gaps of up to 7.2 dB that predistortion
       cannot fill.
     - minor
     - Binary cells left at 1, 2 and 4 units until the knee code asks for a
       change.
     - ``make sweep-codes``.

Changes made while building
---------------------------

Five changes depart from the plan. They were worked through on the benches
named here and have not had a separate review.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Change
     - Reason
     - Test or run
   * - The thermometer decoder and the graded delays sit once in
       ``hustel_carrier``, not in each way's drive.
     - Four copies cost a quarter of every whole-chip run, and one copy makes
       the same-code invariant hold by construction.
     - ``tests/cases/carrier_activity.sp``; every whole-chip bench.
   * - The tap followers are native 3.3 V devices, and a 200 um native
       follower drives HOLD from a 1 pF peak node.
     - A thin-oxide follower cannot keep both the 0.3 V tap and the 1.98 V
       gate limit, and the small followers could not settle the 5 pF pin in
       eight cycles.
     - ``bench/detector_law.sp``, ``make sweep-detector-law``, ``testpin``.
   * - The replica runs at four times the detector's current.
     - At equal current the law moved by 0.7 dB from -40 to 85 C.
     - ``make sweep-detector-law``.
   * - The tester's fastest STROBE is 1 ns high every 2 ns, and the sequencer
       keeps its source and code step one-hot.
     - The kit's reset flip-flop alone needs about 1 ns at the slow library
       corner, so a 1 ns STROBE cannot close through the stock flow.
     - ``flow`` (setup and hold at both library corners with the 5% derate);
       ``seqbench``; ``testpin`` strobes at 2 ns.
   * - The model's parameters come from four block runs at the corner: the way
       with its drains held at VDRAIN, the array's DC knee, the drain
       admittance of the array and detector, and the combiner as a linear
       network loaded with that admittance.
     - Each runs in seconds, so the model and agreement benches fit the CI
       budget, and each is on the netlist the transistor rows use.
     - ``agreement`` at every corner; ``make sweep-model`` against
       ``make sweep-codes``.
