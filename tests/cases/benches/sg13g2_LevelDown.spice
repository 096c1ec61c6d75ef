* test case: the port order and device form of an extracted sg13g2_LevelDown
.subckt sg13g2_LevelDown vdd vss iovdd pad core
X0 padres pad vss rppd l=2u w=1u
X1 vss padres dantenna l=3.1u w=0.64u
X2 vdd padres_n core vdd sg13_lv_pmos w=4.75u l=0.13u
X3 padres_n padres vss vss sg13_hv_nmos w=2.65u l=0.45u
X4 padres iovdd dpantenna l=0.64u w=4.98u
X5 vss padres_n core vss sg13_lv_nmos w=2.75u l=0.13u
X6 padres_n padres vdd vdd sg13_hv_pmos w=4.65u l=0.45u
.ends sg13g2_LevelDown
