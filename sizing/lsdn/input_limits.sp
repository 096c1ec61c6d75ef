glean_lsdn_ss_x1 slowest edge and shortest high pulse on A, and a case past each
.include corner.inc
.include dut.cir

.param max_transition=1.2n min_pulse_width=2.5n
.param start=2n
.param edge={max_transition/0.6} edge_past={1.1*max_transition/0.6}
.param width_past={0.9*min_pulse_width}

Vvdd vdd 0 {vdd}
Vvddh vddh 0 {vddh}
Vtransition transition 0 {max_transition*1e9}
Vwidth width 0 {min_pulse_width*1e9}

Va_limit a_limit 0 pwl(0 0 {start} 0 {start+edge} {vddh} {start+min_pulse_width} {vddh} {start+min_pulse_width+edge} 0)
Xlimit a_limit y_limit vdd vddh 0 dut
Cload_limit y_limit 0 10f

Va_edge a_edge 0 pwl(0 0 {start} 0 {start+edge_past} {vddh} {start+min_pulse_width} {vddh} {start+min_pulse_width+edge_past} 0)
Xedge a_edge y_edge vdd vddh 0 dut
Cload_edge y_edge 0 10f

Va_width a_width 0 pwl(0 0 {start} 0 {start+edge} {vddh} {start+width_past} {vddh} {start+width_past+edge} 0)
Xwidth a_width y_width vdd vddh 0 dut
Cload_width y_width 0 10f

.ic v(xlimit.x1.ctrl)=0 v(xedge.x1.ctrl)=0 v(xwidth.x1.ctrl)=0

.control
set num_threads=1
stop after 25000
tran 2p 25n 0 10p

let rail_a = v(vddh)[0]
let half_a = rail_a/2
let limit_ns = v(transition)[0]
let width_ns = v(width)[0]
echo "max_transition_ns = $&limit_ns"
echo "min_pulse_width_ns = $&width_ns"

* Y must reach its high level and return low within one period after A falls
meas tran limit_fall when v(a_limit)=half_a fall=1
let limit_end = limit_fall + 5n
meas tran limit_high max v(y_limit) from=0 to=limit_end
meas tran limit_low find v(y_limit) at=limit_end
echo "y_high_v = $&limit_high"
echo "y_low_v = $&limit_low"

meas tran edge_fall when v(a_edge)=half_a fall=1
let edge_end = edge_fall + 5n
meas tran edge_high max v(y_edge) from=0 to=edge_end
meas tran edge_low find v(y_edge) at=edge_end
echo "past_edge_y_high_v = $&edge_high"
echo "past_edge_y_low_v = $&edge_low"

meas tran width_fall when v(a_width)=half_a fall=1
let width_end = width_fall + 5n
meas tran width_high max v(y_width) from=0 to=width_end
meas tran width_low find v(y_width) at=width_end
echo "past_width_y_high_v = $&width_high"
echo "past_width_y_low_v = $&width_low"
quit
.endc
.end
