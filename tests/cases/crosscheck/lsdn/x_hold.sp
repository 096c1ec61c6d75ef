glean_lsdn_ss_x1 X at DC with A low and CTRL held
.include corner.inc
.include dut.cir

* dut.cir holds CTRL at the level that the x_floor gate printed when A fell, and feeds X
* the same current as the gate's run
Vvdd vdd 0 {vdd}
Vvddh vddh 0 {vddh}
Va a 0 0
Xdut a y vdd vddh 0 dut
Cload y 0 10f

.control
set num_threads=1
stop after 10
op
let x_dc = v(xdut.x1.x)
let ctrl_dc = v(xdut.x1.ctrl)
echo "x_dc_v = $&x_dc"
echo "ctrl_dc_v = $&ctrl_dc"
quit
.endc
.end
