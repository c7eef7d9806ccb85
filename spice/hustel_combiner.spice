* hustel_combiner: four-way series-combining transformer with balance compensation

.subckt hustel_combiner DP0 DN0 DP1 DN1 DP2 DN2 DP3 DN3 TP0 TN0 TP1 TN1 TP2 TN2 TP3 TN3
+ VDRAIN RFOUT VSS fcarrier=1.6e9

* windings
* Centred for the corners that bind (make combiner-tune, linear deck, every MIM
* at the kit's cap-high corner with the ss_hot drain, at cap-low with the
* ff_cold drain, doc/sweeps/combiner.txt), not for typical.
* half 2.99 nH (3.25 nH when centred at typical): 8% less raises the band's
* centre so that ss_hot, where every MIM is 11.5% high, keeps about 96 ohm real
* or more up to 2.0 GHz (78 with the typical centring), while the capacitance
* across each primary, which sets the 3f impedance on the ff_cold crest, stays
* where it was
.param lhalf=2.99n
* segment 0.851 nH, 8% less with the half, keeps the 50 ohm transformation
* and so the load level (ff_cold peak 258 ohm)
.param lseg=0.851n
* Each half couples to its segment at 0.7016, so that the whole primary
* couples to it at exactly 0.75.
.param kpp=0.75 kps=0.7016 qwind=12
.param omega={6.283185307*fcarrier}
* series resistances for a differential Q of 12 at the carrier
.param rhalf={omega*lhalf*(1+kpp)/qwind}
.param rseg={omega*lseg/qwind}

* way 0, at the output end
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

* way 3, at the C_bc end
LA3 DP3 XA3 {lhalf}
RA3 XA3 VDRAIN {rhalf}
LB3 XB3 DN3 {lhalf}
RB3 VDRAIN XB3 {rhalf}
LS3 S3 YS3 {lseg}
RS3 YS3 S4 {rseg}
KAB3 LA3 LB3 {kpp}
KAS3 LA3 LS3 {kps}
KBS3 LB3 LS3 {kps}

* segment parasitics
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

* C_in graded along the chain, largest at the output end; way 1 10% up from
* 69 fF with C_bc at 15 pF holds balance at 2.0 GHz to 4.7% at worst over
* the three capacitor corners
XCIN0 DP0 DN0 sky130_fd_pr__cap_mim_m3_1 w=8.06 l=8.06 $ 135 fF
XCIN1 DP1 DN1 sky130_fd_pr__cap_mim_m3_1 w=6.02 l=6.02 $ 76 fF
XCIN2 DP2 DN2 sky130_fd_pr__cap_mim_m3_1 w=3.53 l=3.53 $ 27 fF
XCIN3 DP3 DN3 sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00 $ 9 fF

