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
decodes the top three bits once for all four ways. Its seven unary lines reach
the ways 0.3 ns apart, so a code step, a stopped carrier or a restart switches
one unary cell's current at a time. Each way's array has 63 units a side, a
unit being a 2.2/0.15 um nfet_01v8 finger under two 7/0.5 um g5v0d10v5 fingers.
The combiner grades C_in along the chain (135, 69, 27 and 9 fF from the output
end) with C_bc at 22.9 pF, and damps the common mode through a capacitor from
each drain to a midpoint and 30 ohm to the centre tap. The detectors tap each
drain through 77 fF into a native follower pair, which charges a 1 pF peak
node, and a native follower drives HOLD.

The array and the detector of one way are drawn by `layout/hustel_core.tcl`
in Magic from the kit's device generators and run extracted in all four ways.

## Results

Every figure below is from the schematic, with the transformer as its lumped
model, and names the run that made it. Nothing is drawn or extracted yet.

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Output power at 1.6 GHz, code 63 | 17 dBm or more | 19.62 dBm | 17.43 dBm | 21.12 dBm |
| Output power over 1.2 to 2.0 GHz | 17 dBm or more | 18.13 to 20.10 dBm | 14.92 to 18.07 dBm | 20.5 to 21.3 dBm |
| Drain efficiency at 1.6 GHz | 25% or more | 33.5% | 29.1% | 34.9% |
| Way balance at 2.0 GHz, 3 mismatch samples | 6% or less | 13.2% | 18.7% | 10.3 to 10.4% |
| Peak cascode drain, 1.2 to 2.0 GHz | 5.5 V or less at ff_cold | 4.85 V | 4.33 V | 6.05 V |
| Test-pin error, codes 16 and 63 | 1 dB or less | 0.67 dB | 0.92 dB | 2.00 dB |
| Supply power at 1.6 GHz | 500 mW or less at tt | 295 mW | 208 mW | 399 mW |
| Output power moved by the detectors | 0.1 dB or less | 0.07 dB | 0.22 dB | 0.01 dB |
| Second harmonic of (DP+DN)/2 | budget 0.25 V | 0.26 to 0.31 V | 0.13 to 0.27 V | 0.41 to 0.82 V |
| Thin-oxide switch drain peak | budget 1.98 V | 0.79 to 0.88 V | 0.73 to 0.78 V | 0.85 to 0.93 V |

The runs behind the table, all on the schematic:

- Every cell of the limit rows (output power, drain efficiency, balance, the
  ff_cold drain peak, test-pin error, tt supply power, loading) comes from
  `make check` in a fresh clone (`signoff run signoff/hustel.toml`, report in
  `build/signoff/hustel/report.json`): `band` at 1.2, 1.6 and 2.0 GHz at every
  corner, also 1.4 and 1.8 GHz at ff_cold, three mismatch samples at 2.0 GHz;
  `testpin` at codes 16 and 63 with two mismatch samples; `loading` at each
  corner.
- The tt drain peak over 1.2 to 2.0 GHz and the tt harmonic and switch-drain
  figures come from `signoff sim signoff/hustel.toml band --corner tt`.
- The ss_hot drain peak, the ss_hot and ff_cold supply power, harmonic and
  switch-drain figures come from standalone `bench/run_deck.tcl` runs of `band`
  at 1.2, 1.6 and 2.0 GHz with `bench/band_post.tcl`, nominal only.
- The switch-drain figure samples the binary 1-unit cell and the first unary
  cell of both sides in ways 0 and 3, not every cell.

At tt the amplifier delivers 18.1 to 20.1 dBm across the band, so the main
function is met at typical. The slow corner runs out of cell current at the
top of the band, and the fast corner overdrives way 0. Way balance is the
weakest figure: the equation value of C_bc (11.1 pF) was confirmed by the
recorded sweep in `doc/sweeps/cbc.txt`, but in this combiner it moves the
balance at 2.0 GHz by only 0.4 points, because each primary resonates near
1.45 GHz with the array drains (see `doc/failures.rst`). The hold is 7 to
28 mV at the end of a 2 ns DISCH, and the test pin reaches 42 mV at tt and
139 mV at ss_hot at code 63, over the 20 mV budget, although every reading
settles inside its window.

Rows that are not met, and parts not built yet, are listed with their reasons
in `signoff/pending`, which CI prints.

## Set-up

The project needs the SKY130 kit under `$PDK_ROOT`, ngspice with d_cosim and
Icarus, Magic, Tcl 8.6, and `signoff`, the sign-off tool of this flow. Only a
last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN`
means every failed item is on the pending list.

```
make layout   # drawn array and detector: GDS and merged extraction under build/layout
make sim      # whole amplifier at tt, 1.6 GHz, code 63: power, efficiency, supply power
make check    # Tcl and RTL tests, then signoff run on every configuration in signoff/
```

The longer runs are make targets whose results are committed in `doc/sweeps/`:

| Target | Record |
|---|---|
| `make combiner` | linear AC deck of the combiner: balance, load, efficiency, common mode, C_bc |
| `make combiner-tune CDRAIN=0.51p WRITE=1` | C_in, C_bc and damping re-tuned for a drain capacitance |
| `make sweep-codes` | every code at ff_cold, 1.2 and 2.0 GHz, with the knee code |
| `make sweep-drain-peak` | drain peak at ff_cold from 1.2 to 2.0 GHz in 50 MHz steps |
| `make sweep-centre-tap` | coupling of the primary halves from 0.5 to 0.9 |
| `make sweep-cbc` | C_bc in the whole chip at tt |
| `make stopped-carrier` | carrier stopped high and low, restarted, code step from 63 to 0 |
| `make sweep-detector-law` | detector law at -40, 27 and 85 C and at ss_hot and ff_cold |
| `make crossed` | each block's shortest bench at the crossed corners |
| `make trim` | test-pin law and gain (`model/testpin_trim.tcl`) |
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
| `bench/` | the `band` deck, the `testpin` and `loading` benches, block benches, measurements, trim and sweep scripts |
| `model/` | the C_bc model and the committed test-pin trim |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | Tcl tests of the measurements, the sequencer testbench, test decks, planted faults |
| `doc/` | design review, failure notes, recorded sweeps, layout pictures |

## CPU time

One `band` run at tt and 1.6 GHz took 105 CPU-seconds on one thread, and one
`testpin` run at tt and code 63 took 665 CPU-seconds, both as standalone runs
(`bench/run_deck.tcl` and `bench/testpin.tcl`, which include the 12 s model
load) on this 8-core machine with five to nine other simulations running. A whole
`signoff run` makes 20 `band` runs (3 frequencies at tt and ss_hot, 5 at ff_cold,
and 3 mismatch samples at 2.0 GHz at each corner), 3 more for the planted fault,
12 `testpin` runs and 3 `loading` runs of three chips each, about 190
CPU-minutes in all. The whole `.ci/run` took 1731 s (28.9 minutes) in a fresh
clone on this machine, of which `make check` took 1728 s.
