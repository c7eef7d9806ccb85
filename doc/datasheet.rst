Hustel datasheet
================

Hustel is a digital polar power amplifier macro in SKY130 for the high-band
transmitter of a cellular IoT chip. A 6-bit code sets the output amplitude and
a differential carrier from 1.2 to 2.0 GHz sets its phase. Four ways of
switched current cells (nfet_01v8 switches under g5v0d10v5 cascodes) drive the
four primaries of a series-combining transformer, whose secondary runs from
RFOUT through four segments and the balance-compensation capacitor C_bc to
ground. C_bc evens the current along the secondary, and C_in graded along the
chain does the rest, so the four ways see nearly the same load. In test mode a
sequencer steps the code and a mux, so a tester can read each way's drain
swing from a peak detector on one analog pin.

The transformer is the specification's lumped model (k of 0.75, Q of 12) and
sits outside the macro. The array and the detector of one way are drawn; the
rest of the circuit is schematic.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 8 74

   * - Pin
     - Dir
     - Function
   * - CARP, CARN
     - in
     - Differential carrier, 1.2 to 2.0 GHz, each side 0 V to VDD
   * - AMP[5:0]
     - in
     - Amplitude code while TEST is low, static CMOS levels
   * - TEST
     - in
     - High selects test mode; low holds the sequencer in reset
   * - STROBE
     - in
     - Each rising edge steps the test sequence
   * - RFOUT
     - out
     - RF output into 50 ohm
   * - ATEST
     - out
     - Analog test pin, for a load of 5 pF in parallel with 1 Mohm
   * - VDD
     - supply
     - Logic, drivers and detectors
   * - VDRAIN
     - supply
     - Primary centre taps and cascode bias
   * - VSS
     - ground
     -

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Range
     - Corner names
   * - VDD
     - 1.71 to 1.89 V
     - ss_hot, ff_cold
   * - VDRAIN
     - 2.375 to 2.625 V
     - ss_hot, ff_cold
   * - Temperature
     - -40 to 85 C
     - ff_cold, ss_hot
   * - Carrier
     - 1.2 to 2.0 GHz, from 50 ohm with 60 ps edges
     -
   * - STROBE
     - period 2 ns or more, high for 1 ns or more, and for 2 ns on the STROBE
       that starts a reading
     -
   * - TEST
     - rises 1 ns or more before the next rising STROBE
     -

The typical corner (tt) is 1.8 V, 2.5 V and 27 C. The slow corner (ss_hot)
has both supplies 5% low at 85 C with resistors and capacitors high, and the
fast corner (ff_cold) has both 5% high at -40 C with resistors and capacitors
low.

Normal operation
----------------

With TEST low the code on AMP goes to all four ways at once. Every code step
adds one unit of cell current: the low three bits switch binary cells of 1, 2
and 4 units, and the top three bits switch up to seven unary cells of 8 units
through a thermometer decoder. The first unary line follows the binary lines
by about 0.3 ns and each later line the one before by as much, so a code step,
a stopped carrier or a restart switches one unary cell at a time. Each way's
cascode gates take VCAS from a replica of two array units, which a
thick-oxide mirror on the way's VDRAIN feeds with 74 times the macro's
bandgap reference current (1.37 mA at tt). A cell therefore carries a copy of
a current that is flat in temperature and independent of VDRAIN, and the
current spread between the slow and fast corners is 1.45 at code 16 (``make
one-way-ratio``), set mostly by the resistor's process corner. At low codes the cells are current sources and the amplitude rises in
even steps. At
high codes the drains reach the cascode knee once a cycle and the amplitude
flattens, most at ff_cold, where the cells carry the most current. The
every-code transistor sweep (``make sweep-codes``, drawn core extracted) puts
the knee code at ff_cold at 62 (1.2 GHz) and 54 (2.0 GHz), so the binary cells keep their full weights and every code
between 0 and 63 gives a distinct amplitude with no gaps.

