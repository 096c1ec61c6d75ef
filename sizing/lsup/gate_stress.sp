glean_lsup_ss_x1 gate_stress over full cycles and with A held high

.include corner.inc
.include dut.cir

.param period=5n edge={0.1n/0.6} tstart=1n cycles=6

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vtoggle toggle 0 pulse(0 {vdd} {tstart} {edge} {edge} {period/2-edge} {period} {cycles})
vhigh high 0 pwl(0 0 {tstart+cycles*period} 0 {tstart+cycles*period+edge} {vdd})
ba a 0 v=max(v(toggle), v(high))
Xdut a y vdd vddh 0 dut
cload y 0 10f

.ic v(xdut.x1.ctrl)=0

.control
set num_threads=1
tran 2p 45n

let thin_max = 0
let forward_max = -10

let a = v(a)
let ctrl = v(xdut.x1.ctrl)
let n1 = v(xdut.x1.n1)
let outb = v(xdut.x1.outb)
let x = v(xdut.x1.x)
let xb = v(xdut.x1.xb)
let y = v(y)
let vdd_rail = v(vdd)
let vddh_rail = v(vddh)

* gate oxide of mn1 and mc
foreach across abs(ctrl-n1) abs(ctrl-a) abs(ctrl)
  let stress = vecmax($across)
  if stress > thin_max
    let thin_max = stress
  end
end

* n+ in the substrate, then p+ in the vddh well
foreach junction -outb -x -n1 -a -xb -y outb-vddh_rail x-vddh_rail xb-vddh_rail y-vddh_rail
  let forward = vecmax($junction)
  if forward > forward_max
    let forward_max = forward
  end
end

* the published form has no AB node and puts MP1 in a BULK well fed by MN4 and MP4, so look for MP7 before
* probing AB. Its MN1 and MC are thick-oxide, and the figure above shows what thin devices there would see.
set library = `grep -ci '^ *xmp7 ' dut.cir`
if $library > 0
  let ab = v(xdut.x1.ab)

  * gate oxide of mp7 and mn7
  foreach across abs(a-ab) abs(a-vdd_rail) abs(a)
    let stress = vecmax($across)
    if stress > thin_max
      let thin_max = stress
    end
  end

  * n+ of mn7, then p+ of mp1 and mp7 in the vdd well
  foreach junction -ab ctrl-vdd_rail a-vdd_rail ab-vdd_rail
    let forward = vecmax($junction)
    if forward > forward_max
      let forward_max = forward
    end
  end

  * miller overshoot of the thin inverter mp7 and mn7 past its rails
  let ab_over = vecmax(ab-vdd_rail)
  let ab_under = vecmax(-ab)
  let ab_overshoot = max(ab_over, ab_under)
  echo "ab_overshoot_v = $&ab_overshoot"
else
  let well = v(xdut.x1.bulk)

  * bulk well and mn4 source in the substrate, then p+ of mp1 and mp4 in the bulk well
  foreach junction -well ctrl-well a-well vddh_rail-well
    let forward = vecmax($junction)
    if forward > forward_max
      let forward_max = forward
    end
  end
end

let outb_min = vecmin(outb)
let x_min = vecmin(x)
let n1_min = vecmin(n1)
let ctrl_max = vecmax(ctrl)
let ctrl_over = vecmax(ctrl-vdd_rail)
echo "thin_oxide_v = $&thin_max"
echo "junction_forward_v = $&forward_max"
echo "outb_min_v = $&outb_min"
echo "x_min_v = $&x_min"
echo "n1_min_v = $&n1_min"
echo "ctrl_max_v = $&ctrl_max"
echo "ctrl_over_v = $&ctrl_over"
quit
.endc

.end
