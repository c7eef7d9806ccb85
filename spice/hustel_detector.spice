* hustel_detector: drain peak detector of one way

.subckt hustel_detector DP DN VDB NB DISCH HOLD VDD VSS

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

* drain taps
* 77 fF series, ratio 0.55 with the shunt and the follower gate behind it
xcsp TAPP DP sky130_fd_pr__cap_mim_m3_1 w=6.06 l=6.06
* 77 fF series, matches the P side
xcsn TAPN DN sky130_fd_pr__cap_mim_m3_1 w=6.06 l=6.06
* The shunt goes to DISCHL rather than VSS. DISCHL falls as the follower drain
* rises at the end of DISCH, so the shunt cancels the kick that the drain
* overlap gives the tap, which otherwise took 10 cycles to leave the reading.
* 12 fF, about the follower's drain overlap
xcpp TAPP DISCHL sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
* 12 fF, matches the P side
xcpn TAPN DISCHL sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3

* tap bias
* 5 kohm, the tap recovers within 1 ns of the follower charge kick and loses 3% of its swing
xrbp TAPP VDB VSS sky130_fd_pr__res_high_po w=0.35 l=4
* 5 kohm, matches the P side
xrbn TAPN VDB VSS sky130_fd_pr__res_high_po w=0.35 l=4

* followers
* The followers are native 3.3 V devices. With a thin-oxide follower the tap
* would have to sit near 0.6 V to keep the replica conducting, and a 0.3 V
* tap at code 16 then puts the gate over 1.98 V at 2.7 V of drain swing.
* 25 um2 each, 1.7 mV sigma of the pair against the replica pair
xfp FD TAPP PEAK VSS sky130_fd_pr__nfet_03v3_nvt w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=27.9 ps=33.48
* same as the P follower, interdigitated with it
xfn FD TAPN PEAK VSS sky130_fd_pr__nfet_03v3_nvt w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=27.9 ps=33.48
* end fingers of the interdigitated pair, tied off
xdummy VSS VSS VSS VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=5.58 ps=11.16

* follower drain switch, open while DISCH is high
* 40 um, FD within 15 mV of VDD while reading
xsw FD DISCHL VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=22.3 ps=27.9

* peak hold
* 300 uA, half of NB, pulls PEAK down at 300 mV/ns after the charge kick
xsink PEAK NB VSS VSS sky130_fd_pr__nfet_01v8 w=54 l=1 nf=6 ad=7.83 as=10.44 pd=28.74 ps=38.32
* 32 um, holds PEAK near VSS against the follower channel charge
xrst PEAK DISCHL VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=18.32 ps=22.9
* 1 pF, keeps the carrier ripple on PEAK under 100 mV
xch PEAK VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* pin buffer
* The peak followers cannot charge the 5 pF pin within eight cycles, because
* their gate area is capped by the tap load, so a second follower drives HOLD.
* 200 um native, settles the pin within two cycles, same level shift as the replica buffer
xbuf BD PEAK HOLD VSS sky130_fd_pr__nfet_03v3_nvt w=200 l=0.5 nf=40 ad=29 as=30.45 pd=111.6 ps=117.18
* 80 um, BD within 30 mV of VDD at 1.2 mA
xbsw BD DISCHL VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=44.64 ps=50.22
* 1.2 mA, brings the pin back down within two cycles when PEAK overshoots
xbsink HOLD NB VSS VSS sky130_fd_pr__nfet_01v8 w=108 l=0.5 nf=12 ad=15.66 as=18.27 pd=57.48 ps=67.06
* 32 um, HOLD under 20 mV at the end of DISCH
xbrst HOLD DISCHL VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=18.32 ps=22.9

.ends hustel_detector
