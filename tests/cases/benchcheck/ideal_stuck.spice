.subckt ideal_stuck A Y VDD VDDH VSS
VY Y VSS 0

* the start-up bench needs a device with a junction, here reverse biased by VDDH
XR VDDH VSS VSS VSS sg13_hv_nmos w=0.3u l=0.45u
.ends ideal_stuck
