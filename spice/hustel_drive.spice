* hustel_drive: carrier gating and switch drivers for one way

* Every switch gate is the AND of its carrier side and its code line, made as a
* NAND2 into an inverter sized to its cell. Each NAND2 is sized to its own
* inverter, so every cell's gate crosses mid-supply within a few ps of the
* others at ss_hot (bench/one_way.sp prints the spread). Binary lines pass two
* inverters here. Unary lines come already decoded and graded from hustel_carrier, which
* serves all four ways. Code lines are static while the carrier runs, so only
* the carrier path has to match from cell to cell.

.subckt hustel_drive KP KN G0 G1 G2 U1 U2 U3 U4 U5 U6 U7
+ SP0 SP1 SP2 SP3 SP4 SP5 SP6 SP7 SP8 SP9 SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7 SN8 SN9 VDD VSS

* binary lines
XBA0N GB0 G0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static line, minimum size
XBA0P GB0 G0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XBB0N L0 GB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives two NAND inputs
XBB0P L0 GB0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XBA1N GB1 G1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBA1P GB1 G1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XBB1N L1 GB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XBB1P L1 GB1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XBA2N GB2 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBA2P GB2 G2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XBB2N L2 GB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XBB2P L2 GB2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* P side gates and drivers
XAP0N1 AP0X L0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ NAND2 of the 1-unit cell, carrier on the device next to the output
XAP0N2 AP0B KP AP0X VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XAP0P1 AP0B KP VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XAP0P2 AP0B L0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XDP0N SP0 AP0B VSS VSS sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 ad=0.191 as=0.191 pd=1.90 ps=1.90 $ 1-unit cell
XDP0P SP0 AP0B VDD VDD sky130_fd_pr__pfet_01v8 w=1.32 l=0.15 ad=0.383 as=0.383 pd=3.22 ps=3.22
XAP1N1 AP1X L1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 2-unit cell
XAP1N2 AP1B KP AP1X VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XAP1P1 AP1B KP VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XAP1P2 AP1B L1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XDP1N SP1 AP1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 2-unit cell
XDP1P SP1 AP1B VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XAP2N1 AP2X L2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ 4-unit cell
XAP2N2 AP2B KP AP2X VSS sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
XAP2P1 AP2B KP VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
XAP2P2 AP2B L2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
XDP2N SP2 AP2B VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 4-unit cell
XDP2P SP2 AP2B VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XAP3N1 AP3X U1 VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ 8-unit cell, as wide as its inverter
XAP3N2 AP3B KP AP3X VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XAP3P1 AP3B KP VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XAP3P2 AP3B U1 VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XDP3N SP3 AP3B VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ 8-unit cell, 26 fF of switch gate
XDP3P SP3 AP3B VDD VDD sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38
XAP4N1 AP4X U2 VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XAP4N2 AP4B KP AP4X VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XAP4P1 AP4B KP VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XAP4P2 AP4B U2 VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XDP4N SP4 AP4B VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XDP4P SP4 AP4B VDD VDD sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38
XAP5N1 AP5X U3 VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XAP5N2 AP5B KP AP5X VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XAP5P1 AP5B KP VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XAP5P2 AP5B U3 VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XDP5N SP5 AP5B VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XDP5P SP5 AP5B VDD VDD sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38
XAP6N1 AP6X U4 VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XAP6N2 AP6B KP AP6X VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XAP6P1 AP6B KP VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XAP6P2 AP6B U4 VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XDP6N SP6 AP6B VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XDP6P SP6 AP6B VDD VDD sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38
XAP7N1 AP7X U5 VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XAP7N2 AP7B KP AP7X VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XAP7P1 AP7B KP VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XAP7P2 AP7B U5 VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XDP7N SP7 AP7B VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XDP7P SP7 AP7B VDD VDD sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38
XAP8N1 AP8X U6 VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XAP8N2 AP8B KP AP8X VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XAP8P1 AP8B KP VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XAP8P2 AP8B U6 VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XDP8N SP8 AP8B VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XDP8P SP8 AP8B VDD VDD sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38
XAP9N1 AP9X U7 VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XAP9N2 AP9B KP AP9X VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XAP9P1 AP9B KP VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XAP9P2 AP9B U7 VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XDP9N SP9 AP9B VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XDP9P SP9 AP9B VDD VDD sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38

