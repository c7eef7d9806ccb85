Design review
=============

The plan was reviewed before any design work by working concrete cases through
it: operation at typical, limits and mode changes at the corners, and every
budget line including CI time. Seven faults were found and the plan was fixed.
The first cut was then read as a design review (rows 8 to 14), and the revised
plan was reviewed once more by a reviewer who had no part in it (rows 15 to
20). The corners and the drawn core were then read the same way (rows 21 to 33),
and the third revision of the operating point was reviewed by one reviewer
who had no part in it (rows 34 to 38). The landing of the third revision was
read again as a design review, with the combiner solved at the kit's capacitor
corners. Its findings on the operating point and CI time are rows 39, 40, 42,
44, 46 and 48. Its findings on the detector (41, 43, 45, 47 and 49) are taken
up with the detector's split tap and are not in this table yet. The table
keeps each fault, what was done about it, and the test or run that covers it
now.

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
       it at ff_cold at 1.2, 1.4, 1.6, 1.8 and 2.0 GHz. ``make
       sweep-drain-peak`` (50 MHz steps), ``make combiner`` (common-mode
       impedance at 2f, 4f and 6f) and ``make sweep-centre-tap`` are recorded.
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
       with two mismatch samples. ``make sweep-detector-law`` records the law at
       -40 and 85 C.
   * - 4
     - A carrier stopped high or low holds one side's cells on, drawing 90 mA
       to 0.85 A from VDRAIN, and every deck starts in that state.
     - major
     - ``hustel_carrier`` gates every code line low until carrier edges arrive
       and after the last one, the binary line first and the unary lines one at
       a time about 0.3 ns apart.
     - ``tests/cases/carrier_activity.sp`` (``make test``) stops the carrier
       high and low and restarts it at tt: the binary line falls 1.27 to
       1.54 ns after the last edge and rises 0.70 to 1.22 ns after the first.
       ``make stopped-carrier`` records VDRAIN current and drain peaks in the
       whole chip at tt and ff_cold.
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
     - Native followers with VDB at 0.15 V, law from 0.35 to 3.2 V.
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
   * - 21
     - At ss_hot, 2.0 GHz the drains swing 1.06 V and stay 1.25 V above VSS,
       and the output is 15.0 dBm, because the load there is 97 ohm real
       against 222 ohm at 1.6 GHz and no retune flattens it.
     - blocker
     - Each NAND2 sized to its inverter, then a replica of array units as the
       bias divider's lower leg (two in the product), which gave 1.2 dB at the
       same drain peak. The
       unit sweep, with the combiner retuned at every point, and a 3f trap
       found no point that also holds the drain peak over the band. The
       bandgap reference and the corner-centred combiner (rows 39 and 40)
       met the row: 17.96 dBm at ss_hot, 2.0 GHz.
     - ``make sweep-units`` (``doc/sweeps/units.txt``, series "reference");
       the failure notes; function_corners (locked).
   * - 22
     - At ff_cold, 1.4 GHz the crest of 5.58 V carries 0.48 V of harmonics,
       mostly differential third from cells clipped at the knee, and more
       current for ss_hot deepens it.
     - blocker
     - The replica bias takes the same share of current off at ff_cold as it
       adds at ss_hot. The row is met (5.31 V at worst from 1.2 to 2.0 GHz
       with the reference, 5.34 V over the mismatch samples).
     - ``band`` prints drain_mean_v, drain_h1_v, dm_3f_v, cm_2f_v and cm_4f_v
       of the drain that peaks; ``make sweep-units``; cascode_drain_peak
       (locked).
   * - 23
     - With TEST low the hold reset clamps the conducting followers' sources,
       so their gate capacitance and the 5 kohm bias load the taps: 0.18 dB at
       ss_hot.
     - major
     - A detector that runs only while its own SEL line is high met the row
       (0.076 dB) but left too small a tap for the test-pin row at ss_hot, so
       it was not kept. The detectors now tap the junctions of the split
       midpoint MIMs and move the output by 0.068 dB at worst over 1.2 to
       2.0 GHz.
     - ``loading`` prints delta_low_db and delta_high_db at every corner;
       detector_loading (locked) at 1.6 GHz and detector_loading_band_edges
       at 1.2 and 2.0 GHz; the attempts in the failure notes.
   * - 24
     - The first unary line switched with the binary lines, so a stop, restart
       or unary step moved 15 units at once.
     - major
     - Unary line k follows the binary lines by about 0.3 k ns, and each RC
       node is pinned to its rail once its line has switched.
     - ``tests/cases/carrier_activity.sp`` checks all seven steps;
       ``make stopped-carrier``; ``make crossed``.
   * - 25
     - ``testpin`` tied each reading to a way by time alone.
     - major
     - The bench fails unless every window shows the requested code and SEL
       one-hot on its own source.
     - ``testpin`` at every corner (locked); ``tests/test_testpin.tcl`` feeds
       wrong, doubled, missing and absent SEL lines and a wrong code.
   * - 26
     - A 300 uA sink on 1 pF drooped the hold by 125 mV between crests at
       1.2 GHz.
     - major
     - Test carrier stated at 1.6 GHz, where the law is made. The law at 1.2
       and 2.0 GHz was recorded only for the detector that was not kept.
     - ``make sweep-detector-law`` at -40, 27 and 85 C and two corners.
   * - 27
     - The drain feeds and DISCH carried no wire load.
     - major
     - Floorplan in the README; 13 fF on every drain and 210 fF on DISCH;
       the combiner is tuned with them.
     - ``make combiner``; way_balance (locked).
   * - 28
     - The array's VSS strap had one label at the centre and about 4 ohm end
       to end, and electromigration was unchecked.
     - major
     - VSS in met3 and met4 fed at both ends and the centre, drain strap in
       met2 to met5, three via1 cuts on every switch strip.
     - ``make straps`` (``doc/sweeps/straps.txt``): drop, cell weights and
       current density at ff_cold.
   * - 29
     - The extraction renamed ports without checking that they occur.
     - major
     - ``make layout`` fails when a schematic port is missing from the
       extraction or VSUBS remains.
     - ``tests/test_extraction.tcl`` on garbled netlists in ``tests/cases/``.
   * - 30
     - The follower pair's end fingers were both P, with separate dummies, and
       the tap capacitors were unmirrored.
     - minor
     - Drawn only for the detector that was not kept; the present layout still
       has separate dummies.
     - None yet.
   * - 31
     - ``make sim`` ran the schematic array and detector, and the README had
       three set-up commands.
     - minor
     - ``make sim`` runs ``bench/band_point.tcl``, which runs the extracted
       core as sign-off does; two set-up commands.
     - ``make sim`` against the README's tt column.
   * - 32
     - In-band balance at ss_hot reached 7.3% at 1.4 GHz.
     - minor
     - Recorded with mismatch and stated in the datasheet.
     - ``make sweep-band``.
   * - 33
     - The third harmonic at RFOUT was -14 dBc at ff_cold, 1.2 GHz and was
       printed nowhere.
     - minor
     - ``band`` prints rfout_h2_dbc and rfout_h3_dbc.
     - ``band`` at every corner; datasheet.
   * - 34
     - The law ended at 2.7 V while the held crest reaches about 3.1 V at
       ff_cold.
     - major
     - The law runs the extracted detector on the combiner's tap junctions
       from 0.35 to 3.2 V; the code-63 reading at ff_cold falls inside it.
     - ``make trim``; ``testpin`` at ff_cold (locked).
   * - 35
     - A unit sweep on a fixed combiner would wrongly show the rows out of
       reach.
     - major
     - The combiner is retuned for each point's drain capacitance.
     - ``make sweep-units``.
   * - 36
     - The model's unary steps shrank with their index, from drift across the
       way run.
     - major
     - Every way step dwells six cycles, and the change over its last cycle
       is printed; the replica bias holds VCAS through a few hundred ohm.
     - ``model`` prints way_settling_pct and smallest_step_db;
       ``make sweep-model`` writes ``doc/sweeps/model_steps.txt`` against
       ``make sweep-codes``.
   * - 37
     - The unary cells switched about 20 ps after the binary ones, and no row
       would catch a slow drawn driver.
     - major
     - Each NAND2 sized to its inverter. The drawn driver and its row are not
       built yet.
     - ``bench/one_way.sp`` prints rise_spread_ps and unary_late_ps.
   * - 38
     - Predistortion on evenly spaced targets maps two targets to one code.
     - minor
     - Not built yet.
     - None yet.
   * - 39
     - Every tuning capacitor of the combiner is a MIM, 11.5% high at ss_hot,
       and the combiner was centred at typical, so at ss_hot the 2.0 GHz real
       load fell to 73.5 ohm in the linear deck.
     - blocker
     - ``make combiner-tune`` tunes against the corners that bind: the smallest
       ss_hot real load over the band (every MIM at cap high, the ss_hot
       drain), with the largest ff_cold load magnitude, balance at 2.0 GHz at
       all three capacitor corners and the 3f impedance at cap low held. The
       windings are 8% shorter, C_bc is 15 pF, and the ss_hot real load is
       95.6 ohm or more.
     - ``make combiner`` (``doc/sweeps/combiner.txt``, corner section);
       function_corners (locked).
   * - 40
     - The replica bias copied a res_high_po current from VDRAIN, lowest at
       ss_hot on three counts, so ff_cold carried 1.91 times the ss_hot cell
       current at code 16.
     - blocker
     - ``hustel_ref``, a current-mode bandgap over res_high_po with one
       amplifier and a start-up circuit, feeds each way's replica through a
       thick-oxide mirror on that way's VDRAIN. The ratio is 1.45, over the
       1.4 target, because the resistor's corner alone gives 1.31.
     - ``make one-way-ratio``; ``ref_startup`` and ``ref_loop`` rows at every
       corner; ``make sweep-units`` series "reference".
   * - 42
     - A quiet fresh-clone CI used 223 CPU-minutes against 180, about 112
       minutes on 2 cores.
     - major
     - Runs made cheaper without dropping a corner, sample, carrier or row:
       the whole-chip decks run at a transient tolerance of 3 rather than the
       1 that the sequencer's XSPICE devices force, and stop at the end of
       their last window. The quiet fresh-clone run then used 210
       CPU-minutes, still over the budget, and stays in the pending list.
     - CPU of each bench and run counts in the README, from the quiet
       fresh-clone ``.ci/run`` on commit fc659f0.
   * - 44
     - A PTAT reference would cancel the resistor's corner only because the
       lock pairs the high resistor with 85 C, and would lose 2 to 3 dB at ss
       with the resistor high at -40 C.
     - blocker
     - The bandgap current is flat in temperature at a given resistor corner
       (within 1.6% from -40 to 85 C in ``doc/sweeps/reference.txt``). The
       whole chip at ss with resistors and capacitors high at -40 C gives
       17.63 dBm at 2.0 GHz, 0.10 dB under ss_hot and inside the row, and ff
       with them low at 85 C peaks at 5.20 V, under ff_cold.
     - ``make reference`` (``doc/sweeps/reference.txt``); ``make crossed``
       runs the whole chip at ss with resistors and capacitors high at
       -40 C, 2.0 GHz, and at ff with them low at 85 C, 2.625 V, 1.35 and
       1.4 GHz.
   * - 46
     - Smaller midpoint MIMs raise the differential impedance at 3f by 12 to
       17% at cap low, which the ff_cold crest feels.
     - major
     - The corner tuning bounds the 3f impedance across each primary at cap
       low over 3.6 to 6.0 GHz to the typical centring's 71.9 ohm and moves
       the windings instead (71.8 ohm).
     - ``make combiner`` prints the 3f impedance; ``make sweep-drain-peak``
       on the centred combiner.
   * - 48
     - One reference sets every cell of all four ways, so its offset moves
       output power and drain peak together, while function_corners and
       cascode_drain_peak run without mismatch.
     - major
     - The reference's devices are separate instances, and the replica
       mirror's output carries the kit's ``mult``, so the sign-off samples
       draw the mismatch of the reference and of each way's copy. The
       reference's sinks are 32/8 um, because 8/2 um sinks put way balance at
       ff_cold over 6% in one sample. The replica mirror is set at 74 units
       so that the ff_cold peak keeps its margin over the samples.
     - ``make sweep-band`` records output power over the 2.0 GHz way_balance
       samples at ss_hot (``doc/sweeps/band_mismatch.txt``);
       ``make sample-drain-peak`` runs ff_cold at 1.35 and 1.4 GHz with the
       samples (``doc/sweeps/drain_peak_samples.txt``).

