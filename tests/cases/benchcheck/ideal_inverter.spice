.subckt ideal_inverter A Y VDD VDDH VSS
* the benches take devices from X and M lines only, and need one
X0 VSS VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u

EA SEND VSS A VSS 1
T1 SEND VSS LATE VSS z0=50 td=0.3n
RL LATE VSS 50
BY Y VSS v = v(VDDH) * (1 - min(max((v(LATE) / v(VDD) - 0.7) / 0.4 + 0.5, 0), 1))
.ends ideal_inverter
