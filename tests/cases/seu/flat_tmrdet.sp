* stand-in for an extracted wi_tmrdet_1: one flat cell whose copy nets carry the copy's prefix
.subckt wi_tmrdet_1 CLK D Q VDD VSS
M0 x1_MID x1_X VSS VSS sg13_lv_nmos w=0.5u l=0.13u
M1 q1 x1_QT VSS VSS sg13_lv_nmos w=0.74u l=0.13u
C0 x1_MID VSS 1f
.ends
