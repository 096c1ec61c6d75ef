RC step with a figure built on a vector that does not exist
.include corner.inc

Vin in 0 pulse(0 {vdd} 1n 0.1n 0.1n 2.4n 5n)
Rin in out 10k
Cout out 0 100f

.control
set num_threads=1
stop after 20000
tran 10p 32n 0 10p

let doubled = 2*v(nowhere)
echo "doubled_v = $&doubled"
quit
.endc
.end
