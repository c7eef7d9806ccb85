* hustel_replica: zero-reading follower pair and detector references

.subckt hustel_replica DISCH VDB NB RHOLD VDD VSS

* DISCH buffer
* A local inverter pair drives the switches and resets, because the kit
* buffer on DISCH delivers about 1 mA and would take 1.5 ns over their gates.
* 4 um, drives the second stage in 30 ps
xdip DISCHB DISCH VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
* 2 um, half the PMOS
xdin DISCHB DISCH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 20 um, switches and resets within 150 ps
xdlp DISCHL DISCHB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
* 10 um, half the PMOS
xdln DISCHL DISCHB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=5.58 ps=11.16

* VDB reference
* 1.8 kohm over 164 ohm, VDB at 0.15 V and 150 ohm, so the taps recover within 4 ns of DISCH
xrtop VDD VDB VSS sky130_fd_pr__res_high_po w=5.73 l=30.5
* 164 ohm
xrbot VDB VSS VSS sky130_fd_pr__res_high_po w=5.73 l=1.6

* sink reference
* 0.85 kohm, 1.2 mA: the sinks' drains kick NB at the end of every DISCH, and
* the lower impedance brings the peak sinks back within a few cycles
xrnb VDD NB VSS sky130_fd_pr__res_high_po w=2.85 l=6.2
* 216 um at 1.2 mA (0.96 mA at ss_hot, 1.52 mA at ff_cold), the sinks mirror it
xnb NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=216 l=1 nf=24 ad=31.32 as=33.93 pd=114.96 ps=124.54

* reference decoupling
* 4 pF
xcvdb VDB VSS sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
* 4 pF
xcnb NB VSS sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6

* replica followers
* matched to the detector followers
xfa RFD VDB RPEAK VSS sky130_fd_pr__nfet_03v3_nvt w=28 l=0.5 nf=4 ad=4.06 as=6.09 pd=15.16 ps=22.74
* matched to the detector followers
xfb RFD VDB RPEAK VSS sky130_fd_pr__nfet_03v3_nvt w=28 l=0.5 nf=4 ad=4.06 as=6.09 pd=15.16 ps=22.74
* same as the detector
xsw RFD DISCHL VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=22.3 ps=27.9

* replica peak hold
* The replica pair runs at twice the detector's sink current. A peak detector
* conducts in pulses well above its mean current, and at twice the reading's
* error over temperature stays flattest from code 16 to 63 (law deck at -40
* and 85 C).
* 900 uA, twice the detector peak sink
xsink RPEAK NB VSS VSS sky130_fd_pr__nfet_01v8 w=162 l=1 nf=18 ad=23.49 as=24.8 pd=86.22 ps=91.01
* same as the detector
xrst RPEAK DISCHL VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=18.32 ps=22.9
* same as the detector
xch RPEAK VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* replica buffer
* same as the detector
xbuf RBD RPEAK RHOLD VSS sky130_fd_pr__nfet_03v3_nvt w=200 l=0.5 nf=40 ad=29 as=30.45 pd=111.6 ps=117.18
* same as the detector
xbsw RBD DISCHL VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=44.64 ps=50.22
* same as the detector
xbsink RHOLD NB VSS VSS sky130_fd_pr__nfet_01v8 w=108 l=0.5 nf=12 ad=15.66 as=18.27 pd=57.48 ps=67.06
* same as the detector
xbrst RHOLD DISCHL VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=18.32 ps=22.9

* wire loads
cwvdb VDB VSS 80f
cwnb NB VSS 80f
cwrhold RHOLD VSS 20f
* DISCH along the four detectors, the mux and the replica
cwdisch DISCH VSS 210f

.ends hustel_replica
