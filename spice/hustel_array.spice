* hustel_array: one way's switch-and-cascode array

* A unit is one 2.2/0.15 finger of nfet_01v8 under two 7/0.5 fingers of
* g5v0d10v5, and every cell is that unit repeated, so current density and delay
* match from the 1-unit cell to the unary cells. The switch sets the current
* at low codes. The cascode is sized for the current the load needs at
* ss_hot and no wider, because its drain capacitance lands on the primary.
* VCAS comes from the way's replica bias (hustel_bias).

.subckt hustel_array SP0 SP1 SP2 SP3 SP4 SP5 SP6 SP7 SP8 SP9
+ SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7 SN8 SN9 VCAS DP DN VSS

* P side binary cells
XSP0 P0 SP0 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ 1 unit: about 0.43 mA on at ss_hot, 27 mA a side at code 63
XCP0 DP VCAS P0 VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=14 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ 1 unit: 14 um carries the ff_cold unit current, 0.47 pF on each drain in all
XSP1 P1 SP1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=4.4 nf=2 ad=0.638 as=1.276 pd=4.98 ps=9.96 $ 2 units
XCP1 DP VCAS P1 VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=28 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ 2 units
XSP2 P2 SP2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=8.8 nf=4 ad=1.276 as=1.914 pd=9.96 ps=14.94 $ 4 units
XCP2 DP VCAS P2 VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=56 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9 $ 4 units

* P side unary cells
XSP3 P3 SP3 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=17.6 nf=8 ad=2.552 as=3.19 pd=19.92 ps=24.9 $ 8 units
XCP3 DP VCAS P3 VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=112 nf=16 ad=16.24 as=18.27 pd=116.64 ps=131.22 $ 8 units
XSP4 P4 SP4 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=17.6 nf=8 ad=2.552 as=3.19 pd=19.92 ps=24.9 $ 8 units
XCP4 DP VCAS P4 VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=112 nf=16 ad=16.24 as=18.27 pd=116.64 ps=131.22 $ 8 units
XSP5 P5 SP5 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=17.6 nf=8 ad=2.552 as=3.19 pd=19.92 ps=24.9 $ 8 units
XCP5 DP VCAS P5 VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=112 nf=16 ad=16.24 as=18.27 pd=116.64 ps=131.22 $ 8 units
XSP6 P6 SP6 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=17.6 nf=8 ad=2.552 as=3.19 pd=19.92 ps=24.9 $ 8 units
XCP6 DP VCAS P6 VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=112 nf=16 ad=16.24 as=18.27 pd=116.64 ps=131.22 $ 8 units
XSP7 P7 SP7 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=17.6 nf=8 ad=2.552 as=3.19 pd=19.92 ps=24.9 $ 8 units
XCP7 DP VCAS P7 VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=112 nf=16 ad=16.24 as=18.27 pd=116.64 ps=131.22 $ 8 units
XSP8 P8 SP8 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=17.6 nf=8 ad=2.552 as=3.19 pd=19.92 ps=24.9 $ 8 units
XCP8 DP VCAS P8 VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=112 nf=16 ad=16.24 as=18.27 pd=116.64 ps=131.22 $ 8 units
XSP9 P9 SP9 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=17.6 nf=8 ad=2.552 as=3.19 pd=19.92 ps=24.9 $ 8 units
XCP9 DP VCAS P9 VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=112 nf=16 ad=16.24 as=18.27 pd=116.64 ps=131.22 $ 8 units

* N side binary cells
XSN0 N0 SN0 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ 1 unit
XCN0 DN VCAS N0 VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=14 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ 1 unit
XSN1 N1 SN1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=4.4 nf=2 ad=0.638 as=1.276 pd=4.98 ps=9.96 $ 2 units
XCN1 DN VCAS N1 VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=28 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ 2 units
XSN2 N2 SN2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=8.8 nf=4 ad=1.276 as=1.914 pd=9.96 ps=14.94 $ 4 units
XCN2 DN VCAS N2 VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=56 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9 $ 4 units

* N side unary cells
XSN3 N3 SN3 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=17.6 nf=8 ad=2.552 as=3.19 pd=19.92 ps=24.9 $ 8 units
XCN3 DN VCAS N3 VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=112 nf=16 ad=16.24 as=18.27 pd=116.64 ps=131.22 $ 8 units
XSN4 N4 SN4 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=17.6 nf=8 ad=2.552 as=3.19 pd=19.92 ps=24.9 $ 8 units
XCN4 DN VCAS N4 VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=112 nf=16 ad=16.24 as=18.27 pd=116.64 ps=131.22 $ 8 units
XSN5 N5 SN5 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=17.6 nf=8 ad=2.552 as=3.19 pd=19.92 ps=24.9 $ 8 units
XCN5 DN VCAS N5 VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=112 nf=16 ad=16.24 as=18.27 pd=116.64 ps=131.22 $ 8 units
XSN6 N6 SN6 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=17.6 nf=8 ad=2.552 as=3.19 pd=19.92 ps=24.9 $ 8 units
XCN6 DN VCAS N6 VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=112 nf=16 ad=16.24 as=18.27 pd=116.64 ps=131.22 $ 8 units
XSN7 N7 SN7 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=17.6 nf=8 ad=2.552 as=3.19 pd=19.92 ps=24.9 $ 8 units
XCN7 DN VCAS N7 VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=112 nf=16 ad=16.24 as=18.27 pd=116.64 ps=131.22 $ 8 units
XSN8 N8 SN8 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=17.6 nf=8 ad=2.552 as=3.19 pd=19.92 ps=24.9 $ 8 units
XCN8 DN VCAS N8 VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=112 nf=16 ad=16.24 as=18.27 pd=116.64 ps=131.22 $ 8 units
XSN9 N9 SN9 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=17.6 nf=8 ad=2.552 as=3.19 pd=19.92 ps=24.9 $ 8 units
XCN9 DN VCAS N9 VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=112 nf=16 ad=16.24 as=18.27 pd=116.64 ps=131.22 $ 8 units

.ends hustel_array
