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
            (activity gate) ├─ way 1 ...            hustel_bias              ║
                            ├─ way 2 ...            hustel_detector ─ HOLD0  ║ hustel_combiner:
                            └─ way 3 ...                                      ║ RFOUT─S0─S1─S2─S3─C_bc─VSS
AMP[5:0], TEST, STROBE ─ hustel_seq ─ CODE[5:0] (one bus, all four ways)
                                    └─ SEL[4:0], DISCH ─ hustel_mux ─ ATEST
                                                         (HOLD0..3, hustel_replica)
```

## Results

Every figure below is from the schematic, with the transformer as its lumped
model, and names the run that made it. Nothing is drawn or extracted yet.

RESULTS_TABLE

Rows that are not met, and parts not built yet, are listed with their reasons
in `signoff/pending`, which CI prints.

## Set-up

The project needs the SKY130 kit under `$PDK_ROOT`, ngspice with d_cosim and
Icarus, Tcl 8.6, and `signoff`, the sign-off tool of this flow. Only a last line
of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means every
failed item is on the pending list.

```
make sim      # whole amplifier at tt, 1.6 GHz, code 63: power, efficiency, supply power
make check    # Tcl and RTL tests, then signoff run on every configuration in signoff/
```

Other targets: `make trim` remakes the test-pin law and gain
(`model/testpin_trim.tcl`), `make sweep-cbc` remakes the recorded C_bc sweep
(`doc/sweeps/cbc.txt`), and `make cbc` prints C_bc from equations (1) to (3) of
the balance-compensation paper.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one leaf block a file, and the levels `hustel_way`, `hustel_pa` and `hustel`, which only connect leaves |
| `rtl/` | the test sequencer and its pin packing for d_cosim |
| `bench/` | the `band` deck, the `testpin` and `loading` benches, measurements, trim and sweep scripts |
| `model/` | the C_bc model and the committed test-pin trim |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | Tcl tests of the measurements, the sequencer testbench, planted faults |
| `doc/` | design review, failure notes, recorded sweeps |

## CPU time

CPU_TIME
