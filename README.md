# Hustel

Hustel is a digital polar power amplifier macro in SKY130 for the high-band
transmitter of a cellular IoT chip. It takes a 6-bit amplitude code and a
differential phase-modulated carrier from 1.2 to 2.0 GHz and drives 50 ohm.
Four ways of cascoded switch arrays (nfet_01v8 switches under g5v0d10v5
cascodes) are added by a four-way series-combining transformer, whose
balance-compensation capacitor C_bc sits in series at the ground end of the
secondary and evens the current along it. In test mode a sequencer steps the
code and a mux, so a tester reads each way's drain swing from peak detectors on
one analog pin.

```
CARP/CARN ─ hustel_carrier ─┬─ way 0: hustel_drive ─ hustel_array ═ DP0/DN0 ═╗ primary 0
  (activity gate, decoder,  ├─ way 1 ...            hustel_bias              ║
   graded unary lines)      ├─ way 2 ...            hustel_detector ─ HOLD0  ║ hustel_combiner:
                            └─ way 3 ...                                      ║ RFOUT─S0─S1─S2─S3─C_bc─VSS
AMP[5:0], TEST, STROBE ─ hustel_seq ─ CODE[5:0] (one bus, all four ways)
                                    └─ SEL[4:0], DISCH ─ hustel_mux ─ ATEST
                                                         (HOLD0..3, hustel_replica)
```

The carrier block gates the code with the carrier-activity detector and
decodes the top three bits once for all four ways. Its first unary line
follows the binary lines by about 0.3 ns and each later line the one before by
as much, so a code step, a stopped carrier or a restart switches one unary
cell's current at a time. Each way's array has 63 units a side, a
unit being a 2.2/0.15 um nfet_01v8 finger under two 7/0.5 um g5v0d10v5 fingers,
and each cell's NAND2 is sized to its own inverter, so every cell switches
within a few ps of the others.

The cascode gates of a way take VCAS from a replica of two array units, and
the array copies the replica's current. That current comes from `hustel_ref`,
one bandgap reference for the macro: a current-mode bandgap with the kit's
PNPs, one amplifier and a start-up circuit, whose output is (VBE + (R2/R1)
dVBE)/R2 over res_high_po, so it is flat in temperature at a given resistor
corner and does not depend on VDRAIN. The reference sinks 18.7 uA from each
way, and a thick-oxide mirror on that way's own VDRAIN multiplies it by 74
into the replica (1.37 mA at tt). The cells at ff_cold then carry 1.45 times
the ss_hot current at code 16, where a resistor from VDRAIN gave 1.91, and
that spread is what sets both the slow corner's power and the fast corner's
drain peak.

