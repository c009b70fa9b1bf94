* stand-in for wi_detff_1 without its D port
.subckt wi_detff_1 CLK Q VDD VSS
cclk CLK VSS 10f
.ends
