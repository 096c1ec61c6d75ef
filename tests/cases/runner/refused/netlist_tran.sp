RC step whose tran is a netlist card
.include corner.inc

Vin in 0 pulse(0 {vdd} 1n 0.1n 0.1n 2.4n 5n)
Rin in out 10k
Cout out 0 100f
.tran 10p 32n

.control
set num_threads=1
stop after 20000
run
meas tran peak max v(out) from=0 to=32n
quit
.endc
.end
