Design failures
===============

Each entry is a failure met while building Hustel, with its cause and the fix.
Figures are from the schematic unless an entry says otherwise.

Array bench coupled the wrong way
---------------------------------
The first array bench wrote both primary halves from VDRAIN with a positive
coupling, so the halves aided for common mode and opposed for differential
current. DP and DN rang together at twice the carrier with 5.2 V peaks.
The first half is now written from its drain end, as in one centre-tapped
winding, and the combiner follows the same convention.

Array current read in the tank
------------------------------
Current sense sources placed between the primary and the drain nodes read
the circulating tank current (69 mA peak, wrong DC). They were moved between
the drain nodes and the array pins.

Cell current spread over corners
--------------------------------
A cascode-limited cell with VCAS near 0.5 VDRAIN gave a ff_cold over ss_hot
current ratio of about 2.5, against the 1.75 budget. A narrow switch that sets
the current by its resistance, under a cascode 32 times wider, with VCAS at
0.72 VDRAIN, brought it to 2.0. No size tried reached 1.75, so the dynamic
range and drain peak rows carry the difference.

Not enough power at 2.0 GHz
---------------------------
With about 22 mA a side the whole chip gave 16.1 dBm at 2.0 GHz and tt, where
the combiner impedance is lowest and the cells are not voltage limited. The
switches were widened 1.4 times (about 0.43 mA a unit), which gave 18.3 dBm
there with C_bc at 25 pF and 18.1 dBm with the final 11.1 pF (``signoff sim``
of ``band`` at tt).

Primary resonance inside the band
---------------------------------
With about 0.95 pF from each drain to VSS the open-circuit resonance of each
22 nH primary fell near 1.45 GHz, the modes between ways sat in the band, and
way balance was 13 to 20% at tt with C_bc moving it by a few points. The
combiner now grades C_in along the chain and tunes it with C_bc for the
extracted drain. The linear deck gives 3.98% at worst from 1.2 to 2.0 GHz, and
the whole chip at 2.0 GHz gives 3.75% at tt (``signoff sim`` of ``band``,
drawn core extracted).

Detector models not found
-------------------------
Kit MOSFETs are subcircuits, so instances written with M failed with "could
not find a valid modelname". Every device is now an X instance.

Detector gate over 1.98 V
-------------------------
The first follower bias put VDB at 0.84 V and the gate at 2.18 V at code 63.
VDB was lowered to 0.69 V with wider followers and the tap ratio trimmed to
0.58 at code 16, and the gate still reached 2.03 V at -40 C. The native
followers described below fixed it (1.84 V or less in the law deck).

Test-pin readings still rising in the window
--------------------------------------------
Mux gates of 8 and 16 um gave ATEST a time constant near 7 ns, and readings
rose 20 mV within the window (+0.8 dB at -40 C). The mux gates went to 40 and
80 um and the followers to 40 um.

Test-pin readings falling after DISCH
-------------------------------------
Follower channel charge disturbed the tap bias and VDB when DISCH ended, and
they took 4 to 8 ns to recover. The tap resistors went from 29 to 10 kohm and
the VDB reference to 400 uA with 4 pF.

Hold ripple at the end of DISCH
-------------------------------
With the followers' drain switch open, the tap swing couples through the
follower channels into the hold (31 mV peak). A 1 pF hold and a 32 um reset
brought it to 18 mV at tt and 20.4 mV at ss_hot, just over the 20 mV budget.
With the pin buffer the hold node is driven by its own follower and reset,
and ``testpin`` gives 0.4 to 1.5 mV on the hold and 0 mV on ATEST at the end
of DISCH at tt (``signoff sim`` of ``testpin``).

Sequencer saw two STROBE edges
------------------------------
With the adc_bridge thresholds at 0.6 and 1.2 V, every STROBE edge went
0 to X to 1 in the RTL, and both steps count as a posedge, so the sequencer
advanced twice a STROBE. Both thresholds now sit at VDD/2.

Sequencer bits reversed
-----------------------
d_cosim maps a port vector most significant bit first, so CODE came out bit
reversed. The d_cosim instance now lists its nodes from the top bit down.

Whole-chip transient took over 10 minutes
-----------------------------------------
ngspice limits the step to the print step, and a 1 ps print step made the
whole-chip run take over 10 CPU-minutes. The benches now print at a 64th of
the carrier period and let the step control place the edges.

Scratch runs without the kit's ngspice settings
-----------------------------------------------
Scratch decks run in a folder without the kit's .spiceinit read a multi-finger
width as the width of one finger, and some widths stopped BSIM4 with "u0 is
not positive". Every run folder now gets a .spiceinit with ngbehavior=hsa.

Band edge at 1.2 GHz not measured
---------------------------------
wrdata rounds times to 11 digits, so the last sample at 1.2 GHz fell short of
cycle 40 by a fraction of a femtosecond and the window check refused it. The
band deck now runs a quarter cycle past cycle 40 and the window allows a
relative slack of 1e-9.

