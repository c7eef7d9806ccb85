* hustel_way: one combining way

.subckt hustel_way KP KN G0 G1 G2 U1 U2 U3 U4 U5 U6 U7 VDB NB DISCH IREF DP DN TP TN HOLD VDRAIN VDD VSS
XDRIVE KP KN G0 G1 G2 U1 U2 U3 U4 U5 U6 U7
+ SP0 SP1 SP2 SP3 SP4 SP5 SP6 SP7 SP8 SP9 SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7 SN8 SN9 VDD VSS hustel_drive
XARRAY SP0 SP1 SP2 SP3 SP4 SP5 SP6 SP7 SP8 SP9 SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7 SN8 SN9
+ VCAS DP DN VSS hustel_array
XBIAS VDRAIN IREF VCAS VDD VSS hustel_bias
XDET TP TN VDB NB DISCH HOLD VDD VSS hustel_detector
.ends hustel_way
