* hustel_carrier: carrier receivers, buffer tree, carrier-activity gate and unary decoder

* KPk follows CARP and KNk follows CARN. Each takes three inversions from the
* opposite input, so the tree is the same for both phases and all eight way-sides.
* The activity gate holds every code line low until carrier edges arrive and
* within about 1.5 ns of the last one, so a stopped carrier can never leave one
* side's cells on. The top three bits are decoded here once for all four ways,
* so every way takes the very same unary lines. The first follows the binary
* lines by about 0.3 ns and each later one the one before by as much, so a
* stop, a restart or a code step switches one unary cell's current at a time.

.subckt hustel_carrier CARP CARN C0 C1 C2 C3 C4 C5 G0 G1 G2 U1 U2 U3 U4 U5 U6 U7
+ KP0 KN0 KP1 KN1 KP2 KN2 KP3 KN3 VDD VSS

* receivers
XRXPN RP CARP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 10 fF input, under 1 ps behind 50 ohm
XRXPP RP CARP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRXNN RN CARN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRXNP RN CARN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* trunk drivers
XTRPN TP RP VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four way branches and the trunk wire
XTRPP TP RP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XTRNN TN RN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTRNP TN RN VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* way branch drivers
XBRP0N KP0 TN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ ten NAND inputs (53 um of gate) and 40 fF of wire
XBRP0P KP0 TN VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XBRN0N KN0 TP VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XBRN0P KN0 TP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XBRP1N KP1 TN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XBRP1P KP1 TN VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XBRN1N KN1 TP VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XBRN1P KN1 TP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XBRP2N KP2 TN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XBRP2P KP2 TN VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XBRN2N KN2 TP VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XBRN2P KN2 TP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XBRP3N KP3 TN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XBRP3P KP3 TN VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XBRN3N KN3 TP VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XBRN3P KN3 TP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* activity detectors
* Each node is emptied while its receiver output is high and recharges through
* the resistor with a time constant near 1.5 ns. A running carrier keeps both low.
XDETP ACTP RP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties 60 fF in one half cycle
XDETN ACTN RN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRDP VDD ACTP VSS sky130_fd_pr__res_high_po w=0.35 l=28 $ about 27 kohm, 1.6 ns with CDP
XRDN VDD ACTN VSS sky130_fd_pr__res_high_po w=0.35 l=28
XCDP ACTP VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 fF
XCDN ACTN VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* active = neither node charged
XANORN1 ACT ACTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR2, low threshold to trip early
XANORN2 ACT ACTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XANORP1 ACTX ACTP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XANORP2 ACT ACTN ACTX VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XABUFN ACTB ACT VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives six NAND inputs
XABUFP ACTB ACT VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XAOUTN ACTD ACTB VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XAOUTP ACTD ACTB VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3