Slow corner short of power at 2.0 GHz (function_corners)
--------------------------------------------------------
Three recorded attempts before the unit sweep, all from ``band`` at ss_hot
with the drawn core extracted except the first:

1. First cut, schematic: 14.98 dBm at 2.0 GHz (17.45 at 1.6 GHz). The cell
   current, set by the switch, is half that of ff_cold.
2. Array resized (2.2 um switch and 14 um cascode a unit) with the first
   graded combiner, tuned for 0.35 pF drains: 17.20 dBm at 2.0 GHz but
   16.28 dBm at 1.2 GHz, where the load was mostly reactive (84 ohm real of
   149 ohm).
3. Combiner with midpoint damping, tuned for the extracted 0.51 pF drains:
   17.89 dBm at 1.2 GHz and 18.57 at 1.6 GHz, but 14.96 dBm at 2.0 GHz, where
   the drains stay 1.25 V above VSS, so the cells run out of current before the
   knee.

At 2.0 GHz the per-way load is 150 ohm at 50 degrees, 97 ohm real against
222 ohm at 1.6 GHz, and no retune of this combiner holds the real part flatter
than 2.2 to 1 over the band. ss_hot therefore needs about 26% more in-phase
current there, and every source of more current also deepens the clipping at
ff_cold, where the drain peak row sits. Three further attempts were made as
design changes, each run at ss_hot, 2.0 GHz and at ff_cold, 1.35 and 1.4 GHz
with ``bench/band_point.tcl`` (drawn core extracted):

4. Faster edges (entry "Faster switch edges did not add current at ss_hot"):
   15.01 dBm, with the drain peak at 5.51 V.
5. Replica bias (entry "Cascode bias dragged down by the carrier") with a
   250 ohm upper leg: 16.24 dBm and 5.51 V. Its upper leg is the one
   parameter that sets the current of every cell at every corner, so it gives
   the trade as a curve (ss_hot at 2.0 GHz, ff_cold peak at 1.35 GHz):

   .. list-table::
      :header-rows: 1

      * - Upper leg
        - 200 ohm
        - 225 ohm
        - 250 ohm
        - 300 ohm
        - 330 ohm
      * - ss_hot, 2.0 GHz
        - 16.81 dBm
        - 16.52 dBm
        - 16.24 dBm
        - 15.65 dBm
        - 15.30 dBm
      * - ff_cold, 1.35 GHz
        - 5.578 V
        - 5.544 V
        - 5.508 V
        - 5.421 V
        - 5.366 V

   The output moves 8 dB for every volt of drain peak, so 17 dBm would come
   with about 5.60 V.
6. Unit sweep (``make sweep-units``, ``doc/sweeps/units.txt``), every switch
   and cascode finger widened by S with the combiner retuned at each S for
   its own drain capacitance. With the sized drive and the 300 ohm replica
   bias, S of 1.0, 1.1, 1.2 and 1.3 give 15.74, 16.57, 17.30 and 17.95 dBm
   against 5.43, 5.56, 5.67 and 5.75 V: 7 dB a volt, a little worse than the
   bias, because the wider cascodes add drain capacitance. A series trap
   across each primary at 4.2 GHz (``make terminations``) takes the
   differential third harmonic at 1.35 GHz from 0.39 to 0.22 V and brings
   S of 1.3 to 17.51 dBm and 5.38 V at 1.35 and 1.4 GHz, inside the box at
   those two carriers. The same point run over the rest of the band
   (``bench/sweep_units.tcl point build/units/sized_third/1.3/ff_cold_F.txt``)
   peaks at 5.58 V at 1.2 GHz and 5.55 V at 1.6 GHz, because one trap lowers
   the third harmonic only near its own frequency and the band's third
   harmonics run from 3.6 to 6.0 GHz. It also needs four 9.6 nH inductors, and
   the kit's largest (``sky130_fd_pr__ind_05_220``, 9.9 nH) resonates by
   itself at 3.5 GHz, below the trap.

