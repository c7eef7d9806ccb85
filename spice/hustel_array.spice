* hustel_array: one way's switch-and-cascode array

* Unit: nfet_01v8 1.4/0.15 switch under a g5v0d10v5 cascode of 4 fingers of
* 8/0.5. Every cell is the unit scaled by finger count, so current density and
* delay match. The switch is narrow on purpose. Its resistance, not the
* cascode, sets the cell current, which holds the ff_cold/ss_hot spread near
* 2.0 (a cascode-limited cell gives about 2.5). VCAS is 0.72 VDRAIN.

.subckt hustel_array SP0 SP1 SP2 SP3 SP4 SP5 SP6 SP7 SP8 SP9
+ SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7 SN8 SN9 VCAS DP DN VSS

* P side binary cells
XSP0 P0 SP0 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 1 unit, about 0.43 mA on at tt, sized for the band-edge power
XCP0 DP VCAS P0 VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 1 unit, wide for a low knee
XSP1 P1 SP1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2.8 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76 $ 2 units
XCP1 DP VCAS P1 VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ 2 units
XSP2 P2 SP2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=5.6 nf=4 ad=0.812 as=1.218 pd=6.76 ps=10.14 $ 4 units
XCP2 DP VCAS P2 VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=128 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22 $ 4 units

* P side unary cells
XSP3 P3 SP3 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=11.2 nf=8 ad=1.624 as=2.03 pd=13.52 ps=16.9 $ 8 units
XCP3 DP VCAS P3 VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=256 nf=32 ad=37.12 as=39.44 pd=265.28 ps=281.86 $ 8 units
XSP4 P4 SP4 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=11.2 nf=8 ad=1.624 as=2.03 pd=13.52 ps=16.9 $ 8 units
XCP4 DP VCAS P4 VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=256 nf=32 ad=37.12 as=39.44 pd=265.28 ps=281.86 $ 8 units
XSP5 P5 SP5 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=11.2 nf=8 ad=1.624 as=2.03 pd=13.52 ps=16.9 $ 8 units
XCP5 DP VCAS P5 VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=256 nf=32 ad=37.12 as=39.44 pd=265.28 ps=281.86 $ 8 units
XSP6 P6 SP6 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=11.2 nf=8 ad=1.624 as=2.03 pd=13.52 ps=16.9 $ 8 units
XCP6 DP VCAS P6 VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=256 nf=32 ad=37.12 as=39.44 pd=265.28 ps=281.86 $ 8 units
XSP7 P7 SP7 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=11.2 nf=8 ad=1.624 as=2.03 pd=13.52 ps=16.9 $ 8 units
XCP7 DP VCAS P7 VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=256 nf=32 ad=37.12 as=39.44 pd=265.28 ps=281.86 $ 8 units
XSP8 P8 SP8 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=11.2 nf=8 ad=1.624 as=2.03 pd=13.52 ps=16.9 $ 8 units
XCP8 DP VCAS P8 VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=256 nf=32 ad=37.12 as=39.44 pd=265.28 ps=281.86 $ 8 units
XSP9 P9 SP9 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=11.2 nf=8 ad=1.624 as=2.03 pd=13.52 ps=16.9 $ 8 units
XCP9 DP VCAS P9 VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=256 nf=32 ad=37.12 as=39.44 pd=265.28 ps=281.86 $ 8 units

* N side binary cells
XSN0 N0 SN0 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 1 unit
XCN0 DN VCAS N0 VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 1 unit
XSN1 N1 SN1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2.8 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76 $ 2 units
XCN1 DN VCAS N1 VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ 2 units
XSN2 N2 SN2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=5.6 nf=4 ad=0.812 as=1.218 pd=6.76 ps=10.14 $ 4 units
XCN2 DN VCAS N2 VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=128 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22 $ 4 units

* N side unary cells
XSN3 N3 SN3 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=11.2 nf=8 ad=1.624 as=2.03 pd=13.52 ps=16.9 $ 8 units
XCN3 DN VCAS N3 VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=256 nf=32 ad=37.12 as=39.44 pd=265.28 ps=281.86 $ 8 units
XSN4 N4 SN4 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=11.2 nf=8 ad=1.624 as=2.03 pd=13.52 ps=16.9 $ 8 units
XCN4 DN VCAS N4 VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=256 nf=32 ad=37.12 as=39.44 pd=265.28 ps=281.86 $ 8 units
XSN5 N5 SN5 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=11.2 nf=8 ad=1.624 as=2.03 pd=13.52 ps=16.9 $ 8 units
XCN5 DN VCAS N5 VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=256 nf=32 ad=37.12 as=39.44 pd=265.28 ps=281.86 $ 8 units
XSN6 N6 SN6 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=11.2 nf=8 ad=1.624 as=2.03 pd=13.52 ps=16.9 $ 8 units
XCN6 DN VCAS N6 VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=256 nf=32 ad=37.12 as=39.44 pd=265.28 ps=281.86 $ 8 units
XSN7 N7 SN7 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=11.2 nf=8 ad=1.624 as=2.03 pd=13.52 ps=16.9 $ 8 units
XCN7 DN VCAS N7 VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=256 nf=32 ad=37.12 as=39.44 pd=265.28 ps=281.86 $ 8 units
XSN8 N8 SN8 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=11.2 nf=8 ad=1.624 as=2.03 pd=13.52 ps=16.9 $ 8 units
XCN8 DN VCAS N8 VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=256 nf=32 ad=37.12 as=39.44 pd=265.28 ps=281.86 $ 8 units
XSN9 N9 SN9 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=11.2 nf=8 ad=1.624 as=2.03 pd=13.52 ps=16.9 $ 8 units
XCN9 DN VCAS N9 VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=256 nf=32 ad=37.12 as=39.44 pd=265.28 ps=281.86 $ 8 units

* wire loads
CWDP DP VSS 40f
CWDN DN VSS 40f
CWCAS VCAS VSS 60f
.ends hustel_array
