* a transistor line that misses its model
.subckt bad A Y VDD VSS
mp1 Y A VDD VDD w=0.96u l=0.13u
.ends
