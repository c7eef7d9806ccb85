* hustel_detector: drain peak detector of one way

.subckt hustel_detector DP DN VDB NB DISCH HOLD VDD VSS

* drain taps
* 130 fF series, 0.3 V tap at code 16 and 48 to 55 fF on the drain
xcsp TAPP DP sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
* 130 fF series, matches the P side
xcsn TAPN DN sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
* 15 fF shunt, trims the ratio on top of the gate load
xcpp TAPP VSS sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
* 15 fF shunt, matches the P side
xcpn TAPN VSS sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6

* tap bias
* 10 kohm, tap level recovers in 1.5 ns after DISCH
xrbp TAPP VDB VSS sky130_fd_pr__res_high_po w=0.35 l=10.5
* 10 kohm, matches the P side
xrbn TAPN VDB VSS sky130_fd_pr__res_high_po w=0.35 l=10.5

* followers
* 20 um2 for matching, strong enough to charge the 5 pF pin
xfp FD TAPP HOLD VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=22.3 ps=27.9
* same as the P follower
xfn FD TAPN HOLD VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=22.3 ps=27.9

* drain switch, open while DISCH is high
* 40 um, small drop at the charging peaks
xsw FD DISCH VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=22.3 ps=27.9

* sink and reset
* 2x the reference unit, 50 uA
xsink HOLD NB VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=21.2 ps=31.8
* 32 um, holds the hold near VSS against gate coupling
xrst HOLD DISCH VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=18.4 ps=23

* hold
* 1 pF, carrier ripple under 20 mV while reset
xch HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* wire loads
cwtapp TAPP VSS 4f
cwtapn TAPN VSS 4f

.ends hustel_detector
