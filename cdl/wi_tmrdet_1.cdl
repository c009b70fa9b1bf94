.SUBCKT wi_detff_1 CLK D Q VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
MP_PI Db D VDD VDD sg13_lv_pmos m=1 w=0.640u l=130.00n ng=1
MN_NI Db D VSS VSS sg13_lv_nmos m=1 w=0.420u l=130.00n ng=1
MP_P3 hx CLK VDD VDD sg13_lv_pmos m=1 w=0.960u l=130.00n ng=1
MP_P1 X Db hx VDD sg13_lv_pmos m=1 w=0.960u l=130.00n ng=1
MN_N1 X Db VSS VSS sg13_lv_nmos m=1 w=0.500u l=130.00n ng=1
MP_P3b hm CLK VDD VDD sg13_lv_pmos m=1 w=0.480u l=130.00n ng=1
MP_P2 MID X hm VDD sg13_lv_pmos m=1 w=0.960u l=130.00n ng=1
MN_N2 MID X VSS VSS sg13_lv_nmos m=1 w=0.500u l=130.00n ng=1
MN_N4 fy CLK VSS VSS sg13_lv_nmos m=1 w=0.300u l=130.00n ng=1
MP_P7 Y MID VDD VDD sg13_lv_pmos m=1 w=0.800u l=130.00n ng=1
MN_N7 Y MID fy VSS sg13_lv_nmos m=1 w=0.600u l=130.00n ng=1
MN_N4b fq CLK VSS VSS sg13_lv_nmos m=1 w=0.300u l=130.00n ng=1
MP_P8 QT Y VDD VDD sg13_lv_pmos m=1 w=0.800u l=130.00n ng=1
MN_N8 QT Y fq VSS sg13_lv_nmos m=1 w=0.600u l=130.00n ng=1
MN_N5 fxn CLK VSS VSS sg13_lv_nmos m=1 w=0.300u l=130.00n ng=1
MN_N9 Xn Db fxn VSS sg13_lv_nmos m=1 w=0.600u l=130.00n ng=1
MP_P9 Xn Db VDD VDD sg13_lv_pmos m=1 w=0.800u l=130.00n ng=1
MN_N5b fmn CLK VSS VSS sg13_lv_nmos m=1 w=0.300u l=130.00n ng=1
MN_N10 MIDn Xn fmn VSS sg13_lv_nmos m=1 w=0.600u l=130.00n ng=1
MP_P10 MIDn Xn VDD VDD sg13_lv_pmos m=1 w=0.800u l=130.00n ng=1
MP_P6 hyn CLK VDD VDD sg13_lv_pmos m=1 w=0.960u l=130.00n ng=1
MP_P11 Yn MIDn hyn VDD sg13_lv_pmos m=1 w=0.960u l=130.00n ng=1
MN_N11 Yn MIDn VSS VSS sg13_lv_nmos m=1 w=0.500u l=130.00n ng=1
MP_P6b hqn CLK VDD VDD sg13_lv_pmos m=1 w=0.480u l=130.00n ng=1
MP_P12 QT Yn hqn VDD sg13_lv_pmos m=1 w=0.960u l=130.00n ng=1
MN_N12 QT Yn VSS VSS sg13_lv_nmos m=1 w=0.500u l=130.00n ng=1
MP_PMB MIDb MID VDD VDD sg13_lv_pmos m=1 w=0.150u l=130.00n ng=1
MN_NMB MIDb MID VSS VSS sg13_lv_nmos m=1 w=0.150u l=130.00n ng=1
MN_N3 kf CLK VSS VSS sg13_lv_nmos m=1 w=0.150u l=300.00n ng=1
MN_N14 X MID kf VSS sg13_lv_nmos m=1 w=0.150u l=300.00n ng=1
MN_N15 MID MIDb kf VSS sg13_lv_nmos m=1 w=0.150u l=300.00n ng=1
MP_PKX hx MID VDD VDD sg13_lv_pmos m=1 w=0.150u l=300.00n ng=1
MP_PKM hm MIDb VDD VDD sg13_lv_pmos m=1 w=0.150u l=300.00n ng=1
MN_NKY fy QT VSS VSS sg13_lv_nmos m=1 w=0.150u l=300.00n ng=1
MP_PKY Y QT VDD VDD sg13_lv_pmos m=1 w=0.150u l=300.00n ng=1
MP_PMNB MIDnb MIDn VDD VDD sg13_lv_pmos m=1 w=0.150u l=130.00n ng=1
MN_NMNB MIDnb MIDn VSS VSS sg13_lv_nmos m=1 w=0.150u l=130.00n ng=1
MP_P5 k5 CLK VDD VDD sg13_lv_pmos m=1 w=0.150u l=300.00n ng=1
MP_P16 Xn MIDn k5 VDD sg13_lv_pmos m=1 w=0.150u l=300.00n ng=1
MP_P17 MIDn MIDnb k5 VDD sg13_lv_pmos m=1 w=0.150u l=300.00n ng=1
MN_NKX fxn MIDn VSS VSS sg13_lv_nmos m=1 w=0.150u l=300.00n ng=1
MN_NKM fmn MIDnb VSS VSS sg13_lv_nmos m=1 w=0.150u l=300.00n ng=1
MP_PKYN hyn QT VDD VDD sg13_lv_pmos m=1 w=0.150u l=300.00n ng=1
MN_NKYN Yn QT VSS VSS sg13_lv_nmos m=1 w=0.150u l=300.00n ng=1
MN_NO Q QT VSS VSS sg13_lv_nmos m=1 w=0.740u l=130.00n ng=1
MP_PO Q QT VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
.ENDS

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

.SUBCKT wi_tmrdet_1 CLK D Q VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
x1 CLK D q1 VDD VSS wi_detff_1
x2 CLK D q2 VDD VSS wi_detff_1
x3 CLK D q3 VDD VSS wi_detff_1
xv q1 q2 q3 Q VDD VSS wi_maj3_1
.ENDS
