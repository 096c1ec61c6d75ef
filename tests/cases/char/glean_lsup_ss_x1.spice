* test case written by hand: the port line and device form of an extracted glean_lsup_ss_x1
.subckt glean_lsup_ss_x1 A Y VDD VDDH VSS
X0 ab A VSS VSS sg13_lv_nmos w=0.3u l=0.4u
X1 ab A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X2 Y ab VDDH VDDH sg13_hv_pmos w=1.5u l=0.4u
X3 Y ab VSS VSS sg13_hv_nmos w=0.8u l=0.45u
Cw0 A VSS 1.1e-15
.ends
