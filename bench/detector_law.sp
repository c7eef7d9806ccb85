* detector_law: one way's detector, the replica and the mux against drain amplitude

.include spice/hustel_detector.spice
.include spice/hustel_replica.spice
.include spice/hustel_mux.spice

.param fc=1.6e9
.param code=63
.param amp={2.1*code/63}
.param tc={1/fc}
.param edge=50p

* timeline in carrier cycles
* t1: first DISCH falls and S0 rises, t2: STROBE for the replica, t3: it ends
.param t1={16*tc}
.param t2={56*tc}
.param t3={60*tc}

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* drains
vdp dpsrc 0 sin({vdrain} {amp} {fc} 0 0 0)
vdn dnsrc 0 sin({vdrain} {-amp} {fc} 0 0 0)
rdp dpsrc dp 5
rdn dnsrc dn 5

* control lines, 100 ohm and 50 ps edges
vdisch dischsrc 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd} {t3} {vdd} {t3+edge} 0)
vs0 s0src 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t2} {vdd} {t2+edge} 0)
vs4 s4src 0 pwl(0 0 {t3} 0 {t3+edge} {vdd})
rdisch dischsrc disch 100
rs0 s0src s0 100
rs4 s4src s4 100

* blocks, with all four ways on the shared references
xdet dp dn vdb nb disch hold0 vdd vss hustel_detector
xdet1 dp dn vdb nb disch hold1 vdd vss hustel_detector
xdet2 dp dn vdb nb disch hold2 vdd vss hustel_detector
xdet3 dp dn vdb nb disch hold3 vdd vss hustel_detector
xrep disch vdb nb rhold vdd vss hustel_replica
xmux hold0 hold1 hold2 hold3 rhold s0 vss vss vss s4 disch atest vdd vss hustel_mux

* test pin load
catest atest 0 5p
ratest atest 0 1meg

* The measurement windows below are in ns for fc = 1.6 GHz, so change them with fc.
.control
set num_threads=1
save v(atest) v(hold0) v(rhold) v(vdb) v(xdet.tapp) v(xdet.tapn) i(vvdd)
foreach c 16 24 32 40 48 56 63
  alterparam code = $c
  reset
  tran 5p 62.5n 0 10p
  meas tran way avg v(atest) from=28.75n to=35n
  meas tran wayearly avg v(atest) from=28.75n to=31.875n
  meas tran waylate avg v(atest) from=31.875n to=35n
  meas tran rep avg v(atest) from=56.25n to=62.5n
  meas tran tapmax max v(xdet.tapp) from=28.75n to=35n
  meas tran tapmin min v(xdet.tapp) from=28.75n to=35n
  meas tran vdbmean avg v(vdb) from=28.75n to=35n
  * reset level over the last carrier cycle of the second STROBE
  meas tran holdhi max v(hold0) from=36.8n to=37.45n
  meas tran holdlo min v(hold0) from=36.8n to=37.45n
  meas tran atesthi max v(atest) from=36.8n to=37.45n
  meas tran atestlo min v(atest) from=36.8n to=37.45n
  meas tran idisch avg i(vvdd) from=5n to=10n
  meas tran irun avg i(vvdd) from=28.75n to=35n
  let way_mv = way*1000
  let rep_mv = rep*1000
  let diff_mv = (way-rep)*1000
  let settle_mv = (waylate-wayearly)*1000
  let tap_mv = (tapmax-tapmin)*500
  let gate_v = tapmax
  let vdb_mv = vdbmean*1000
  let hold_mv = abs(holdhi)*1000
  if abs(holdlo) > abs(holdhi)
    let hold_mv = abs(holdlo)*1000
  end
  let atest_mv = abs(atesthi)*1000
  if abs(atestlo) > abs(atesthi)
    let atest_mv = abs(atestlo)*1000
  end
  let idisch_ua = -idisch*1e6
  let irun_ua = -irun*1e6
  echo "way_mv_c$c = $&way_mv"
  echo "replica_mv_c$c = $&rep_mv"
  echo "diff_mv_c$c = $&diff_mv"
  echo "settle_mv_c$c = $&settle_mv"
  echo "tap_mv_c$c = $&tap_mv"
  echo "gate_peak_v_c$c = $&gate_v"
  echo "vdb_mv_c$c = $&vdb_mv"
  echo "hold_end_disch_mv_c$c = $&hold_mv"
  echo "atest_end_disch_mv_c$c = $&atest_mv"
  echo "vdd_disch_ua_c$c = $&idisch_ua"
  echo "vdd_run_ua_c$c = $&irun_ua"
end
echo "replica_mv = $&rep_mv"
.endc

.end
