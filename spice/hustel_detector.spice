* hustel_detector: drain peak detector of one way

.subckt hustel_detector DP DN VDB NB SEL HOLD VDD VSS

* The detector runs only while SEL selects its way. Otherwise the follower
* sources are lifted to VDD apart from the cleared hold, so the followers stay
* off and their channels never load the taps in ordinary operation.

* select buffer
* 4 um, a light load on the sequencer's SEL line
xs1p SELB SEL VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
* 2 um, half the PMOS
xs1n SELB SEL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 8 um, drives the source switch and the last stage in 50 ps
xs2p ACT SELB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16
* 4 um, half the PMOS
xs2n ACT SELB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 20 um, switches and resets within 150 ps
xs3p IDLE ACT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
* 10 um, half the PMOS
xs3n IDLE ACT VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=5.58 ps=11.16

* drain taps
* 30 fF series, ratio about 0.36 with the follower gate and the drawn tap wiring behind it
xcsp TAPP DP sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
* 30 fF series, matches the P side
xcsn TAPN DN sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7

* tap bias, each 10 kohm drawn as two segments
* 5 kohm, so the bias looks like 50 kohm from the drain and the tap recovers within 1 ns
xrbp1 TAPP BIASP VSS sky130_fd_pr__res_high_po w=0.35 l=4
* 5 kohm
xrbp2 BIASP VDB VSS sky130_fd_pr__res_high_po w=0.35 l=4
* 5 kohm, matches the P side
xrbn1 TAPN BIASN VSS sky130_fd_pr__res_high_po w=0.35 l=4
* 5 kohm
xrbn2 BIASN VDB VSS sky130_fd_pr__res_high_po w=0.35 l=4

* followers
* Native 3.3 V devices, so the tap can sit at 0.15 V. Their drains stay on
* VDD, which is AC ground, so no drain step kicks the taps.
* 25 um2 each, 1.7 mV sigma of the pair against the replica pair, and strong
* enough to settle a 3.2 V crest within eight cycles
xfp VDD TAPP SRC VSS sky130_fd_pr__nfet_03v3_nvt w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=27.9 ps=33.48
* same as the P follower, interdigitated with it
xfn VDD TAPN SRC VSS sky130_fd_pr__nfet_03v3_nvt w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=27.9 ps=33.48
* end fingers of the pair's row, gates on VSS and both strips on SRC
xdummy SRC VSS SRC VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=5.58 ps=11.16

* source switch
* 10 um, passes the follower pulses from 0 to 1 V
xtn SRC ACT PEAK VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=5.58 ps=11.16
* 20 um, passes them above 1 V
xtp SRC IDLE PEAK VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74

* peak hold
* 300 uA, half of NB, settles PEAK from below within eight cycles at a 3.2 V crest
xsink PEAK NB VSS VSS sky130_fd_pr__nfet_01v8 w=54 l=1 nf=6 ad=7.83 as=10.44 pd=28.74 ps=38.32
* 32 um, holds PEAK near VSS against the source switch charge
xrst PEAK IDLE VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=18.32 ps=22.9
* 1 pF, keeps the carrier ripple on PEAK under 200 mV at 1.2 GHz
xch PEAK VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* pin buffer
* The peak followers cannot charge the 5 pF pin within eight cycles, so a
* second follower drives HOLD.
* 200 um native, settles the pin within two cycles, same level shift as the replica buffer
xbuf BD PEAK HOLD VSS sky130_fd_pr__nfet_03v3_nvt w=200 l=0.5 nf=40 ad=29 as=30.45 pd=111.6 ps=117.18
* 80 um, BD within 30 mV of VDD at 1.2 mA
xbsw BD IDLE VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=44.64 ps=50.22
* 1.2 mA, brings the pin back down within two cycles when PEAK overshoots
xbsink HOLD NB VSS VSS sky130_fd_pr__nfet_01v8 w=108 l=0.5 nf=12 ad=15.66 as=18.27 pd=57.48 ps=67.06
* 32 um, HOLD under 20 mV at the end of DISCH
xbrst HOLD IDLE VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=18.32 ps=22.9

.ends hustel_detector
