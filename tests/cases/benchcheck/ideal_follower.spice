.subckt ideal_follower A Y VDD VDDH VSS
* the benches take devices from X and M lines only, and need one
X0 VSS VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* the buffer keeps the line's 50 ohm off A's driver
EA SEND VSS A VSS 1
T1 SEND VSS LATE VSS z0=50 td=0.3n
RL LATE VSS 50
BY Y VSS v = v(VDDH) * min(max((v(LATE) / v(VDD) - 0.7) / 0.4 + 0.5, 0), 1)

* loads
CA A VSS 100f
RVDD VDD VSS 1meg
RVDDH VDDH VSS 500k
.ends ideal_follower
