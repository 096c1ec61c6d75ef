RC step whose output never reaches twice VDD
.include corner.inc

Vin in 0 pulse(0 {vdd} 1n 0.1n 0.1n 2.4n 5n)
Rin in out 10k
Cout out 0 100f

.control
set num_threads=1
stop after 20000
tran 10p 32n 0 10p

let twice = 2*maximum(v(in))
meas tran high when v(out)=twice rise=1
let high_ns = high*1e9
echo "high_ns = $&high_ns"
quit
.endc
.end
