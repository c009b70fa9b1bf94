* two inverters in a row, every gate driven
.subckt buf2 A Y VDD VSS
mp1 n1 A VDD VDD sg13_lv_pmos w=0.96u l=0.13u
mn1 n1 A VSS VSS sg13_lv_nmos w=0.56u l=0.13u
mp2 Y n1 VDD VDD sg13_lv_pmos w=0.96u l=0.13u
mn2 Y n1 VSS VSS sg13_lv_nmos w=0.56u l=0.13u
.ends
