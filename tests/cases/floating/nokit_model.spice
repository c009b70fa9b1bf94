* a model of another kit
.subckt bad A Y VDD VSS
mp1 Y A VDD VDD nokit_pfet w=0.96u l=0.13u
.ends
