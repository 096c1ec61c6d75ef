RC step sampled in a dowhile loop
.include corner.inc

Vin in 0 pulse(0 {vdd} 1n 0.1n 0.1n 2.4n 5n)
Rin in out 10k
Cout out 0 100f

.control
set num_threads=1
stop after 20000
tran 10p 32n 0 10p
let sample = 1n
dowhile sample < 30n
  meas tran level find v(out) at=$&sample
  let sample = sample + 5n
end
quit
.endc
.end
