glean_lsdn_ss_x1 thin-oxide stress and junction bias over full cycles and in each held state
.include corner.inc
.include dut.cir

.param period=5n edge={0.1n/0.6} start=2n cycles=20
.param hold_start={start+cycles*period}

Vvdd vdd 0 {vdd}
Vvddh vddh 0 {vddh}
Vtoggle toggle 0 pulse(0 {vddh} {start} {edge} {edge} {period/2-edge} {period} {cycles})
Vrise rise 0 pwl(0 0 {hold_start} 0 {hold_start+edge} {vddh})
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

* the published form has MP1 in a BULK well and a thin-oxide latch on OUTB
set published = `grep -ci '^ *xmn4 ' dut.cir`

set peak = 0
set held = 0
set forward = -10
set source_forward = -10
set drain_forward = -10
set outb_min = 10
set x_min = 10
set x_max = -10
set y_min = 10
set y_max = -10

foreach run 1 2
  setplot tran$run
  let rail = v(vdd)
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
  if $published > 0
    let low_well = v(xlow.x1.bulk)
    let high_well = v(xhigh.x1.bulk)
    set pairs = ( abs(low_x-low_xb) abs(low_x-rail) abs(low_x) abs(low_xb-rail) abs(low_xb) abs(low_xb-low_y) abs(low_y-rail) abs(low_y) abs(high_x-high_xb) abs(high_x-rail) abs(high_x) abs(high_xb-rail) abs(high_xb) abs(high_xb-high_y) abs(high_y-rail) abs(high_y) abs(low_outb-low_x) abs(low_outb-rail) abs(low_outb) abs(high_outb-high_x) abs(high_outb-rail) abs(high_outb) )
  else
    let low_well = v(vddh)
    let high_well = v(vddh)
    set pairs = ( abs(low_x-low_xb) abs(low_x-rail) abs(low_x) abs(low_xb-rail) abs(low_xb) abs(low_xb-low_y) abs(low_y-rail) abs(low_y) abs(high_x-high_xb) abs(high_x-rail) abs(high_x) abs(high_xb-rail) abs(high_xb) abs(high_xb-high_y) abs(high_y-rail) abs(high_y) )
  end

  * terminal pairs of MP8, MN8, MP9 and MN9, and of the published latch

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

  * junctions to the substrate, to the VDD well and to MP1's well
  foreach bias -low_outb -low_x -low_n1 -low_a -low_xb -low_y low_outb-rail low_x-rail low_xb-rail low_y-rail low_a-low_well low_ctrl-low_well rail-low_well -high_outb -high_x -high_n1 -high_a -high_xb -high_y high_outb-rail high_x-rail high_xb-rail high_y-rail high_a-high_well high_ctrl-high_well rail-high_well
    let value = vecmax($bias)
    if value > $forward
      set forward = $&value
    end
  end
  let value = max(vecmax(low_a-low_well), vecmax(high_a-high_well))
  if value > $source_forward
    set source_forward = $&value
  end
  let value = max(vecmax(low_ctrl-low_well), vecmax(high_ctrl-high_well))
  if value > $drain_forward
    set drain_forward = $&value
  end

  let value = min(vecmin(low_outb), vecmin(high_outb))
  if value < $outb_min
    set outb_min = $&value
  end
  let value = min(vecmin(low_x), vecmin(high_x))
  if value < $x_min
    set x_min = $&value
  end
  let value = max(vecmax(low_x), vecmax(high_x))
  if value > $x_max
    set x_max = $&value
  end
  let value = min(vecmin(low_y), vecmin(high_y))
  if value < $y_min
    set y_min = $&value
  end
  let value = max(vecmax(low_y), vecmax(high_y))
  if value > $y_max
    set y_max = $&value
  end
end

echo "thin_oxide_peak_v = $peak"
echo "thin_oxide_held_v = $held"
echo "junction_forward_v = $forward"
echo "mp1_source_forward_v = $source_forward"
echo "mp1_drain_forward_v = $drain_forward"
echo "outb_min_v = $outb_min"
echo "x_min_v = $x_min"
echo "x_max_v = $x_max"
echo "y_min_v = $y_min"
echo "y_max_v = $y_max"
quit
.endc
.end
