glean_lsup_ss_x1 thin-oxide stress and junction bias over full cycles and in each held state
.include corner.inc
.include dut.cir

.param period=5n edge={0.1n/0.6} start=2n cycles=20
.param hold_start={start+cycles*period}

Vvdd vdd 0 {vdd}
Vvddh vddh 0 {vddh}
Vtoggle toggle 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period} {cycles})
Vrise rise 0 pwl(0 0 {hold_start} 0 {hold_start+edge} {vdd})
Blow a_low 0 v = v(toggle)
Bhigh a_high 0 v = v(toggle) + v(rise)
Xlow a_low y_low vdd vddh 0 dut
Xhigh a_high y_high vdd vddh 0 dut
Clow y_low 0 10f
Chigh y_high 0 10f

.ic v(xlow.x1.ctrl)=0 v(xhigh.x1.ctrl)=0

.control
set num_threads=1

* full cycles on a fine step, then the 500 ns hold on a coarse one
stop after 200000
tran 1p 103n 0 5p
stop after 150000
tran 1p 603n 0 50p

* the published form has no AB node and puts MP1 in a BULK well fed by MN4 and MP4. Its MN1 and MC are
* thick-oxide, and their pairs show what thin devices there would see.
set library = `grep -ci '^ *xmp7 ' dut.cir`

set peak = 0
set held = 0
set forward = -10
set outb_min = 10
set x_min = 10
set n1_min = 10
set ctrl_max = -10
set ctrl_over = -10
set ab_overshoot = -10

foreach run 1 2
  setplot tran$run
  let rail = v(vdd)
  let high_rail = v(vddh)
  let low_a = v(a_low)
  let low_outb = v(xlow.x1.outb)
  let low_x = v(xlow.x1.x)
  let low_xb = v(xlow.x1.xb)
  let low_n1 = v(xlow.x1.n1)
  let low_ctrl = v(xlow.x1.ctrl)
  let low_y = v(y_low)
  let high_a = v(a_high)
  let high_outb = v(xhigh.x1.outb)
  let high_x = v(xhigh.x1.x)
  let high_xb = v(xhigh.x1.xb)
  let high_n1 = v(xhigh.x1.n1)
  let high_ctrl = v(xhigh.x1.ctrl)
  let high_y = v(y_high)
  if $library > 0
    let low_ab = v(xlow.x1.ab)
    let high_ab = v(xhigh.x1.ab)
    set pairs = ( abs(low_ctrl) abs(low_ctrl-low_n1) abs(low_ctrl-low_a) abs(low_n1-low_a) abs(low_n1) abs(low_a) abs(high_ctrl) abs(high_ctrl-high_n1) abs(high_ctrl-high_a) abs(high_n1-high_a) abs(high_n1) abs(high_a) abs(low_ab-low_a) abs(low_a-rail) abs(low_ab-rail) abs(low_ab) abs(high_ab-high_a) abs(high_a-rail) abs(high_ab-rail) abs(high_ab) )
    set wells = ( -low_ab low_ctrl-rail low_a-rail low_ab-rail -high_ab high_ctrl-rail high_a-rail high_ab-rail )
  else
    let low_well = v(xlow.x1.bulk)
    let high_well = v(xhigh.x1.bulk)
    set pairs = ( abs(low_ctrl) abs(low_ctrl-low_n1) abs(low_ctrl-low_a) abs(low_n1-low_a) abs(low_n1) abs(low_a) abs(high_ctrl) abs(high_ctrl-high_n1) abs(high_ctrl-high_a) abs(high_n1-high_a) abs(high_n1) abs(high_a) )
    set wells = ( -low_well low_ctrl-low_well low_a-low_well high_rail-low_well -high_well high_ctrl-high_well high_a-high_well high_rail-high_well )
  end

  * terminal pairs of MN1, MC, MP7 and MN7

  foreach across $pairs
    let stress = $across
    let top = vecmax(stress)
    if top > $peak
      set peak = $&top
    end
    if $run = 2
      meas tran rest avg stress from=502n to=602n
      if rest > $held
        set held = $&rest
      end
    end
  end

  * junctions to the substrate and the VDDH wells, then to MP1's well
  foreach bias -low_outb -low_x -low_n1 -low_a -low_xb -low_y low_outb-high_rail low_x-high_rail low_xb-high_rail low_y-high_rail -high_outb -high_x -high_n1 -high_a -high_xb -high_y high_outb-high_rail high_x-high_rail high_xb-high_rail high_y-high_rail $wells
    let value = vecmax($bias)
    if value > $forward
      set forward = $&value
    end
  end

  let value = min(vecmin(low_outb), vecmin(high_outb))
  if value < $outb_min
    set outb_min = $&value
  end
  let value = min(vecmin(low_x), vecmin(high_x))
  if value < $x_min
    set x_min = $&value
  end
  let value = min(vecmin(low_n1), vecmin(high_n1))
  if value < $n1_min
    set n1_min = $&value
  end
  let value = max(vecmax(low_ctrl), vecmax(high_ctrl))
  if value > $ctrl_max
    set ctrl_max = $&value
  end
  let value = max(vecmax(low_ctrl-rail), vecmax(high_ctrl-rail))
  if value > $ctrl_over
    set ctrl_over = $&value
  end

  * miller overshoot of the inverter MP7 and MN7 past its rails
  if $library > 0
    let value = max(max(vecmax(low_ab-rail), vecmax(-low_ab)), max(vecmax(high_ab-rail), vecmax(-high_ab)))
    if value > $ab_overshoot
      set ab_overshoot = $&value
    end
  end
end

echo "thin_oxide_peak_v = $peak"
echo "thin_oxide_held_v = $held"
echo "junction_forward_v = $forward"
echo "outb_min_v = $outb_min"
echo "x_min_v = $x_min"
echo "n1_min_v = $n1_min"
echo "ctrl_max_v = $ctrl_max"
echo "ctrl_over_v = $ctrl_over"
if $library > 0
  echo "ab_overshoot_v = $ab_overshoot"
end
quit
.endc
.end