Changes made while building
---------------------------

Eight changes depart from the plan. They were worked through on the benches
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
       follower drives HOLD from a 0.5 pF peak node.
     - A thin-oxide follower cannot keep both the 0.3 V tap and the 1.98 V
       gate limit, and the small followers could not settle the 5 pF pin in
       eight cycles.
     - ``bench/detector_law.sp``, ``make sweep-detector-law``, ``testpin``.
   * - The replica runs at twice the detector's sink current.
     - At equal current the law moved by 0.7 dB from -40 to 85 C; twice is
       flattest with the 450 uA sink.
     - ``make sweep-detector-law``.
   * - Each midpoint MIM is split 1.64 over 2.46 pF; the detector taps the
       junction.
     - The series tap moved the output 0.29 dB at ss_hot, 2.0 GHz, and its
       ratio followed the MIM corner.
     - ``loading`` at 1.2, 1.6 and 2.0 GHz, both TEST states, every corner.
   * - The peak sink is 450 uA, so the followers conduct over a wide angle.
     - With the junction's common mode, code-63 crests at ff_cold read the
       test pin 1.03 dB high with a 150 uA sink.
     - ``testpin`` at every corner and at both crossed corners, with mismatch.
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
   * - VCAS comes from a replica of two array units (switch on, cascode
       diode-connected), fed from the way's VDRAIN by a thick-oxide mirror of
       the bandgap reference current. The third revision fed it through a
       600 ohm res_high_po.
     - A fixed fraction of VDRAIN gave the ss_hot cells half the ff_cold
       current, and the RF dragged VCAS 70 to 100 mV below its DC value
       through the 10 kohm divider. The resistor feed still left 1.91 between
       ff_cold and ss_hot.
     - ``bench/one_way.sp`` and ``make one-way-ratio``; ``ref_startup``;
       ``band`` at every corner.
