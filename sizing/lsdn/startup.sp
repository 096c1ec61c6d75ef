glean_lsdn_ss_x1 start-up from either supply order, both CTRL states and a wrong latch
.include corner.inc
.include dut.cir

.param period=5n edge={0.1n/0.6}

Vtoggle toggle 0 pulse(0 1 2n {edge} {edge} {period/2-edge} {period})

Vvdd_first_vdd vdd_first_vdd 0 {vdd}
Vvdd_first_vddh vdd_first_vddh 0 pwl(0 0 1n 0 21n {vddh})
Bvdd_first_toggle vdd_first_a_toggle 0 v = v(vdd_first_vddh)*v(toggle)
Vvdd_first_low vdd_first_a_low 0 0
Bvdd_first_high vdd_first_a_high 0 v = v(vdd_first_vddh)
Xvdd_first_ctrl_low_a_toggle vdd_first_a_toggle vdd_first_ctrl_low_a_toggle_y vdd_first_vdd vdd_first_vddh 0 dut
Cvdd_first_ctrl_low_a_toggle vdd_first_ctrl_low_a_toggle_y 0 10f
Xvdd_first_ctrl_low_a_low vdd_first_a_low vdd_first_ctrl_low_a_low_y vdd_first_vdd vdd_first_vddh 0 dut
Cvdd_first_ctrl_low_a_low vdd_first_ctrl_low_a_low_y 0 10f
Xvdd_first_ctrl_low_a_high vdd_first_a_high vdd_first_ctrl_low_a_high_y vdd_first_vdd vdd_first_vddh 0 dut
Cvdd_first_ctrl_low_a_high vdd_first_ctrl_low_a_high_y 0 10f
Xvdd_first_ctrl_high_a_toggle vdd_first_a_toggle vdd_first_ctrl_high_a_toggle_y vdd_first_vdd vdd_first_vddh 0 dut
Cvdd_first_ctrl_high_a_toggle vdd_first_ctrl_high_a_toggle_y 0 10f
Xvdd_first_ctrl_high_a_low vdd_first_a_low vdd_first_ctrl_high_a_low_y vdd_first_vdd vdd_first_vddh 0 dut
Cvdd_first_ctrl_high_a_low vdd_first_ctrl_high_a_low_y 0 10f
Xvdd_first_ctrl_high_a_high vdd_first_a_high vdd_first_ctrl_high_a_high_y vdd_first_vdd vdd_first_vddh 0 dut
Cvdd_first_ctrl_high_a_high vdd_first_ctrl_high_a_high_y 0 10f

Vvddh_first_vdd vddh_first_vdd 0 pwl(0 0 1n 0 21n {vdd})
Vvddh_first_vddh vddh_first_vddh 0 {vddh}
Bvddh_first_toggle vddh_first_a_toggle 0 v = v(vddh_first_vddh)*v(toggle)
Vvddh_first_low vddh_first_a_low 0 0
Bvddh_first_high vddh_first_a_high 0 v = v(vddh_first_vddh)
Xvddh_first_ctrl_low_a_toggle vddh_first_a_toggle vddh_first_ctrl_low_a_toggle_y vddh_first_vdd vddh_first_vddh 0 dut
Cvddh_first_ctrl_low_a_toggle vddh_first_ctrl_low_a_toggle_y 0 10f
Xvddh_first_ctrl_low_a_low vddh_first_a_low vddh_first_ctrl_low_a_low_y vddh_first_vdd vddh_first_vddh 0 dut
Cvddh_first_ctrl_low_a_low vddh_first_ctrl_low_a_low_y 0 10f
Xvddh_first_ctrl_low_a_high vddh_first_a_high vddh_first_ctrl_low_a_high_y vddh_first_vdd vddh_first_vddh 0 dut
Cvddh_first_ctrl_low_a_high vddh_first_ctrl_low_a_high_y 0 10f
Xvddh_first_ctrl_high_a_toggle vddh_first_a_toggle vddh_first_ctrl_high_a_toggle_y vddh_first_vdd vddh_first_vddh 0 dut
Cvddh_first_ctrl_high_a_toggle vddh_first_ctrl_high_a_toggle_y 0 10f
Xvddh_first_ctrl_high_a_low vddh_first_a_low vddh_first_ctrl_high_a_low_y vddh_first_vdd vddh_first_vddh 0 dut
Cvddh_first_ctrl_high_a_low vddh_first_ctrl_high_a_low_y 0 10f
Xvddh_first_ctrl_high_a_high vddh_first_a_high vddh_first_ctrl_high_a_high_y vddh_first_vdd vddh_first_vddh 0 dut
Cvddh_first_ctrl_high_a_high vddh_first_ctrl_high_a_high_y 0 10f

