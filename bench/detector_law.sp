* detector_law: one way's detector, the replica and the mux against drain amplitude

* The detectors are the drawn one as extracted (make layout), on the tap
* junctions of the combiner itself, whose drains are driven as sines.
.include $ROOT/build/layout/hustel_detector.spice
.include spice/hustel_replica.spice
.include spice/hustel_mux.spice
.include spice/hustel_combiner.spice

.param fc=1.6e9
.param amp=0.5
.param tc={1/fc}
.param edge=50p
.param strobe=2n

* timeline
* reset until t1, way 0 selected from t1 to t2, STROBE from t2 to t3, then the replica
.param t1={12*tc}
.param t2={t1+18*tc}
.param t3={t2+strobe}

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0
vvdrain vdrain 0 {vdrain}

* drains of all four ways
vdp dp 0 sin({vdrain} {amp} {fc} 0 0 0)
vdn dn 0 sin({vdrain} {-amp} {fc} 0 0 0)
xcomb dp dn dp dn dp dn dp dn tp0 tn0 tp1 tn1 tp2 tn2 tp3 tn3 vdrain rfout vss hustel_combiner fcarrier={fc}
rload rfout 0 50

* tap current of way 0
vtapp tp0 tap0 0

* control lines through the chip's kit buffers
vdisch dischsrc 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd} {t3} {vdd} {t3+edge} 0)
vs0 s0src 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t2} {vdd} {t2+edge} 0)
vs4 s4src 0 pwl(0 0 {t3} 0 {t3+edge} {vdd})
xbdisch dischsrc vss vss vdd vdd disch sky130_fd_sc_hd__buf_8
xbs0 s0src vss vss vdd vdd s0 sky130_fd_sc_hd__buf_2
xbs4 s4src vss vss vdd vdd s4 sky130_fd_sc_hd__buf_2

* blocks, with all four ways on the shared references
xdet tap0 tn0 vdb nb disch hold0 vdd vss hustel_detector
xdet1 tp1 tn1 vdb nb disch hold1 vdd vss hustel_detector
xdet2 tp2 tn2 vdb nb disch hold2 vdd vss hustel_detector
xdet3 tp3 tn3 vdb nb disch hold3 vdd vss hustel_detector
xrep disch vdb nb rhold vdd vss hustel_replica
xmux hold0 hold1 hold2 hold3 rhold s0 vss vss vss s4 disch atest vdd vss hustel_mux

* test pin load
catest atest 0 5p
ratest atest 0 1meg

.control
set num_threads=1
save v(atest) v(hold0) v(rhold) v(xdet.peak) v(xrep.rpeak) v(vdb) v(dp) v(disch) v(tp0) v(tn0) i(vtapp) i(vvdd)

* law points: below code 16 at ss_hot, the trim codes at 2.1 V * code / 63, and up
* to 3.2 V, above the held code-63 crest at ff_cold
set amplitudes = ( 0.35 0.45 0.533333 0.8 1.066667 1.333333 1.6 1.866667 2.1 2.4 2.7 3.0 3.2 )
set labels = ( a0350 a0450 c16 c24 c32 c40 c48 c56 c63 a2400 a2700 a3000 a3200 )
set points = 13

* worst figures over the points, kept as strings because every run starts a new plot
set gate_worst = 0
set trough_worst = 10
set hold_worst = 0
set atest_worst = 0
set settle_worst = 0

