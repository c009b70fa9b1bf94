.SUBCKT wi_dlyflt_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN_NS An A VSS VSS sg13_lv_nmos m=1 w=0.420u l=130.00n ng=1
MP_PS An A VDD VDD sg13_lv_pmos m=1 w=0.440u l=130.00n ng=1
MN_NT As An VSS VSS sg13_lv_nmos m=1 w=0.560u l=130.00n ng=1
MP_PT As An VDD VDD sg13_lv_pmos m=1 w=0.460u l=130.00n ng=1
MN_NC1 c1 As VSS VSS sg13_lv_nmos m=1 w=0.150u l=220.00n ng=1
MP_PC1 c1 As VDD VDD sg13_lv_pmos m=1 w=0.300u l=220.00n ng=1
MN_NC2 c2 c1 VSS VSS sg13_lv_nmos m=1 w=0.150u l=220.00n ng=1
MP_PC2 c2 c1 VDD VDD sg13_lv_pmos m=1 w=0.300u l=220.00n ng=1
MN_NC3 c3 c2 VSS VSS sg13_lv_nmos m=1 w=0.150u l=220.00n ng=1
MP_PC3 c3 c2 VDD VDD sg13_lv_pmos m=1 w=0.300u l=220.00n ng=1
MN_NC4 Ad c3 VSS VSS sg13_lv_nmos m=1 w=0.150u l=220.00n ng=1
MP_PC4 Ad c3 VDD VDD sg13_lv_pmos m=1 w=0.300u l=220.00n ng=1
MP_PA mp As VDD VDD sg13_lv_pmos m=1 w=0.860u l=130.00n ng=1
MP_PB Yb Ad mp VDD sg13_lv_pmos m=1 w=0.860u l=130.00n ng=1
MN_NB Yb Ad mn VSS sg13_lv_nmos m=1 w=0.440u l=130.00n ng=1
MN_NA mn As VSS VSS sg13_lv_nmos m=1 w=0.440u l=130.00n ng=1
MP_PK Yb Y VDD VDD sg13_lv_pmos m=1 w=0.150u l=600.00n ng=1
MN_NK Yb Y VSS VSS sg13_lv_nmos m=1 w=0.150u l=600.00n ng=1
MN_NO Y Yb VSS VSS sg13_lv_nmos m=1 w=0.740u l=130.00n ng=1
MP_PO Y Yb VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
.ENDS