A carrier that stops, high or low, turns the binary cells off first (their
line falls 1.27 to 1.54 ns after the last edge at tt in
``tests/cases/carrier_activity.sp``), and the unary lines follow one at a time
about 0.3 ns apart, so the last unary cell stays on about 2 ns longer and not
every cell is off within 2 ns. Once every cell is off the macro draws
5.5 mA from VDRAIN at tt and 6.4 mA at ff_cold, nearly all of it in the four bias replicas and their mirrors (``make stopped-carrier``,
``doc/sweeps/stopped_carrier.txt``).

The RF envelope follows AMP after a delay that the graded unary lines and the
transformer's bandwidth set. At 1.6 GHz the envelope (fundamental at RFOUT)
makes half of a step from code 63 to 0 within 2.17 ns of the AMP edge at tt
and 1.96 ns at ff_cold, and 90% of it within 3.10 and 2.67 ns. A step from 0
to 63 takes 1.80 and 1.38 ns to half, and 2.73 and 2.02 ns to 90% (``make
stopped-carrier``, drawn core extracted).

Test mode
---------

TEST rising starts the test sequence at code 16 with way 0 on ATEST. Each
rising STROBE selects the next source, in the order way 0, 1, 2, 3 and the
replica, and after the replica it steps the code through 16, 40 and 63 and
back to 16. While STROBE is high, DISCH empties every hold and pulls ATEST
down, so every reading rises from zero. A reading is valid from 30 carrier
cycles after the code changes, or from 8 cycles after STROBE falls when only
the source changed; ``testpin`` reads in these windows and prints how far the
pin still moves in each.

The tester subtracts the replica's reading from a way's reading and turns the
difference into drain amplitude through the nominal detector law and one gain
(1.022), both in ``model/testpin_trim.tcl`` from ``make trim``. The swing
is the amplitude of each drain's fundamental over the reading window (half
that of DP minus DN), not its crest, and the test-pin row compares the reading
with it. The test carrier is 1.6 GHz, where the law and the gain are made.
The law is taken on the drawn detector as extracted, on the tap junctions of
the combiner itself, from 0.35 to 3.2 V of drain amplitude, so every reading
of the test sequence at every corner falls inside it.

Each detector taps the junction of a drain's split midpoint MIM, which carries
0.4 of the drain's swing about the midpoint at every corner. The junction also
carries the midpoint's common mode at 2f and 4f nearly whole, so a peak
detector on it would read the narrow crests of code 63 high; the 450 uA sink
lets the followers conduct over a wide angle, and the reading follows the
fundamental instead.

Results
-------

Every transistor figure below is from ``signoff run signoff/hustel.toml`` in
the fresh-clone ``.ci/run`` on commit a3e1b31, with the drawn array and
detector extracted in all four ways and every other block as its schematic
with estimated wire loads. The model rows come from the real-number model in
the same run, with its parameters taken from block runs at that corner on the
same netlists. The sequencer rows come from its Icarus bench and the stock
OpenROAD flow in the same run. The drawn blocks alone give the last two lines,
in ``signoff run`` of ``signoff/hustel_array.toml`` and
``signoff/hustel_detector.toml`` in the same ``.ci/run``.

