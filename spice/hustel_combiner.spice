* hustel_combiner: four-way series-combining transformer with balance compensation

* Lumped model of the transformer, which stays outside the drawn core. Each
* primary is a centre-tapped winding of two equal halves on VDRAIN. The halves
* couple to each other at 0.75 and to their own segment at 0.7016, so the whole
* primary couples to its segment at exactly 0.75. Series resistances set the
* differential Q of every primary and every segment to 12 at fcarrier.
* The secondary chain runs RFOUT, S0, S1, S2, S3, C_bc, VSS, and way k drives
* segment Sk, so way 0 sits at the output end.

.subckt hustel_combiner DP0 DN0 DP1 DN1 DP2 DN2 DP3 DN3 VDRAIN RFOUT VSS fcarrier=1.6e9

* windings
* half 6.3 nH, whole primary 22 nH: per-way load near 300 ohm with the array drains
.param lhalf=6.3n
* segment 1.5 nH: sets the 300 ohm per-way load from 50 ohm
.param lseg=1.5n
.param kpp=0.75 kps=0.7016 qwind=12
.param omega={6.283185307*fcarrier}
.param rhalf={omega*lhalf*(1+kpp)/qwind}
.param rseg={omega*lseg/qwind}

* way 0
LA0 DP0 XA0 {lhalf}
RA0 XA0 VDRAIN {rhalf}
LB0 XB0 DN0 {lhalf}
RB0 VDRAIN XB0 {rhalf}
LS0 RFOUT YS0 {lseg}
RS0 YS0 S1 {rseg}
KAB0 LA0 LB0 {kpp}
KAS0 LA0 LS0 {kps}
KBS0 LB0 LS0 {kps}

* way 1
LA1 DP1 XA1 {lhalf}
RA1 XA1 VDRAIN {rhalf}
LB1 XB1 DN1 {lhalf}
RB1 VDRAIN XB1 {rhalf}
LS1 S1 YS1 {lseg}
RS1 YS1 S2 {rseg}
KAB1 LA1 LB1 {kpp}
KAS1 LA1 LS1 {kps}
KBS1 LB1 LS1 {kps}

* way 2
LA2 DP2 XA2 {lhalf}
RA2 XA2 VDRAIN {rhalf}
LB2 XB2 DN2 {lhalf}
RB2 VDRAIN XB2 {rhalf}
LS2 S2 YS2 {lseg}
RS2 YS2 S3 {rseg}
KAB2 LA2 LB2 {kpp}
KAS2 LA2 LS2 {kps}
KBS2 LB2 LS2 {kps}

* way 3
LA3 DP3 XA3 {lhalf}
RA3 XA3 VDRAIN {rhalf}
LB3 XB3 DN3 {lhalf}
RB3 VDRAIN XB3 {rhalf}
LS3 S3 YS3 {lseg}
RS3 YS3 S4 {rseg}
KAB3 LA3 LB3 {kpp}
KAS3 LA3 LS3 {kps}
KBS3 LB3 LS3 {kps}

* segment parasitics, 200 fF to VSS at each end, 50 fF from each end to its primary
CGA0 RFOUT VSS 200f
CGB0 S1 VSS 200f
CPA0 RFOUT DP0 50f
CPB0 S1 DN0 50f
CGA1 S1 VSS 200f
CGB1 S2 VSS 200f
CPA1 S1 DP1 50f
CPB1 S2 DN1 50f
CGA2 S2 VSS 200f
CGB2 S3 VSS 200f
CPA2 S2 DP2 50f
CPB2 S3 DN2 50f
CGA3 S3 VSS 200f
CGB3 S4 VSS 200f
CPA3 S3 DP3 50f
CPB3 S4 DN3 50f

* C_in across each primary
XCIN0 DP0 DN0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF trim, the array drains carry the rest
XCIN1 DP1 DN1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF
XCIN2 DP2 DN2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF
XCIN3 DP3 DN3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF

* C_out at the output
XCOUT RFOUT VSS sky130_fd_pr__cap_mim_m3_1 w=8.79 l=8.79 $ 160 fF

* C_bc in series at the ground end
XCBC S4 VSS sky130_fd_pr__cap_mim_m3_1 w=37.1 l=37.1 m=4 $ 11 pF from equations (1) to (3), then swept
.ends hustel_combiner
