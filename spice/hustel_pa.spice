* hustel_pa: four ways, carrier tree, combiner and test-pin path

.subckt hustel_pa CARP CARN C0 C1 C2 C3 C4 C5 SEL0 SEL1 SEL2 SEL3 SEL4 DISCH
+ RFOUT ATEST VDD VDRAIN VSS fcarrier=1.6e9
XCARRIER CARP CARN C0 C1 C2 C3 C4 C5 G0 G1 G2 U1 U2 U3 U4 U5 U6 U7
+ KP0 KN0 KP1 KN1 KP2 KN2 KP3 KN3 VDD VSS hustel_carrier
XWAY0 KP0 KN0 G0 G1 G2 U1 U2 U3 U4 U5 U6 U7 VDB NB DISCH IREF0 DP0 DN0 TP0 TN0 HOLD0 VDRAIN VDD VSS hustel_way
XWAY1 KP1 KN1 G0 G1 G2 U1 U2 U3 U4 U5 U6 U7 VDB NB DISCH IREF1 DP1 DN1 TP1 TN1 HOLD1 VDRAIN VDD VSS hustel_way
XWAY2 KP2 KN2 G0 G1 G2 U1 U2 U3 U4 U5 U6 U7 VDB NB DISCH IREF2 DP2 DN2 TP2 TN2 HOLD2 VDRAIN VDD VSS hustel_way
XWAY3 KP3 KN3 G0 G1 G2 U1 U2 U3 U4 U5 U6 U7 VDB NB DISCH IREF3 DP3 DN3 TP3 TN3 HOLD3 VDRAIN VDD VSS hustel_way
XCOMBINER DP0 DN0 DP1 DN1 DP2 DN2 DP3 DN3 TP0 TN0 TP1 TN1 TP2 TN2 TP3 TN3 VDRAIN RFOUT VSS hustel_combiner
+ fcarrier={fcarrier}
XREF IREF0 IREF1 IREF2 IREF3 VDD VSS hustel_ref
XREPLICA DISCH VDB NB RHOLD VDD VSS hustel_replica
XMUX HOLD0 HOLD1 HOLD2 HOLD3 RHOLD SEL0 SEL1 SEL2 SEL3 SEL4 DISCH ATEST VDD VSS hustel_mux
.ends hustel_pa
