* hustel_mux: test-pin selector

.subckt hustel_mux H0 H1 H2 H3 H4 S0 S1 S2 S3 S4 DISCH ATEST VDD VSS

* source 0
* 4 um, drives the 80 um PMOS gate in 50 ps
xip0 SB0 S0 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=2.6 ps=5.2
* 2 um, half the PMOS
xin0 SB0 S0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 40 um, pin settles within the window near 1 V
xtn0 H0 S0 ATEST VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=22.3 ps=27.9
* 80 um, carries the middle of the range
xtp0 H0 SB0 ATEST VDD sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=12.9 pd=44.6 ps=49.8

* source 1
* same as S0
xip1 SB1 S1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=2.6 ps=5.2
* same as S0
xin1 SB1 S1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as S0
xtn1 H1 S1 ATEST VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=22.3 ps=27.9
* same as S0
xtp1 H1 SB1 ATEST VDD sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=12.9 pd=44.6 ps=49.8

* source 2
* same as S0
xip2 SB2 S2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=2.6 ps=5.2
* same as S0
xin2 SB2 S2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as S0
xtn2 H2 S2 ATEST VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=22.3 ps=27.9
* same as S0
xtp2 H2 SB2 ATEST VDD sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=12.9 pd=44.6 ps=49.8

* source 3
* same as S0
xip3 SB3 S3 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=2.6 ps=5.2
* same as S0
xin3 SB3 S3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as S0
xtn3 H3 S3 ATEST VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=22.3 ps=27.9
* same as S0
xtp3 H3 SB3 ATEST VDD sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=12.9 pd=44.6 ps=49.8

* source 4
* same as S0
xip4 SB4 S4 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=2.6 ps=5.2
* same as S0
xin4 SB4 S4 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as S0
xtn4 H4 S4 ATEST VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=22.3 ps=27.9
* same as S0
xtp4 H4 SB4 ATEST VDD sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=12.9 pd=44.6 ps=49.8

* test pin pull-down
* 24 um, under 100 ohm, empties 5 pF within a 2 ns STROBE
xpd ATEST DISCH VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=14 ps=18.6

* wire loads
cwatest ATEST VSS 150f
cwh0 H0 VSS 40f
cwh1 H1 VSS 40f
cwh2 H2 VSS 40f
cwh3 H3 VSS 40f
cwh4 H4 VSS 40f

.ends hustel_mux
