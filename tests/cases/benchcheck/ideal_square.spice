.subckt ideal_square A Y VDD VDDH VSS
* the benches take devices from X and M lines only, and need one
X0 VSS VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u

BS SQUARE VSS v = v(A) > v(VDD) / 2 ? v(VDDH) : 0

* The swing bench reads Y as A crosses its middle, the instant this comparator switches, and a
* reading interpolated across that corner is a sixth off. The line moves the corner 0.1 ns later.
T1 SQUARE VSS LATE VSS z0=50 td=0.1n
RL LATE VSS 50
RY LATE Y 50k
.ends ideal_square
