glean_lsdn_ss_x1 thin-oxide stress and junction bias, A toggling then held high
.include corner.inc
.include dut.cir

.param period=5n edge={0.1n/0.6}
.param start=2n cycles=4

Vvdd vdd 0 {vdd}
Vvddh vddh 0 {vddh}
Va a 0 pulse(0 {vddh} {start} {edge} {edge} {period/2-edge} {period} {cycles})
Vhold hold 0 pwl(0 0 {start+cycles*period} 0 {start+cycles*period+edge} {vddh})
Xdut ah y vdd vddh 0 dut
Bsum ah 0 v = v(a) + v(hold)
Cload y 0 10f

.ic v(xdut.x1.ctrl)=0

.control
set num_threads=1
tran 1p 32n 0 5p

let rail_y = v(vdd)[0]
let outb = v(xdut.x1.outb)
let x = v(xdut.x1.x)
let xb = v(xdut.x1.xb)
let n1 = v(xdut.x1.n1)
let ctrl = v(xdut.x1.ctrl)

* gate oxide of the thin devices MP8, MN8, MP9 and MN9
let stress = abs(x)
let new = abs(v(vdd)-x)
let stress = (stress + new + abs(stress - new))/2
let new = abs(xb)
let stress = (stress + new + abs(stress - new))/2
let new = abs(v(vdd)-xb)
let stress = (stress + new + abs(stress - new))/2
let new = abs(x-xb)
let stress = (stress + new + abs(stress - new))/2
let new = abs(xb-v(y))
let stress = (stress + new + abs(stress - new))/2

* junctions to the substrate and to the VDD well
let forward = -outb
let new = -x
let forward = (forward + new + abs(forward - new))/2
let new = -n1
let forward = (forward + new + abs(forward - new))/2
let new = -v(ah)
let forward = (forward + new + abs(forward - new))/2
let new = -xb
let forward = (forward + new + abs(forward - new))/2
let new = -v(y)
let forward = (forward + new + abs(forward - new))/2
let new = outb - v(vdd)
let forward = (forward + new + abs(forward - new))/2
let new = x - v(vdd)
let forward = (forward + new + abs(forward - new))/2
let new = xb - v(vdd)
let forward = (forward + new + abs(forward - new))/2
let new = v(y) - v(vdd)
let forward = (forward + new + abs(forward - new))/2

* the published form has MP1 in a BULK well and a thin-oxide latch on OUTB, so look for MN4 before probing BULK
set published = `grep -ci '^ *xmn4 ' dut.cir`
if $published > 0
  let well = v(xdut.x1.bulk)
  let new = v(vdd) - well
  let forward = (forward + new + abs(forward - new))/2
  let new = abs(outb)
  let stress = (stress + new + abs(stress - new))/2
  let new = abs(v(vdd)-outb)
  let stress = (stress + new + abs(stress - new))/2
  let new = abs(outb-x)
  let stress = (stress + new + abs(stress - new))/2
else
  let well = v(vddh)
end

* MP1 source on A and drain on CTRL
let new = v(ah) - well
let forward = (forward + new + abs(forward - new))/2
let source_forward = maximum(new)
let new = ctrl - well
let forward = (forward + new + abs(forward - new))/2
let drain_forward = maximum(new)

let thin_oxide = maximum(stress)
let junction_forward = maximum(forward)
let outb_low = minimum(outb)
let x_low = minimum(x)
let x_high = maximum(x)
let y_low = minimum(v(y))
let y_high = maximum(v(y))
echo "thin_oxide_v = $&thin_oxide"
echo "junction_forward_v = $&junction_forward"
echo "mp1_source_forward_v = $&source_forward"
echo "mp1_drain_forward_v = $&drain_forward"
echo "outb_min_v = $&outb_low"
echo "x_min_v = $&x_low"
echo "x_max_v = $&x_high"
echo "y_min_v = $&y_low"
echo "y_max_v = $&y_high"
quit
.endc
.end