The combiner is centred for the corners that bind rather than for typical,
because every tuning capacitor is a MIM that is 11.5% high at ss_hot and 11%
low at ff_cold. Its halves are 2.99 nH and its segments 0.851 nH, C_in is
graded along the chain (135, 76, 27 and 9 fF from the output end), C_bc is
15 pF and C_out 0.112 pF, and the common mode is damped through 0.985 pF from
each drain to a midpoint and 30 ohm to the centre tap. At ss_hot each way
sees 95.6 ohm real or more across the band in the linear deck, while the
ff_cold load, the balance at 2.0 GHz and the impedance across each primary at
the third harmonic stay where the typical centring had them. Each midpoint
MIM is drawn as two in series, 1.64 pF from the drain and 2.46 pF to the
midpoint, and the detector taps their junction. Two MIMs set its ratio (0.4
of the drain's swing) at every corner, and the drain sees the detector
through the square of that ratio. A native follower pair on the two
junctions charges a 0.5 pF peak node against a 450 uA sink, so it conducts
over a wide angle and follows the drain's fundamental more than its crest,
and a native follower drives HOLD. When DISCH ends, a 16 fF MIM from each
junction to the local DISCH line, through 12.5 kohm, returns the charge that
the followers take from the junction, so a reading does not drift in its
window.

The array and the detector of one way are drawn by `layout/hustel_core.tcl`
in Magic from the kit's device generators, pass the kit's DRC and LVS, and run
extracted in all four ways of every whole-chip bench.

`model/hustel_model.sv` is a real-number SystemVerilog model of the macro for
chip simulations. It runs the sequencer RTL, sums each way's cell current
through the combiner, and limits each way at the cascode knee. Its parameters
come from four short block runs at the corner: the way with its drains held at
VDRAIN, a DC sweep of the array's knee, the drain admittance of the array and
detector, and the combiner as a linear network. The sequencer
(`rtl/hustel_seq.sv`) keeps its source and code step one-hot and goes through
the stock OpenROAD flow on sky130hd at the tester's 2 ns STROBE. The datasheet
is `doc/datasheet.rst`.

## Floorplan

The four ways sit side by side along the transformer at a pitch of about
500 um, way 0 at the output end, each under its own primary. The primaries are
drawn in met5 and met4 and take about 450 um above the ways. Each primary opens
towards its way, with the DP and DN terminals a few microns either side of the
way's centre line and the centre tap on the far side of the loop. A 30 um gap
separates the windings from any active device.

Each way is a column below its primary, from the top down: the array with its
cascodes towards the transformer, the drive along the array's switch gates, and
the detector. The bias replica, its mirror and the 10 pF decoupling capacitor
sit at the outer end of the array. The carrier receivers, decoder and buffer
tree sit in the middle of the macro below the four detectors, with one branch
up to each way's drive, and the bandgap reference sits beside them with one
current line to each way's mirror (150 fF of wire each). The mux and the replica sit at the way 3 end, next to the ATEST
pin, and the sequencer beside them.

The drain straps of the array run along the top of each side and are fed from
their inner ends, so DP and DN leave the array next to the centre line and rise
straight to the primary. The strap to each drain's split midpoint MIMs
leaves from its inner end too, and the MIMs sit beside the detector, so each
junction reaches its follower over a short wire.

| Wire | Layer and size | Capacitance | Resistance |
|---|---|---|---|
| Drain feed, strap to primary terminal (each of DP and DN, every way) | met5, 6 um wide, 50 um | 7 fF | 0.24 ohm |
| Detector tap, strap to the tap MIMs beside the detector (each drain) | met4, 1 um wide, 60 um | 6 fF | 2.8 ohm |
| Tap junction, MIMs to detector input (each junction) | met4, 1 um wide, 15 um | 2 fF | 0.7 ohm |
| DISCH, sequencer buffer to the mux, replica and four detectors | met3, 1 um wide, 1.9 mm with drops | 210 fF | 90 ohm |

The capacitances come from the area and edge capacitance to substrate of the
kit's technology LEF (sky130_fd_sc_hd, nominal), with about 20% added for
neighbours. The drain loads (13 fF on every drain) and the junction loads
(2 fF) are placed in the combiner, whose ports they are, and the DISCH load in
the replica, because the array and detector run as their extraction. The resistances are left out of the
schematic. The 0.24 ohm feed is in series with a load of 95 ohm or more, and
DISCH has an RC of about 20 ps on its kit buffer.

## Results

The transistor figures below come from every block as its schematic with
estimated wire loads, except the array and the detector, which run as their
extraction from the drawn layout in all four ways, and the transformer, which
is the specification's lumped model. The model figures come from the
real-number model with parameters from block runs on the same netlists.

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Output power at 1.6 GHz, code 63 | 17 dBm or more | 21.40 dBm | 20.30 dBm | 22.24 dBm |
| Output power at 1.2, 1.6 and 2.0 GHz | 17 dBm or more | 19.43 to 21.40 dBm | 17.96 to 20.30 dBm | 20.23 to 22.24 dBm |
| Drain efficiency at 1.6 GHz | 25% or more | 41.84% | 38.72% | 42.40% |
| Way balance at 2.0 GHz, 3 mismatch samples | 6% or less | 2.65 to 4.05% | 3.20 to 4.09% | 2.46 to 4.51% |
| Peak cascode drain, 1.2 to 2.0 GHz | 5.5 V or less at ff_cold | | | 4.98 to 5.30 V |
| Test-pin error against each drain's fundamental amplitude, codes 16 and 63, 2 mismatch samples | 1 dB or less | 0.33 dB | 0.34 dB | 0.44 dB |
| Test-pin error where the corners cross, codes 16, 40 and 63, 2 mismatch samples | 1 dB or less | | 0.71 dB at -40 C, high supplies | 0.58 dB at 85 C, low supplies |
| Supply power at 1.6 GHz | 500 mW or less at tt | 362.9 mW | 306.2 mW | 432.4 mW |
| Output power moved by the detectors at 1.6 GHz, TEST low and high | 0.1 dB or less | 0.009 and 0.003 dB | 0.017 and 0.001 dB | 0.003 and 0.002 dB |
| Output power moved by the detectors at 1.2 and 2.0 GHz, worse TEST state | 0.1 dB or less | 0.015 and 0.056 dB | 0.022 and 0.068 dB | 0.015 and 0.034 dB |
| Dynamic range at 1.2 GHz (model) | 30 dB or more | 35.28 dB | 35.44 dB | 35.18 dB |
| Dynamic range at 2.0 GHz (model) | 30 dB or more | 35.01 dB | 35.65 dB | 34.01 dB |
| Falling code steps at 1.2, 1.6 and 2.0 GHz (model) | none | 0 | 0 | 0 |
| Model against the chip, codes 16 and 63, 1.6 GHz | 0.5 dB or less | 0.103 dB | 0.041 dB | 0.147 dB |
| Drain efficiency at 6 dB back-off (model, stretch) | 15% or more | 22.22% | 20.80% | 22.82% |
| Phase spread over codes 8 to 63 (model, stretch) | 12 deg or less | 0.60 deg | 3.17 deg | 4.40 deg |
| Reference start-up, replica current after both supplies ramp from zero in any order | 1.0 to 2.2 mA | 1.371 mA | 1.186 mA | 1.593 mA |
| Reference start-up, VCAS of the four ways | 1.4 to 2.15 V | 1.749 V | 1.901 V | 1.626 V |
| Reference loop phase margin and gain | 45 deg and 30 dB or more | 86.7 deg, 34.8 dB | 87.8 deg, 34.6 dB | 85.4 deg, 34.6 dB |
| Drain trough at 1.6 GHz | budget 0.6 V or less at ss_hot | 0.29 V | 0.42 V | 0.18 V |
| Common mode at 2f, 1.6 GHz | budget 0.25 V | 0.05 V | 0.01 V | 0.12 V |
| Follower gate peak, every `band` run | budget 1.98 V | 1.17 V | 1.01 V | 1.30 V |
| Thin-oxide switch drain peak, every `band` run | budget 1.98 V | 1.10 V | 1.18 V | 1.05 V |

The sequencer's bench around the model finds no failure and no unknown output
after reset. Through the stock flow it routes with no violation, and with the
5% derate at the 2 ns STROBE it has 0.084 ns of setup and 0.846 ns of hold
slack at ss_100C_1v60 and 1.057 ns and 0.272 ns at ff_n40C_1v95.

Every figure above comes from `signoff run signoff/hustel.toml` in the
fresh-clone `.ci/run` on commit a3e1b31 (`band` at 1.2, 1.6 and 2.0 GHz at
every corner, also 1.4 and 1.8 GHz at ff_cold, three mismatch samples at
2.0 GHz; `testpin` at codes 16 and 63 at each corner and at codes 16, 40 and
63 where the corners cross, with two mismatch samples; `loading` at 1.2, 1.6
and 2.0 GHz at each corner; `model`, `agreement`, `ref_startup` and
`ref_loop` at each corner; `seqbench` and `flow` once). The crossings are
fast transistors with resistors and capacitors low at 85 C, VDD 1.71 V and
VDRAIN 2.375 V, and slow transistors with them high at -40 C, VDD 1.89 V and
VDRAIN 2.625 V. The last four lines of the table are design budgets, printed
by the same `band` runs; the switch drain samples two cells of ways 0 and 3.
The drawn blocks alone, in `signoff/hustel_array.toml` and
`signoff/hustel_detector.toml`, give the same output power and loading.

The amplifier meets every row of the specification at every corner, with the
reference's start-up and loop rows, and the sequencer meets its bench, reset,
route and slack rows, so all three configurations sign off. The detectors tap
the junctions of the split midpoint MIMs, so the drain sees the follower
through the square of a 0.4 ratio, and the output moves by 0.068 dB at worst
(ss_hot, 2.0 GHz, TEST low). The test pin holds 1 dB where the corners cross
(0.71 dB at worst), because two MIMs set the tap ratio and the wide
conduction of the followers keeps the reading on the fundamental. The slow corner's power at 2.0 GHz has 0.96 dB to spare
(0.90 dB over the way_balance samples) and the ff_cold drain peak 0.20 V. `signoff/pending` lists the budget lines of recorded runs and of CI
time that miss.

The recorded runs, all with the drawn core extracted. The combiner, crossed,
detector-law, band, band-mismatch, drain-peak, sampled drain-peak, every-code,
model and stopped-carrier records were made again on commit a3e1b31 with the
detectors on the split midpoint MIMs; the others were made on the series tap
and say what they were recorded before.

| Record | Result |
|---|---|
| `doc/sweeps/combiner.txt` | the corner-centred combiner beside the typical-centred one, with every MIM at its corner and the drain of the extracted array and detector at each corner (0.500 pF at tt, 0.507 pF at ss_hot, 0.496 pF at ff_cold): ss_hot real load 95.6 ohm or more over the band (78.0 for the typical centring), largest ff_cold load 258 ohm, balance at 2.0 GHz 2.16, 2.90 and 4.73% at the three capacitor corners, 73.85 ohm across each primary at 3f at cap low (73.84 for the typical centring); in-band imbalance 9.05% at tt and load spread 1.64 to 1, both over their budgets |
| `doc/sweeps/units.txt` | unit width 1.0 to 1.4 with the combiner retuned at each point for the earlier drive and bias, the sized drive with the replica bias and the same with a 3f trap, none inside the box; and the reference series over the replica mirror M with the centred combiner: M of 66, 74, 82 and 90 give 17.00, 17.73, 18.26 and 18.48 dBm at ss_hot at worst against 5.19, 5.30, 5.39 and 5.46 V at ff_cold, so 74 to 90 are inside the box; the product uses 74, because 82 reached 5.44 V at ff_cold with the sign-off mismatch samples (recorded on the series tap) |
| `doc/sweeps/terminations.txt` | a 3f trap and a common-mode inductor in the linear deck, each retuned, with their cost to balance, efficiency and load (recorded on the series tap) |
| `doc/sweeps/codes.txt` | knee code 62 at 1.2 GHz and 54 at 2.0 GHz at ff_cold, no falling step, code 63 over code 1 34.8 and 34.3 dB, so the binary cells keep 1, 2 and 4 units |
| `doc/sweeps/drain_peak.txt` | 4.98 to 5.31 V at ff_cold from 1.2 to 2.0 GHz, worst at 1.55 GHz |
| `doc/sweeps/band.txt` | at code 63 from 1.2 to 2.0 GHz: 19.43 to 21.40 dBm at tt, 17.96 to 20.30 dBm at ss_hot (lowest at 2.0 GHz), 20.23 to 22.28 dBm at ff_cold; drain efficiency 20.6% (ss_hot, 2.0 GHz) to 42.4%; third harmonic at RFOUT -15.9 dBc at worst (ff_cold, 1.2 GHz), second -42.8 dBc |
| `doc/sweeps/band_mismatch.txt` | way balance and output power at ss_hot over the band with the three sign-off mismatch samples: balance 4.09% at worst at 2.0 GHz, where the row is, but up to 5.45% at 1.4 GHz, 6.78% at 1.6 GHz and 6.35% at 1.8 GHz (4.06, 4.42 and 3.29% without mismatch), not a row; output power 17.90 dBm at worst over the 2.0 GHz samples (17.96 dBm nominal) |
| `doc/sweeps/stopped_carrier.txt` | VDRAIN current 5.5 mA at tt and 6.4 mA at ff_cold with the carrier stopped either way (the four replicas and their mirrors), drain peak 5.30 V at ff_cold through the stop, restart and step from 63 to 0; envelope delay of the code steps 1.4 to 2.2 ns to 50% |
| `doc/sweeps/drain_peak_samples.txt` | drain peak at ff_cold with the three sign-off mismatch samples: 5.34 V at worst at 1.4 GHz and 5.31 V at 1.35 GHz (5.28 and 5.24 V nominal); output power 21.36 dBm or more |
| `doc/sweeps/reference.txt` | reference and replica current over the resistor corners and temperature (tt transistors): replica 1.37 mA at nominal resistors and 27 C, within 1.6% from -40 to 85 C at each resistor corner, 1.20 to 1.59 mA from the high to the low resistor (the reference and replicas alone, which this revision left as they were) |
| `doc/sweeps/straps.txt` | at ff_cold with a side's 45.6 mA DC peak, source rise up to 73 mV and drain drop up to 26 mV across the cells, 8-unit cells within 0.7% of the mean current per unit (the 1-unit cell 5.4% low, from its one-finger device); worst current density 0.84 of the kit's 90 C average limit (switch strips' via1); the array alone, which this revision left as it was |
| `doc/sweeps/crossed.txt` | every block at its budgets at the four crossed corners except the detector's settling at ss_cold, listed in `signoff/pending`; the whole chip gives 17.90 dBm at ss with resistors and capacitors high at -40 C and 2.0 GHz, 0.06 dB under ss_hot, and a drain peak of 5.20 V at ff with them low at 85 C, 2.625 V and 1.4 GHz, under ff_cold's 5.28 V |
| `doc/sweeps/detector_law.txt` | the drawn detector, extracted, on the combiner's tap junctions: law error after one gain within 0.37 dB from -40 to 85 C and at both corners from 0.45 V up, follower gate 1.43 V at most, tap 210 mV at code 16 |
| `doc/sweeps/centre_tap.txt` | drain peak 5.46 to 5.53 V at 1.6 GHz for couplings from 0.5 to 0.8, 5.30 V at 0.9 (recorded before the replica bias) |
| `doc/sweeps/cbc.txt` | at tt, C_bc from 8.8 to 35 pF moves 2.0 GHz balance from 2.0 to 4.7% and power by 0.4 dB (recorded before the replica bias) |
| `doc/sweeps/model.txt` | the model over every code at three frequencies and corners: no falling step, code 63 over code 1 32.3 to 35.7 dB, within 0.35 dB of `band.txt` at code 63 (most at ff_cold, 1.2 GHz) |
| `doc/sweeps/model_steps.txt` | the model's rise into every unary boundary code within 0.041 dB of the every-code record at ff_cold, 1.2 and 2.0 GHz |

The drawn array covers 4140 um2 and the drawn detector 10995 um2 of one way.

![Output power and drain efficiency over the band](doc/plot_band.png)

![Output amplitude and phase against the code](doc/plot_codes.png)

![Drawn array of one way](doc/hustel_array.png)

![Drawn detector of one way](doc/hustel_detector.png)

## Set-up

The project needs the SKY130 kit under `$PDK_ROOT`, ngspice with d_cosim and
Icarus, Magic, Tcl 8.6, OpenROAD-flow-scripts under `$FLOW_HOME` with
OpenROAD, Yosys and OpenSTA, gnuplot with PNG output (Debian's gnuplot-nox)
for `make plots`, and `signoff`, the sign-off tool of this flow. Only a last
line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means
every failed item is on the pending list.

```
make sim      # draws and extracts the core, then the whole amplifier at tt, 1.6 GHz, code 63
make check    # Tcl and RTL tests, then signoff run on every configuration in signoff/
```

`make sim` runs the drawn array and detector as their extraction, as sign-off
does, so its figures are those of the tt column below.

The longer runs are make targets whose results are committed in `doc/sweeps/`:

| Target | Record |
|---|---|
| `make combiner` | linear AC deck of the combiner: balance, load, efficiency, common mode, C_bc, and the figures at the corners that bind beside the typical-centred design |
| `make combiner-tune WRITE=1` | the combiner tuned against the corners that bind (the product's values); with `CDRAIN=0.541p HOLD=midpoint` the earlier tune at typical |
| `make combiner-drains` | drain capacitance of the extracted array and detector at tt, ss_hot and ff_cold, written into the combiner deck |
| `make sweep-codes` | every code at ff_cold, 1.2 and 2.0 GHz, with the knee code |
| `make sweep-drain-peak` | drain peak at ff_cold from 1.2 to 2.0 GHz in 50 MHz steps |
| `make sweep-centre-tap` | coupling of the primary halves from 0.5 to 0.9 |
| `make sweep-cbc` | C_bc in the whole chip at tt |
| `make stopped-carrier` | carrier stopped high and low, restarted, code step from 63 to 0 |
| `make sample-drain-peak` | drain peak and power at ff_cold, 1.35 and 1.4 GHz, with the three sign-off mismatch samples |
| `make sweep-detector-law` | detector law at -40, 27 and 85 C and at ss_hot and ff_cold |
| `make crossed` | each block's shortest bench at the crossed corners, and the whole chip at ss with resistors and capacitors high at -40 C and at ff with them low at 85 C |
| `make straps` | the drawn array's straps at ff_cold from an extraction with resistance: drop, cell weights, current density |
| `make sweep-band` | output power, efficiency, balance, drain peak and trough and the harmonics at RFOUT at tt, ss_hot and ff_cold from 1.2 to 2.0 GHz; way balance and output power at ss_hot with the three sign-off mismatch samples (`doc/sweeps/band_mismatch.txt`) |
| `make sweep-units` | ss_hot power against the ff_cold drain peak and its harmonics over the replica mirror with the centred combiner (series "reference"); the earlier series widened the switch and cascode fingers 1.0 to 1.4 times with the combiner retuned at each width |
| `make terminations` | 3f and common-mode terminations in the linear combiner deck, each retuned |
| `make sweep-model` | the real-number model over every code at 1.2, 1.6 and 2.0 GHz at the three corners |
| `make flow` | the sequencer through the stock OpenROAD flow, in `build/flow` |
| `make plots` | datasheet plots in `doc/` from the records (gnuplot) |
| `make trim` | test-pin law and gain (`model/testpin_trim.tcl`) |
| `make one-way-ratio` | cell current at code 16 at ss_hot and ff_cold in `bench/one_way.sp`, and their ratio |
| `make reference` | reference and replica current over the resistor corners at -40, 27 and 85 C (`doc/sweeps/reference.txt`) |
| `make pictures` | layout pictures in `doc/` |

`make cbc` prints C_bc from equations (1) to (3) of "1.2-2.8-GHz 32.4-dBm
Digital Power Amplifier With Balance-Compensated Matching Network",
Section II-A.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one leaf block a file, and the levels `hustel_way`, `hustel_pa` and `hustel`, which only connect leaves |
| `layout/` | the Magic script that draws the array and the detector, and the picture generator |
| `rtl/` | the test sequencer and its pin packing for d_cosim |
| `flow/` | the sequencer's design set-up for the stock OpenROAD flow |
| `bench/` | the `band` deck, the `testpin`, `loading`, `model`, `agreement`, `seqbench` and `flow` benches, block benches, measurements, trim and sweep scripts |
| `model/` | the real-number model, the C_bc model and the committed test-pin trim |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | Tcl tests of the measurements, the sequencer testbench, test decks, planted faults |
| `doc/` | datasheet, design review, failure notes, recorded sweeps, plots and their generator, layout pictures |

## CPU time

Every whole-chip deck sets ngspice's transient tolerance back to 3. The
sequencer's XSPICE devices make ngspice cut it from 7 to 1, and 3 takes a
sixth of the Newton iterations out of a `band` run while moving no row figure
by more than 0.003 dB, 0.03 points or 2 mV (the failure notes give the looser
settings that were tried and not kept). Runs also stop at the end of their
last reading window, except `band`, which keeps a quarter cycle for the
1.2 GHz carrier.

Each bench's CPU on one thread, from standalone runs (`bench/band_point.tcl`,
`bench/testpin.tcl`, `bench/loading.tcl`) with the drawn core extracted on
this 8-core machine, three at a time, on commit a3e1b31. The benches not
measured again give the figures of an earlier session on another machine,
on which a `band` run took about twice as long.

| Bench | Run | CPU-seconds |
|---|---|---|
| `band` | tt, 1.6 GHz, 40 cycles | 59 |
| `testpin` | tt, code 16 and code 63 | 183 and 200 |
| `loading` | tt, three chips at 1.2, 1.6 and 2.0 GHz | 237, 228 and 231 |
| `agreement` | tt: block runs at 1.6 GHz and two whole-chip runs | 241 (not measured again) |
| `model` | one corner: knee run, way, drain and combiner runs at three frequencies, three Icarus sweeps | 74 to 111 (not measured again) |
| `ref_startup` | tt, three supply orders | 5 (not measured again) |
| `ref_loop` | tt | 2 (not measured again) |
| `flow` | the sequencer through the stock flow and STA at both library corners | 100 (not measured again) |
| `seqbench` | the bench around the model in Icarus | under 1 (not measured again) |

A `band` run is inside its 90 CPU-second line and a `testpin` run inside its
300. With eight runs at once, as in CI, the same runs take 1.2 to 1.4 times
as much CPU.

A whole `make check` makes, for `signoff/hustel.toml`, 23 `band` runs (3
frequencies at tt and ss_hot, 5 at ff_cold, 3 mismatch samples at 2.0 GHz at
each corner, and 3 for a planted fault), 24 `testpin` runs (codes 16 and 63
at each corner and codes 16, 40 and 63 at the two crossings, each with two
mismatch samples), 9 `loading` runs of three chips each (1.2, 1.6 and
2.0 GHz at each corner), 3 `model` runs and 3 more for a planted fault, 3
`agreement` runs, 9 `ref_startup` runs (three supply orders at each corner),
3 `ref_loop` runs, 2 `seqbench` runs and one `flow` run; 3 `band` runs for
`signoff/hustel_array.toml`; and 3 `loading` runs for
`signoff/hustel_detector.toml`. The quiet fresh-clone `.ci/run` on commit
a3e1b31, with nothing else running, used 12603 CPU-seconds in `make check`
(210 CPU-minutes, over the 180 budgeted) and took 2137 s on this 8-core
machine, and a second one on commit bfebf78, after the records and documents,
used 12172 CPU-seconds in 2099 s with every figure the same; on 2 cores that work needs about 105 minutes, inside the 120-minute
limit of a CI run. The 24 `testpin` runs and the 12 `loading` runs of three
chips each carry most of it, and the CPU line stays in `signoff/pending`.
