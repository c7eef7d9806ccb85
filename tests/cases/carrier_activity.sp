* carrier_activity: the carrier block alone, carrier stopped high, restarted, stopped low

.include spice/hustel_carrier.spice

* carrier at 1.2 GHz from 2 to 12.2 ns and 16 to 22 ns, held high in between, low at the end
VVDD vdd 0 {vdd}
BCP cpx 0 v={ (time>2n && time<12.2n) || (time>16n && time<22n) ? (sin(6.2832*1.2e9*(time-2n))>0 ? vdd : 0) : (time>=12.2n && time<=16n ? vdd : 0) }
BCN cnx 0 v={vdd-v(cpx)}
RCP cpx carp 50
RCN cnx carn 50
* 50 ohm with 0.6 pF gives edges near 60 ps
CEP carp 0 0.6p
CEN carn 0 0.6p
XC carp carn vdd vdd vdd vdd vdd vdd g0 g1 g2 u1 u2 u3 u4 u5 u6 u7 kp0 kn0 kp1 kn1 kp2 kn2 kp3 kn3 vdd 0 hustel_carrier
CLOADP kp0 0 20f
* four ways' NAND inputs on every unary line
CU1 u1 0 48f
CU2 u2 0 48f
CU3 u3 0 48f
CU4 u4 0 48f
CU5 u5 0 48f
CU6 u6 0 48f
CU7 u7 0 48f
CLOADN kn0 0 20f

.csparam vdd={vdd}
.tran 5p 26n
.control
run
let vmid = vdd[0] / 2
meas tran on_first when v(g0)=$&vmid rise=1
meas tran off_high when v(g0)=$&vmid fall=1
meas tran on_again when v(g0)=$&vmid rise=2
meas tran off_low when v(g0)=$&vmid fall=2
meas tran g0_running min v(g0) from=4n to=12n
meas tran u1_running min v(u1) from=6n to=12n
meas tran u7_running min v(u7) from=6n to=12n
* each unary line against the one before, the first against the binary lines
meas tran u1_off when v(u1)=$&vmid fall=1
meas tran u2_off when v(u2)=$&vmid fall=1
meas tran u3_off when v(u3)=$&vmid fall=1
meas tran u4_off when v(u4)=$&vmid fall=1
meas tran u5_off when v(u5)=$&vmid fall=1
meas tran u6_off when v(u6)=$&vmid fall=1
meas tran u7_off when v(u7)=$&vmid fall=1
meas tran u1_on when v(u1)=$&vmid rise=2
meas tran u2_on when v(u2)=$&vmid rise=2
meas tran u3_on when v(u3)=$&vmid rise=2
meas tran u4_on when v(u4)=$&vmid rise=2
meas tran u5_on when v(u5)=$&vmid rise=2
meas tran u6_on when v(u6)=$&vmid rise=2
meas tran u7_on when v(u7)=$&vmid rise=2
meas tran kp_duty avg v(kp0) from=5n to=10n
let start_ns = (on_first - 2n) * 1e9
let stop_high_ns = (off_high - 12.2n) * 1e9
let restart_ns = (on_again - 16n) * 1e9
let stop_low_ns = (off_low - 22n) * 1e9
let duty_pct = 100 * kp_duty / vdd[0]
echo "start_ns = $&start_ns"
echo "stop_high_ns = $&stop_high_ns"
echo "restart_ns = $&restart_ns"
echo "stop_low_ns = $&stop_low_ns"
let unary_min = min(u1_running, u7_running)
let grade_off_ns = (u7_off - u1_off) * 1e9 / 6
let grade_on_ns = (u7_on - u1_on) * 1e9 / 6
let first_off_ns = (u1_off - off_high) * 1e9
let first_on_ns = (u1_on - on_again) * 1e9
compose offs values $&off_high $&u1_off $&u2_off $&u3_off $&u4_off $&u5_off $&u6_off $&u7_off
compose ons values $&on_again $&u1_on $&u2_on $&u3_on $&u4_on $&u5_on $&u6_on $&u7_on
let gaps_off = (offs[1,7] - offs[0,6]) * 1e9
let gaps_on = (ons[1,7] - ons[0,6]) * 1e9
let gap_off_min_ns = vecmin(gaps_off)
let gap_off_max_ns = vecmax(gaps_off)
let gap_on_min_ns = vecmin(gaps_on)
let gap_on_max_ns = vecmax(gaps_on)
let last_off_ns = (u7_off - 12.2n) * 1e9
echo "running_min_v = $&g0_running"
echo "unary_min_v = $&unary_min"
echo "grade_off_ns = $&grade_off_ns"
echo "grade_on_ns = $&grade_on_ns"
echo "first_off_ns = $&first_off_ns"
echo "first_on_ns = $&first_on_ns"
echo "gap_off_min_ns = $&gap_off_min_ns"
echo "gap_off_max_ns = $&gap_off_max_ns"
echo "gap_on_min_ns = $&gap_on_min_ns"
echo "gap_on_max_ns = $&gap_on_max_ns"
echo "last_unary_off_ns = $&last_off_ns"
echo "duty_pct = $&duty_pct"
.endc
.end
