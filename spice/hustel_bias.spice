* hustel_bias: cascode gate bias for one way

* VCAS sits at 0.72 VDRAIN, so it tracks the drain supply over corners.
* The divider runs about 50 uA. Its top and bottom legs use one poly width,
* so the ratio holds over process and temperature.

.subckt hustel_bias VDRAIN VCAS VSS

* divider
XRTOP VDRAIN VCAS VSS sky130_fd_pr__res_high_po w=1 l=42 $ 14 kohm, 0.28 of the string
XRBOT VCAS MID VSS sky130_fd_pr__res_high_po w=1 l=54 $ 18 kohm
XRBOT2 MID VSS VSS sky130_fd_pr__res_high_po w=1 l=54 $ 18 kohm, bottom leg split in two equal bars

* decoupling
XCDEC VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35 m=4 $ 10 pF, 3.5 times the cascode gate load

* wire loads
CWCAS VCAS VSS 40f
.ends hustel_bias