.ic v(xvdd_first_ctrl_low_a_toggle.x1.ctrl)=0 v(xvdd_first_ctrl_low_a_toggle.x1.x)={vdd} v(xvdd_first_ctrl_low_a_toggle.x1.outb)=0
.ic v(xvdd_first_ctrl_low_a_low.x1.ctrl)=0 v(xvdd_first_ctrl_low_a_low.x1.x)={vdd} v(xvdd_first_ctrl_low_a_low.x1.outb)=0
.ic v(xvdd_first_ctrl_low_a_high.x1.ctrl)=0 v(xvdd_first_ctrl_low_a_high.x1.x)=0 v(xvdd_first_ctrl_low_a_high.x1.outb)={vdd}
.ic v(xvdd_first_ctrl_high_a_toggle.x1.ctrl)={vdd} v(xvdd_first_ctrl_high_a_toggle.x1.x)={vdd} v(xvdd_first_ctrl_high_a_toggle.x1.outb)=0
.ic v(xvdd_first_ctrl_high_a_low.x1.ctrl)={vdd} v(xvdd_first_ctrl_high_a_low.x1.x)={vdd} v(xvdd_first_ctrl_high_a_low.x1.outb)=0
.ic v(xvdd_first_ctrl_high_a_high.x1.ctrl)={vdd} v(xvdd_first_ctrl_high_a_high.x1.x)=0 v(xvdd_first_ctrl_high_a_high.x1.outb)={vdd}
.ic v(xvddh_first_ctrl_low_a_toggle.x1.ctrl)=0
.ic v(xvddh_first_ctrl_low_a_low.x1.ctrl)=0
.ic v(xvddh_first_ctrl_low_a_high.x1.ctrl)=0
.ic v(xvddh_first_ctrl_high_a_toggle.x1.ctrl)={vdd}
.ic v(xvddh_first_ctrl_high_a_low.x1.ctrl)={vdd}
.ic v(xvddh_first_ctrl_high_a_high.x1.ctrl)={vdd}

.control
set num_threads=1
stop after 55000
tran 2p 52n 0 10p

* the second supply is up at 21 ns, so Y is judged from 31 ns
let rail_y = maximum(v(vdd_first_vdd))
set samples = ( 32.05n 34.55n 37.05n 39.55n 42.05n 44.55n 47.05n 49.55n )

echo "case vdd_first ctrl low a toggle"
let error = 0
let expect = 0
foreach sample $samples
  meas tran level find v(vdd_first_ctrl_low_a_toggle_y) at=$sample
  let miss = abs(level - expect)
  let error = (error + miss + abs(error - miss))/2
  let expect = rail_y - expect
end
echo "y_error_v = $&error"

echo "case vdd_first ctrl low a low"
meas tran top max v(vdd_first_ctrl_low_a_low_y) from=31n to=52n
meas tran bottom min v(vdd_first_ctrl_low_a_low_y) from=31n to=52n
let error = abs(top - 0)
let miss = abs(bottom - 0)
let error = (error + miss + abs(error - miss))/2
echo "y_error_v = $&error"