* N side gates and drivers
XAN0N1 AN0X L0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ NAND2, same sizes as the P side
XAN0N2 AN0B KN AN0X VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XAN0P1 AN0B KN VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XAN0P2 AN0B L0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XDN0N SN0 AN0B VSS VSS sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 ad=0.191 as=0.191 pd=1.90 ps=1.90
XDN0P SN0 AN0B VDD VDD sky130_fd_pr__pfet_01v8 w=1.32 l=0.15 ad=0.383 as=0.383 pd=3.22 ps=3.22
XAN1N1 AN1X L1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XAN1N2 AN1B KN AN1X VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XAN1P1 AN1B KN VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XAN1P2 AN1B L1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XDN1N SN1 AN1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XDN1P SN1 AN1B VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XAN2N1 AN2X L2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
XAN2N2 AN2B KN AN2X VSS sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
XAN2P1 AN2B KN VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
XAN2P2 AN2B L2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
XDN2N SN2 AN2B VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XDN2P SN2 AN2B VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XAN3N1 AN3X U1 VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XAN3N2 AN3B KN AN3X VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XAN3P1 AN3B KN VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XAN3P2 AN3B U1 VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XDN3N SN3 AN3B VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XDN3P SN3 AN3B VDD VDD sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38
XAN4N1 AN4X U2 VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XAN4N2 AN4B KN AN4X VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XAN4P1 AN4B KN VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XAN4P2 AN4B U2 VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XDN4N SN4 AN4B VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XDN4P SN4 AN4B VDD VDD sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38
XAN5N1 AN5X U3 VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XAN5N2 AN5B KN AN5X VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XAN5P1 AN5B KN VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XAN5P2 AN5B U3 VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XDN5N SN5 AN5B VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XDN5P SN5 AN5B VDD VDD sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38
XAN6N1 AN6X U4 VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XAN6N2 AN6B KN AN6X VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XAN6P1 AN6B KN VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XAN6P2 AN6B U4 VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XDN6N SN6 AN6B VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XDN6P SN6 AN6B VDD VDD sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38
XAN7N1 AN7X U5 VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XAN7N2 AN7B KN AN7X VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XAN7P1 AN7B KN VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XAN7P2 AN7B U5 VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XDN7N SN7 AN7B VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XDN7P SN7 AN7B VDD VDD sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38
XAN8N1 AN8X U6 VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XAN8N2 AN8B KN AN8X VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XAN8P1 AN8B KN VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XAN8P2 AN8B U6 VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XDN8N SN8 AN8B VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XDN8P SN8 AN8B VDD VDD sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38
XAN9N1 AN9X U7 VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XAN9N2 AN9B KN AN9X VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XAN9P1 AN9B KN VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XAN9P2 AN9B U7 VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XDN9N SN9 AN9B VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XDN9P SN9 AN9B VDD VDD sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38

* wire loads
CWKP KP VSS 25f
CWKN KN VSS 25f
CWL0 L0 VSS 8f
CWL1 L1 VSS 8f
CWL2 L2 VSS 8f
CWU1 U1 VSS 8f
CWU2 U2 VSS 8f
CWU3 U3 VSS 8f
CWU4 U4 VSS 8f
CWU5 U5 VSS 8f
CWU6 U6 VSS 8f
CWU7 U7 VSS 8f
CWSP0 SP0 VSS 3f
CWSP1 SP1 VSS 3f
CWSP2 SP2 VSS 3f
CWSP3 SP3 VSS 6f
CWSP4 SP4 VSS 6f
CWSP5 SP5 VSS 6f
CWSP6 SP6 VSS 6f
CWSP7 SP7 VSS 6f
CWSP8 SP8 VSS 6f
CWSP9 SP9 VSS 6f
CWSN0 SN0 VSS 3f
CWSN1 SN1 VSS 3f
CWSN2 SN2 VSS 3f
CWSN3 SN3 VSS 6f
CWSN4 SN4 VSS 6f
CWSN5 SN5 VSS 6f
CWSN6 SN6 VSS 6f
CWSN7 SN7 VSS 6f
CWSN8 SN8 VSS 6f
CWSN9 SN9 VSS 6f
.ends hustel_drive
