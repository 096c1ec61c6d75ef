.subckt ideal_late A Y VDD VDDH VSS
EA SEND VSS A VSS 1
T1 SEND VSS LATE VSS z0=50 td=4n
RL LATE VSS 50
BY Y VSS v = v(LATE) > v(VDD) / 2 ? v(VDDH) : 0

* forward biased by a tenth of VDDH less VDD, most while VDDH is up and VDD is not
BJ J VSS v = 0.1 * (v(VDD) - v(VDDH))
XJ J VSS VSS VSS sg13_hv_nmos w=0.3u l=0.45u
.ends ideal_late