No point of the curve holds 17 dBm at ss_hot and 5.5 V at ff_cold over the
whole band. The product then kept the point that met the drain peak row with
margin: the 300 ohm point of the bias curve, built as a replica of two units
on a 600 ohm upper leg (entry "Replica bias drew 10 mA with the carrier
stopped"), S of 1.0 and no trap. ``make sweep-band`` gives 15.56 dBm at ss_hot,
2.0 GHz and 17.37 dBm at 1.8 GHz, where 16.84 dBm was the figure before, and
``make sweep-drain-peak`` 5.42 V at worst. The row stayed open with that
figure until the attempts below.

The curves above all kept the combiner centred at typical and the cell
current's corner spread. The attempts from 7 on move those two. The combiner
ones are made in the linear deck (``make combiner-tune``: every MIM at the
kit's cap-high or cap-low corner of the continuous model, drains from the
extracted array at ss_hot and ff_cold, 0.551 and 0.533 pF). In that deck the
typical-centred combiner gives 73.5 ohm real at worst at ss_hot, 254.5 ohm at
most at ff_cold, 5.37% balance at 2.0 GHz at its worst corner and 71.9 ohm
across a primary at 3f at cap low.

7. Midpoint MIMs at 0.8 of the typical centring and C_bc at 15 pF: 98.6 ohm
   at ss_hot, but 80.5 ohm at 3f at cap low (12% over) and 259.7 ohm at
   ff_cold. Smaller midpoint MIMs take capacitance off each primary, which is
   what holds the third harmonic on the ff_cold crest down. The tuner now
   moves the windings as well: 8% shorter halves and segments raise the
   centre while the primary keeps its capacitance.
8. A fixed-seed random search of 48 combiners over wide ranges (C_in level 0.5
   to 1.6 and grading 0.6 to 1.5, windings 0.85 to 1.05 and 0.85 to 1.15,
   midpoint MIMs 0.65 to 1.05, C_bc 8 to 40 pF, C_out 0.1 to 0.6 pF) found
   none inside the bounds better than the typical centring, because balance
   at 2.0 GHz and the 3f bound hold only near the drawn grading and primary
   capacitance. The batch also took over two minutes, mostly re-reading the
   netlist at every point. The search is now a fixed grid about the drawn
   design (windings, midpoint MIMs, C_bc; 30 points) followed by eight rounds
   of a coordinate search on every knob, and the netlist is read once a run.
   It gives 89.8 ohm at ss_hot with every bound held (the product's values).
9. The corner-centred combiner on the replica bias of 600 ohm
   (``bench/band_point.tcl``, drawn core extracted): 16.29 dBm at ss_hot,
   2.0 GHz, but 17.41 dBm at 1.2 GHz (18.38 before), where the ss_hot real
   load falls from about 164 to 111 ohm. The ff_cold peak fell to 5.38 V at
   1.4 GHz and 5.40 V at 1.6 GHz.
10. The bandgap reference (entry "Bandgap reference for the replicas") with
    the typical-centred combiner: 17.66 dBm at ss_hot, 2.0 GHz and 5.40 V at
    ff_cold, 1.4 GHz (``bench/band_point.tcl``, drawn core extracted, commit
    aab3d46).
11. Both together with the replica mirror at 82 units (1.5 mA at tt):
    ``bench/band_point.tcl`` on commit 3f02874, drawn core extracted, gives
    19.28, 20.48 and 18.26 dBm at ss_hot at 1.2, 1.6 and 2.0 GHz, and at
    ff_cold a drain peak of 5.15, 5.34, 5.36, 5.39, 5.35, 5.28 and 5.07 V at
    1.2, 1.35, 1.4, 1.6, 1.7, 1.8 and 2.0 GHz, and 5.39 V at worst in 50 MHz
    steps. Both rows are met, but with the three sign-off mismatch samples
    (``make sample-drain-peak``) the ff_cold peak rose to 5.43 V at 1.35 GHz
    and 5.44 V at 1.4 GHz against 5.34 and 5.37 V nominal, over the 5.4 V
    that leaves the rating its margin, while the ss_hot power kept 1.1 dB.
12. The mirror is the one parameter left, and ``make sweep-units`` (series
    "reference") gives its curve: 66, 74, 82 and 90 units give 17.00, 17.73,
    18.26 and 18.48 dBm at ss_hot at worst against 5.19, 5.30, 5.39 and
    5.46 V at ff_cold. The product takes 74 units (1.37 mA at tt), which keeps
    both margins with the mismatch of the reference and the ways: ``make
    sweep-band`` gives 17.73 dBm at ss_hot, 2.0 GHz (17.48 dBm or more over
    its mismatch samples in ``doc/sweeps/band_mismatch.txt``), ``make
    sweep-drain-peak`` 5.30 V at worst at ff_cold, and ``make
    sample-drain-peak`` 5.33 V at worst over the samples (both mismatch
    records with the reference sinks of the entry "Reference copies spread
    the ways under mismatch"). The power over the samples ends 0.02 dB under
    the 17.5 dBm aimed at and the peak 0.07 V under 5.4 V, so a mirror of
    about 78 units would centre the two margins better.

Drain peak over 5.5 V at ff_cold (cascode_drain_peak)
-----------------------------------------------------
Four attempts before this design, ``band`` at ff_cold:

1. First cut, schematic: 6.05 V at 1.8 GHz, with 0.5 to 0.8 V of common-mode
   second harmonic.
2. Array resized and the first graded combiner, drawn core extracted:
   6.00 V at 1.4 GHz, common mode peaking 0.44 V above VDRAIN.
3. VCAS lowered from 0.72 to 0.62 and 0.55 of VDRAIN (``band_point`` runs on
   copies of the bias): 5.66 and 5.13 V at 1.4 GHz, but ss_hot fell to 13.4 and
   10.3 dBm at 1.2 GHz, so the change was dropped.
4. Combiner with midpoint damping, tuned for 0.51 pF drains: 5.05 to 5.60 V
   over the band in 50 MHz steps (``make sweep-drain-peak``), worst 5.60 V at
   1.35 GHz, with the common mode at 0.25 V and its second harmonic at 0.21 V.

At 1.4 GHz the crest of 5.58 V was 2.54 V of mean, 2.56 V of fundamental and
0.48 V of harmonics, mostly differential third (0.46 V) from cells clipped at
the knee every cycle. The replica bias (previous entry) takes the same
fraction of the ff_cold current off as it adds at ss_hot, and with two units
on a 600 ohm upper leg the row is met: 5.42 V at worst from 1.2 to 2.0 GHz in
50 MHz steps (``make sweep-drain-peak``, drawn core extracted).

Test pin over 1 dB at the corners
--------------------------------------------------
Recorded attempts, ``testpin`` at codes 16 and 63 with two mismatch samples:

1. First cut, schematic: 2.00 dB at ff_cold and code 63, where the drains
   swung past the top of the nominal law.
2. Native followers, law to 2.7 V, drawn detector extracted with its merged
   fingers written as repeats (``M=``): 1.37 dB at ss_hot, code 16, sample 2.
   Each repeat took one mismatch draw for a single 5 um finger, which made the
   follower pair about three times worse matched than drawn.
3. The same with the merged fingers written as one device of many fingers,
   so mismatch follows the whole gate area: 0.92 dB at worst (ss_hot, code 16,
   sample 2), 0.15 to 0.92 dB over the twelve runs, so the row is met.

The gain found at code 40 is 1.227 (1.8 dB). The law deck runs the detector
schematic, which lost its estimated wire loads when the layout landed, while
the drawn taps carry 32 fF of wiring each, so the one gain absorbed a tap ratio
that the law did not know. The law deck now runs the extracted detector on the
combiner's own tap junctions (entry "Detectors off the drains' tuning"), and
the gain found at code 40 is 1.031.

Detectors load the drains at ss_hot (detector_loading)
------------------------------------------------------
Three recorded attempts, ``loading`` at ss_hot, where the output moves most:

1. First cut, schematic: 0.22 dB with 48 to 55 fF of tap on each drain.
2. Native followers, 77 fF series taps, drawn detector extracted in all four
   ways: 0.182 dB, with the tapped chip below the bare one (-0.18 dB with TEST
   low, -0.12 dB with TEST high).
3. On copies of the detector (``signoff sim`` of ``loading`` at ss_hot): series
   taps of 55 fF gave 0.143 dB, and bias resistors of 20 kohm instead of
   5 kohm gave 0.165 dB. Neither was kept, because the smaller tap falls to
   about 0.25 V at code 16 and the larger resistor makes the taps recover
   four times slower.

The loss is largest with TEST low. The reset then holds the follower sources
at VSS while the native followers still conduct, so their whole gate
capacitance hangs on the taps. Three further attempts turned the followers
off instead, each on a copy of the detector, its layout and its law, drawn
detector extracted:

4. Each detector and the replica run only while their own SEL line is high.
   A source switch parks the follower sources away from the cleared peak
   node, the follower drains sit on VDD, the series tap is 30 fF and the tap
   bias 10 kohm. ``loading`` gave 0.076 dB at ss_hot in both TEST states
   (0.019 dB at tt, 0.002 dB at ff_cold), so the row was met, but the tap at
   code 16 fell to 135 to 176 mV, the law's slope there from 0.375 to 0.15,
   and ``testpin`` at ss_hot, code 16 gave 1.19 to 1.73 dB over its two
   mismatch samples, against the 1 dB row that the present detector meets.
   The law also moved by -2.56 dB at -40 C and +1.54 dB at 85 C at code 16.
5. The same with 20 um followers, a 50 to 100 uA sink and 20 kohm of bias:
   0.0625 dB in both TEST states, but the hold rose slowly from below and a
   reading moved 0.11 to 1.0 dB across its window.
6. The same with 40 fF taps: 29 to 30 fF on each drain in a one-detector
   deck, about 0.09 dB by the loading slope, with the tap at code 16 still
   under half of the present one.

The loading and the test-pin rows pull against each other through the tap:
a tap small enough to hold the loss under 0.1 dB at ss_hot leaves too little
signal at code 16 for the 1 dB row at the same corner, unless the capacitance
behind the tap falls under about 40 fF, which a follower fast enough for the
reading windows does not allow. The present detector keeps the test-pin row
met, and detector_loading stayed open with 0.164 dB (TEST low) and 0.139 dB
(TEST high) at ss_hot in the fresh-clone CI run on 10a2615. With the bandgap
reference and the corner-centred combiner, and the same detector, the
fresh-clone CI run on fc659f0 gives 0.062 and 0.044 dB at ss_hot, so the row
is met. The two changes were not run apart, so which one moved it is not
known.

Standalone runs at the wrong resistor and capacitor corner
----------------------------------------------------------
Decks run outside sign-off loaded the kit's ``.lib`` section of the process
corner, which keeps resistors and capacitors typical, while sign-off runs
ss_hot with both high and ff_cold with both low. The recorded sweeps and the
trim could therefore disagree with CI. ``deck::standalone_header`` now includes
the model files one by one, as sign-off does, with the corner's resistor and
capacitor files.

Extracted array ten times slower than its schematic
---------------------------------------------------
Magic extracts every finger of the generator's devices as its own transistor,
so one way's array came out as 378 devices against 40 in the schematic. A
whole-chip ``band`` run with it in all four ways had not finished after five
CPU-minutes. The layout script now extracts each drawn block flat with
parallel fingers merged (40 devices for the array), and sign-off simulates that
netlist after matching it against the schematic.

Graded delays cost a quarter of every whole-chip run
----------------------------------------------------
The first graded unary delays sat in each way's decoder, 28 transistors, seven
resistors and seven MIM capacitors a way. A ``band`` run at tt took 147 CPU-s
with them and 117 CPU-s without them, both on a loaded machine. The decoder
and its delays now sit once in ``hustel_carrier`` and feed the same unary
lines to all four ways, which also makes the same-code invariant hold by
construction. The same run then took 76 CPU-s.

Carrier deck judged against a 1.8 V supply
------------------------------------------
``tests/cases/carrier_activity.sp`` took its thresholds at 0.9 V and its duty
against 1.8 V. At the crossed corners with 1.71 V it reported a 44.8% duty,
which was the measurement and not the tree. It now reads both against the
corner's own supply (47.2% at ss_cold).

Drain strap added 60 fF to each drain
-------------------------------------
The first drawn drain strap covered 5.1 um of the cascode strips in met2 and
met3, and each drain carried 0.53 pF in an AC run of the extracted array at
2.5 V. Cutting the strap to the top 2.2 um of the strips gave 0.47 pF. The
rest is the cascode's own junction and overlap and the coupling between its
met1 strips, so the combiner is tuned with 0.47 pF rather than the 0.4 pF
estimate.

Follower gate over 1.98 V with a 0.3 V tap
------------------------------------------
A thin-oxide replica follower conducts only when the tap sits near 0.6 V, and
a tap ratio that gives 0.3 V at code 16 then puts the gate near 2.1 V at 2.7 V
of drain swing. The followers are now native 3.3 V devices
(``nfet_03v3_nvt``) with VDB at 0.15 V, and the gate peaks at 1.84 V or less
in the law deck at every corner. Their gate now swings below ground, to
-1.44 V at ff_cold, which is 3.3 V from gate to drain, at the device's rating.

Pin not settled within cycles 8 to 18
-------------------------------------
The 45 fF tap budget keeps the followers small, so they charged the 5 pF pin
with a time constant near 5 ns and a reading still moved 1.2 dB across its
window. The followers now charge a 1 pF peak node and a 200 um native
follower drives HOLD and the pin. The reading moves 0.05 dB or less in the law
deck, except at ss_hot below 0.8 V of drain swing (0.056 to 0.083 dB).

Tap kicked at the end of DISCH
------------------------------
The follower drain rising 1.8 V through about 13 fF of overlap lifted the taps
by about 0.2 V, and the overshoot took 10 cycles to leave. The 12 fF shunt
capacitors now return to the local DISCH line, which falls as the drain
rises, and cancel the kick.

DISCH too slow from the kit buffer
----------------------------------
The ``buf_8`` on DISCH delivers about 1 mA, so DISCH rose in 1.5 ns over the
switch and reset gates and ATEST was 240 mV at the end of DISCH. Each detector
and the replica now buffer DISCH locally, and ATEST ends DISCH at 0.05 mV in
the law deck.

Transmission gate at 1.2 kohm near 1 V at -40 C
------------------------------------------------
Both standard-threshold devices of a mux gate are nearly off near 1 V at
-40 C. LVT devices bring the gate under 150 ohm at every corner.

Detector law drifting with temperature
--------------------------------------
With the replica at the detector's mean current the law moved by 0.7 dB from
-40 to 85 C, because the peak detector conducts in short pulses far above its
mean current. The replica now runs at four times the current, and the law
moves by 0.41 dB at most.

Drain RC alone too lossy for the common mode
--------------------------------------------
The second harmonic of the lowest carrier (2.4 GHz) is only 1.2 times the top
carrier, so an RC from each drain cannot damp the one without loading the
other. 0.4 pF with 50 ohm cost about 8 points of passive efficiency and pushed
the imbalance to 13.5% in the linear deck. The damping now goes through a
capacitor from each drain to a midpoint and a 30 ohm resistor from the
midpoint to the centre tap, which the differential mode does not see.

Capacitor corners scaled by the wrong factor
--------------------------------------------
ngspice reads a MIM's capacitance including ``m`` but ``alter`` writes one
unit, so a 15% corner on an ``m=4`` MIM first scaled it 4.6 times in the
linear deck. The driver divides by ``@dev[m]`` and reads every device with
``let`` first, because ``alter`` on a misspelt device does nothing.

Model low at code 63 by 0.57 dB
-------------------------------
The first model put each drain's small-signal conductance, conducting and off
sides averaged, into the combiner run as a load resistor. The conducting
cascode's output conductance (2.8 mS at 2.5 V) is already in the knee run's
I-V curve, so the model counted it twice and gave 20.68 dBm at tt and 1.6 GHz,
code 63, against 21.25 dBm from the whole chip. The combiner run now loads
each drain with the off side's conductance alone, and the model gives
21.23 dBm there (``bench/model.tcl`` standalone at tt, drawn core extracted).

Model output phase flat over the code
-------------------------------------
The first model clipped each way's current pulse evenly about its middle, so
only the different delays of the binary and unary drivers moved the output
phase: 3 degrees over codes 8 to 63 at ff_cold and 1.2 GHz, where the
every-code transistor sweep gives 19 degrees. The per-way load there is
160 ohm at 45 degrees, so the drain trough falls late in the pulse and the
knee cuts one flank more than the other. The model now places the trough at
the load angle and takes both parts of the clipped pulse's fundamental. It
gives 18 degrees over the same codes (``make sweep-model``).

Sequencer too slow for a 1 ns STROBE
------------------------------------
The test-pin bench first reached its code with STROBEs of 0.5 ns every 1 ns.
Through the stock OpenROAD flow at that period, with the 5% derate, setup at
the slow library corner (ss_100C_1v60) missed by 1.43 ns. The kit's reset
flip-flop alone takes 0.70 ns from clock to Q and 0.30 ns of setup there, so
no next-state logic fits in 1 ns. At 2 ns the binary source counter still
missed by 0.25 ns through its replica decode into the code-step enable. The
source and the code step are now one-hot shift registers with way 0 and code
16 as the all-zero states, the outputs that feed the decoder and the mux get
a second period, and the sequencer closes at 2 ns with 0.08 ns of setup slack
at the slow corner. The tester's fastest STROBE is 1 ns high every 2 ns, and
``testpin`` now strobes at that rate.

Unary lines crowded on a quick restart at ff_rc_high
----------------------------------------------------
``make crossed`` gives 0.143 ns between unary lines on the restart at ff with
resistors and capacitors high, against the 0.15 ns budget. The carrier test
restarts the carrier 3.8 ns after stopping it, but at that corner the lines
take 4.7 ns to fall one after another, so the last RC nodes are still
discharging when the restart drives them up again, and they cross the
threshold close together. A copy of ``tests/cases/carrier_activity.sp`` that
restarts 7.8 ns after the stop, run by ``bench/run_deck.tcl`` at ff_rc_high,
gives 0.386 ns. No change has been tried; the line stays in the pending list.
Faster switch edges did not add current at ss_hot
-------------------------------------------------
The first lever tried on the ss_hot power at 2.0 GHz was the drive. Every cell
had a 1.5 um NAND2, so the 8-unit cells switched 33 ps (rising) and 53 ps
(falling) after the 1-unit cell at ss_hot, 2.0 GHz (``bench/one_way.sp``,
``unary_late_ps``). Each NAND2 is now sized to its own inverter, and the same
bench gives 1.6 ps early and 3.4 ps late, with a rise spread of 4.3 ps over
the cells. The fundamental current in current mode (100 ohm load) rose by
only 0.8%, and the whole chip gave 15.01 dBm at ss_hot, 2.0 GHz against
15.02 dBm before (``bench/band_point.tcl``, drawn core extracted), with
13.2% drain efficiency against 12.6%. The edges were not what held the
current down. The sizing stays for the delay spread and the efficiency.

Cascode bias dragged down by the carrier
----------------------------------------
A plain divider held VCAS at 0.72 VDRAIN through about 10 kohm. The carrier
couples into VCAS through the cascodes' gate overlap and rectifies there, so
in ``bench/one_way.sp`` at code 63 VCAS averaged 73 mV under its DC value at
ss_hot and 96 mV at ff_cold. The divider also gave both corners the same
fraction of VDRAIN, so the whole current spread of the devices reached the
drains (ff_cold over ss_hot 2.16 at code 16). The lower leg is now a replica
of four array units, switch on and cascode diode-connected, fed from VDRAIN
through the upper leg, so VCAS sits where the replica carries the resistor's
current and its source impedance is the replica's. The spread at code 16 fell
to 1.88 and the sag went away. With a 250 ohm upper leg the whole chip gave
16.24 dBm at ss_hot, 2.0 GHz (1.22 dB more) and 5.51 V at ff_cold, 1.35 GHz
(0.09 V less), drawn core extracted. What is left of the spread is the
resistor's own corner (about 1.4 from ss_hot to ff_cold) and the headroom
VDRAIN - VCAS, which VDRAIN's tolerance moves from 0.61 to 0.82 V.

Replica bias drew 10 mA with the carrier stopped
------------------------------------------------
The first replica had four units on a 300 ohm upper leg. Its current flows
whether the carrier runs or not, so ``make stopped-carrier`` gave 10.5 mA from
VDRAIN at tt and 14.4 mA at ff_cold with the carrier stopped, against the
10 mA budget. The replica is now two units on 600 ohm, which halves that
current and moves the whole chip by 0.1 dB at ss_hot, 2.0 GHz (15.54 against
15.65 dBm) and by 0.01 V at ff_cold (5.43 V at 1.4 GHz), ``bench/band_point.tcl``
with the drawn core extracted.

Bandgap reference for the replicas
----------------------------------
Attempt 10 on the ss_hot power replaces the replica's 600 ohm upper
leg with ``hustel_ref``, a bandgap current over res_high_po mirrored into each
way's replica from that way's own VDRAIN. The cell current at code 16 in
``bench/one_way.sp`` went from 1.91 to 1.47 times ss_hot at ff_cold
(``make one-way-ratio``), and the whole chip gave 17.66 dBm at ss_hot,
2.0 GHz and a 5.40 V peak at ff_cold, 1.4 GHz (``bench/band_point.tcl``, drawn
core extracted), against 15.56 dBm and 5.42 V before. Three tries failed on
the way:

- The first mirror unit was 10/1 um of thick-oxide PMOS. At ss_hot VCAS sits
  0.36 V under VDRAIN and the output's VDSAT was 0.30 V, while the diode's VSD
  is 0.7 V larger, so the ss_hot copy lost 7% against ff_cold. A 40/2 um unit
  (0.21 V VDSAT) keeps it at 3%.
- The loop was first opened at both amplifier inputs. At ff_cold the loop
  read -180 degrees at 10 Hz, because the amplifier's tail copies the gate
  line and that local loop stayed closed. The loop bench now opens the gate
  line, which every loop of the reference passes through.
- A reference tilted up with temperature (R1 at 9.3 um against 12 um) was
  meant to lift the hot corner, but it raised the ratio to 1.52. VCAS rises to
  2.19 V at ss_hot under the carrier, so the mirror there runs out of
  headroom and a larger copy does not reach the cells. The reference stays flat
  in temperature.

The remaining spread is the resistor's corner (1.31 from ss_hot to ff_cold in
the reference), the mirror (3%) and the ss_hot cells that carry 8% less than
four times their replica under the carrier.

Looser time steps moved the whole-chip figures
----------------------------------------------
The sequencer's XSPICE devices make ngspice cut trtol from 7 to 1 in every
whole-chip deck. Setting it back to 7 (``set xtrtol=7``) took a fifth of the
Newton iterations out of a ``band`` run at tt and 1.6 GHz, but moved the
common-mode peak by 10.6 mV and the drain peak by 3.5 mV, where trtol 3 moved
them by 3.5 and 1.7 mV for a sixth. A maximum step of a 48th of a cycle in
place of a 64th, at trtol 3, took out only 5% more iterations and moved drain
efficiency by 0.044 points and supply power by 0.3 mW. The decks therefore run
at trtol 3 with the step of a 64th of a cycle.

Device bypass moved the test-pin readings
-----------------------------------------
With ``.options bypass=1`` on top of trtol 3, a ``band`` run at tt and 1.6 GHz
took a further tenth less CPU and moved output power by 0.003 dB, but at
ss_hot the two together moved output power by 0.025 dB and drain efficiency
by 0.084 points, against 0.003 dB and 0.028 points for trtol 3 alone, and
``testpin`` at tt, code 63, read 0.055 to 0.064 dB lower errors because the
replica reading fell by 1.35 mV. Bypass stays off.

The sparse solver in place of KLU was tried on the same ``band`` run at tt,
1.6 GHz, on the present design, side by side: KLU finished in 111.5 CPU-s,
and the sparse solver had not finished when it was stopped about two minutes
of wall time later, so KLU stays.

Reference copies spread the ways under mismatch
-----------------------------------------------
The first fresh-clone CI run with the reference (commit c8e908f) failed way
balance at ff_cold, 2.0 GHz, in its third mismatch sample: 6.02% against 6%,
with the four way amplitudes spread from 4.54 to 4.96 V. The resistor that fed
each replica before had matched to a fraction of a percent, but each way's
copy of the reference now passed through a 8/2 um thick-oxide sink in
``hustel_ref`` (about 2.9 mV of threshold difference between two of them at
one sigma) and a mirror whose 74-unit output was written with ``m`` alone, so
the kit's mismatch model drew it as one 40/2 um device. The sinks are now
32/8 um (0.7 mV) at the same W/L, and the output carries ``mult=74`` as well,
which is how the kit's model is told the device count. ``signoff sim`` of
``band`` at 2.0 GHz with the three samples then gives 2.56 to 3.52% at tt,
2.89 to 3.72% at ss_hot and 2.98 to 3.71% at ff_cold, and the nominal replica
current moved by 0.03% (``ref_startup`` at ss_hot).

Detectors off the drains' tuning
--------------------------------
With the series tap (77 fF into the follower gate, a 12 fF shunt and 5 kohm
of bias) the detectors moved the output by -0.293 dB at ss_hot and 2.0 GHz and
by +0.130 dB at 1.2 GHz (``loading`` at those carriers, drawn detector
extracted), against 0.1 dB, and the test pin read -1.006 dB at code 40 with
fast transistors, resistors and capacitors low, 85 C and low supplies
(``testpin`` at that crossing). The tap put about 42 fF on each drain with
TEST low and 32 fF while reading, and the combiner is centred with that load,
so it shifted the response on the slopes of the band. Its ratio was a MIM
against a transistor's capacitance, so it followed the MIM corner, and the
slow-hot and fast-cold pairing of the corners hid the rest.

Each midpoint MIM is now two in series and the detector taps their junction
at a ratio of 0.4, so two MIMs set the ratio and the drain sees the follower
through its square. Attempts, in the order made:

1. The split at a ratio of 0.5 with the 50 um followers, in a copy of the law
   deck (schematic): 18 to 21 fF on the drain with TEST low and 10 to 13 fF
   while reading, which the linear combiner deck at ss_hot turns into about
   -0.15 dB at 2.0 GHz. The law's error at the two crossings fell from
   -1.11 and +0.88 dB to -0.46 and +0.39 dB.
2. 20 um followers: 8.5 and 6 fF, but a reading crept up by 0.36 dB across
   its window at ss_hot. At the end of DISCH the sinks' drains rise and kick
   NB through their overlap, and NB took several ns to return. NB at twice
   the current, a 150 uA peak sink and a 0.5 pF peak node took it to 0.07 dB.
3. Only part of the midpoint split (0.3 pF in parallel with the rest), so the
   junction's 20 ns time constant would shrink: the followers' channel charge
   then moved the small junction at the end of DISCH, and a reading fell
   0.24 dB across its window at tt. Not kept.
4. A ratio of 0.4 with 28 um followers and the 150 uA sink, drawn and
   extracted: ``loading`` gave -0.057 dB at ss_hot, 2.0 GHz, but ``testpin``
   at ff_cold, code 63 read +1.03 dB in way 0. The junction carries the
   midpoint's common mode at 2f and 4f nearly whole against 0.4 of the
   differential swing, and together with the third harmonic it makes the
   code-63 crest narrow and tall. Driven with the chip's own code-63 drain
   waveform at ff_cold, the detector read 0.69 dB above a sine of the same
   fundamental.
5. The peak sink at 450 uA, so PEAK falls about 0.3 V between crests and the
   followers conduct over a wide angle: the same drive reads 0.06 dB above
   the sine. The replica then runs at twice the sink current, where the law's
   error over -40 to 85 C is flattest from code 16 up: at three times the
   code-16 point read +0.57 dB at 85 C and -0.65 dB at -40 C. ``testpin`` without mismatch
   then reads within -0.53 and +0.47 dB at tt, ss_hot, ff_cold and both
   crossings, codes 16, 40 and 63 (standalone runs on the drawn detector).

6. With the 450 uA sink a reading at 0.35 V of drain swing fell by up to
   0.17 dB across its window in the law deck at the crossed corners (ss with
   resistors and capacitors low, 27 C), against 0.138 dB before. When DISCH
   ends the followers take charge from the junction and lift it by 6 to
   10 mV, which leaves over its 20 ns. A MIM to the local DISCH line returns
   the charge: 16 fF straight on it gave 0.07 dB but 2.4 fF more on each
   drain, and through 12.5 kohm, which keeps it off the carrier, 0.047 dB at
   that corner with 1.6 fF more (drawn detector extracted).

``make combiner-tune`` with the lighter drains (0.500 pF at tt, 0.507 pF at
ss_hot, 0.496 pF at ff_cold) moves only way 2's C_in, from 27 to 21 fF, for
0.06 of merit, so the combiner is kept as tuned.

In the fresh-clone CI run on commit a3e1b31 the detectors move the output by
0.068 dB at worst (ss_hot, 2.0 GHz, TEST low) and the test pin reads within
0.44 dB at the three corners and 0.71 dB where they cross (ss with resistors
and capacitors high at -40 C and high supplies, code 16, one mismatch
sample).

