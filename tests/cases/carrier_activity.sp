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
XC carp carn vdd vdd vdd vdd vdd vdd g0 g1 g2 g3 g4 g5 kp0 kn0 kp1 kn1 kp2 kn2 kp3 kn3 vdd 0 hustel_carrier
CLOADP kp0 0 20f
CLOADN kn0 0 20f

.csparam vdd={vdd}
.tran 5p 26n
.control
run
let vmid = vdd[0] / 2
meas tran on_first when v(g5)=$&vmid rise=1
meas tran off_high when v(g5)=$&vmid fall=1
meas tran on_again when v(g5)=$&vmid rise=2
meas tran off_low when v(g5)=$&vmid fall=2
meas tran g5_running min v(g5) from=4n to=12n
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
echo "running_min_v = $&g5_running"
echo "duty_pct = $&duty_pct"
.endc
.end
