* stand-in for wi_detff_1 cut off before its .ends
.subckt wi_detff_1 CLK D Q VDD VSS
cclk CLK VSS 10f
