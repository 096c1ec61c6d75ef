sg13g2_inv_1 chain overshoot with 0.1 ns input edges at tt
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.param vdd=1.2

Vvdd vdd 0 {vdd}
Va a 0 pulse(0 {vdd} 1n 0.1n 0.1n 2.4n 5n)
X1 b a vdd 0 sg13g2_inv_1
X2 c b vdd 0 sg13g2_inv_1
X3 y c vdd 0 sg13g2_inv_1
Cload y 0 10f

.control
set num_threads=1
tran 1p 12n 0 5p
let over_b = maximum(v(b)) - 1.2
let under_b = -minimum(v(b))
let over_c = maximum(v(c)) - 1.2
let under_c = -minimum(v(c))
let over_y = maximum(v(y)) - 1.2
let under_y = -minimum(v(y))
echo "b_over_v = $&over_b"
echo "b_under_v = $&under_b"
echo "c_over_v = $&over_c"
echo "c_under_v = $&under_c"
echo "y_over_v = $&over_y"
echo "y_under_v = $&under_y"
quit
.endc
.end