set k = 1
repeat $points
  alterparam amp = $amplitudes[$k]
  reset
  * run to cycle 18 after the replica's STROBE
  let sine = @vdp[sin]
  let stop = 48/sine[2] + 2.1n
  tran 5p $&stop 0 10p

  * timeline back from the sources
  let sine = @vdp[sin]
  let fcarrier = sine[2]
  let center = sine[0]
  let cycle = 1/fcarrier
  let vddv = @vvdd[dc]
  meas tran tone when v(disch)=vddv/2 fall=1
  meas tran tthree when v(disch)=vddv/2 fall=2
  let way_from = tone + 8*cycle
  let way_to = tone + 18*cycle
  let way_early = tone + 9*cycle
  let way_late = tone + 17*cycle
  let rep_from = tthree + 8*cycle
  let rep_to = tthree + 18*cycle
  let rep_early = tthree + 9*cycle
  let rep_late = tthree + 17*cycle
  let tail = tthree - 0.35n
  let tail_end = tthree - 0.05n
  let disch_from = 6*cycle
  let disch_to = 12*cycle

  * readings over cycles 8 to 18 after the STROBE, and their first and last cycles
  meas tran way avg v(atest) from=$&way_from to=$&way_to
  meas tran way_first avg v(atest) from=$&way_from to=$&way_early
  meas tran way_last avg v(atest) from=$&way_late to=$&way_to
  meas tran rep avg v(atest) from=$&rep_from to=$&rep_to
  meas tran rep_first avg v(atest) from=$&rep_from to=$&rep_early
  meas tran rep_last avg v(atest) from=$&rep_late to=$&rep_to

  * tap, gate and reference during the reading
  meas tran tap_max max v(tp0) from=$&way_from to=$&way_to
  meas tran tap_min min v(tp0) from=$&way_from to=$&way_to
  meas tran gate_p max v(tp0) from=$&disch_from to=$&rep_to
  meas tran gate_n max v(tn0) from=$&disch_from to=$&rep_to
  meas tran trough_p min v(tp0) from=$&disch_from to=$&rep_to
  meas tran trough_n min v(tn0) from=$&disch_from to=$&rep_to
  meas tran vdb_mean avg v(vdb) from=$&way_from to=$&way_to

  * holds, peaks and pin over the last 0.3 ns of the 2 ns DISCH after the way 0 reading
  meas tran hold_hi max v(hold0) from=$&tail to=$&tail_end
  meas tran hold_lo min v(hold0) from=$&tail to=$&tail_end
  meas tran rhold_hi max v(rhold) from=$&tail to=$&tail_end
  meas tran rhold_lo min v(rhold) from=$&tail to=$&tail_end
  meas tran peak_hi max v(xdet.peak) from=$&tail to=$&tail_end
  meas tran peak_lo min v(xdet.peak) from=$&tail to=$&tail_end
  meas tran rpeak_hi max v(xrep.rpeak) from=$&tail to=$&tail_end
  meas tran rpeak_lo min v(xrep.rpeak) from=$&tail to=$&tail_end
  meas tran atest_hi max v(atest) from=$&tail to=$&tail_end
  meas tran atest_lo min v(atest) from=$&tail to=$&tail_end

  * tap load at the carrier, with DISCH high and during the reading, over whole cycles
  let vq = v(tp0)*sin(2*pi*fcarrier*time)
  let vi = v(tp0)*cos(2*pi*fcarrier*time)
  let iq = i(vtapp)*sin(2*pi*fcarrier*time)
  let ii = i(vtapp)*cos(2*pi*fcarrier*time)
  meas tran disch_vq integ vq from=$&disch_from to=$&disch_to
  meas tran disch_vi integ vi from=$&disch_from to=$&disch_to
  meas tran disch_iq integ iq from=$&disch_from to=$&disch_to
  meas tran disch_ii integ ii from=$&disch_from to=$&disch_to
  meas tran read_vq integ vq from=$&way_from to=$&way_to
  meas tran read_vi integ vi from=$&way_from to=$&way_to
  meas tran read_iq integ iq from=$&way_from to=$&way_to
  meas tran read_ii integ ii from=$&way_from to=$&way_to

  * supply current
  meas tran idisch avg i(vvdd) from=$&disch_from to=$&disch_to
  meas tran irun avg i(vvdd) from=$&way_from to=$&way_to

  let way_mv = way*1000
  let rep_mv = rep*1000
  let diff_mv = (way - rep)*1000
  let settle_db = 20*log10((way_last - rep_last)/(way_first - rep_first))
  let rep_settle_mv = (rep_last - rep_first)*1000
  let tap_mv = (tap_max - tap_min)*500
  let gate_v = max(gate_p, gate_n)
  let trough_v = min(trough_p, trough_n)
  let vdb_mv = vdb_mean*1000
  let hold_mv = max(max(abs(hold_hi), abs(hold_lo)), max(abs(rhold_hi), abs(rhold_lo)))*1000
  let peak_mv = max(max(abs(peak_hi), abs(peak_lo)), max(abs(rpeak_hi), abs(rpeak_lo)))*1000
  let hold_mv = max(hold_mv, peak_mv)
  let atest_mv = max(abs(atest_hi), abs(atest_lo))*1000
  * C from the quadrature current, G from the in-phase current, as the drain
  * sees them: the tap's admittance times the square of the tap over the drain
  let amp_v = sine[1]
  let disch_span = disch_to - disch_from
  let read_span = way_to - way_from
  let disch_load_ff = 4*(disch_ii*disch_vq - disch_iq*disch_vi)/(2*pi*fcarrier*disch_span^2*amp_v^2)*1e15
  let read_load_ff = 4*(read_ii*read_vq - read_iq*read_vi)/(2*pi*fcarrier*read_span^2*amp_v^2)*1e15
  let read_load_kohm = read_span^2*amp_v^2/(4*(read_iq*read_vq + read_ii*read_vi))/1000
  let idisch_ua = -idisch*1e6
  let irun_ua = -irun*1e6

  set label = $labels[$k]
  echo "way_mv_$label = $&way_mv"
  echo "replica_mv_$label = $&rep_mv"
  echo "diff_mv_$label = $&diff_mv"
  echo "settle_db_$label = $&settle_db"
  echo "replica_settle_mv_$label = $&rep_settle_mv"
  echo "tap_mv_$label = $&tap_mv"
  echo "gate_peak_v_$label = $&gate_v"
  echo "gate_trough_v_$label = $&trough_v"
  echo "vdb_mv_$label = $&vdb_mv"
  echo "hold_end_disch_mv_$label = $&hold_mv"
  echo "atest_end_disch_mv_$label = $&atest_mv"
  echo "tap_load_disch_ff_$label = $&disch_load_ff"
  echo "tap_load_read_ff_$label = $&read_load_ff"
  echo "tap_load_read_kohm_$label = $&read_load_kohm"
  echo "vdd_disch_ua_$label = $&idisch_ua"
  echo "vdd_run_ua_$label = $&irun_ua"

  let worst = max($gate_worst, gate_v)
  set gate_worst = "$&worst"
  let worst = min($trough_worst, trough_v)
  set trough_worst = "$&worst"
  let worst = max($hold_worst, hold_mv)
  set hold_worst = "$&worst"
  let worst = max($atest_worst, atest_mv)
  set atest_worst = "$&worst"
  let worst = max($settle_worst, abs(settle_db))
  set settle_worst = "$&worst"
  let next = $k + 1
  set k = "$&next"
end

echo "gate_peak_v = $gate_worst"
echo "gate_trough_v = $trough_worst"
echo "hold_end_disch_mv = $hold_worst"
echo "atest_end_disch_mv = $atest_worst"
echo "settling_db = $settle_worst"
echo "replica_mv = $&rep_mv"
.endc

.end
