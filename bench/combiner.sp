* hustel_combiner linear deck: ideal current into each primary, 50 ohm at RFOUT
.param fcarrier=1.6e9
.param cdrain=0.500p
* drain capacitance at the binding corners, from the same drain run of the
* extracted array and detector at 1.6 GHz with each corner's models and
* supplies (make combiner-drains); the corner tuning and record use them
.param cdrain_ss_hot=0.507p cdrain_ff_cold=0.496p

.include spice/hustel_combiner.spice

VVDRAIN vdrain 0 2.5

* differential drive, 1 A into every primary
XDIFF dp0 dn0 dp1 dn1 dp2 dn2 dp3 dn3 vdrain rfout 0 hustel_combiner fcarrier={fcarrier}
IDIFF0 dn0 dp0 dc 0 ac 1
IDIFF1 dn1 dp1 dc 0 ac 1
IDIFF2 dn2 dp2 dc 0 ac 1
IDIFF3 dn3 dp3 dc 0 ac 1
CDP0 dp0 0 {cdrain}
CDN0 dn0 0 {cdrain}
CDP1 dp1 0 {cdrain}
CDN1 dn1 0 {cdrain}
CDP2 dp2 0 {cdrain}
CDN2 dn2 0 {cdrain}
CDP3 dp3 0 {cdrain}
CDN3 dn3 0 {cdrain}
RLOAD rfout 0 50

* common-mode drive, 1 A into every drain, as the even harmonics arrive
XCOMMON cp0 cn0 cp1 cn1 cp2 cn2 cp3 cn3 vdrain crfout 0 hustel_combiner fcarrier={fcarrier}
ICP0 0 cp0 dc 0 ac 1
ICN0 0 cn0 dc 0 ac 1
ICP1 0 cp1 dc 0 ac 1
ICN1 0 cn1 dc 0 ac 1
ICP2 0 cp2 dc 0 ac 1
ICN2 0 cn2 dc 0 ac 1
ICP3 0 cp3 dc 0 ac 1
ICN3 0 cn3 dc 0 ac 1
CCP0 cp0 0 {cdrain}
CCN0 cn0 0 {cdrain}
CCP1 cp1 0 {cdrain}
CCN1 cn1 0 {cdrain}
CCP2 cp2 0 {cdrain}
CCN2 cn2 0 {cdrain}
CCP3 cp3 0 {cdrain}
CCN3 cn3 0 {cdrain}
RCLOAD crfout 0 50

* the carrier and its harmonics up to the sixth
.ac lin 6 {fcarrier} {6*fcarrier}
.print ac vm(dp0,dn0) vm(dp1,dn1) vm(dp2,dn2) vm(dp3,dn3) vm(rfout) vm(cp0) vm(cn0) vm(cp3) vm(cn3)
.end
