* hustel_bias: cascode gate bias for one way

* The lower leg of the divider carries a replica of four array units, switch
* on and cascode diode-connected, so VCAS settles where the replica carries
* the upper leg's current and the array copies it. A plain divider held VCAS at
* 0.72 VDRAIN at every corner, which left the ss_hot cells with half the
* ff_cold current and let the RF drag VCAS 70 to 100 mV below its DC value
* through 10 kohm.

.subckt hustel_bias VDRAIN VCAS VDD VSS

* divider
XRTOP VDRAIN VCAS VSS sky130_fd_pr__res_high_po w=5.73 l=4.0 $ 300 ohm, about 2.2 mA into the replica at tt; sets the ff_cold drain peak near 5.42 V
XRBOT VCAS MID VSS sky130_fd_pr__res_high_po w=1 l=54 $ 18 kohm, keeps VCAS defined with the replica off
XRBOT2 MID VSS VSS sky130_fd_pr__res_high_po w=1 l=54 $ 18 kohm, bottom leg split in two equal bars

* replica of four units
XRCAS VCAS VCAS RSW VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=56 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9 $ four 14 um cascode units, as in the array
XRSW RSW VDD VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=8.8 nf=4 ad=1.276 as=1.914 pd=9.96 ps=14.94 $ four 2.2 um switch units, gate on like a conducting cell

* decoupling
XCDEC VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35 m=4 $ 10 pF, 3.5 times the cascode gate load

* wire loads
CWCAS VCAS VSS 40f
CWRSW RSW VSS 5f
.ends hustel_bias
