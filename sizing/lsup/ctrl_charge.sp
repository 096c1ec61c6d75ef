glean_lsup_ss_x1 ctrl_charge from CTRL at 0 V

.include corner.inc
.include dut.cir

.param edge={0.1n/0.6} tstart=1n

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
va a 0 pwl(0 0 {tstart} 0 {tstart+edge} {vdd})
Xdut a y vdd vddh 0 dut
cload y 0 10f

.ic v(xdut.x1.ctrl)=0

.control
set num_threads=1
save v(vdd) v(vddh) v(a) v(y) v(xdut.x1.ctrl) v(xdut.x1.outb) v(xdut.x1.x) @n.xdut.x1.xmp1.nsg13_hv_pmos[ids]
stop after 40000
tran 2p 8n

let vdd_level = v(vdd)[0]
let ahalf = vdd_level/2
let ctrl80 = 0.8*vdd_level
meas tran arise when v(a)=$&ahalf rise=1
let tphase = arise + 2.5n
meas tran ctrl_phase find v(xdut.x1.ctrl) at=$&tphase
echo "ctrl_phase_end_v = $&ctrl_phase"

* mp1 is the kit's inner psp instance of the xmp1 line
let mp1_current = abs(@n.xdut.x1.xmp1.nsg13_hv_pmos[ids])
meas tran mp1_mean avg mp1_current from=$&arise to=$&tphase
let mp1_mean_na = mp1_mean*1e9
echo "mp1_mean_na = $&mp1_mean_na"

let ctrl_80 = -1
meas tran ctrl_cross when v(xdut.x1.ctrl)=$&ctrl80 rise=1
let ctrl_80 = (ctrl_cross - arise)*1e9
if ctrl_80 > 0
  echo "ctrl_80_ns = $&ctrl_80"
end
quit
.endc

.end
