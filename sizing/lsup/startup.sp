glean_lsup_ss_x1 startup with either supply order, CTRL at 0 V or VS, latch in the wrong state

.include corner.inc
.include dut.cir

.param period=5n edge={0.1n/0.6} tramp=50n tdelay=1n
.param tup={tdelay+tramp}

vclock clock 0 pulse(0 1 0.5n {edge} {edge} {period/2-edge} {period})
vfull full 0 {vdd}
vfullh fullh 0 {vddh}
vramp ramp 0 pwl(0 0 {tdelay} 0 {tup} {vdd})
vramph ramph 0 pwl(0 0 {tdelay} 0 {tup} {vddh})

* vddh first low zero
evvddh_first_low_zero vdd_vddh_first_low_zero 0 ramp 0 1
ehvddh_first_low_zero vddh_vddh_first_low_zero 0 fullh 0 1
bavddh_first_low_zero a_vddh_first_low_zero 0 v=0
xvddh_first_low_zero a_vddh_first_low_zero y_vddh_first_low_zero vdd_vddh_first_low_zero vddh_vddh_first_low_zero 0 dut
cvddh_first_low_zero y_vddh_first_low_zero 0 10f

* vddh first low vs
evvddh_first_low_vs vdd_vddh_first_low_vs 0 ramp 0 1
ehvddh_first_low_vs vddh_vddh_first_low_vs 0 fullh 0 1
bavddh_first_low_vs a_vddh_first_low_vs 0 v=0
xvddh_first_low_vs a_vddh_first_low_vs y_vddh_first_low_vs vdd_vddh_first_low_vs vddh_vddh_first_low_vs 0 dut
cvddh_first_low_vs y_vddh_first_low_vs 0 10f

* vddh first high zero
evvddh_first_high_zero vdd_vddh_first_high_zero 0 ramp 0 1
ehvddh_first_high_zero vddh_vddh_first_high_zero 0 fullh 0 1
bavddh_first_high_zero a_vddh_first_high_zero 0 v=v(vdd_vddh_first_high_zero)
xvddh_first_high_zero a_vddh_first_high_zero y_vddh_first_high_zero vdd_vddh_first_high_zero vddh_vddh_first_high_zero 0 dut
cvddh_first_high_zero y_vddh_first_high_zero 0 10f

* vddh first high vs
evvddh_first_high_vs vdd_vddh_first_high_vs 0 ramp 0 1
ehvddh_first_high_vs vddh_vddh_first_high_vs 0 fullh 0 1
bavddh_first_high_vs a_vddh_first_high_vs 0 v=v(vdd_vddh_first_high_vs)
xvddh_first_high_vs a_vddh_first_high_vs y_vddh_first_high_vs vdd_vddh_first_high_vs vddh_vddh_first_high_vs 0 dut
cvddh_first_high_vs y_vddh_first_high_vs 0 10f

* vddh first toggling zero
evvddh_first_toggling_zero vdd_vddh_first_toggling_zero 0 ramp 0 1
ehvddh_first_toggling_zero vddh_vddh_first_toggling_zero 0 fullh 0 1
bavddh_first_toggling_zero a_vddh_first_toggling_zero 0 v=v(vdd_vddh_first_toggling_zero)*v(clock)
xvddh_first_toggling_zero a_vddh_first_toggling_zero y_vddh_first_toggling_zero vdd_vddh_first_toggling_zero vddh_vddh_first_toggling_zero 0 dut
cvddh_first_toggling_zero y_vddh_first_toggling_zero 0 10f

* vddh first toggling vs
evvddh_first_toggling_vs vdd_vddh_first_toggling_vs 0 ramp 0 1
ehvddh_first_toggling_vs vddh_vddh_first_toggling_vs 0 fullh 0 1
bavddh_first_toggling_vs a_vddh_first_toggling_vs 0 v=v(vdd_vddh_first_toggling_vs)*v(clock)
xvddh_first_toggling_vs a_vddh_first_toggling_vs y_vddh_first_toggling_vs vdd_vddh_first_toggling_vs vddh_vddh_first_toggling_vs 0 dut
cvddh_first_toggling_vs y_vddh_first_toggling_vs 0 10f

* vdd first low zero
evvdd_first_low_zero vdd_vdd_first_low_zero 0 full 0 1
ehvdd_first_low_zero vddh_vdd_first_low_zero 0 ramph 0 1
bavdd_first_low_zero a_vdd_first_low_zero 0 v=0
xvdd_first_low_zero a_vdd_first_low_zero y_vdd_first_low_zero vdd_vdd_first_low_zero vddh_vdd_first_low_zero 0 dut
cvdd_first_low_zero y_vdd_first_low_zero 0 10f

