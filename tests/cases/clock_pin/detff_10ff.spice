* stand-in for wi_detff_1: 10 fF from CLK to VSS
.subckt wi_detff_1
+ CLK D Q VDD VSS
cclk CLK VSS 10f
.ends
