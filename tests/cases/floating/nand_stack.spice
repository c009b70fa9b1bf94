* a nand gate, whose stack node drives no gate
.subckt nand2 A B Y VDD VSS
mp1 Y A VDD VDD sg13_lv_pmos w=0.96u l=0.13u
mp2 Y B VDD VDD sg13_lv_pmos w=0.96u l=0.13u
mn1 Y A mid VSS sg13_lv_nmos w=0.56u l=0.13u
mn2 mid B VSS VSS sg13_lv_nmos w=0.56u l=0.13u
.ends
