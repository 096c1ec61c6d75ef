RC step with an integral from 30 to 20 ns
.include corner.inc

Vin in 0 pulse(0 {vdd} 1n 0.1n 0.1n 2.4n 5n)
Rin in out 10k
Cout out 0 100f

.control
set num_threads=1
stop after 20000
tran 10p 32n 0 10p

meas tran charge integ i(vin) from=30n to=20n
let charge_fc = -charge*1e15
echo "charge_fc = $&charge_fc"
quit
.endc
.end
