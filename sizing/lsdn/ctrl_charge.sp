glean_lsdn_ss_x1 CTRL charge from 0 V within one high phase
.include corner.inc
.include dut.cir

.param edge={0.1n/0.6}
.param start=2n

Vvdd vdd 0 {vdd}
Vvddh vddh 0 {vddh}
Va a 0 pwl(0 0 {start} 0 {start+edge} {vddh})
Xdut a y vdd vddh 0 dut
Cload y 0 10f

.ic v(xdut.x1.ctrl)=0

.control
set num_threads=1
stop after 20000
tran 1p 10n 0 5p

let rail_a = v(vddh)[0]
let half_a = rail_a/2
let ctrl_80 = 0.8*rail_a
meas tran a_half when v(a)=half_a rise=1
meas tran ctrl_reach when v(xdut.x1.ctrl)=ctrl_80 rise=1
let phase_end = a_half + 2.5n
meas tran ctrl_phase_end find v(xdut.x1.ctrl) at=phase_end
let ctrl_80_time = (ctrl_reach - a_half)*1e9
echo "ctrl_80_ns = $&ctrl_80_time"
echo "ctrl_phase_end_v = $&ctrl_phase_end"
quit
.endc
.end
