* hustel_detector: drain peak detector of one way

* TAPP and TAPN are the junctions of the combiner's split midpoint MIMs, so the
* tap ratio (0.4) is set by two MIMs alone and the follower gates reach the
* drain through its square.
.subckt hustel_detector TAPP TAPN VDB NB DISCH HOLD VDD VSS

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

* tap bias
* 5 kohm on the 4.1 pF junction, 20 ns; the drain sees it as about 30 kohm
xrbp TAPP VDB VSS sky130_fd_pr__res_high_po w=0.35 l=4
* 5 kohm, matches the P side
xrbn TAPN VDB VSS sky130_fd_pr__res_high_po w=0.35 l=4

* kick compensation
* At the end of DISCH the followers' drains rise and their channels empty,
* which lifts each 4.1 pF junction by about 7 mV for its 20 ns. DISCHL falls at
* the same moment and returns that charge through 16 fF. The 12.5 kohm keeps
* the MIM largely off the carrier and passes the step in about 0.3 ns.
* 16 fF
xckp TAPP KP sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
* 16 fF, matches the P side
xckn TAPN KN sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
* 12.5 kohm
xrkp KP DISCHL VSS sky130_fd_pr__res_high_po w=0.35 l=10
* 12.5 kohm, matches the P side
xrkn KN DISCHL VSS sky130_fd_pr__res_high_po w=0.35 l=10

* followers
* The followers are native 3.3 V devices, because the tap swings below ground
* and up to 1.4 V with VDB at 0.15 V.
* 14 um2 each; with their wiring and the kick compensation the drain sees
* about 11 fF with TEST low and 8 fF while reading (law deck, extracted)
xfp FD TAPP PEAK VSS sky130_fd_pr__nfet_03v3_nvt w=28 l=0.5 nf=4 ad=4.06 as=6.09 pd=15.16 ps=22.74
* same as the P follower, interdigitated with it
xfn FD TAPN PEAK VSS sky130_fd_pr__nfet_03v3_nvt w=28 l=0.5 nf=4 ad=4.06 as=6.09 pd=15.16 ps=22.74
* end fingers of the interdigitated pair, tied off
xdummy VSS VSS VSS VSS sky130_fd_pr__nfet_03v3_nvt w=14 l=0.5 nf=2 ad=2.03 as=4.06 pd=7.58 ps=15.16

* follower drain switch, open while DISCH is high
* 40 um, FD within 15 mV of VDD while reading
xsw FD DISCHL VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=22.3 ps=27.9

* peak hold
* 450 uA, three eighths of NB. PEAK falls about 0.3 V between crests, so
* the followers conduct over a wide angle and a reading follows the drain's
* fundamental more than its crest: the harmonics of code 63 at ff_cold move
* it by 0.1 dB where a 150 uA sink let them move it by 0.7 dB
xsink PEAK NB VSS VSS sky130_fd_pr__nfet_01v8 w=81 l=1 nf=9 ad=11.75 as=13.05 pd=43.11 ps=47.9
* 32 um, holds PEAK near VSS against the follower channel charge
xrst PEAK DISCHL VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=18.32 ps=22.9
* 0.5 pF, small enough for the followers to restore at every crest
xch PEAK VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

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
