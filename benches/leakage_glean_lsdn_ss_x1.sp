glean_lsdn_ss_x1 static current from each source in both input states

* a low, latch starts in the wrong state
vdd_low vdd_low 0 {vdd}
vddh_low vddh_low 0 {vddh}
va_low a_low 0 0
xlow a_low y_low vdd_low vddh_low 0 glean_lsdn_ss_x1
cload_low y_low 0 10f

* a high, latch starts in the wrong state
vdd_high vdd_high 0 {vdd}
vddh_high vddh_high 0 {vddh}
va_high a_high 0 {vddh}
xhigh a_high y_high vdd_high vddh_high 0 glean_lsdn_ss_x1
cload_high y_high 0 10f

.ic v(xlow.x)={vdd} v(xlow.outb)=0 v(xlow.ctrl)=0 v(y_low)={vdd}
.ic v(xhigh.x)=0 v(xhigh.outb)={vdd} v(xhigh.ctrl)=0 v(y_high)=0

.control
set num_threads=1
tran 0.1n 500n
meas tran vdd_low_a avg i(vdd_low) from=400n to=500n
meas tran vddh_low_a avg i(vddh_low) from=400n to=500n
meas tran a_low_a avg i(va_low) from=400n to=500n
meas tran vdd_high_a avg i(vdd_high) from=400n to=500n
meas tran vddh_high_a avg i(vddh_high) from=400n to=500n
meas tran a_high_a avg i(va_high) from=400n to=500n
meas tran y_low_v find v(y_low) at=500n
meas tran y_high_v find v(y_high) at=500n
meas tran rail_v find v(vdd_high) at=500n
let low_vdd = abs(vdd_low_a) * 1e12
let low_vddh = abs(vddh_low_a) * 1e12
let low_a = abs(a_low_a) * 1e12
let high_vdd = abs(vdd_high_a) * 1e12
let high_vddh = abs(vddh_high_a) * 1e12
let high_a = abs(a_high_a) * 1e12
echo "a_low_vdd_pa = $&low_vdd"
echo "a_low_vddh_pa = $&low_vddh"
echo "a_low_a_pa = $&low_a"
echo "a_high_vdd_pa = $&high_vdd"
echo "a_high_vddh_pa = $&high_vddh"
echo "a_high_a_pa = $&high_a"
let low_error = abs(y_low_v) / rail_v
let high_error = abs(rail_v - y_high_v) / rail_v
echo "a_low_y_error = $&low_error"
echo "a_high_y_error = $&high_error"
quit
.endc
.end
