.SUBCKT lsup_published A Y VDD VDDH VSS
*.PININFO A:I Y:O VDD:B VDDH:B VSS:B
MN2 OUTB A VSS VSS sg13_hv_nmos m=1 w=3u l=450n ng=1
MP3 OUTB X VDDH VDDH sg13_hv_pmos m=1 w=300n l=1u ng=1
MP2 X OUTB VDDH VDDH sg13_hv_pmos m=1 w=300n l=1u ng=1
MN3 X OUTB VSS VSS sg13_hv_nmos m=1 w=300n l=450n ng=1
MP1 CTRL OUTB A BULK sg13_hv_pmos m=1 w=600n l=400n ng=1
MC VSS CTRL VSS VSS sg13_hv_nmos m=1 w=2u l=2u ng=1
MN1 N1 CTRL A VSS sg13_hv_nmos m=1 w=2u l=450n ng=1
MN5 X X N1 VSS sg13_hv_nmos m=1 w=3u l=450n ng=1
MN4 A A BULK VSS sg13_hv_nmos m=1 w=300n l=450n ng=1
MP4 BULK A VDDH BULK sg13_hv_pmos m=1 w=300n l=400n ng=1
MP8 XB X VDDH VDDH sg13_hv_pmos m=1 w=600n l=400n ng=1
MN8 XB X VSS VSS sg13_hv_nmos m=1 w=300n l=450n ng=1
MP9 Y XB VDDH VDDH sg13_hv_pmos m=1 w=1.5u l=400n ng=1
MN9 Y XB VSS VSS sg13_hv_nmos m=1 w=800n l=450n ng=1
.ENDS