.. list-table::
   :header-rows: 1
   :widths: 30 12 14 14 14 16

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - From
   * - Output power, code 63, 1.6 GHz
     - 17 dBm min
     - 21.40 dBm
     - 20.30 dBm
     - 22.24 dBm
     - extracted core
   * - Output power, code 63, 1.2, 1.6 and 2.0 GHz
     - 17 dBm min
     - 19.43 dBm
     - 17.96 dBm
     - 20.23 dBm
     - extracted core
   * - Drain efficiency, code 63, 1.6 GHz
     - 25% min
     - 41.84%
     - 38.72%
     - 42.40%
     - extracted core
   * - Way balance, 2.0 GHz, worst of 3 mismatch samples
     - 6% max
     - 4.05%
     - 4.09%
     - 4.51%
     - extracted core
   * - Peak cascode drain, 1.2 to 2.0 GHz
     - 5.5 V max at ff_cold
     - 
     - 
     - 5.30 V
     - extracted core
   * - Test-pin error against each drain's fundamental amplitude, codes 16
       and 63, worst of 2 mismatch samples
     - 1 dB max
     - 0.33 dB
     - 0.34 dB
     - 0.44 dB
     - extracted core
   * - Test-pin error where the corners cross, codes 16, 40 and 63, worst of
       2 mismatch samples
     - 1 dB max
     -
     - 0.71 dB (-40 C, high supplies)
     - 0.58 dB (85 C, low supplies)
     - extracted core
   * - Supply power, 1.6 GHz
     - 500 mW max at tt
     - 362.9 mW
     - 306.2 mW
     - 432.4 mW
     - extracted core
   * - Output power moved by the detectors, 1.6 GHz, worse TEST state
     - 0.1 dB max
     - 0.009 dB
     - 0.017 dB
     - 0.003 dB
     - extracted core
   * - Output power moved by the detectors, 1.2 and 2.0 GHz, worse TEST state
     - 0.1 dB max
     - 0.056 dB
     - 0.068 dB
     - 0.034 dB
     - extracted core
   * - Dynamic range, code 63 over code 1, 1.2 GHz
     - 30 dB min
     - 35.28 dB
     - 35.44 dB
     - 35.18 dB
     - model
   * - Dynamic range, code 63 over code 1, 2.0 GHz
     - 30 dB min
     - 35.01 dB
     - 35.65 dB
     - 34.01 dB
     - model
   * - Falling code steps at 1.2, 1.6 and 2.0 GHz
     - none
     - 0
     - 0
     - 0
     - model
   * - Model against transistors, codes 16 and 63, 1.6 GHz
     - 0.5 dB max
     - 0.103 dB
     - 0.041 dB
     - 0.147 dB
     - model and extracted core
   * - Drain efficiency at 6 dB back-off, 1.6 GHz (stretch)
     - 15% min
     - 22.22%
     - 20.80%
     - 22.82%
     - model
   * - Output phase spread, codes 8 to 63, 1.6 GHz (stretch)
     - 12 deg max
     - 0.60 deg
     - 3.17 deg
     - 4.40 deg
     - model
   * - Reference start-up, replica current after the supplies ramp in any order
     - 1.0 to 2.2 mA
     - 1.371 mA
     - 1.186 mA
     - 1.593 mA
     - schematic
   * - Reference loop phase margin
     - 45 deg min
     - 86.7 deg
     - 87.8 deg
     - 85.4 deg
     - schematic
   * - Drawn array alone, output power, 1.6 GHz
     - 17 dBm min
     - 21.40 dBm
     - 20.30 dBm
     - 22.24 dBm
     - extracted array
   * - Drawn detector alone, output power moved, 1.6 GHz
     - 0.1 dB max
     - 0.009 dB
     - 0.017 dB
     - 0.003 dB
     - extracted detector

The supply power is bound at tt only and the cascode drain peak at ff_cold
only, as the specification sets them. The phase-spread row is the model's,
which leaves out the drain capacitance's dependence on swing, so it does not
give the chip's spread: the every-code transistor sweep at ff_cold spans
10.3 deg over codes 8 to 63 at 1.2 GHz, where the model gives 5.5 deg. The dynamic-range rows use code 1, where
the cells are current sources, against code 63, where ff_cold is deepest into
the knee. With TEST high the detectors move the output by 0.003, 0.001 and
0.002 dB at tt, ss_hot and ff_cold at 1.6 GHz. At the band edges they move it
most at 2.0 GHz with TEST low (-0.056, -0.068 and -0.034 dB), because the
combiner is centred with their load in place and 2.0 GHz sits on its slope. The reference's rows are the project's
own (start-up from zero with both supplies together, VDD first and VDRAIN
first, VCAS of every way between 1.4 and 2.15 V, and a loop gain of 30 dB or
more), run on the reference, the four replicas and their decoupling.

