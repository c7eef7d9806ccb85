* hustel_bias: cascode gate bias for one way

* The lower leg of the divider carries a replica of two array units, switch
* on and cascode diode-connected, so VCAS settles where the replica carries
* the upper leg's current and the array copies it. A plain divider held VCAS at
* 0.72 VDRAIN at every corner, which left the ss_hot cells with half the
* ff_cold current and let the RF drag VCAS 70 to 100 mV below its DC value
* through 10 kohm.

.subckt hustel_bias VDRAIN VCAS VDD VSS

* divider
XRTOP VDRAIN VCAS VSS sky130_fd_pr__res_high_po w=5.73 l=9.3 $ 600 ohm, about 1.2 mA into the replica at tt; sets the ff_cold drain peak near 5.43 V
XRBOT VCAS MID VSS sky130_fd_pr__res_high_po w=1 l=54 $ 18 kohm, keeps VCAS defined with the replica off
XRBOT2 MID VSS VSS sky130_fd_pr__res_high_po w=1 l=54 $ 18 kohm, bottom leg split in two equal bars

* replica of two units
XRCAS VCAS VCAS RSW VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=28 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ two 14 um cascode units, as in the array; two rather than four keep the stopped-carrier current of four ways near 5 mA
XRSW RSW VDD VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=4.4 nf=2 ad=0.638 as=1.276 pd=4.98 ps=9.96 $ two 2.2 um switch units, gate on like a conducting cell

* decoupling
XCDEC VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35 m=4 $ 10 pF, 3.5 times the cascode gate load

* wire loads
CWCAS VCAS VSS 40f
CWRSW RSW VSS 5f
.ends hustel_bias
