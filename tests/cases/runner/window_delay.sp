RC step with a crossing looked for after 40 ns in a 32 ns run
.include corner.inc

Vin in 0 pulse(0 {vdd} 1n 0.1n 0.1n 2.4n 5n)
Rin in out 10k
Cout out 0 100f

.control
set num_threads=1
stop after 20000
tran 10p 32n 0 10p

meas tran rise when v(out)=0.6 rise=1 td=40n
let rise_ns = rise*1e9
echo "rise_ns = $&rise_ns"
quit
.endc
.end
