glean_lsdn_ss_x1 X floor after one high phase
.include corner.inc
.include dut.cir

.param period=5n edge={0.1n/0.6}
.param start=2n

Vvdd vdd 0 {vdd}
Vvddh vddh 0 {vddh}
Va a 0 pwl(0 0 {start} 0 {start+edge} {vddh} {start+period/2} {vddh} {start+period/2+edge} 0)
Xdut a y vdd vddh 0 dut
Cload y 0 10f

.ic v(xdut.x1.ctrl)=0

.control
set num_threads=1
stop after 25000
tran 1p 12n 0 5p

let rail_a = v(vddh)[0]
let half_a = rail_a/2
meas tran a_fall when v(a)=half_a fall=1
let phase_end = a_fall + 2.5n
meas tran x_phase_end find v(xdut.x1.x) at=phase_end
meas tran ctrl_at_fall find v(xdut.x1.ctrl) at=a_fall
echo "x_end_v = $&x_phase_end"
echo "ctrl_at_fall_v = $&ctrl_at_fall"
quit
.endc
.end
