* hustel_replica: zero-reading follower pair and detector references

.subckt hustel_replica DISCH VDB NB RHOLD VDD VSS

* VDB reference
* 2.7 kohm, about 400 uA
xrtop VDD VDB VSS sky130_fd_pr__res_high_po w=1 l=7.1
* 16 followers wide at 400 uA, replica density, VDB near 300 ohm
xdiode VDB VDB VREF VSS sky130_fd_pr__nfet_01v8 w=640 l=0.5 nf=128 ad=93 as=94 pd=40 ps=40
* 125 ohm, keeps VDB low for gate headroom
xrlow VREF VSS VSS sky130_fd_pr__res_high_po w=4 l=0.3

* sink reference
* 44 kohm, about 25 uA
xrnb VDD NB VSS sky130_fd_pr__res_high_po w=0.35 l=47
* sink unit, weak inversion for a low saturation voltage
xnb NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=10.6 ps=21.2

* reference decoupling
* 4 pF, absorbs the tap charge of four ways at each DISCH edge
xcvdb VDB VSS sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
* 1 pF
xcnb NB VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* replica followers
* matched to the detector followers
xfa RFD VDB RHOLD VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=22.3 ps=27.9
* matched to the detector followers
xfb RFD VDB RHOLD VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=22.3 ps=27.9

* drain switch, sink, reset and hold as in the detector
* same as the detector
xsw RFD DISCH VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=22.3 ps=27.9
* same as the detector, 50 uA
xsink RHOLD NB VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=21.2 ps=31.8
* same as the detector
xrst RHOLD DISCH VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=18.4 ps=23
* same as the detector
xch RHOLD VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* wire loads
cwvdb VDB VSS 80f
cwnb NB VSS 80f

.ends hustel_replica
