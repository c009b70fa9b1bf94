* a width that is no number
.subckt bad A Y VDD VSS
mp1 Y A VDD VDD sg13_lv_pmos w=wide l=0.13u
.ends