* common-mode damping and detector taps
* DP and DN each reach a midpoint through 0.985 pF, and the midpoint reaches the
* centre tap through 30 ohm. The differential mode sees only 0.49 pF across the
* primary, so it is lossless tuning. The midpoint MIMs and C_bc below hold the
* corner tuning for 0.500 pF on each drain at tt, 0.507 at ss_hot and 0.496 at
* ff_cold (extracted array and detector, make combiner-drains, with the feed
* and tap wiring below), where it would move only way 2's C_in, by 6 fF. The
* midpoint MIMs are 5% under the typical centring (1.036 pF):
* any less raises the 3f impedance across the primary at cap low above the
* typical centring's (73.84 ohm on these drains, 73.85 here), so the windings,
* not these, move the centre.
* Each midpoint MIM is drawn as two in series, and the detector taps their
* junction (TPk, TNk), which carries 0.4 of the drain's swing about the
* midpoint whatever the MIM corner. The junction node is 4.1 pF, so the
* follower behind it reaches the drain as 0.16 of its own capacitance.
* 1.642 pF from the drain and 2.462 pF to the midpoint, 0.985 pF in series
XDPA0 DP0 TP0 sky130_fd_pr__cap_mim_m3_1 w=28.50 l=28.50
XDPB0 TP0 M0 sky130_fd_pr__cap_mim_m3_1 w=24.66 l=24.66 m=2
XDNA0 DN0 TN0 sky130_fd_pr__cap_mim_m3_1 w=28.50 l=28.50
XDNB0 TN0 M0 sky130_fd_pr__cap_mim_m3_1 w=24.66 l=24.66 m=2
XRM0 M0 VDRAIN VSS sky130_fd_pr__res_high_po w=5.73 l=0.83 m=4 $ 30 ohm, mostly contact heads
XDPA1 DP1 TP1 sky130_fd_pr__cap_mim_m3_1 w=28.50 l=28.50
XDPB1 TP1 M1 sky130_fd_pr__cap_mim_m3_1 w=24.66 l=24.66 m=2
XDNA1 DN1 TN1 sky130_fd_pr__cap_mim_m3_1 w=28.50 l=28.50
XDNB1 TN1 M1 sky130_fd_pr__cap_mim_m3_1 w=24.66 l=24.66 m=2
XRM1 M1 VDRAIN VSS sky130_fd_pr__res_high_po w=5.73 l=0.83 m=4
XDPA2 DP2 TP2 sky130_fd_pr__cap_mim_m3_1 w=28.50 l=28.50
XDPB2 TP2 M2 sky130_fd_pr__cap_mim_m3_1 w=24.66 l=24.66 m=2
XDNA2 DN2 TN2 sky130_fd_pr__cap_mim_m3_1 w=28.50 l=28.50
XDNB2 TN2 M2 sky130_fd_pr__cap_mim_m3_1 w=24.66 l=24.66 m=2
XRM2 M2 VDRAIN VSS sky130_fd_pr__res_high_po w=5.73 l=0.83 m=4
XDPA3 DP3 TP3 sky130_fd_pr__cap_mim_m3_1 w=28.50 l=28.50
XDPB3 TP3 M3 sky130_fd_pr__cap_mim_m3_1 w=24.66 l=24.66 m=2
XDNA3 DN3 TN3 sky130_fd_pr__cap_mim_m3_1 w=28.50 l=28.50
XDNB3 TN3 M3 sky130_fd_pr__cap_mim_m3_1 w=24.66 l=24.66 m=2
XRM3 M3 VDRAIN VSS sky130_fd_pr__res_high_po w=5.73 l=0.83 m=4

* C_out kept small, because more costs balance at 2.0 GHz; 0.112 pF (0.2 pF
* before) lifts the ss_hot real load at 2.0 GHz by about 2 ohm
XCOUT RFOUT VSS sky130_fd_pr__cap_mim_m3_1 w=7.34 l=7.34 $ 0.112 pF

* C_bc in series at the ground end, 15 pF (23.2 before): with the shorter
* windings it balances the ways at 2.0 GHz at every capacitor corner
XCBC S4 VSS sky130_fd_pr__cap_mim_m3_1 w=23.87 l=23.87 m=13 $ 15.00 pF, tuned with the C_in grading

* wire loads
* 7 fF of drain feed up to the primary and 6 fF of strap to the tap MIMs on
* every drain; the MIMs sit at the detector, so each junction has 2 fF of stub
CWDP0 DP0 VSS 13f
CWDN0 DN0 VSS 13f
CWDP1 DP1 VSS 13f
CWDN1 DN1 VSS 13f
CWDP2 DP2 VSS 13f
CWDN2 DN2 VSS 13f
CWDP3 DP3 VSS 13f
CWDN3 DN3 VSS 13f
CWTP0 TP0 VSS 2f
CWTN0 TN0 VSS 2f
CWTP1 TP1 VSS 2f
CWTN1 TN1 VSS 2f
CWTP2 TP2 VSS 2f
CWTN2 TN2 VSS 2f
CWTP3 TP3 VSS 2f
CWTN3 TN3 VSS 2f
.ends hustel_combiner
