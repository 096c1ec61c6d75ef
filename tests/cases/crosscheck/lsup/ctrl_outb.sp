glean_lsup_ss_x1 MP1 charging CTRL from A as MN2 pulls OUTB down
.include corner.inc
.include dut.cir

* dut.cir keeps MP1, MC and MN1 on CTRL and MN2, MP3 and MCO on OUTB, and holds X at 0 V
.param edge={0.1n/0.6} start=1n

Vvdd vdd 0 {vdd}
Vvddh vddh 0 {vddh}
Va a 0 pwl(0 0 {start} 0 {start+edge} {vdd})
Xdut a 0 vdd vddh 0 dut

.ic v(xdut.x1.ctrl)=0

.control
set num_threads=1
stop after 30000
tran 0.5p 6n 0 2p

let target = 0.8*v(vdd)[0]
let half_a = v(vdd)[0]/2
meas tran charge trig v(a) val=half_a rise=1 targ v(xdut.x1.ctrl) val=target rise=1
let charge_ns = charge*1e9
echo "ctrl_80_ns = $&charge_ns"
quit
.endc
.end
