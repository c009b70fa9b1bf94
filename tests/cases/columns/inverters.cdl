.SUBCKT inv2 A Y VDD VSS
MP1 m A VDD VDD sg13_lv_pmos m=1 w=0.640u l=130.00n ng=1
MN1 m A VSS VSS sg13_lv_nmos m=1 w=0.420u l=130.00n ng=1
MP2 Y m VDD VDD sg13_lv_pmos m=1 w=0.150u l=300.00n ng=1
MN2 Y m VSS VSS sg13_lv_nmos m=1 w=0.150u l=300.00n ng=1
.ENDS
