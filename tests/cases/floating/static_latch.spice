* the same latch with a weak feedback inverter that holds s
.subckt dlatch CLK D Q VDD VSS
mp1 a D VDD VDD sg13_lv_pmos w=0.96u l=0.13u
mp2 s CLKB a VDD sg13_lv_pmos w=0.96u l=0.13u
mn2 s CLK b VSS sg13_lv_nmos w=0.56u l=0.13u
mn1 b D VSS VSS sg13_lv_nmos w=0.56u l=0.13u
mp3 CLKB CLK VDD VDD sg13_lv_pmos w=0.96u l=0.13u
mn3 CLKB CLK VSS VSS sg13_lv_nmos w=0.56u l=0.13u
mp4 Q s VDD VDD sg13_lv_pmos w=0.96u l=0.13u
mn4 Q s VSS VSS sg13_lv_nmos w=0.56u l=0.13u
mp5 s Q VDD VDD sg13_lv_pmos w=0.15u l=0.5u
mn5 s Q VSS VSS sg13_lv_nmos w=0.15u l=0.5u
.ends