* code gating
XGN0A GX0 ACTD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2
XGN0B GB0 C0 GX0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGP0A GB0 ACTD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGP0B GB0 C0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGO0N G0 GB0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ binary inverters of four ways and 100 fF of wire
XGO0P G0 GB0 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGN1A GX1 ACTD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN1B GB1 C1 GX1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGP1A GB1 ACTD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGP1B GB1 C1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGO1N G1 GB1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGO1P G1 GB1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGN2A GX2 ACTD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN2B GB2 C2 GX2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGP2A GB2 ACTD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGP2B GB2 C2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGO2N G2 GB2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGO2P G2 GB2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGN3A GX3 ACTD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN3B GB3 C3 GX3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGP3A GB3 ACTD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGP3B GB3 C3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGO3N G3 GB3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGO3P G3 GB3 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGN4A GX4 ACTD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN4B GB4 C4 GX4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGP4A GB4 ACTD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGP4B GB4 C4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGO4N G4 GB4 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGO4P G4 GB4 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGN5A GX5 ACTD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN5B GB5 C5 GX5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGP5A GB5 ACTD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGP5B GB5 C5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGO5N G5 GB5 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGO5P G5 GB5 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* thermometer decoder of the gated top bits, shared by the four ways
* T1 = G5 | G4 | G3
XT1N1 T1B G5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static, minimum size
XT1N2 T1B G4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT1N3 T1B G3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT1P1 T1X G5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ three in series
XT1P2 T1Y G4 T1X VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XT1P3 T1B G3 T1Y VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XT1IN T1O T1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XT1IP T1O T1B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* T2 = G5 | G4
XT2N1 T2B G5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT2N2 T2B G4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT2P1 T2X G5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XT2P2 T2B G4 T2X VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XT2IN T2O T2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XT2IP T2O T2B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* T3 = G5 | G4 & G3
XT3N1 T3B G5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT3N2 T3X G4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XT3N3 T3B G3 T3X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XT3P1 T3Y G5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XT3P2 T3B G4 T3Y VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XT3P3 T3B G3 T3Y VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XT3IN T3O T3B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XT3IP T3O T3B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* T4 = G5
XT4AN T4B G5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT4AP T4B G5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XT4IN T4O T4B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XT4IP T4O T4B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* T5 = G5 & (G4 | G3)
XT5N1 T5X G5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XT5N2 T5B G4 T5X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XT5N3 T5B G3 T5X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XT5P1 T5B G5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XT5P2 T5Y G4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XT5P3 T5B G3 T5Y VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XT5IN T5O T5B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XT5IP T5O T5B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* T6 = G5 & G4
XT6N1 T6X G5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XT6N2 T6B G4 T6X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XT6P1 T6B G5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XT6P2 T6B G4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XT6IN T6O T6B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XT6IP T6O T6B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* T7 = G5 & G4 & G3
XT7N1 T7X G5 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XT7N2 T7Y G4 T7X VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XT7N3 T7B G3 T7Y VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XT7P1 T7B G5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XT7P2 T7B G4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XT7P3 T7B G3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XT7IN T7O T7B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XT7IP T7O T7B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* graded unary delays
* Unary line k reaches its cells about 0.3k ns after the binary lines. The
* decoder itself gives the first line its 0.3 ns, and an RC sets each later one.
* Once a delay node has crossed, a stack pins it to the rail it was heading for
* until its line turns again. A restart soon after a stop then starts every
* node from a full rail and keeps the whole grading, where a half-discharged
* node would let the last lines rise together.
XCD1 T1O VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 fF evens the rising and falling lag
XD1AN T1S T1O VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ restores the slow edge
XD1AP T1S T1O VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.304 as=0.304 pd=2.68 ps=2.68 $ threshold near VDD/2, so rising and falling delays match
XD1BN U1 T1S VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight NAND inputs in four ways and 100 fF of wire
XD1BP U1 T1S VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRD2 T2O T2R VSS sky130_fd_pr__res_high_po w=0.35 l=0.5 $ 0.8 kohm with 54 fF, 0.6 ns
XCD2 T2R VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ smaller, since the head resistance alone is near 0.4 kohm
XD2AN T2S T2R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD2AP T2S T2R VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.304 as=0.304 pd=2.68 ps=2.68
XD2LN T2R T2S T2L VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ pins the node low while the decoder output stays low
XD2LM T2L T2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XD2HP T2R T2S T2H VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ pins it high while the output stays high
XD2HQ T2H T2B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XD2BN U2 T2S VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2BP U2 T2S VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRD3 T3O T3R VSS sky130_fd_pr__res_high_po w=0.35 l=4.8 $ 4.8 kohm with 77 fF, 0.9 ns
XCD3 T3R VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XD3AN T3S T3R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD3AP T3S T3R VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.304 as=0.304 pd=2.68 ps=2.68
XD3LN T3R T3S T3L VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XD3LM T3L T3B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XD3HP T3R T3S T3H VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XD3HQ T3H T3B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XD3BN U3 T3S VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD3BP U3 T3S VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRD4 T4O T4R VSS sky130_fd_pr__res_high_po w=0.35 l=9.1 $ 8.7 kohm, 1.2 ns
XCD4 T4R VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XD4AN T4S T4R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD4AP T4S T4R VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.304 as=0.304 pd=2.68 ps=2.68
XD4LN T4R T4S T4L VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XD4LM T4L T4B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XD4HP T4R T4S T4H VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XD4HQ T4H T4B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XD4BN U4 T4S VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD4BP U4 T4S VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRD5 T5O T5R VSS sky130_fd_pr__res_high_po w=0.35 l=13.8 $ 13.0 kohm, 1.5 ns
XCD5 T5R VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XD5AN T5S T5R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD5AP T5S T5R VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.304 as=0.304 pd=2.68 ps=2.68
XD5LN T5R T5S T5L VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XD5LM T5L T5B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XD5HP T5R T5S T5H VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XD5HQ T5H T5B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XD5BN U5 T5S VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD5BP U5 T5S VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRD6 T6O T6R VSS sky130_fd_pr__res_high_po w=0.35 l=18.5 $ 17.3 kohm, 1.8 ns
XCD6 T6R VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XD6AN T6S T6R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD6AP T6S T6R VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.304 as=0.304 pd=2.68 ps=2.68
XD6LN T6R T6S T6L VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XD6LM T6L T6B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XD6HP T6R T6S T6H VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XD6HQ T6H T6B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XD6BN U6 T6S VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD6BP U6 T6S VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRD7 T7O T7R VSS sky130_fd_pr__res_high_po w=0.35 l=23.2 $ 21.6 kohm, 2.1 ns
XCD7 T7R VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XD7AN T7S T7R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD7AP T7S T7R VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.304 as=0.304 pd=2.68 ps=2.68
XD7LN T7R T7S T7L VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XD7LM T7L T7B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XD7HP T7R T7S T7H VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XD7HQ T7H T7B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XD7BN U7 T7S VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD7BP U7 T7S VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire loads
CWTP TP VSS 120f
CWTN TN VSS 120f
CWKP0 KP0 VSS 40f
CWKN0 KN0 VSS 40f
CWKP1 KP1 VSS 40f
CWKN1 KN1 VSS 40f
CWKP2 KP2 VSS 40f
CWKN2 KN2 VSS 40f
CWKP3 KP3 VSS 40f
CWKN3 KN3 VSS 40f
CWG0 G0 VSS 100f
CWG1 G1 VSS 100f
CWG2 G2 VSS 100f
CWG3 G3 VSS 10f
CWG4 G4 VSS 10f
CWG5 G5 VSS 10f
CWU1 U1 VSS 100f
CWU2 U2 VSS 100f
CWU3 U3 VSS 100f
CWU4 U4 VSS 100f
CWU5 U5 VSS 100f
CWU6 U6 VSS 100f
CWU7 U7 VSS 100f
.ends hustel_carrier
