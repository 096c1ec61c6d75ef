glean_lsup_ss_x1 toggle at 200 MHz into 10 fF

.include corner.inc
.include dut.cir

.param period=5n edge={0.1n/0.6} tstart=1n

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
va a 0 pulse(0 {vdd} {tstart} {edge} {edge} {period/2-edge} {period})
Xdut a y vdd vddh 0 dut
cload y 0 10f

.control
set num_threads=1
stop after 130000
tran 2p 26n

* third cycle, after the start-up transient has gone
let tcycle = 11n
let tend = tcycle + 5n
let vdd_level = v(vdd)[0]
let vddh_level = v(vddh)[0]
let ahalf = vdd_level/2
let yhalf = vddh_level/2

let rise = -1
let fall = -1
meas tran arise when v(a)=$&ahalf rise=3
meas tran yrise when v(y)=$&yhalf rise=3
meas tran afall when v(a)=$&ahalf fall=3
meas tran yfall when v(y)=$&yhalf fall=3
let rise = (yrise - arise)*1e9
let fall = (yfall - afall)*1e9
if rise > 0
  echo "delay_rise_ns = $&rise"
end
if fall > 0
  echo "delay_fall_ns = $&fall"
end

* the driver of A returns nothing to its rail, so only charge drawn from A counts
let ia = -i(va)
let ia_drawn = ia*(ia gt 0)
let pvdd = -v(vdd)*i(vvdd)
let pvddh = -v(vddh)*i(vvddh)
meas tran qa integ ia_drawn from=$&tcycle to=$&tend
meas tran evdd integ pvdd from=$&tcycle to=$&tend
meas tran evddh integ pvddh from=$&tcycle to=$&tend
let e_a = qa*vdd_level*1e15
let e_vdd = evdd*1e15
let e_vddh = evddh*1e15
let e_total = e_a + e_vdd + e_vddh
echo "energy_a_fj = $&e_a"
echo "energy_vdd_fj = $&e_vdd"
echo "energy_vddh_fj = $&e_vddh"
echo "energy_total_fj = $&e_total"

* range of CTRL, which shows where its charge comes from
let ctrl_low = minimum(v(xdut.x1.ctrl))
let ctrl_high = maximum(v(xdut.x1.ctrl))
echo "ctrl_min_v = $&ctrl_low"
echo "ctrl_max_v = $&ctrl_high"
quit
.endc

.end
