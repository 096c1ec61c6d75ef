glean_lsup_ss_x1 x_floor after one high phase from CTRL at 0 V

.include corner.inc
.include dut.cir

.param period=5n edge={0.1n/0.6} tstart=1n

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
va a 0 pwl(0 0 {tstart} 0 {tstart+edge} {vdd} {tstart+period/2} {vdd} {tstart+period/2+edge} 0)
Xdut a y vdd vddh 0 dut
cload y 0 10f

.ic v(xdut.x1.ctrl)=0

.control
set num_threads=1
save v(vdd) v(vddh) v(a) v(y) v(xdut.x1.ctrl) v(xdut.x1.x)
stop after 50000
tran 2p 10n

let vdd_level = v(vdd)[0]
let ahalf = vdd_level/2
meas tran afall when v(a)=$&ahalf fall=1
let tcheck = afall + 2.5n
meas tran ctrl_at_fall find v(xdut.x1.ctrl) at=$&afall
meas tran x_end find v(xdut.x1.x) at=$&tcheck
echo "x_end_v = $&x_end"
echo "ctrl_at_fall_v = $&ctrl_at_fall"
quit
.endc

.end
