glean_lsup_ss_x1 X after one high phase of A from CTRL at 0 V
.include corner.inc
.include dut.cir

Vvdd vdd 0 {vdd}
Vvddh vddh 0 {vddh}
Va a 0 pulse(0 {vdd} 1n {0.1n/0.6} {0.1n/0.6} {2.5n-0.1n/0.6} 20n)
Xdut a y vdd vddh 0 dut
Cload y 0 10f

.ic v(xdut.x1.ctrl)=0

.control
set num_threads=1
stop after 15000
tran 1p 7n 0 5p

* A is at half its swing on the way down at 3.5833 ns, and the low phase ends 2.5 ns later
meas tran x_settled find v(xdut.x1.x) at=6.0833n
echo "x_end_v = $&x_settled"
quit
.endc
.end
