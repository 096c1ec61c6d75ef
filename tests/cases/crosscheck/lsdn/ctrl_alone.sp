glean_lsdn_ss_x1 MP1 alone charging CTRL from A with OUTB held at 0 V
.include corner.inc
.include dut.cir

* dut.cir keeps only MP1, MC and MN1 of the cell and holds OUTB at 0 V
.param edge={0.1n/0.6}
.param start=2n

Vvdd vdd 0 {vdd}
Vvddh vddh 0 {vddh}
Va a 0 pwl(0 0 {start} 0 {start+edge} {vddh})
Xdut a 0 vdd vddh 0 dut

.ic v(xdut.x1.ctrl)=0

.control
set num_threads=1
stop after 30000
tran 0.5p 6n 0 2p

let target = 0.8*v(vddh)[0]
let half_a = v(vddh)[0]/2
meas tran charge trig v(a) val=half_a rise=1 targ v(xdut.x1.ctrl) val=target rise=1
let charge_ns = charge*1e9
echo "ctrl_80_ns = $&charge_ns"
quit
.endc
.end
