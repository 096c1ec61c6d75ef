glean_lsup_ss_x1 input_limits at max_transition and min_pulse_width, and a case past each

.include corner.inc
.include dut.cir

.param max_transition=1n min_pulse_width=2.5n
.param tstart=1n

* 20 to 80 percent edges, pulse width between the 50 percent points
.param ramp={max_transition/0.6} ramp_past={1.1*max_transition/0.6} width_past={0.9*min_pulse_width}

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vtransition transition 0 {max_transition*1e9}
vwidth width 0 {min_pulse_width*1e9}

va_limit a_limit 0 pwl(0 0 {tstart} 0 {tstart+ramp} {vdd} {tstart+min_pulse_width} {vdd} {tstart+min_pulse_width+ramp} 0)
Xlimit a_limit y_limit vdd vddh 0 dut
cload_limit y_limit 0 10f

va_edge a_edge 0 pwl(0 0 {tstart} 0 {tstart+ramp_past} {vdd} {tstart+min_pulse_width} {vdd} {tstart+min_pulse_width+ramp_past} 0)
Xedge a_edge y_edge vdd vddh 0 dut
cload_edge y_edge 0 10f

va_width a_width 0 pwl(0 0 {tstart} 0 {tstart+ramp} {vdd} {tstart+width_past} {vdd} {tstart+width_past+ramp} 0)
Xwidth a_width y_width vdd vddh 0 dut
cload_width y_width 0 10f

.ic v(xlimit.x1.ctrl)=0 v(xedge.x1.ctrl)=0 v(xwidth.x1.ctrl)=0

.control
set num_threads=1
save v(vdd) v(vddh) v(transition) v(width) v(a_limit) v(y_limit) v(a_edge) v(y_edge) v(a_width) v(y_width)
stop after 80000
tran 2p 16n

let ahalf = v(vdd)[0]/2
let transition_ns = v(transition)[0]
let width_ns = v(width)[0]
echo "max_transition_ns = $&transition_ns"
echo "min_pulse_width_ns = $&width_ns"

* y must reach its high level, and be back low one period after a falls
meas tran limit_fall when v(a_limit)=$&ahalf fall=1
let limit_end = limit_fall + 5n
meas tran limit_high max v(y_limit) from=0 to=$&limit_end
meas tran limit_low find v(y_limit) at=$&limit_end
echo "y_high_v = $&limit_high"
echo "y_low_v = $&limit_low"

meas tran edge_fall when v(a_edge)=$&ahalf fall=1
let edge_end = edge_fall + 5n
meas tran edge_high max v(y_edge) from=0 to=$&edge_end
meas tran edge_low find v(y_edge) at=$&edge_end
echo "past_edge_y_high_v = $&edge_high"
echo "past_edge_y_low_v = $&edge_low"

meas tran width_fall when v(a_width)=$&ahalf fall=1
let width_end = width_fall + 5n
meas tran width_high max v(y_width) from=0 to=$&width_end
meas tran width_low find v(y_width) at=$&width_end
echo "past_width_y_high_v = $&width_high"
echo "past_width_y_low_v = $&width_low"
quit
.endc

.end
