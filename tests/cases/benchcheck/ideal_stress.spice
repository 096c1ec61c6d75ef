.subckt ideal_stress A Y VDD VDDH VSS
* thin oxide at 1.25 times A
EN N VSS A VSS 1.25
XT N VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* a thick drain forward biased by 0.4 V with A high
BJ J VSS v = -0.4 * v(A) / v(VDD)
XJ J VSS VSS VSS sg13_hv_nmos w=0.3u l=0.45u

* a drain and an NWell, both reverse biased
XW VSS VDDH VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u

RY Y VSS 1meg
.ends ideal_stress
