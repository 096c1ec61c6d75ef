glean_lsdn_ss_x1 one falling and one rising edge of A into 10 fF
.include corner.inc
.include dut.cir

* start with A high so that CTRL is at its toggling level when A rises. After a long low
* phase CTRL has leaked away and the first rise is slower than in a toggling stream.
.param edge={0.1n/0.6} low=2.5n start=2n

Vvdd vdd 0 {vdd}
Vvddh vddh 0 {vddh}
Va a 0 pwl(0 {vddh} {start} {vddh} {start+edge} 0 {start+low} 0 {start+low+edge} {vddh})
Xdut a y vdd vddh 0 dut
Cload y 0 10f

.control
set num_threads=1
stop after 40000
tran 0.5p 8n 0 2p
let half_a = v(vddh)[0]/2
let half_y = v(vdd)[0]/2
meas tran fall trig v(a) val=half_a fall=1 targ v(y) val=half_y fall=1
meas tran rise trig v(a) val=half_a rise=1 targ v(y) val=half_y rise=1
let rise_ns = rise*1e9
let fall_ns = fall*1e9
echo "delay_rise_ns = $&rise_ns"
echo "delay_fall_ns = $&fall_ns"
quit
.endc
.end