* vdd first low vs
evvdd_first_low_vs vdd_vdd_first_low_vs 0 full 0 1
ehvdd_first_low_vs vddh_vdd_first_low_vs 0 ramph 0 1
bavdd_first_low_vs a_vdd_first_low_vs 0 v=0
xvdd_first_low_vs a_vdd_first_low_vs y_vdd_first_low_vs vdd_vdd_first_low_vs vddh_vdd_first_low_vs 0 dut
cvdd_first_low_vs y_vdd_first_low_vs 0 10f

* vdd first high zero
evvdd_first_high_zero vdd_vdd_first_high_zero 0 full 0 1
ehvdd_first_high_zero vddh_vdd_first_high_zero 0 ramph 0 1
bavdd_first_high_zero a_vdd_first_high_zero 0 v=v(vdd_vdd_first_high_zero)
xvdd_first_high_zero a_vdd_first_high_zero y_vdd_first_high_zero vdd_vdd_first_high_zero vddh_vdd_first_high_zero 0 dut
cvdd_first_high_zero y_vdd_first_high_zero 0 10f

* vdd first high vs
evvdd_first_high_vs vdd_vdd_first_high_vs 0 full 0 1
ehvdd_first_high_vs vddh_vdd_first_high_vs 0 ramph 0 1
bavdd_first_high_vs a_vdd_first_high_vs 0 v=v(vdd_vdd_first_high_vs)
xvdd_first_high_vs a_vdd_first_high_vs y_vdd_first_high_vs vdd_vdd_first_high_vs vddh_vdd_first_high_vs 0 dut
cvdd_first_high_vs y_vdd_first_high_vs 0 10f

* vdd first toggling zero
evvdd_first_toggling_zero vdd_vdd_first_toggling_zero 0 full 0 1
ehvdd_first_toggling_zero vddh_vdd_first_toggling_zero 0 ramph 0 1
bavdd_first_toggling_zero a_vdd_first_toggling_zero 0 v=v(vdd_vdd_first_toggling_zero)*v(clock)
xvdd_first_toggling_zero a_vdd_first_toggling_zero y_vdd_first_toggling_zero vdd_vdd_first_toggling_zero vddh_vdd_first_toggling_zero 0 dut
cvdd_first_toggling_zero y_vdd_first_toggling_zero 0 10f

* vdd first toggling vs
evvdd_first_toggling_vs vdd_vdd_first_toggling_vs 0 full 0 1
ehvdd_first_toggling_vs vddh_vdd_first_toggling_vs 0 ramph 0 1
bavdd_first_toggling_vs a_vdd_first_toggling_vs 0 v=v(vdd_vdd_first_toggling_vs)*v(clock)
xvdd_first_toggling_vs a_vdd_first_toggling_vs y_vdd_first_toggling_vs vdd_vdd_first_toggling_vs vddh_vdd_first_toggling_vs 0 dut
cvdd_first_toggling_vs y_vdd_first_toggling_vs 0 10f

.ic v(xvddh_first_low_zero.x1.ctrl)=0 v(xvddh_first_low_zero.x1.x)={vddh} v(xvddh_first_low_zero.x1.outb)=0
.ic v(xvddh_first_low_vs.x1.ctrl)={vddh} v(xvddh_first_low_vs.x1.x)={vddh} v(xvddh_first_low_vs.x1.outb)=0
.ic v(xvddh_first_high_zero.x1.ctrl)=0 v(xvddh_first_high_zero.x1.x)=0 v(xvddh_first_high_zero.x1.outb)={vddh}
.ic v(xvddh_first_high_vs.x1.ctrl)={vddh} v(xvddh_first_high_vs.x1.x)=0 v(xvddh_first_high_vs.x1.outb)={vddh}
.ic v(xvddh_first_toggling_zero.x1.ctrl)=0 v(xvddh_first_toggling_zero.x1.x)={vddh} v(xvddh_first_toggling_zero.x1.outb)=0
.ic v(xvddh_first_toggling_vs.x1.ctrl)={vddh} v(xvddh_first_toggling_vs.x1.x)={vddh} v(xvddh_first_toggling_vs.x1.outb)=0
.ic v(xvdd_first_low_zero.x1.ctrl)=0
.ic v(xvdd_first_low_vs.x1.ctrl)={vddh}
.ic v(xvdd_first_high_zero.x1.ctrl)=0
.ic v(xvdd_first_high_vs.x1.ctrl)={vddh}
.ic v(xvdd_first_toggling_zero.x1.ctrl)=0
.ic v(xvdd_first_toggling_vs.x1.ctrl)={vddh}