echo "case vdd_first ctrl low a high"
meas tran top max v(vdd_first_ctrl_low_a_high_y) from=31n to=52n
meas tran bottom min v(vdd_first_ctrl_low_a_high_y) from=31n to=52n
let error = abs(top - rail_y)
let miss = abs(bottom - rail_y)
let error = (error + miss + abs(error - miss))/2
echo "y_error_v = $&error"

echo "case vdd_first ctrl high a toggle"
let error = 0
let expect = 0
foreach sample $samples
  meas tran level find v(vdd_first_ctrl_high_a_toggle_y) at=$sample
  let miss = abs(level - expect)
  let error = (error + miss + abs(error - miss))/2
  let expect = rail_y - expect
end
echo "y_error_v = $&error"

echo "case vdd_first ctrl high a low"
meas tran top max v(vdd_first_ctrl_high_a_low_y) from=31n to=52n
meas tran bottom min v(vdd_first_ctrl_high_a_low_y) from=31n to=52n
let error = abs(top - 0)
let miss = abs(bottom - 0)
let error = (error + miss + abs(error - miss))/2
echo "y_error_v = $&error"

echo "case vdd_first ctrl high a high"
meas tran top max v(vdd_first_ctrl_high_a_high_y) from=31n to=52n
meas tran bottom min v(vdd_first_ctrl_high_a_high_y) from=31n to=52n
let error = abs(top - rail_y)
let miss = abs(bottom - rail_y)
let error = (error + miss + abs(error - miss))/2
echo "y_error_v = $&error"

echo "case vddh_first ctrl low a toggle"
let error = 0
let expect = 0
foreach sample $samples
  meas tran level find v(vddh_first_ctrl_low_a_toggle_y) at=$sample
  let miss = abs(level - expect)
  let error = (error + miss + abs(error - miss))/2
  let expect = rail_y - expect
end
echo "y_error_v = $&error"

echo "case vddh_first ctrl low a low"
meas tran top max v(vddh_first_ctrl_low_a_low_y) from=31n to=52n
meas tran bottom min v(vddh_first_ctrl_low_a_low_y) from=31n to=52n
let error = abs(top - 0)
let miss = abs(bottom - 0)
let error = (error + miss + abs(error - miss))/2
echo "y_error_v = $&error"

echo "case vddh_first ctrl low a high"
meas tran top max v(vddh_first_ctrl_low_a_high_y) from=31n to=52n
meas tran bottom min v(vddh_first_ctrl_low_a_high_y) from=31n to=52n
let error = abs(top - rail_y)
let miss = abs(bottom - rail_y)
let error = (error + miss + abs(error - miss))/2
echo "y_error_v = $&error"

echo "case vddh_first ctrl high a toggle"
let error = 0
let expect = 0
foreach sample $samples
  meas tran level find v(vddh_first_ctrl_high_a_toggle_y) at=$sample
  let miss = abs(level - expect)
  let error = (error + miss + abs(error - miss))/2
  let expect = rail_y - expect
end
echo "y_error_v = $&error"

echo "case vddh_first ctrl high a low"
meas tran top max v(vddh_first_ctrl_high_a_low_y) from=31n to=52n
meas tran bottom min v(vddh_first_ctrl_high_a_low_y) from=31n to=52n
let error = abs(top - 0)
let miss = abs(bottom - 0)
let error = (error + miss + abs(error - miss))/2
echo "y_error_v = $&error"

echo "case vddh_first ctrl high a high"
meas tran top max v(vddh_first_ctrl_high_a_high_y) from=31n to=52n
meas tran bottom min v(vddh_first_ctrl_high_a_high_y) from=31n to=52n
let error = abs(top - rail_y)
let miss = abs(bottom - rail_y)
let error = (error + miss + abs(error - miss))/2
echo "y_error_v = $&error"

quit
.endc
.end
