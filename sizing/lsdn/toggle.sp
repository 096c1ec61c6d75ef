glean_lsdn_ss_x1 toggle delay and energy at 200 MHz into 10 fF
.include corner.inc
.include dut.cir

.param period=5n edge={0.1n/0.6}
.param start=2n load=10f

Vvdd vdd 0 {vdd}
Vvddh vddh 0 {vddh}
Va a 0 pulse(0 {vddh} {start} {edge} {edge} {period/2-edge} {period})
Xdut a y vdd vddh 0 dut
Cload y 0 {load}

.ic v(xdut.x1.ctrl)=0

.control
set num_threads=1
stop after 65000
tran 1p 32n 0 5p

* the fourth cycle, away from the starting state
let rail_a = v(vddh)[0]
let rail_y = v(vdd)[0]
let half_a = rail_a/2
let half_y = rail_y/2
meas tran a_rise when v(a)=half_a rise=4
meas tran y_rise when v(y)=half_y rise=4
meas tran a_fall when v(a)=half_a fall=4
meas tran y_fall when v(y)=half_y fall=4
let delay_rise = (y_rise - a_rise)*1e9
let delay_fall = (y_fall - a_fall)*1e9
echo "delay_rise_ns = $&delay_rise"
echo "delay_fall_ns = $&delay_fall"

* charge drawn from each rail over one period
let i_vdd = -i(vvdd)
let i_vddh = -i(vvddh)
let i_a = -i(va)
let i_a_drawn = (i_a + abs(i_a))/2
meas tran q_vdd integ i_vdd from=17n to=22n
meas tran q_vddh integ i_vddh from=17n to=22n
meas tran q_a integ i_a_drawn from=17n to=22n
let energy_vdd = q_vdd*rail_y*1e15
let energy_vddh = q_vddh*rail_a*1e15
let energy_a = q_a*rail_a*1e15
let energy_total = energy_vdd + energy_vddh + energy_a
echo "energy_vdd_fj = $&energy_vdd"
echo "energy_vddh_fj = $&energy_vddh"
echo "energy_a_fj = $&energy_a"
echo "energy_total_fj = $&energy_total"
quit
.endc
.end
