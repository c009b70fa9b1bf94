.SUBCKT wi_maj3_1 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MN_na1 n1 A VSS VSS sg13_lv_nmos m=1 w=0.560u l=130.00n ng=1
MN_nb1 nY B n1 VSS sg13_lv_nmos m=1 w=0.560u l=130.00n ng=1
MN_na2 n2 A VSS VSS sg13_lv_nmos m=1 w=0.560u l=130.00n ng=1
MN_nb2 n2 B VSS VSS sg13_lv_nmos m=1 w=0.560u l=130.00n ng=1
MN_nc nY C n2 VSS sg13_lv_nmos m=1 w=0.560u l=130.00n ng=1
MP_pa1 p1 A VDD VDD sg13_lv_pmos m=1 w=0.960u l=130.00n ng=1
MP_pb1 nY B p1 VDD sg13_lv_pmos m=1 w=0.960u l=130.00n ng=1
MP_pa2 p2 A VDD VDD sg13_lv_pmos m=1 w=0.960u l=130.00n ng=1
MP_pb2 p2 B VDD VDD sg13_lv_pmos m=1 w=0.960u l=130.00n ng=1
MP_pc nY C p2 VDD sg13_lv_pmos m=1 w=0.960u l=130.00n ng=1
MN_ny Y nY VSS VSS sg13_lv_nmos m=1 w=0.740u l=130.00n ng=1
MP_py Y nY VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
.ENDS
