* test case: the port order and device form of an extracted sg13g2_LevelUp
.subckt sg13g2_LevelUp i iovdd o vdd vss
X0 iovdd net4 net3 iovdd sg13_hv_pmos w=0.3u l=0.45u
X1 net4 net3 iovdd iovdd sg13_hv_pmos w=0.3u l=0.45u
X2 net4 i vss vss sg13_hv_nmos w=1.9u l=0.45u
X3 vdd i net2 vdd sg13_lv_pmos w=4.75u l=0.13u
X4 vss i net2 vss sg13_lv_nmos w=2.75u l=0.13u
X5 vss net2 net3 vss sg13_hv_nmos w=1.9u l=0.45u
X6 o net4 iovdd iovdd sg13_hv_pmos w=3.9u l=0.45u
X7 o net4 vss vss sg13_hv_nmos w=1.9u l=0.45u
.ends sg13g2_LevelUp
