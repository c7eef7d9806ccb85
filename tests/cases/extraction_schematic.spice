* small follower, schematic
.subckt follower IN OUT BIAS
+ VDD VSS
XF VDD IN OUT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
XB OUT BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends follower
