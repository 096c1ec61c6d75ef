RC step with every window inside a 32 ns run
.include corner.inc

Vin in 0 pulse(0 {vdd} 1n 0.1n 0.1n 2.4n 5n)
Rin in out 10k
Cout out 0 100f

.control
set num_threads=1
stop after 20000
tran 10p 32n 0 10p

meas tran area integ v(out) from=17n to=22n
meas tran peak max v(out) from=20n to=32n
meas tran start find v(out) at=0
meas tran rise when v(out)=0.6 rise=1 td=5n
foreach sample 10n 20n
  meas tran level find v(out) at=$sample
end
let area_vns = area*1e9
let rise_ns = rise*1e9
echo "area_vns = $&area_vns"
echo "rise_ns = $&rise_ns"
quit
.endc
.end