The model agrees with the whole chip at 1.6 GHz as follows (dBm, same run):

.. list-table::
   :header-rows: 1

   * - Corner
     - Model, code 16
     - Chip, code 16
     - Model, code 63
     - Chip, code 63
   * - tt
     - 12.09
     - 12.13
     - 21.30
     - 21.40
   * - ss_hot
     - 10.43
     - 10.39
     - 20.31
     - 20.31
   * - ff_cold
     - 13.56
     - 13.64
     - 22.10
     - 22.24

The test sequencer, in the same run:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
   * - Failures of the self-checking bench around the model
     - none
     - 0
   * - Unknown outputs after reset in Icarus
     - none
     - 0
   * - Violations after detailed routing
     - none
     - 0
   * - Setup slack at ss_100C_1v60 with a 5% derate, 2 ns STROBE
     - 0 ns min
     - 0.084 ns
   * - Hold slack at ss_100C_1v60
     - 0 ns min
     - 0.846 ns
   * - Setup slack at ff_n40C_1v95
     - 0 ns min
     - 1.057 ns
   * - Hold slack at ff_n40C_1v95
     - 0 ns min
     - 0.272 ns

The drawn array covers 4140 um2 and the drawn detector 10995 um2 of one way,
from the LVS check of the two drawn blocks' configurations.

Over the band
-------------

.. figure:: plot_band.png

   Output power and drain efficiency at code 63 from 1.2 to 2.0 GHz at the
   three corners, drawn core extracted (``make sweep-band``, recorded in
   ``doc/sweeps/band.txt``).

The output peaks between 1.4 and 1.8 GHz. At ss_hot it stays at 17.96 dBm or
more from 1.2 to 2.0 GHz, lowest at 2.0 GHz, where the combiner's load is
lowest and the slow cells run out of current before the knee. Drain
efficiency falls with it, to 20.6% at ss_hot and 2.0 GHz, and it is 22.3% at
ff_cold and 1.2 GHz, where the load is most reactive.

The harmonics at RFOUT come from the same runs (``band``, drawn core
extracted) and size the integrator's harmonic filter. The third harmonic is
largest where the ff_cold cells clip hardest:

.. list-table::
   :header-rows: 1

   * - Carrier
     - tt, 2nd / 3rd
     - ss_hot, 2nd / 3rd
     - ff_cold, 2nd / 3rd
   * - 1.2 GHz
     - -55.4 / -17.7 dBc
     - -60.6 / -20.0 dBc
     - -50.9 / -15.8 dBc
   * - 1.4 GHz
     - -52.8 / -18.0 dBc
     - -57.6 / -19.7 dBc
     - -47.4 / -16.2 dBc
   * - 1.6 GHz
     - -51.8 / -18.8 dBc
     - -54.5 / -20.9 dBc
     - -48.1 / -16.6 dBc
   * - 1.8 GHz
     - -50.2 / -23.1 dBc
     - -49.4 / -25.9 dBc
     - -49.1 / -20.3 dBc
   * - 2.0 GHz
     - -45.1 / -28.2 dBc
     - -42.8 / -30.6 dBc
     - -46.3 / -25.8 dBc

The way balance row holds at 2.0 GHz, but inside the band the slow corner
balances worse. With the three sign-off mismatch samples at ss_hot it reaches
5.45% at 1.4 GHz, 6.78% at 1.6 GHz and 6.35% at 1.8 GHz, against 4.09% at
2.0 GHz (``doc/sweeps/band_mismatch.txt``, from ``make sweep-band``).

Amplitude and phase against the code
------------------------------------

