* hustel_mux: test-pin selector

.subckt hustel_mux H0 H1 H2 H3 H4 S0 S1 S2 S3 S4 DISCH ATEST VDD VSS

* source 0
* 8 um, turns the PMOS gate around in 150 ps
xip0 SB0 S0 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16
* 4 um, half the PMOS
xin0 SB0 S0 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 40 um low-threshold, carries the lower half of the range
xtn0 H0 S0 ATEST VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=22.3 ps=27.9
* 120 um low-threshold, keeps the gate under 150 ohm near 1 V at every corner, where a standard-threshold gate reached 1.2 kohm at -40 C
xtp0 H0 SB0 ATEST VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=24 ad=17.4 as=18.85 pd=66.96 ps=72.54

* source 1
* same as S0
xip1 SB1 S1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16
* same as S0
xin1 SB1 S1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as S0
xtn1 H1 S1 ATEST VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=22.3 ps=27.9
* same as S0
xtp1 H1 SB1 ATEST VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=24 ad=17.4 as=18.85 pd=66.96 ps=72.54

* source 2
* same as S0
xip2 SB2 S2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16
* same as S0
xin2 SB2 S2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as S0
xtn2 H2 S2 ATEST VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=22.3 ps=27.9
* same as S0
xtp2 H2 SB2 ATEST VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=24 ad=17.4 as=18.85 pd=66.96 ps=72.54

* source 3
* same as S0
xip3 SB3 S3 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16
* same as S0
xin3 SB3 S3 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as S0
xtn3 H3 S3 ATEST VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=22.3 ps=27.9
* same as S0
xtp3 H3 SB3 ATEST VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=24 ad=17.4 as=18.85 pd=66.96 ps=72.54

* source 4
* same as S0
xip4 SB4 S4 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16
* same as S0
xin4 SB4 S4 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as S0
xtn4 H4 S4 ATEST VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=22.3 ps=27.9
* same as S0
xtp4 H4 SB4 ATEST VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=24 ad=17.4 as=18.85 pd=66.96 ps=72.54

* test pin pull-down
* The pull-down has its own inverter pair, because the kit buffer on DISCH
* delivers about 1 mA and would take over a nanosecond to turn on 64 um.
* 4 um, drives the second stage in 30 ps
xdip DISCHB DISCH VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
* 2 um, half the PMOS
xdin DISCHB DISCH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 12 um, turns the pull-down on within 100 ps
xdlp DISCHL DISCHB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
* 6 um, half the PMOS
xdln DISCHL DISCHB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=3.58 ps=7.16
* 64 um, empties the 5 pF pin from 1.6 V to under 1 mV within the 2 ns DISCH
xpd ATEST DISCHL VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=36.64 ps=41.22

* wire loads
cwatest ATEST VSS 150f
cwh0 H0 VSS 40f
cwh1 H1 VSS 40f
cwh2 H2 VSS 40f
cwh3 H3 VSS 40f
cwh4 H4 VSS 40f

.ends hustel_mux
