* stand-in for wi_detff_1 whose transistor names no model
.subckt wi_detff_1 CLK D Q VDD VSS
xn1 Q CLK VSS VSS sg13_none_nmos w=1u l=0.13u
.ends
