* test case: a short glean_lsup_ss_x1 with X and M lines and continuation lines
.subckt glean_lsup_ss_x1 A Y VDD
+ VDDH VSS
X0 ab A VSS VSS sg13_lv_nmos w=0.3u l=0.4u
X1 ab A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X2 n1 ctrl A VSS
+ sg13_lv_nmos w=1.5u l=0.13u
M3 x VDD n1 VSS sg13_hv_nmos w=2.5u
+ l=0.45u
M4 outb x VDDH VDDH sg13_hv_pmos w=0.3u l=1u
X5 x outb VSS VSS sg13_hv_nmos w=0.6u l=0.45u
X6 ctrl outb A VDD sg13_hv_pmos w=0.6u l=0.4u
X7 Y outb VSS VSS sg13_hv_nmos w=0.4u l=0.45u
X8 Y outb VDDH VDDH sg13_hv_pmos w=1.5u l=0.4u
Cw0 A VSS 1.1e-15
.ends