.control
set num_threads=1
stop after 180000
tran 5p 90n

* y is judged from 10 ns after the later supply is up, before each edge of a when it toggles
let vddh_level = v(fullh)[0]
let tfirst = 61n
let tlast = 89n

* 0.15 ns before each edge of A from 63 ns, the first edge after tfirst, where Y is high
set samples = ( 62.85n 65.35n 67.85n 70.35n 72.85n 75.35n 77.85n 80.35n 82.85n 85.35n 87.85n )

echo "case vddh first a low ctrl zero"
meas tran top max v(y_vddh_first_low_zero) from=$&tfirst to=$&tlast
meas tran bottom min v(y_vddh_first_low_zero) from=$&tfirst to=$&tlast
let error = max(abs(top - 0), abs(bottom - 0))
echo "y_error_v = $&error"

echo "case vddh first a low ctrl vs"
meas tran top max v(y_vddh_first_low_vs) from=$&tfirst to=$&tlast
meas tran bottom min v(y_vddh_first_low_vs) from=$&tfirst to=$&tlast
let error = max(abs(top - 0), abs(bottom - 0))
echo "y_error_v = $&error"

echo "case vddh first a high ctrl zero"
meas tran top max v(y_vddh_first_high_zero) from=$&tfirst to=$&tlast
meas tran bottom min v(y_vddh_first_high_zero) from=$&tfirst to=$&tlast
let error = max(abs(top - vddh_level), abs(bottom - vddh_level))
echo "y_error_v = $&error"

echo "case vddh first a high ctrl vs"
meas tran top max v(y_vddh_first_high_vs) from=$&tfirst to=$&tlast
meas tran bottom min v(y_vddh_first_high_vs) from=$&tfirst to=$&tlast
let error = max(abs(top - vddh_level), abs(bottom - vddh_level))
echo "y_error_v = $&error"

echo "case vddh first a toggling ctrl zero"
let error = 0
let expect = vddh_level
foreach tsample $samples
  meas tran level find v(y_vddh_first_toggling_zero) at=$tsample
  let miss = abs(level - expect)
  if miss > error
    let error = miss
  end
  let expect = vddh_level - expect
end
echo "y_error_v = $&error"

echo "case vddh first a toggling ctrl vs"
let error = 0
let expect = vddh_level
foreach tsample $samples
  meas tran level find v(y_vddh_first_toggling_vs) at=$tsample
  let miss = abs(level - expect)
  if miss > error
    let error = miss
  end
  let expect = vddh_level - expect
end
echo "y_error_v = $&error"

echo "case vdd first a low ctrl zero"
meas tran top max v(y_vdd_first_low_zero) from=$&tfirst to=$&tlast
meas tran bottom min v(y_vdd_first_low_zero) from=$&tfirst to=$&tlast
let error = max(abs(top - 0), abs(bottom - 0))
echo "y_error_v = $&error"

echo "case vdd first a low ctrl vs"
meas tran top max v(y_vdd_first_low_vs) from=$&tfirst to=$&tlast
meas tran bottom min v(y_vdd_first_low_vs) from=$&tfirst to=$&tlast
let error = max(abs(top - 0), abs(bottom - 0))
echo "y_error_v = $&error"

echo "case vdd first a high ctrl zero"
meas tran top max v(y_vdd_first_high_zero) from=$&tfirst to=$&tlast
meas tran bottom min v(y_vdd_first_high_zero) from=$&tfirst to=$&tlast
let error = max(abs(top - vddh_level), abs(bottom - vddh_level))
echo "y_error_v = $&error"

echo "case vdd first a high ctrl vs"
meas tran top max v(y_vdd_first_high_vs) from=$&tfirst to=$&tlast
meas tran bottom min v(y_vdd_first_high_vs) from=$&tfirst to=$&tlast
let error = max(abs(top - vddh_level), abs(bottom - vddh_level))
echo "y_error_v = $&error"

echo "case vdd first a toggling ctrl zero"
let error = 0
let expect = vddh_level
foreach tsample $samples
  meas tran level find v(y_vdd_first_toggling_zero) at=$tsample
  let miss = abs(level - expect)
  if miss > error
    let error = miss
  end
  let expect = vddh_level - expect
end
echo "y_error_v = $&error"

echo "case vdd first a toggling ctrl vs"
let error = 0
let expect = vddh_level
foreach tsample $samples
  meas tran level find v(y_vdd_first_toggling_vs) at=$tsample
  let miss = abs(level - expect)
  if miss > error
    let error = miss
  end
  let expect = vddh_level - expect
end
echo "y_error_v = $&error"

quit
.endc

.end
