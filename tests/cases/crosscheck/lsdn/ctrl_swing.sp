glean_lsdn_ss_x1 CTRL and N1 swing over one cycle at 200 MHz
.include corner.inc
.include dut.cir

.param period=5n edge={0.1n/0.6}
.param start=2n

Vvdd vdd 0 {vdd}
Vvddh vddh 0 {vddh}
Va a 0 pulse(0 {vddh} {start} {edge} {edge} {period/2-edge} {period})
Xdut a y vdd vddh 0 dut
Cload y 0 10f

.ic v(xdut.x1.ctrl)=0

.control
set num_threads=1
stop after 45000
tran 1p 22n 0 5p

meas tran ctrl_top max v(xdut.x1.ctrl) from=17n to=22n
meas tran ctrl_bottom min v(xdut.x1.ctrl) from=17n to=22n
meas tran n1_top max v(xdut.x1.n1) from=17n to=22n
meas tran n1_bottom min v(xdut.x1.n1) from=17n to=22n
let ctrl_swing = ctrl_top - ctrl_bottom
let n1_swing = n1_top - n1_bottom
echo "ctrl_max_v = $&ctrl_top"
echo "ctrl_min_v = $&ctrl_bottom"
echo "ctrl_swing_v = $&ctrl_swing"
echo "n1_swing_v = $&n1_swing"
quit
.endc
.end