.. figure:: plot_codes.png

   Output amplitude and phase, relative to code 63, against the code at 1.2,
   1.6 and 2.0 GHz from the model at the three corners (``make sweep-model``,
   ``doc/sweeps/model.txt``), with the every-code transistor sweep at ff_cold
   (``make sweep-codes``, ``doc/sweeps/codes.txt``) as points.

The model's phase steps at codes 8, 16, 24 and so on because the unary cells
switch about 30 ps later than the binary cells (the model's way run at tt and
1.6 GHz). Above the knee the phase turns further, because the per-way load
is inductive at the low end of the band and the knee clips one flank of each
current pulse more than the other. With the knee at code 61 at ff_cold and
1.2 GHz the transistors' phase still turns by 10.3 degrees from code 8 to
code 63 there, against 5.5 degrees in the model.

Test-pin reading
----------------

.. figure:: plot_testpin.png

   Reading above the replica against drain amplitude for one way's detector,
   drawn and extracted, on the combiner's tap junctions, at tt and 27 C (the
   nominal law) and at -40 and 85 C, ss_hot and ff_cold (``make
   sweep-detector-law``, ``doc/sweeps/detector_law.txt``). The other curves
   are drawn from their recorded errors against the law.

Drawn core
----------

.. figure:: hustel_array.png

   Array of one way: the DP and DN sides mirror each other about the centre
   line, and the unary cells sit in common-centroid order along the drain
   straps (``make pictures``).

.. figure:: hustel_detector.png

   Detector of one way: the follower pair interdigitated with dummies, the
   hold capacitor over it and the two 16 fF kick-compensation MIMs beside the
   hold (``make pictures``). The tap MIMs belong to the combiner.

Known limits
------------

Every row of the specification is met. The margins that are thinnest are
the slow corner's output power at 2.0 GHz (17.96 dBm, 17.90 dBm at worst over
the mismatch samples of ``make sweep-band``) and the fast corner's drain peak
(5.31 V in 50 MHz steps, 5.34 V at worst over the mismatch samples of ``make
sample-drain-peak``). The whole chip at ss with resistors and capacitors high
at -40 C gives 17.90 dBm at 2.0 GHz, 0.06 dB under ss_hot (``make
crossed``).

The combiner is centred for the corners that bind, which flattens the ss_hot
load at the cost of the band's shape at typical. In its linear deck, with an
ideal current into each primary, the ways differ by up to 9.0% at tt near
1.65 GHz, and the load spreads 1.61 to 1 over the band, against budgets of 6%
and 1.6 to 1 (``make combiner``). The whole chip, whose cells reach the knee,
balances far better there (2.12% at tt, 1.6 GHz, in ``doc/sweeps/band.txt``).

Inside the band the slow corner balances worse than at 2.0 GHz, where the
row is taken: up to 6.8% at 1.6 GHz with mismatch
(``doc/sweeps/band_mismatch.txt``).

At ss_hot a test-pin reading still moves by up to 0.086 dB across its window
(``testpin`` in the same CI run), against the 0.05 dB that the timeline
budgets; at the other corners and where they cross it moves 0.025 dB or
less.

The model takes the cascode knee from a DC sweep of the array and the per-way
load from a linear run of the combiner, so it leaves out the drain
capacitance's dependence on swing. At code 63 it lies between 0.15 dB below
and 0.35 dB above the transistors over the band, most above at ff_cold and
1.2 GHz (20.58 dBm in ``doc/sweeps/model.txt`` against 20.23 dBm in
``doc/sweeps/band.txt``).
The model's output phase at ff_cold, 2.0 GHz sits 9 to 13 degrees behind
code 63's over codes 1 to 8, where the every-code transistor sweep stays
within 3 degrees (``doc/sweeps/model.txt`` against ``doc/sweeps/codes.txt``),
so the model's phase is not fit for predistortion tables there.
