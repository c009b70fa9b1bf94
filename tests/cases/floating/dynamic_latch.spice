* a clocked inverter storing on node s, which drives the output inverter and floats while CLK is low
.subckt dlatch CLK D Q VDD VSS
mp1 a D VDD VDD sg13_lv_pmos w=0.96u l=0.13u
mp2 s CLKB a VDD sg13_lv_pmos w=0.96u l=0.13u
mn2 s CLK b VSS sg13_lv_nmos w=0.56u l=0.13u
mn1 b D VSS VSS sg13_lv_nmos w=0.56u l=0.13u
mp3 CLKB CLK VDD VDD sg13_lv_pmos w=0.96u l=0.13u
mn3 CLKB CLK VSS VSS sg13_lv_nmos w=0.56u l=0.13u
mp4 Q s VDD VDD sg13_lv_pmos w=0.96u l=0.13u
mn4 Q s VSS VSS sg13_lv_nmos w=0.56u l=0.13u
.ends
